"""Loop parameters from the block benches at one corner, or the design's nominal values."""
import json
import math
from dataclasses import dataclass, field

import numpy as np

from model.curve import Curve

RATES = (24, 28, 32)
CODES = 63
REQUIRED = ("bands", "pump", "pfd", "divider", "filter", "hold")


@dataclass
class Charge:
    vctrl_v: float
    net_c: float          # into vctrl over one period at error_s
    error_s: float        # fb against ref at the pins, positive when fb lags
    harmonic_a: complex   # current at f_ref, phase against the ref edge


@dataclass
class Parameters:
    corner: str
    temp_c: float
    vdd: float
    vcore: float
    ref_hz: float
    bands: dict                  # band -> Curve of ring Hz against vctrl
    up: Curve
    dn: Curve
    leak: Curve
    reset_s: float
    divider_delay_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    hold_t_s: np.ndarray
    hold_vctrl_v: np.ndarray
    hold_c1_v: np.ndarray
    noise_f_hz: np.ndarray
    pump_a2_per_hz: np.ndarray
    vctrl_v2_per_hz: np.ndarray
    ring_dbc_per_hz: dict        # n -> array over noise_f_hz
    ref_dbc_per_hz: float
    aperture_s: np.ndarray
    phase_offset_s: np.ndarray
    duty: np.ndarray
    code_delay_s: np.ndarray     # 4 x 63, codes -31..+31
    sclk_jitter_s: float
    trim_source: str = "measured"
    sclk_spread_ppm: float = 0.0
    sclk_modulation_hz: float = 31.5e3
    charge: dict = field(default_factory=dict)   # n -> Charge of a locked period at its lock point

    @property
    def has_noise(self):
        return self.noise_f_hz is not None

    @property
    def period_s(self):
        return 1.0 / self.ref_hz

    @property
    def usable_vctrl(self):
        return 0.3 * self.vcore, 0.7 * self.vcore

    def ring_hz(self, band, vctrl):
        return self.bands[band](vctrl)

    def kvco_hz_per_v(self, band, vctrl):
        return self.bands[band].derivative(vctrl)

    def icp_a(self, vctrl):
        return 0.5 * (self.up(vctrl) + self.dn(vctrl))

    def code_delay(self, phase, code):
        return float(self.code_delay_s[phase][int(code) + 31])


def _number(section, key, positive=False, signed=False):
    value = section.get(key) if isinstance(section, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{key} must be positive, got {value!r}")
    if not signed and value < 0:
        raise ValueError(f"{key} must not be negative, got {value!r}")
    return float(value)


def _array(section, key, length=None, positive=False, nonnegative=False, least=2):
    raw = section.get(key) if isinstance(section, dict) else None
    if not isinstance(raw, list) or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in raw):
        raise ValueError(f"{key} must be a list of numbers")
    values = np.asarray(raw, dtype=float)
    if values.size < least:
        raise ValueError(f"{key} holds {values.size} values, at least {least} needed")
    if length is not None and values.size != length:
        raise ValueError(f"{key} holds {values.size} values, {length} expected")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{key} holds a non-finite value")
    if positive and np.any(values <= 0):
        raise ValueError(f"{key} must be positive")
    if nonnegative and np.any(values < 0):
        raise ValueError(f"{key} must not be negative")
    return values


def _rising(values, key):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{key} must rise")
    return values


def _section(d, key):
    if not isinstance(d.get(key), dict):
        raise ValueError(f"parameter section {key} is missing")
    return d[key]


def _bands(section):
    bands = {}
    for name, band in section.items():
        if not name.isdigit() or not 0 <= int(name) <= 7:
            raise ValueError(f"band {name!r} is not 0 to 7")
        vctrl = _rising(_array(band, "vctrl_v", least=5), f"band {name} vctrl_v")
        ring = _rising(_array(band, "f_hz", len(vctrl), positive=True), f"band {name} f_hz")
        bands[int(name)] = Curve(vctrl, ring)
    if not bands:
        raise ValueError("no band given")
    return bands


