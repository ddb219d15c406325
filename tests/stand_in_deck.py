"""Kit stand-ins and the run of a block deck for the tests of the phase buffer benches."""
import re
import shutil
import subprocess

HEADER = """* stand-in header
.temp 27
.param vdd=1.5
.param vcore=1.2
.subckt rppd 1 2 bn w=1e-6 l=1e-6 m=1 b=0
r1 1 2 400
.ends
"""

SAMPLER = """.subckt sampler d clk q vcore vss
c1 d vss 5f
r1 q vss 1meg
.ends
.subckt sclkdrv in out vcore vss
r1 out vss 1k
.ends
"""

# the signed trim word as a voltage, for stand-in buffers
CODE = "bcode code vss v=(v(trim0)>0.6?1:0)+2*(v(trim1)>0.6?1:0)+4*(v(trim2)>0.6?1:0)+8*(v(trim3)>0.6?1:0)+16*(v(trim4)>0.6?1:0)-32*(v(trim5)>0.6?1:0)"


def run_deck(bench, folder):
    """ngspice on a bench from a run folder with the stand-in header; its printed figures."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(HEADER)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = subprocess.run(
        ["ngspice", "-b", str(bench)], cwd=folder, capture_output=True, text=True, timeout=900
    ).stdout
    figures = {}
    for name, value in re.findall(r"^([a-z_0-9]+) = (\S+)$", log, re.MULTILINE):
        figures[name] = float(value)
    if "meas_fails" not in figures:
        raise RuntimeError("the bench printed no figures:\n" + log[-2000:])
    return figures
