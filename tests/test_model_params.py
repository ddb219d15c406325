import json

import numpy as np
import pytest

from model import params


def write(tmp_path, source):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(source))
    return path


def test_nominal_values():
    p = params.nominal()
    assert p.trim_source == "nominal"
    assert (p.r_ohm, p.c1_f, p.c2_f, p.reset_s, p.vcore) == (4.69e3, 47.0e-12, 1.56e-12, 200e-12, 1.2)
    assert p.icp_a(0.6) == pytest.approx(100e-6)
    assert p.ring_hz(5, 0.6) / p.ring_hz(4, 0.6) == pytest.approx(1.105)
    assert p.ring_hz(4, 0.84) / p.ring_hz(4, 0.36) == pytest.approx(1.15)
    assert p.kvco_hz_per_v(4, 0.6) / p.ring_hz(4, 0.6) == pytest.approx(0.3, abs=0.02)
    assert p.code_delay(2, 5) == pytest.approx(5e-12)
    assert p.code_delay(2, -31) == pytest.approx(-31e-12)


# the sclk of the datasheet, as a trim section gives it
SCLK = {"sclk_jitter_s": 2e-12, "sclk_spread_ppm": 300.0, "sclk_modulation_hz": 31.5e3}


def test_load_round_trip(tmp_path):
    source = params.nominal_dict()
    source["trim"] = {"aperture_s": [0, 1e-13, 0, 0], "phase_offset_s": [0, 2e-12, 0, 0],
                      "duty": [0.5] * 4, "code_delay_s": [list(np.arange(-31, 32) * 1.2e-12)] * 4,
                      "sclk_jitter_s": 1e-12, "sclk_spread_ppm": 250.0, "sclk_modulation_hz": 30e3}
    p = params.load(write(tmp_path, source))
    assert p.trim_source == "measured"
    assert (p.sclk_spread_ppm, p.sclk_modulation_hz) == (250.0, 30e3)
    assert p.code_delay(1, 3) == pytest.approx(3.6e-12)
    assert p.ring_hz(3, 0.6) == pytest.approx(params.nominal().ring_hz(3, 0.6))


def test_tuning_curve_keeps_its_points_and_curvature():
    p = params.nominal()
    band = params.nominal_dict()["bands"]["6"]
    for v, f in zip(band["vctrl_v"], band["f_hz"]):
        assert p.ring_hz(6, v) == pytest.approx(f, rel=1e-12)
    values = [p.ring_hz(6, v) for v in np.linspace(0.24, 0.96, 50)]
    assert np.all(np.diff(values) > 0)


@pytest.mark.parametrize("section", ["bands", "pump", "pfd", "divider", "filter", "hold"])
def test_missing_section_raises(tmp_path, section):
    source = params.nominal_dict()
    del source[section]
    with pytest.raises(ValueError):
        params.load(write(tmp_path, source))


def test_file_without_noise_serves_the_step_response_but_no_jitter(tmp_path):
    from model import loop, noise
    source = params.nominal_dict()
    del source["noise"]
    p = params.load(write(tmp_path, source))
    assert not p.has_noise
    time, vctrl, _, _ = loop.response(p, 24, 4, 0.6, 0.6, 1e-9, 20)
    assert vctrl.size == 20
    with pytest.raises(ValueError):
        noise.jitter_ps(p, 24, 4, 0.6)
    # an empty noise section is garbled, not absent
    source["noise"] = {}
    with pytest.raises(ValueError):
        params.load(write(tmp_path, source))


def garble(change):
    source = params.nominal_dict()
    change(source)
    return source


@pytest.mark.parametrize("change", [
    lambda s: s["filter"].update(r_ohm="4.7k"),
    lambda s: s["pfd"].update(reset_s=None),
    lambda s: s["filter"].update(c1_f=-47e-12),
    lambda s: s["pump"].update(up_a=[100e-6, 100e-6, -1e-6, 100e-6, 100e-6]),
    lambda s: s["pump"].update(dn_a=[100e-6] * 4),
    lambda s: s["bands"]["3"].update(f_hz=s["bands"]["3"]["f_hz"][::-1]),
    lambda s: s["bands"]["3"].update(f_hz=s["bands"]["3"]["f_hz"][:3], vctrl_v=s["bands"]["3"]["vctrl_v"][:3]),
    lambda s: s["bands"].update({"9": s["bands"]["3"]}),
    lambda s: s["hold"].update(t_s=s["hold"]["t_s"][::-1]),
    lambda s: s["noise"]["ring_dbc_per_hz"].pop("28"),
    lambda s: s["noise"].update(pump_a2_per_hz=[float("nan")] * 51),
    lambda s: s.update(trim={"aperture_s": [0, 0, 0], "phase_offset_s": [0] * 4, "duty": [0.5] * 4,
                             "code_delay_s": [[0.0] * 63] * 4, **SCLK}),
    lambda s: s.update(trim={"aperture_s": [0] * 4, "phase_offset_s": [0] * 4, "duty": [0.5, 0.5, 1.2, 0.5],
                             "code_delay_s": [[0.0] * 63] * 4, **SCLK}),
    lambda s: s.update(trim={"aperture_s": [0] * 4, "phase_offset_s": [0] * 4, "duty": [0.5] * 4,
                             "code_delay_s": [[0.0] * 63] * 4, "sclk_jitter_s": 2e-12, "sclk_modulation_hz": 31.5e3}),
    lambda s: s.update(trim={"aperture_s": [0] * 4, "phase_offset_s": [0] * 4, "duty": [0.5] * 4,
                             "code_delay_s": [[0.0] * 63] * 4, **dict(SCLK, sclk_modulation_hz=0.0)}),
])
def test_garbled_value_raises(change):
    with pytest.raises(ValueError):
        params.from_dict(garble(change))


def test_unreadable_file_raises(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(ValueError):
        params.load(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        params.load(tmp_path / "absent.json")
