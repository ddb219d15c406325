import json
import os
import time
import traceback
from dataclasses import replace

import cocotb
import numpy as np
from cocotb.triggers import Event, First, ReadOnly, RisingEdge, Timer

from logic import bounds
from model import params, plant, trim

REF_HZ = 1.0e8
SAMPLES = 65536
NDIV = {0: 24, 1: 28, 2: 32}
RATE_FIELD = {24: 24, 28: 28, 32: 32}

# register addresses
CTRL = 0x00
STATUS = 0x04
BAND = 0x08
TRIM = (0x0C, 0x10, 0x14, 0x18)
HIST = (0x1C, 0x20, 0x24, 0x28)
SCLK = 0x2C
LOCKCFG = 0x30
HOLDWAIT = 0x34
STEP = 0x38
SPREAD = (0x3C, 0x40)

# sequencer states and failure causes, as STATUS reads them
IDLE, HOLD, SEARCH, ACQUIRE, LOCKED, SCLK_MEASURE, STEP_LEARN, TRIMMING, FINE, DONE, FAIL = range(11)
CAUSES = {0: "none", 1: "no_fb", 2: "sclk_ratio", 3: "range", 4: "step", 5: "timeout", 6: "no_sclk",
          7: "sclk_spread"}
ENDINGS = {0: "", 1: "quiet", 2: "pair", 3: "budget"}
AVERAGING = {0: 4, 1: 16, 2: 64}

HEX = np.frombuffer(b"0123456789abcdef", dtype=np.uint8)


def status_fields(word):
    return {
        "state": word & 0xF,
        "band_done": (word >> 4) & 1,
        "locked": (word >> 5) & 1,
        "lol": (word >> 6) & 1,
        "trim_done": (word >> 7) & 1,
        "trim_fail": (word >> 8) & 1,
        "fail_cause": CAUSES.get((word >> 9) & 7, "unknown"),
        "write_error": (word >> 12) & 1,
        "ending": ENDINGS[(word >> 13) & 3],
        "averaging": AVERAGING.get((word >> 15) & 3, 0),
    }


def ctrl_trim_state(status, codes):
    """What the model's trim logic must agree on, as ctrl shows it."""
    return {"codes": [int(code) for code in codes], "averaging": status["averaging"], "ending": status["ending"],
            "done": status["trim_done"] == 1, "fail": status["trim_fail"] == 1,
            "cause": status["fail_cause"] if status["trim_fail"] else ""}


def model_trim_state(logic):
    return {"codes": [int(code) for code in logic.codes], "averaging": logic.averaging, "ending": logic.ending,
            "done": bool(logic.done), "fail": bool(logic.fail), "cause": logic.cause}


def signed6(value):
    value = int(value) & 0x3F
    return value - 64 if value & 0x20 else value


def with_trim(p, **changes):
    """The parameters with some of the trim section replaced (arrays of four)."""
    values = {key: np.asarray(value, dtype=float) for key, value in changes.items() if key != "sclk_jitter_s"}
    if "sclk_jitter_s" in changes:
        values["sclk_jitter_s"] = float(changes["sclk_jitter_s"])
    return replace(p, **values)


def with_step(p, step_s):
    table = np.tile(np.arange(-31, 32) * step_s, (4, 1))
    return replace(p, code_delay_s=table)


def scaled_bands(scale):
    d = params.nominal_dict()
    for curve in d["bands"].values():
        curve["f_hz"] = [f * scale for f in curve["f_hz"]]
    return params.from_dict(d)


def spacing_error_s(p, rate, codes):
    """Worst error of the four spacings at the pins against a quarter period."""
    period = 1.0 / (rate * REF_HZ)
    edges = np.array([k * period / 4 + p.phase_offset_s[k] + p.code_delay(k, codes[k]) for k in range(4)])
    spacing = np.diff(np.concatenate((edges, [edges[0] + period])))
    return float(np.max(np.abs(spacing - period / 4)))


