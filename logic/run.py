import argparse
import copy
import json
import os
import resource
import sys
import threading
import time
from pathlib import Path

from wimquad import slots

ROOT = Path(__file__).resolve().parents[1]
RTL = ["ctrl_sync.sv", "ctrl_reset_sync.sv", "ctrl_fbcount.sv", "ctrl_hist.sv", "ctrl.sv"]

# x and z only exist in a four-state simulator, so the reset test stays in Icarus
FOUR_STATE = ("reset_unknown",)
PARTS = 2
VERILATOR_ARGS = ["--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style"]


def lean_verilator():
    """cocotb's Verilator runner without --public-flat-rw, which keeps Verilator from
    optimising any signal and costs about a quarter of the bench's CPU time. The
    signals that the bench touches are made public in ctrl_tb.vlt instead."""
    from cocotb_tools.runner import Verilator

    class LeanVerilator(Verilator):
        def _build_command(self):
            commands = super()._build_command()
            commands[0] = [argument for argument in commands[0] if argument != "--public-flat-rw"]
            return commands

    return LeanVerilator()


def build(build_dir, simulator):
    import cocotb_tools.runner
    from cocotb_tools.runner import get_runner

    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = PARTS
    sources = [ROOT / "rtl" / name for name in RTL] + [ROOT / "logic" / "ctrl_tb.sv"]
    if simulator == "verilator":
        runner = lean_verilator()
        sources.insert(0, ROOT / "logic" / "ctrl_tb.vlt")
        options = {"build_args": VERILATOR_ARGS}
    else:
        runner = get_runner(simulator)
        options = {"always": True}
    build_dir.mkdir(parents=True, exist_ok=True)
    with slots.held():
        runner.build(sources=sources, includes=[ROOT / "rtl"], hdl_toplevel="ctrl_tb",
                     build_dir=build_dir, timescale=("1ps", "1fs"), log_file=build_dir / "build.log", **options)
    return runner


def test(runner, test_dir, testcases, env, module="logic.cases"):
    """Runs the cases of a module in a copy of a built runner, in a folder of its own; returns their records."""
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "cases.jsonl"
    if results.exists():
        results.unlink()
    try:
        with slots.held():
            copy.copy(runner).test(
                test_module=module, hdl_toplevel="ctrl_tb", testcase=testcases,
                build_dir=runner.build_dir, test_dir=test_dir,
                plusargs=[f"+words={test_dir / 'words.hex'}"],
                extra_env={"LOGIC_RESULTS": str(results),
                           "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
                           **env},
                log_file=test_dir / "sim.log")
    except SystemExit:
        # a failed case ends the simulator with an error status; its record is kept
        pass
    records = {}
    if results.exists():
        for line in results.read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record
    return records


def split(names, weights, parts=PARTS):
    """Cases in parts of about equal cost, the heaviest placed first."""
    groups = [[] for _ in range(parts)]
    loads = [0.0] * parts
    for name in sorted(names, key=lambda name: -weights.get(name, 1.0)):
        lightest = loads.index(min(loads))
        groups[lightest].append(name)
        loads[lightest] += weights.get(name, 1.0)
    return [group for group in groups if group]


def simulate(build_dir, testcases, env, simulator="verilator"):
    """Builds once and runs the cases in up to two simulator processes; returns every record."""
    from logic.cases import WEIGHTS

    four_state = [name for name in testcases if name in FOUR_STATE]
    two_state = [name for name in testcases if name not in FOUR_STATE]
    jobs = []
    if four_state:
        jobs.append(("icarus", four_state, build_dir / "icarus"))
    if two_state:
        folder = build_dir / simulator
        jobs += [(simulator, part, folder / f"part{index}")
                 for index, part in enumerate(split(two_state, WEIGHTS))]

    runners = {}
    for name in {job[0] for job in jobs}:
        try:
            runners[name] = build(build_dir / name, name)
        except (SystemExit, Exception) as error:
            print(f"{name} build failed: {error}")

    records = {}
    lock = threading.Lock()

    def work(queue):
        for name, cases, folder in queue:
            if name in runners:
                found = test(runners[name], folder, cases, env)
                with lock:
                    records.update(found)

    # the short four-state run goes before the lighter part
    queues = [[] for _ in range(PARTS)]
    for index, job in enumerate(jobs[1:] if four_state else jobs):
        queues[index % PARTS].append(job)
    if four_state:
        queues[-1].insert(0, jobs[0])
    threads = [threading.Thread(target=work, args=(queue,)) for queue in queues if queue]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return records


def tally(selected, records, listed_misses):
    """Failures, listed misses and one line a case. A case with no record fails; a listed
    case that fails is printed with its reason and not counted as a failure."""
    failures = listed = 0
    lines = []
    for name in selected:
        record = records.get(name)
        if record is None:
            failures += 1
            lines.append(f"{name:24s} miss  (no result: the case did not finish)")
            continue
        passed = bool(record.get("pass"))
        figures = {key: value for key, value in record.items() if key not in ("case", "pass")}
        if not passed and name in listed_misses:
            listed += 1
            lines.append(f"{name:24s} listed miss ({listed_misses[name]})  {json.dumps(figures)}")
            continue
        failures += not passed
        lines.append(f"{name:24s} {'pass' if passed else 'miss'}  {json.dumps(figures)}")
    return failures, listed, lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def model_case(parser, params_path, rate, case, key, build_dir, simulator):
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
                                           f"LOGIC_{key}_RATE": str(rate)}, simulator)
    record = records.get(case)
    if record is None:
        print(f"{key.lower()} run did not finish")
        return 2
    return record


def chosen(parser, asked, cases):
    """The cases asked for, all of them by default; an unknown name stops the run."""
    unknown = [name for name in asked or () if name not in cases]
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")
    return asked or cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="ctrl against the model in Verilator, the reset test in Icarus")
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
    started = time.monotonic()

    # every trim case waits on these, so the bench stops before any case runs
    from logic import bounds
    try:
        bounds.ctrl_constants()
    except ValueError as error:
        print(f"ctrl bounds not read: {error}")
        return 2

    if args.trim:
        record = model_case(parser, args.trim, args.rate, "phases_trim", "TRIM", build_dir, "verilator")
        if not isinstance(record, dict):
            return record
        print(f"trim_record = {json.dumps(record)}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        if not record.get("pass"):
            print(f"no trim at rate {args.rate}: {record}")
            return 1
        return 0

    # a short run, which Icarus builds faster than Verilator
    if args.lock:
        record = model_case(parser, args.lock, args.rate, "lock_time", "LOCK", build_dir, "icarus")
        if not isinstance(record, dict):
            return record
        if record.get("lock_us") is None:
            print(f"no lock in 40 us at rate {args.rate}: {record}")
            return 1
        print(f"lock_us = {record['lock_us']:.3f}")
        print(f"band = {record['band']}  vctrl_v = {record.get('vctrl_v')}")
        return 0

    from logic.cases import CASES, LISTED_MISSES
    selected = chosen(parser, args.case, CASES)
    records = simulate(build_dir, selected, {})

    failures, listed, lines = tally(selected, records, LISTED_MISSES)

    reset = records.get("reset_unknown")
    if "reset_unknown" in selected and reset is None:
        print("the reset test did not run")
        return 2
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    if reset is not None:
        print(f"reset_unknown = {reset.get('unknown', 0)}")
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
