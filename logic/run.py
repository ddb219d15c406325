import argparse
import json
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["ctrl_sync.sv", "ctrl_reset_sync.sv", "ctrl_fbcount.sv", "ctrl_hist.sv", "ctrl.sv"]


def simulate(build_dir, testcases, env):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / name for name in RTL] + [ROOT / "logic" / "ctrl_tb.sv"]
    runner.build(sources=sources, includes=[ROOT / "rtl"], hdl_toplevel="ctrl_tb",
                 build_dir=build_dir, timescale=("1ps", "1fs"), always=True,
                 log_file=build_dir / "build.log")
    results = build_dir / "cases.jsonl"
    if results.exists():
        results.unlink()
    runner.test(test_module="logic.cases", hdl_toplevel="ctrl_tb", testcase=testcases,
                build_dir=build_dir, test_dir=build_dir,
                plusargs=[f"+words={build_dir / 'words.hex'}"],
                extra_env={"LOGIC_RESULTS": str(results),
                           "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
                           **env},
                log_file=build_dir / "sim.log")
    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return records


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def model_case(parser, params_path, rate, case, key, build_dir):
    """One case against the parameters in a JSON file: its record, or an exit code."""
    if rate is None:
        parser.error(f"--{key.lower()} needs --rate")
    from model import params
    try:
        params.load(params_path)
    except ValueError as error:
        print(f"parameters refused: {error}")
        return 2
    records = simulate(build_dir, [case], {f"LOGIC_{key}_PARAMS": str(Path(params_path).resolve()),
                                           f"LOGIC_{key}_RATE": str(rate)})
    record = records.get(case)
    if record is None:
        print(f"{key.lower()} run did not finish")
        return 2
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="ctrl against the model in Icarus")
    parser.add_argument("--lock", metavar="PARAMS_JSON", help="cold start against these parameters")
    parser.add_argument("--trim", metavar="PARAMS_JSON", help="cold start and trim against these parameters")
    parser.add_argument("--rate", type=int, choices=(24, 28, 32))
    parser.add_argument("--case", action="append", help="run only these cases")
    # a sign-off run gives each bench a folder of its own; benches running at once must
    # not share the simulator's build and results
    own = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--build", default=str(Path(own) / "logic" if own else ROOT / "build" / "logic"))
    args = parser.parse_args(argv)
    build_dir = Path(args.build).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)

    if args.trim:
        record = model_case(parser, args.trim, args.rate, "phases_trim", "TRIM", build_dir)
        if not isinstance(record, dict):
            return record
        print(f"trim_record = {json.dumps(record)}")
        if not record.get("pass"):
            print(f"no trim at rate {args.rate}: {record}")
            return 1
        return 0

    if args.lock:
        record = model_case(parser, args.lock, args.rate, "lock_time", "LOCK", build_dir)
        if not isinstance(record, dict):
            return record
        if record.get("lock_us") is None:
            print(f"no lock in 40 us at rate {args.rate}: {record}")
            return 1
        print(f"lock_us = {record['lock_us']:.3f}")
        print(f"band = {record['band']}  vctrl_v = {record.get('vctrl_v')}")
        return 0

    from logic.cases import CASES
    selected = args.case or CASES
    unknown = [name for name in selected if name not in CASES]
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")
    records = simulate(build_dir, selected, {})

    failures = 0
    lines = []
    for name in selected:
        record = records.get(name)
        if record is None:
            failures += 1
            lines.append(f"{name:24s} miss  (no result: the case did not finish)")
            continue
        passed = bool(record.get("pass"))
        failures += not passed
        figures = {key: value for key, value in record.items() if key not in ("case", "pass")}
        lines.append(f"{name:24s} {'pass' if passed else 'miss'}  {json.dumps(figures)}")

    reset = records.get("reset_unknown")
    if "reset_unknown" in selected and reset is None:
        print("the reset test did not run")
        return 2
    print(f"failures = {failures}")
    if reset is not None:
        print(f"reset_unknown = {reset.get('unknown', 0)}")
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