def _trim(section):
    delay = section.get("code_delay_s")
    if not isinstance(delay, list) or len(delay) != 4:
        raise ValueError("code_delay_s must hold four lists")
    table = np.array([_array({"row": row}, "row", CODES) for row in delay])
    duty = _array(section, "duty", 4)
    if np.any((duty <= 0) | (duty >= 1)):
        raise ValueError("duty must lie between 0 and 1")
    return dict(aperture_s=_array(section, "aperture_s", 4),
                phase_offset_s=_array(section, "phase_offset_s", 4),
                duty=duty, code_delay_s=table,
                sclk_jitter_s=_number(section, "sclk_jitter_s"),
                sclk_spread_ppm=_number(section, "sclk_spread_ppm"),
                sclk_modulation_hz=_number(section, "sclk_modulation_hz", positive=True))


def _charge(section):
    records = {}
    for name, entry in section.items():
        if not name.isdigit() or int(name) not in RATES:
            raise ValueError(f"charge rate {name!r} is not one of {RATES}")
        if not isinstance(entry, dict):
            raise ValueError(f"charge {name} must be a section")
        harmonic = _array(entry, "harmonic_a", 2)
        records[int(name)] = Charge(vctrl_v=_number(entry, "vctrl_v", positive=True),
                                    net_c=_number(entry, "net_c", signed=True),
                                    error_s=_number(entry, "error_s", signed=True),
                                    harmonic_a=complex(harmonic[0], harmonic[1]))
    if not records:
        raise ValueError("charge section holds no rate")
    return records


def nominal_trim():
    steps = np.arange(-31, 32) * 1e-12
    return dict(aperture_s=np.zeros(4), phase_offset_s=np.zeros(4), duty=np.full(4, 0.5),
                code_delay_s=np.tile(steps, (4, 1)), sclk_jitter_s=2e-12,
                sclk_spread_ppm=300.0, sclk_modulation_hz=31.5e3)


def from_dict(d):
    if not isinstance(d, dict):
        raise ValueError("parameters must be a JSON object")
    for key in REQUIRED:
        _section(d, key)

    pump = d["pump"]
    pump_v = _rising(_array(pump, "vctrl_v"), "pump vctrl_v")
    up = _array(pump, "up_a", len(pump_v), positive=True)
    dn = _array(pump, "dn_a", len(pump_v), positive=True)
    leak = _array(pump, "leak_a", len(pump_v))

    hold = d["hold"]
    hold_t = _rising(_array(hold, "t_s", nonnegative=True), "hold t_s")

    # the loop bench's step response needs no noise run, so its file has no noise section
    if "noise" in d:
        noise = _section(d, "noise")
        noise_f = _rising(_array(noise, "f_hz", positive=True), "noise f_hz")
        ring_noise = noise.get("ring_dbc_per_hz")
        if not isinstance(ring_noise, dict):
            raise ValueError("ring_dbc_per_hz is missing")
        sources = dict(
            noise_f_hz=noise_f,
            pump_a2_per_hz=_array(noise, "pump_a2_per_hz", len(noise_f), positive=True),
            vctrl_v2_per_hz=_array(noise, "vctrl_v2_per_hz", len(noise_f), positive=True),
            ring_dbc_per_hz={n: _array(ring_noise, str(n), len(noise_f)) for n in RATES},
            ref_dbc_per_hz=_number(noise, "ref_dbc_per_hz", signed=True))
    else:
        sources = dict(noise_f_hz=None, pump_a2_per_hz=None, vctrl_v2_per_hz=None,
                       ring_dbc_per_hz={}, ref_dbc_per_hz=None)

    if "trim" in d:
        trim, trim_source = _trim(_section(d, "trim")), "measured"
    else:
        trim, trim_source = nominal_trim(), "nominal"

    # the design's nominal values come from no transistor run, so they have no charge section
    charge = _charge(_section(d, "charge")) if "charge" in d else {}

    filt = d["filter"]
    corner = d.get("corner")
    if not isinstance(corner, str):
        raise ValueError("corner must be a name")
    return Parameters(
        corner=corner, temp_c=_number(d, "temp_c", signed=True),
        vdd=_number(d, "vdd", positive=True), vcore=_number(d, "vcore", positive=True),
        ref_hz=_number(d, "ref_hz", positive=True), bands=_bands(d["bands"]),
        up=Curve(pump_v, up, hold=True), dn=Curve(pump_v, dn, hold=True),
        leak=Curve(pump_v, leak, hold=True),
        reset_s=_number(d["pfd"], "reset_s"), divider_delay_s=_number(d["divider"], "delay_s"),
        r_ohm=_number(filt, "r_ohm", positive=True), c1_f=_number(filt, "c1_f", positive=True),
        c2_f=_number(filt, "c2_f", positive=True),
        hold_t_s=hold_t, hold_vctrl_v=_array(hold, "vctrl_v", len(hold_t)),
        hold_c1_v=_array(hold, "c1_v", len(hold_t)),
        **sources,
        trim_source=trim_source, charge=charge, **trim)