class Bench:
    def __init__(self, dut, p, rate=24, sclk_hz=96.28e6, seed=1, mixed=0.0, independent=False,
                 words_path="words.hex"):
        self.dut = dut
        self.p = p
        self.rate = rate
        self.seed = seed
        self.mixed = mixed
        self.independent = independent
        self.words_path = words_path
        self.plant = None
        self.fixed = False
        self.feeding = False
        self.retune = Event()
        self.sclk_lowest = sclk_hz
        self.set_sclk(sclk_hz)

    # clocks and reset
    def set_sclk(self, sclk_hz):
        half_fs = int(round(1e15 / (2 * sclk_hz)))
        self.dut.sclk_stop.value = 0
        self.sclk_hz = 1e15 / (2 * half_fs)
        self.sclk_lowest = min(self.sclk_lowest, self.sclk_hz)
        self.dut.sclk_half_fs.value = half_fs
        self.sampler = trim.PhaseSampler(self.p, self.rate * REF_HZ, self.sclk_hz, seed=self.seed,
                                         independent=self.independent)
        self.seed += 1
        self.retune.set()

    def stop_sclk(self):
        self.dut.sclk_stop.value = 1

    def trim_limit_us(self):
        return bounds.trim_limit_s(self.sclk_lowest) * 1e6

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb_fixed.value = 0
        dut.fb_drive.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.ref_clk)

    # bus
    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data & 0xFFFFFFFF
        await RisingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        error = int(dut.pslverr.value)
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        data = int(dut.prdata.value)
        await RisingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return data

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def trims(self):
        return [signed6(await self.read(address)) for address in TRIM]

    async def start(self, trim_en=False):
        return await self.write(CTRL, (RATE_FIELD[self.rate] << 4) | (int(trim_en) << 1) | 1)

    # fb from the plant, one call a reference period
    def start_plant(self, vctrl=0.0, c1=0.0, phase_s=0.0):
        self.plant = plant.Plant(self.p, seed=self.seed, vctrl=vctrl, c1=c1, phase_s=phase_s)
        self.fixed = False
        cocotb.start_soon(self._drive_plant())

    async def _drive_plant(self):
        """Steps the plant once a reference period on a time base of its own,
        so that an fb pulse ending next to a ref edge cannot make it skip a period."""
        dut = self.dut
        period_fs = int(round(1e15 / REF_HZ))
        await RisingEdge(dut.ref_clk)
        switch_fs = 6000000
        while True:
            hold = bool(int(dut.hold.value))
            band = int(dut.band.value)
            n = NDIV.get(int(dut.ndiv.value), 24)
            edges = [min(int(round(edge * 1e15)), period_fs - 2) for edge in self.plant.ref_cycle(hold, band, n)]
            last = self.fixed
            if last:
                # the plant's edges of the first half are kept, and the fixed clock takes over
                # at 6 ns, while both sources are low, so that no edge is added or lost
                edges = [edge for edge in edges if edge < switch_fs // 2]
            now = 0
            for index, edge in enumerate(edges):
                following = edges[index + 1] if index + 1 < len(edges) else period_fs
                width = max(1, min(2000000, (following - edge) // 2))
                if edge > now:
                    await Timer(edge - now, unit="fs")
                dut.fb_drive.value = 1
                await Timer(width, unit="fs")
                dut.fb_drive.value = 0
                now = edge + width
            if last:
                await Timer(switch_fs - now, unit="fs")
                dut.fb_fixed.value = 1
                return
            await Timer(period_fs - now, unit="fs")

    # sampler words on q, refilled on every code change and every pass through the memory
    def start_feed(self):
        if not self.feeding:
            self.feeding = True
            cocotb.start_soon(self._feed())

    def codes(self):
        return [signed6(getattr(self.dut, f"trim{k}").value) for k in range(4)]

    async def _feed(self):
        dut = self.dut
        load = 0
        while self.feeding:
            self.retune.clear()
            words = self.sampler.words(self.codes(), SAMPLES, self.mixed)
            text = np.empty((SAMPLES, 2), dtype=np.uint8)
            text[:, 0] = HEX[words & 0xF]
            text[:, 1] = ord("\n")
            text.tofile(self.words_path)
            load = (load + 1) & 0xFFFF
            dut.load.value = load
            await First(dut.wraps.value_change, dut.trim0.value_change, dut.trim1.value_change,
                        dut.trim2.value_change, dut.trim3.value_change, self.retune.wait())

    # waits
    async def wait_for(self, condition, limit_us, poll_ns=100):
        """Polls the internal state until condition(bench) holds; returns the time waited (us) or None."""
        start = cocotb.utils.get_sim_time("ns")
        while True:
            if condition(self):
                return (cocotb.utils.get_sim_time("ns") - start) / 1000.0
            if cocotb.utils.get_sim_time("ns") - start > limit_us * 1000.0:
                return None
            await Timer(poll_ns, unit="ns")

    def state(self):
        return int(self.dut.dut.state.value)

    def locked(self):
        return int(self.dut.dut.locked.value) == 1


class Recorder:
    """One JSON line a case, so that a case that crashes still counts."""

    def __init__(self, path):
        self.path = path

    def write(self, record):
        with open(self.path, "a") as stream:
            stream.write(json.dumps(record) + "\n")


def recorder():
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_RESULTS is not set")
    return Recorder(path)


def registrar(names):
    """A decorator that registers a cocotb case under its function's name and writes its
    record even when it raises."""

    def case(function):
        name = function.__name__

        async def run(dut):
            record = {"case": name, "pass": False}
            started = time.process_time()
            try:
                record.update(await function(dut))
            except Exception as error:
                record["error"] = f"{type(error).__name__}: {error}"
                traceback.print_exc()
            record["cpu_s"] = round(time.process_time() - started, 1)
            recorder().write(record)
            assert record["pass"], record

        run.__name__ = name
        run.__qualname__ = name
        names.append(name)
        return cocotb.test()(run)

    return case
