import argparse
import os
import sys
import threading
import time
from pathlib import Path

from logic import run, sw

ROOT = Path(__file__).resolve().parents[1]
SIMULATOR = "icarus"


def simulate(build_dir, selected):
    """Builds ctrl's testbench once and runs the cases in up to two simulator processes."""
    from logic.bringup_cases import WEIGHTS

    try:
        runner = run.build(build_dir / SIMULATOR, SIMULATOR)
    except (SystemExit, Exception) as error:
        print(f"{SIMULATOR} build failed: {error}")
        return {}

    records = {}
    lock = threading.Lock()
    env = {"BRINGUP_LIBRARY": str(sw.LIBRARY)}

    def work(index, cases):
        found = run.test(runner, build_dir / SIMULATOR / f"part{index}", cases, env, module="logic.bringup_cases")
        with lock:
            records.update(found)

    threads = [threading.Thread(target=work, args=(index, cases))
               for index, cases in enumerate(run.split(selected, WEIGHTS))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="the C bring-up code against ctrl in Icarus around the model")
    parser.add_argument("--case", action="append", help="run only these cases")
    own = os.environ.get("SIGNOFF_DIR")
    parser.add_argument("--build", default=str(Path(own) / "bringup" if own else ROOT / "build" / "bringup"))
    args = parser.parse_args(argv)
    build_dir = Path(args.build).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    from logic.bringup_cases import CASES
    selected = run.chosen(parser, args.case, CASES)

    try:
        sw.build()
    except RuntimeError as error:
        print(error)
        return 2

    records = simulate(build_dir, selected)
    failures, _, lines = run.tally(selected, records, {})
    print(f"failures = {failures}")
    for line in lines:
        print(line)
    print(f"cpu_s = {run.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
