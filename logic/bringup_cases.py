import os

import cocotb
import numpy as np
from cocotb.task import bridge, resume
from cocotb.triggers import Timer

from logic import sw
from logic.bench import STATUS, Bench, registrar, spacing_error_s, status_fields, with_trim
from logic.cases import LOCK_LIMIT_US, SPACING_LIMIT_S, fix_fb
from model import params

PS = 1e-12
REF_NS = 10
SCLK_HZ = 96.28e6

# c90 late and c270 early, so that the trim must move codes of both signs to end within 2 ps
OFFSETS_PS = [0.0, 3.0, 0.0, -2.0]

# c90 70 ps late: with the other three codes free to move, 62 codes of 1 ps between two
# phases cannot reach it, so the trim must end with range
RANGE_OFFSETS_PS = [0.0, 70.0, 0.0, 0.0]

CASES = []
# CPU seconds a case took in Icarus, to split the cases into two processes of equal cost
WEIGHTS = {"bringup_24": 176.0, "bringup_28": 102.1, "bringup_32": 119.1, "range_exhausted": 100.3}


case = registrar(CASES)


class Port:
    """The bring-up library's bus, called from its bridge thread: APB transfers on the
    testbench and waits in reference cycles of simulated time."""

    def __init__(self, bench):
        self.read = resume(bench.read)
        self.write = resume(bench.write)
        self.wait = resume(self._wait)

    @staticmethod
    async def _wait(cycles):
        await Timer(cycles * REF_NS, unit="ns")


async def follow_lock(bench, figures):
    """fb becomes a fixed clock once ctrl has locked and the plant has settled, and the
    sampler words start then, as in the logic bench."""
    started = cocotb.utils.get_sim_time("ns")
    waited = await bench.wait_for(lambda b: b.locked(), 1000.0)
    if waited is None:
        return
    figures["lock_us"] = round((cocotb.utils.get_sim_time("ns") - started) / 1000.0, 2)
    figures["vctrl_v"] = round(bench.plant.vctrl, 4)
    await fix_fb(bench)
    bench.start_feed()


async def bring_up(dut, rate, p, seed):
    """Cold start from vctrl and C1 at 0 V and a bring-up by the C library; returns its
    result, its report and what the testbench saw."""
    library = sw.Library(os.environ.get("BRINGUP_LIBRARY", sw.LIBRARY))
    bench = Bench(dut, p, rate=rate, sclk_hz=SCLK_HZ, seed=seed, independent=True)
    await bench.reset()
    bench.start_plant()
    figures = {"lock_us": None}
    follower = cocotb.start_soon(follow_lock(bench, figures))
    started = cocotb.utils.get_sim_time("ns")
    result, report = await bridge(library.call)("wq_bringup", Port(bench), rate)
    figures["bringup_ms"] = round((cocotb.utils.get_sim_time("ns") - started) / 1e6, 3)
    bench.feeding = False
    bench.fixed = True
    follower.cancel()
    status = status_fields(await bench.read(STATUS))
    pins = bench.codes()
    figures.update({"result": result, "step": report["step"], "cause": report["cause"],
                    "band": report["band"], "codes": report["codes"], "polls": report["polls"],
                    "codes_at_pins": pins, "band_at_pins": int(dut.band.value),
                    "fail_cause": status["fail_cause"], "trim_fail": status["trim_fail"],
                    "spacing_error_ps": round(spacing_error_s(p, rate, pins) / PS, 3)})
    return figures


async def bringup_rate(dut, rate):
    p = with_trim(params.nominal(), phase_offset_s=np.array(OFFSETS_PS) * PS)
    figures = await bring_up(dut, rate, p, seed=rate)
    figures["pass"] = (figures["result"] == "ok" and figures["lock_us"] is not None
                       and figures["lock_us"] <= LOCK_LIMIT_US
                       and figures["codes"] == figures["codes_at_pins"]
                       and figures["band"] == figures["band_at_pins"]
                       and figures["spacing_error_ps"] <= SPACING_LIMIT_S / PS)
    return figures


@case
async def bringup_24(dut):
    return await bringup_rate(dut, 24)


@case
async def bringup_28(dut):
    return await bringup_rate(dut, 28)


@case
async def bringup_32(dut):
    return await bringup_rate(dut, 32)


@case
async def range_exhausted(dut):
    p = with_trim(params.nominal(), phase_offset_s=np.array(RANGE_OFFSETS_PS) * PS)
    figures = await bring_up(dut, 24, p, seed=90)
    figures["pass"] = (figures["result"] == "failed" and figures["step"] == "trim"
                       and figures["cause"] == "range" and figures["fail_cause"] == "range"
                       and figures["trim_fail"] == 1 and figures["codes"] == figures["codes_at_pins"])
    return figures
