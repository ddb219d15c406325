import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import reports
from flow.reports import ReportError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
ORFS = Path(os.environ.get("ORFS_FLOW_HOME", "/opt/orfs/flow"))
OPENROAD = ORFS.parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
LIBERTY = ORFS / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "tt": LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib",
}
STAGES = ["synth", "floorplan", "place", "cts", "grt", "route", "finish", "drc"]


def build_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command, log, minutes, env=None):
    """Run a command into its log; wall and CPU minutes, or an error on failure."""
    wall = time.monotonic()
    cpu = children_cpu()
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
    minutes[log.stem] = ((time.monotonic() - wall) / 60, (children_cpu() - cpu) / 60)
    if result.returncode != 0:
        raise ReportError(f"{' '.join(map(str, command[:3]))} failed, see {log}")


def make(work, stage, threads, minutes):
    command = ["make", "-f", str(ORFS / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}", stage]
    timed(command, work / f"{stage}.log", minutes)


def results(work):
    return work / "results" / "ihp-sg13g2" / "ctrl" / "base"


def report_corner(work, corner, minutes):
    env = dict(os.environ,
               CTRL_ODB=str(results(work) / "6_final.odb"),
               CTRL_SPEF=str(results(work) / "6_final.spef"),
               CTRL_LIB=str(CORNERS[corner]),
               CTRL_SDC=str(FLOW / "constraint.sdc"))
    for name in ("CTRL_ODB", "CTRL_SPEF"):
        if not Path(env[name]).is_file():
            raise ReportError(f"no {env[name]}")
    log = work / f"report_{corner}.log"
    timed([str(OPENROAD), "-no_init", "-exit", str(FLOW / "report.tcl")], log, minutes, env)
    return log.read_text()


def read(path):
    if not path.is_file():
        raise ReportError(f"no {path}")
    return path.read_text()


def main():
    parser = argparse.ArgumentParser(description="ctrl through the stock OpenROAD flow on ihp-sg13g2")
    parser.add_argument("--threads", type=int, default=int(os.environ.get("FLOW_THREADS", "4")))
    parser.add_argument("--report-only", action="store_true", help="read an existing build again")
    args = parser.parse_args()

    work = build_folder()
    minutes = {}
    failures = []
    figures = {}
    start_wall = time.monotonic()
    start_cpu = children_cpu()

    def figure(name, value, digits):
        figures[name] = value
        print(f"{name} = {value:.{digits}f}", flush=True)

    # flow
    if not args.report_only:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        try:
            for stage in STAGES:
                make(work, stage, args.threads, minutes)
        except ReportError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1

    # timing, one corner loaded at a time
    setup = {}
    hold = {}
    texts = {}
    for corner in ("slow", "fast", "tt"):
        try:
            texts[corner] = report_corner(work, corner, minutes)
        except ReportError as error:
            failures.append(str(error))
    for corner in ("slow", "fast"):
        try:
            setup[corner], hold[corner] = reports.worst_slacks(texts[corner])
            figure(f"setup_slack_{corner}_ns", setup[corner], 3)
            figure(f"hold_slack_{corner}_ns", hold[corner], 3)
        except (ReportError, KeyError) as error:
            failures.append(f"{corner} slack: {error}")
    if len(setup) == 2:
        figure("setup_slack_ns", reports.worst(setup)[1], 3)
        figure("hold_slack_ns", reports.worst(hold)[1], 3)
        for corner in ("slow", "fast"):
            if setup[corner] < 0:
                for start, end, slack, levels in reports.paths(texts[corner]):
                    if slack < 0:
                        print(f"failing setup path at {corner}: {start} to {end}, slack {slack:.3f} ns, {levels} levels")

    # violations: the detailed router's DRC, antenna nets after routing, and the markers of
    # KLayout's DRC of the GDS but for the global density rules, which are printed apart
    reports_dir = work / "reports" / "ihp-sg13g2" / "ctrl" / "base"
    try:
        route = reports.route_drc_violations(read(reports_dir / "5_route_drc.rpt"))
        antenna = reports.antenna_violations(read(work / "logs" / "ihp-sg13g2" / "ctrl" / "base" / "5_2_route.log"))
        drc, density = reports.drc_markers(read(reports_dir / "6_drc.lyrdb"))
        figure("route_drc_violations", route, 0)
        figure("antenna_violations", antenna, 0)
        figure("klayout_drc_violations", drc, 0)
        figure("density_markers", density, 0)
        figure("violations", route + antenna + drc, 0)
    except ReportError as error:
        failures.append(f"violations: {error}")

    # cells, area and power at tt
    try:
        usage = reports.cell_usage(texts["tt"])
        figure("cells", usage["cells"], 0)
        figure("flipflops", usage["flipflops"], 0)
        figure("area_um2", usage["area_um2"], 0)
        groups = reports.power(texts["tt"])
        figure("power_clocked_tt_mw", 1e3 * (groups["Sequential"] + groups["Clock"]), 3)
        figure("power_vectorless_tt_mw", 1e3 * groups["Total"], 3)
    except (ReportError, KeyError) as error:
        failures.append(f"cells and power: {error}")

    # minutes of each stage and of the whole bench
    for stage, (wall, cpu) in minutes.items():
        figure(f"{stage}_wall_min", wall, 2)
        figure(f"{stage}_cpu_min", cpu, 2)
    figure("wall_min", (time.monotonic() - start_wall) / 60, 2)
    figure("cpu_min", (children_cpu() - start_cpu) / 60, 2)

    for failure in failures:
        print(f"flow: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
