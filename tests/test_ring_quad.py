import math

import numpy as np
import pytest

from wimquad import ring_quad
from wimquad.measure import MeasureError

FREQ = 3.2e9


def outputs(delays_ps=(0.0, 0.0, 0.0, 0.0), frequency=FREQ, stop=8e-9, step=0.5e-12, swing=0.15):
    """Four CML outputs in quadrature; delays shift ip, qp, in, qn late by that much."""
    time = np.arange(0.0, stop, step)
    volts = {}
    for name, quarter, delay in zip(("ip", "qp", "in", "qn"), range(4), delays_ps):
        phase = 2 * math.pi * frequency * (time - delay * 1e-12) - quarter * math.pi / 2
        volts[name] = 1.1 + swing * np.sin(phase)
    return time, volts


def test_ideal_quadrature_reads_zero():
    time, volts = outputs()
    period, spacings, error = ring_quad.quadrature(time, volts, 1e-9)
    assert period == pytest.approx(1 / FREQ, rel=1e-5)
    assert all(spacing == pytest.approx(0.25 / FREQ, abs=0.02e-12) for spacing in spacings)
    assert error < 0.02e-12


def test_a_late_q_pair_moves_the_spacings_around_it():
    # qp and qn both 2 ps late: ip to qp grows by 2 ps, qp to in shrinks by 2 ps
    time, volts = outputs(delays_ps=(0.0, 2.0, 0.0, 2.0))
    period, spacings, error = ring_quad.quadrature(time, volts, 1e-9)
    quarter = period / 4
    assert spacings[0] - quarter == pytest.approx(2e-12, abs=0.05e-12)
    assert spacings[1] - quarter == pytest.approx(-2e-12, abs=0.05e-12)
    assert error == pytest.approx(2e-12, abs=0.05e-12)


def test_one_late_output_is_seen_by_both_crossings_it_takes_part_in():
    # in 3 ps late: the pair ip - in crosses 1.5 ps late both ways, so 0 and 180 move alike
    time, volts = outputs(delays_ps=(0.0, 0.0, 3.0, 0.0))
    _, spacings, error = ring_quad.quadrature(time, volts, 1e-9)
    assert error == pytest.approx(1.5e-12, abs=0.1e-12)
    assert sum(spacings) == pytest.approx(1 / FREQ, rel=1e-4)


def test_a_stopped_ring_fails():
    time, volts = outputs(swing=0.02)
    with pytest.raises(MeasureError, match="stopped"):
        ring_quad.quadrature(time, volts, 1e-9)


def test_too_few_cycles_fail():
    time, volts = outputs(stop=2.5e-9)
    with pytest.raises(MeasureError, match="crossings"):
        ring_quad.quadrature(time, volts, 1e-9)


def test_the_window_starts_at_begin():
    time, volts = outputs()
    # a glitch before begin would add crossings; it must be ignored
    early = time < 0.5e-9
    volts["ip"] = np.where(early, 1.1 - 0.3 * np.sin(2 * math.pi * 40e9 * time), volts["ip"])
    _, _, error = ring_quad.quadrature(time, volts, 1e-9)
    assert error < 0.05e-12


def test_fixtures_are_added_only_where_signoff_left_them_out(tmp_path, monkeypatch):
    from pathlib import Path

    from wimquad import spice

    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    for name in ring_quad.FIXTURES:
        (cells / f"{name}.spice").write_text(f".subckt {name} a\n.ends\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    given = tmp_path / "signoff.spice"
    given.write_text("* extracted\n.subckt ring a b\n.ends\n.SUBCKT v2i a b\n.ends\n")
    setting = spice.Setting(corner="tt", header=tmp_path / "h.spice", netlist=given, folder=tmp_path,
                            vdd=1.5, vcore=1.2, temp=27.0)
    netlist = Path(ring_quad.with_fixtures(setting).netlist).read_text()
    assert str(given) in netlist
    assert "v2i.spice" not in netlist
    for name in ("div2", "div2dummy", "phbuf", "pump", "sampler", "sclkdrv"):
        assert f"/{name}.spice" in netlist