def load(path):
    try:
        with open(path) as stream:
            d = json.load(stream)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error
    except OSError as error:
        raise ValueError(f"{path} cannot be read: {error}") from error
    return from_dict(d)


def nominal_dict():
    """The design's values: eight bands 10.5% apart, each tuning 15% over
    0.36 to 0.84 V (about 0.3 f per volt), Icp 100 uA, R 4.69 kOhm,
    C1 47.0 pF, C2 1.56 pF, reset 200 ps, vcore 1.2 V."""
    vcore = 1.2
    vctrl = np.linspace(0.24, 0.96, 7)
    bands = {}
    for band in range(8):
        low = 1.85e9 * 1.105 ** band
        # slight compression toward the top, as a starved ring shows
        x = (vctrl - 0.36) / 0.48
        bands[str(band)] = {"vctrl_v": list(vctrl),
                            "f_hz": list(low * (1 + 0.15 * (x + 0.08 * x * (1 - x))))}

    pump_v = [0.0, 0.36, 0.6, 0.84, 1.2]
    # hold settling from 0 V, an exponential fit to the pump bench at tt
    hold_t = np.linspace(0.0, 4e-6, 81)
    vmid = vcore / 2
    noise_f = np.logspace(3, 8, 51)
    ring = {}
    for n in RATES:
        # -95 dBc/Hz at 1 MHz for 2.4 GHz, flicker corner 100 kHz, scaled by carrier squared
        level = -95 + 20 * math.log10(n / 24) - 20 * np.log10(noise_f / 1e6)
        ring[str(n)] = list(level + 10 * np.log10(1 + 1e5 / noise_f))
    return {
        "corner": "nominal", "temp_c": 27.0, "vdd": 1.5, "vcore": vcore, "ref_hz": 1.0e8,
        "bands": bands,
        "pump": {"vctrl_v": pump_v, "up_a": [100e-6] * 5, "dn_a": [100e-6] * 5, "leak_a": [0.0] * 5},
        "pfd": {"reset_s": 200e-12},
        # estimate for two CML stages and the CMOS counter, not a bench figure
        "divider": {"delay_s": 400e-12},
        "filter": {"r_ohm": 4.69e3, "c1_f": 47.0e-12, "c2_f": 1.56e-12},
        "hold": {"t_s": list(hold_t), "vctrl_v": list(vmid * (1 - np.exp(-hold_t / 260e-9))),
                 "c1_v": list(vmid * (1 - np.exp(-hold_t / 340e-9)))},
        "noise": {"f_hz": list(noise_f), "pump_a2_per_hz": [2.2e-23] * len(noise_f),
                  "vctrl_v2_per_hz": [2.5e-17] * len(noise_f), "ring_dbc_per_hz": ring,
                  "ref_dbc_per_hz": -150.0},
    }


def nominal():
    return from_dict(nominal_dict())
