import os
import traceback

from dataclasses import replace

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from logic.bench import (BAND, CTRL, DONE, FAIL, HOLDWAIT, LOCKCFG, REF_HZ, SCLK, SPREAD, STATUS, STEP, TRIM,
                         TRIMMING, SCLK_MEASURE, SEARCH, Bench, ctrl_trim_state, model_trim_state, recorder, registrar,
                         scaled_bands, spacing_error_s, status_fields, with_step, with_trim)
from model import params, plant, trim

LOCK_LIMIT_US = 15.0
SPACING_LIMIT_S = 2e-12
PS = 1e-12
SETTLED_S = 50 * PS

CASES = []
# CPU seconds a case took in Verilator, to split the cases into two processes of equal cost
WEIGHTS = {
    "cold_start_24": 9.1, "cold_start_28": 9.8, "cold_start_32": 9.3,
    "sclk_sweep": 3.4, "sclk_drift": 0.8, "trim_14ps": 13.4, "trim_beyond_range": 5.5,
    "c0_outlier": 10.6, "mixed_duty": 11.0, "step_learning": 3.1, "uneven_step": 15.6,
    "model_match": 11.7, "trim_timeout": 16.0, "commensurate_231_8": 0.7,
    "commensurate_231_8_spread": 10.3, "no_spread": 0.7,
}

# cases that fail and are kept, printed apart from the failures, each with its reason
LISTED_MISSES = {}

# causes by which ctrl refuses an sclk that would bias the histogram
SCLK_REFUSALS = ("sclk_ratio", "sclk_spread")


case = registrar(CASES)


def usable(p, vctrl):
    low, high = p.usable_vctrl
    return low <= vctrl <= high


async def cold_start(bench, trim_en=False, vctrl=0.0, c1=0.0, limit_us=LOCK_LIMIT_US):
    """Start from reset with vctrl and C1 at the given voltages; returns the lock time in us or None."""
    await bench.reset()
    bench.start_plant(vctrl=vctrl, c1=c1)
    await bench.start(trim_en)
    waited = await bench.wait_for(lambda b: b.locked() or b.state() == FAIL, limit_us)
    if waited is None or not bench.locked():
        return None
    return waited


async def fix_fb(bench):
    """fb becomes a fixed clock once the plant's phase error has settled, so
    that the change of source adds or loses no edge in a lock window."""
    await bench.wait_for(lambda b: abs(b.plant.phase_error_s) < SETTLED_S, 20.0)
    bench.fixed = True


async def finish_trim(bench):
    await fix_fb(bench)
    bench.start_feed()
    await bench.wait_for(lambda b: b.state() in (DONE, FAIL), bench.trim_limit_us(), poll_ns=20000)
    bench.feeding = False
    status = await bench.status()
    codes = await bench.trims()
    return status, codes


def trim_figures(bench, status, codes):
    return {"trim_done": status["trim_done"], "trim_fail": status["trim_fail"],
            "fail_cause": status["fail_cause"], "ending": status["ending"], "codes": codes,
            "spacing_error_ps": round(spacing_error_s(bench.p, bench.rate, codes) / PS, 3),
            "lol": status["lol"]}


async def spread_registers(bench):
    """The spread check's four bins, from SPREAD01 and SPREAD23."""
    bins = []
    for address in SPREAD:
        word = await bench.read(address)
        bins += [word & 0x1FF, (word >> 16) & 0x1FF]
    return bins


def trimmed_within(figures):
    return figures["trim_done"] == 1 and figures["spacing_error_ps"] <= SPACING_LIMIT_S / PS


# reset

@case
async def reset_unknown(dut):
    """Outputs during and after reset, with every clock running."""
    outputs = ["hold", "band", "ndiv", "trim0", "trim1", "trim2", "trim3", "prdata", "pready", "pslverr"]
    dut.fb_fixed.value = 1
    await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
    during = sum(str(getattr(dut, name).value).lower().count(c) for name in outputs for c in "xz")
    dut.rst_n.value = 1
    for _ in range(10):
        await RisingEdge(dut.ref_clk)
    after = sum(str(getattr(dut, name).value).lower().count(c) for name in outputs for c in "xz")
    dut.fb_fixed.value = 0
    return {"pass": during == 0 and after == 0, "unknown": during + after,
            "hold": str(dut.hold.value), "band": str(dut.band.value)}


# cold start at the three rates, trimmed with full 16K-sample updates

async def cold_start_trim(dut, rate):
    p = params.nominal()
    bench = Bench(dut, p, rate=rate, sclk_hz=96.28e6, seed=rate, independent=True)
    lock_us = await cold_start(bench, trim_en=True)
    figures = {"lock_us": lock_us, "band": int(dut.band.value)}
    if lock_us is None:
        return figures
    figures["vctrl_v"] = round(bench.plant.vctrl, 4)
    status, codes = await finish_trim(bench)
    figures.update(trim_figures(bench, status, codes))
    figures["pass"] = (lock_us <= LOCK_LIMIT_US and usable(p, bench.plant.vctrl)
                       and trimmed_within(figures) and figures["lol"] == 0)
    return figures


@case
async def cold_start_24(dut):
    return await cold_start_trim(dut, 24)


@case
async def cold_start_28(dut):
    return await cold_start_trim(dut, 28)


@case
async def cold_start_32(dut):
    return await cold_start_trim(dut, 32)


# target just below a band's vmid frequency

def below_vmid(rate):
    nominal = params.nominal()
    vmid = nominal.vcore / 2
    target = rate * REF_HZ
    band = min(b for b in range(8) if nominal.ring_hz(b, vmid) > target)
    scale = 1.002 * target / nominal.ring_hz(band, vmid)
    return scaled_bands(scale), band


async def below_vmid_case(dut, rate):
    p, band = below_vmid(rate)
    bench = Bench(dut, p, rate=rate, seed=rate + 1)
    lock_us = await cold_start(bench)
    figures = {"lock_us": lock_us, "band": int(dut.band.value), "expected_band": band}
    if lock_us is None:
        return figures
    figures["vctrl_v"] = round(bench.plant.vctrl, 4)
    figures["pass"] = lock_us <= LOCK_LIMIT_US and usable(p, bench.plant.vctrl) and figures["band"] == band
    bench.fixed = True
    return figures


@case
async def below_vmid_24(dut):
    return await below_vmid_case(dut, 24)


@case
async def below_vmid_28(dut):
    return await below_vmid_case(dut, 28)


@case
async def below_vmid_32(dut):
    return await below_vmid_case(dut, 32)


# hold released into a saturated dn pulse

@case
async def hold_release_collapsed(dut):
    p = params.nominal()
    bench = Bench(dut, p, rate=28, seed=5)
    await bench.reset()
    bench.start_plant()
    await bench.start()
    await FallingEdge(dut.hold)
    # vctrl pulled to ground with fb leading, as a saturated dn pulse leaves it
    bench.plant = plant.Plant(p, seed=5, vctrl=0.0, c1=bench.plant.c1, phase_s=-4e-9)
    waited = await bench.wait_for(lambda b: b.locked() or b.state() == FAIL, LOCK_LIMIT_US)
    figures = {"lock_after_release_us": waited, "state": bench.state()}
    if waited is not None and bench.locked():
        figures["vctrl_v"] = round(bench.plant.vctrl, 4)
        figures["pass"] = True
    bench.fixed = True
    return figures


# sclk across the biased zones

async def sclk_point(dut, rate, sclk_hz, seed, p=None):
    """c90 3 ps late, trimmed at one sclk; ok when ctrl refuses the ratio or trims within 2 ps."""
    p = params.nominal() if p is None else p
    bench = Bench(dut, with_trim(p, phase_offset_s=[0.0, 3 * PS, 0.0, 0.0]), rate=rate,
                  sclk_hz=sclk_hz, seed=seed)
    lock_us = await cold_start(bench, trim_en=True)
    if lock_us is None:
        bench.fixed = True
        return {"locked": False}
    status, codes = await finish_trim(bench)
    figures = trim_figures(bench, status, codes)
    figures["sclk_count"] = await bench.read(SCLK)
    figures["spread_bins"] = await spread_registers(bench)
    figures["ok"] = ((figures["trim_fail"] == 1 and figures["fail_cause"] in SCLK_REFUSALS)
                     or trimmed_within(figures))
    return figures


# the three commensurate points at the rate where each is worst, one point
# inside the 96.00 MHz zone and one clear of the 96.97 MHz zone
SWEEP = [(24, 96.0e6, 0.0), (24, 96.0e6, 40.0), (28, 100e6 * 28 / 29, 0.0),
         (32, 100e6 * 32 / 33, 0.0), (32, 100e6 * 32 / 33, 100.0)]


@case
async def sclk_sweep(dut):
    points = {}
    seed = 40
    for rate, centre, ppm in SWEEP:
        sclk_hz = centre * (1 + ppm * 1e-6)
        figures = await sclk_point(dut, rate, sclk_hz, seed)
        seed += 1
        points[f"{rate}@{sclk_hz / 1e6:.4f}"] = figures
    return {"points": points, "pass": all(f.get("ok", False) for f in points.values())}


@case
async def sclk_drift(dut):
    """sclk starts clear of the 96.97 MHz zone and drifts into it during the trim."""
    rate = 32
    centre = 100e6 * 32 / 33
    p = with_trim(params.nominal(), phase_offset_s=[0.0, 5 * PS, 0.0, 0.0])
    bench = Bench(dut, p, rate=rate, sclk_hz=centre * (1 + 600e-6), seed=60)
    lock_us = await cold_start(bench, trim_en=True)
    if lock_us is None:
        return {"locked": False}
    await fix_fb(bench)
    bench.start_feed()
    await bench.wait_for(lambda b: b.state() not in (SCLK_MEASURE,), 2000.0, poll_ns=10000)
    for step in range(8, -1, -1):
        bench.set_sclk(centre * (1 + step * 75e-6))
        await Timer(100, unit="us")
        if bench.state() in (DONE, FAIL):
            break
    status, codes = await finish_trim(bench)
    figures = trim_figures(bench, status, codes)
    figures["pass"] = ((figures["trim_fail"] == 1 and figures["fail_cause"] in SCLK_REFUSALS)
                       or trimmed_within(figures))
    return figures


# trim range

async def offset_trim(dut, offsets_ps, rate=24, mixed=0.0, duty=None, seed=70, independent=True, p=None):
    changes = {"phase_offset_s": np.asarray(offsets_ps) * PS}
    if duty is not None:
        changes["duty"] = duty
    p = with_trim(params.nominal() if p is None else p, **changes)
    bench = Bench(dut, p, rate=rate, sclk_hz=96.28e6, seed=seed, mixed=mixed, independent=independent)
    lock_us = await cold_start(bench, trim_en=True)
    if lock_us is None:
        return bench, {"locked": False}
    status, codes = await finish_trim(bench)
    return bench, trim_figures(bench, status, codes)


@case
async def trim_14ps(dut):
    _, figures = await offset_trim(dut, [14.0, 0.0, -14.0, 0.0], seed=71)
    figures["pass"] = trimmed_within(figures) and max(abs(c) for c in figures["codes"]) >= 12
    return figures


@case
async def trim_beyond_range(dut):
    """Spacing errors no code can reach; the codes are preset near the ends to save time."""
    p = with_trim(params.nominal(), phase_offset_s=np.array([40.0, -40.0, 40.0, -40.0]) * PS)
    bench = Bench(dut, p, rate=24, sclk_hz=96.28e6, seed=72)
    lock_us = await cold_start(bench)
    if lock_us is None:
        return {"locked": False}
    preset = [-28, 28, -28, 28]
    for address, code in zip(TRIM, preset):
        await bench.write(address, code & 0x3F)
    await bench.write(CTRL, (24 << 4) | 2)
    status, codes = await finish_trim(bench)
    figures = trim_figures(bench, status, codes)
    figures["pass"] = figures["trim_fail"] == 1 and figures["fail_cause"] == "range"
    return figures


@case
async def c0_outlier(dut):
    _, figures = await offset_trim(dut, [6.0, 0.0, 0.0, 0.0], seed=73, independent=False)
    figures["pass"] = trimmed_within(figures)
    return figures


@case
async def mixed_duty(dut):
    _, figures = await offset_trim(dut, [0.0, 3.0, 0.0, -3.0], mixed=0.03, duty=[0.53, 0.47, 0.53, 0.47],
                                   seed=74)
    figures["pass"] = trimmed_within(figures)
    return figures


@case
async def step_learning(dut):
    """A 0.8 ps step under counting noise with 4 ps of sclk jitter, read back from STEP."""
    rate = 24
    step_s = 0.8 * PS
    p = with_trim(with_step(params.nominal(), step_s), sclk_jitter_s=4 * PS)
    bench = Bench(dut, p, rate=rate, sclk_hz=96.28e6, seed=75)
    lock_us = await cold_start(bench, trim_en=True)
    if lock_us is None:
        return {"locked": False}
    await fix_fb(bench)
    bench.start_feed()
    await bench.wait_for(lambda b: b.state() in (TRIMMING, DONE, FAIL), bench.trim_limit_us(), poll_ns=10000)
    bench.feeding = False
    learnt = await bench.read(STEP)
    expected = step_s * rate * REF_HZ * 65536
    await bench.write(CTRL, 4)
    return {"step_counts": learnt, "expected": round(expected, 1),
            "pass": abs(learnt - expected) <= 0.1 * expected}


def uneven_table(steps_ps):
    """Code delays whose step from one code to the next repeats steps_ps, 0 at code 0."""
    steps = np.resize(np.asarray(steps_ps) * PS, 62)
    delays = np.concatenate(([0.0], np.cumsum(steps)))
    return np.tile(delays - delays[31], (4, 1))


@case
async def uneven_step(dut):
    p = replace(params.nominal(), code_delay_s=uneven_table([1.21, 0.20, 0.70, 0.65]))
    _, figures = await offset_trim(dut, [1.0, -2.3, 0.0, 1.6], seed=78, p=p)
    figures["pass"] = trimmed_within(figures)
    return figures


async def follow_trim(bench, logic, limit_us):
    """Feeds the model each reading's pair counts from ctrl's histogram and compares the two
    after every reading; returns the decisions compared and the first difference."""
    dut = bench.dut
    hist = dut.dut.hist
    compared = 0
    deadline = cocotb.utils.get_sim_time("us") + limit_us
    while True:
        if not int(hist.running.value):
            await RisingEdge(hist.running)
        discards = int(dut.dut.discards.value)
        request = int(dut.dut.request.value)
        await FallingEdge(hist.running)
        await Timer(1, unit="ps")
        counts = [int(getattr(hist, f"pair{k}").value) for k in range(4)]

        # ctrl has decided once it asks for the next reading or stops
        for _ in range(64):
            await RisingEdge(dut.ref_clk)
            if int(dut.dut.request.value) != request or bench.state() in (DONE, FAIL):
                break
        else:
            return compared, "ctrl took no decision"
        discarded = int(dut.dut.discards.value) > discards
        deciding = not logic.learning and not discarded
        logic.take(counts, discarded=discarded)
        compared += deciding

        status = await bench.status()
        ctrl = ctrl_trim_state(status, bench.codes())
        model = model_trim_state(logic)
        if status["fail_cause"] in SCLK_REFUSALS:
            return compared, "ctrl refused the sclk, which the model does not follow"
        if ctrl != model:
            return compared, {"reading": compared, "ctrl": ctrl, "model": model}
        if ctrl["done"] or ctrl["fail"]:
            return compared, None
        if cocotb.utils.get_sim_time("us") > deadline:
            return compared, "no end within the trim limit"


@case
async def model_match(dut):
    """ctrl and the model's trim logic on the same pair counts, decision by decision."""
    p = with_trim(params.nominal(), phase_offset_s=np.array([3.0, 0.0, -2.0, 0.5]) * PS)
    bench = Bench(dut, p, rate=24, sclk_hz=96.28e6, seed=79, independent=True)
    lock_us = await cold_start(bench, trim_en=True)
    if lock_us is None:
        bench.fixed = True
        return {"locked": False}
    logic = trim.TrimLogic(24, codes=bench.codes())
    limit_us = bench.trim_limit_us()
    follower = cocotb.start_soon(follow_trim(bench, logic, limit_us))
    await fix_fb(bench)
    bench.start_feed()
    await bench.wait_for(lambda b: follower.done(), limit_us, poll_ns=20000)
    bench.feeding = False
    if not follower.done():
        follower.cancel()
        return {"difference": "the comparison did not end"}
    compared, difference = follower.result()
    print(f"model_match: {compared} decisions compared")
    status, codes = await bench.status(), await bench.trims()
    figures = trim_figures(bench, status, codes)
    figures.update({"decisions_compared": compared, "model_decisions": logic.decisions,
                    "updates_used": logic.updates_used, "difference": difference})
    figures["pass"] = difference is None and compared > 2
    return figures


@case
async def trim_timeout(dut):
    """sclk stops during the first trim reading, so the reading never ends."""
    p = with_trim(params.nominal(), phase_offset_s=[0.0, 3 * PS, 0.0, 0.0])
    bench = Bench(dut, p, rate=24, sclk_hz=96.28e6, seed=76)
    lock_us = await cold_start(bench, trim_en=True)
    if lock_us is None:
        return {"locked": False}
    await fix_fb(bench)
    bench.start_feed()
    limit_us = bench.trim_limit_us()
    begun = await bench.wait_for(lambda b: b.state() in (TRIMMING, DONE, FAIL), limit_us, poll_ns=10000)
    if begun is None or bench.state() != TRIMMING:
        bench.feeding = False
        return {"trimming": False, "state": bench.state()}
    await Timer(100, unit="us")
    bench.stop_sclk()
    bench.feeding = False
    waited = await bench.wait_for(lambda b: b.state() in (DONE, FAIL), limit_us, poll_ns=20000)
    status = await bench.status()
    return {"trim_done": status["trim_done"], "trim_fail": status["trim_fail"],
            "fail_cause": status["fail_cause"], "after_stop_us": waited,
            "pass": status["trim_fail"] == 1 and status["fail_cause"] == "timeout"}


async def commensurate_point(dut, p, seed):
    """Rate 28 with sclk at 100 MHz x 32/33 (ring to sclk 231/8)."""
    figures = await sclk_point(dut, 28, 100e6 * 32 / 33, seed, p)
    figures["pass"] = figures.pop("ok", False)
    return figures


@case
async def commensurate_231_8(dut):
    """Beside no zone of the table; eight sampling points a ring period, which 2 ps of sclk
    jitter does not fill. Without the spread, which the spread check must find missing."""
    figures = await commensurate_point(dut, replace(params.nominal(), sclk_spread_ppm=0.0), seed=77)
    figures["pass"] = figures["pass"] and figures.get("fail_cause") == "sclk_spread"
    return figures


@case
async def no_spread(dut):
    """An sclk clear of every ratio but without spread is refused before the trim, and the
    spread registers show why."""
    figures = await sclk_point(dut, 24, 97.0e6, 81, replace(params.nominal(), sclk_spread_ppm=0.0))
    figures["pass"] = (figures.pop("ok", False) and figures.get("fail_cause") == "sclk_spread"
                       and trim.spread_missing(figures["spread_bins"]))
    return figures


@case
async def commensurate_231_8_spread(dut):
    """The same mean sclk with the datasheet's spread, 300 ppm peak, triangular at 31.5 kHz."""
    p = replace(params.nominal(), sclk_spread_ppm=300.0, sclk_modulation_hz=31.5e3)
    return await commensurate_point(dut, p, seed=78)


# registers

@case
async def bad_writes(dut):
    p = params.nominal()
    bench = Bench(dut, p, rate=24, seed=80)
    await bench.reset()
    checks = {}

    async def refused(name, address, data, register=None):
        before = await bench.read(register if register is not None else address)
        error = await bench.write(address, data)
        after = await bench.read(register if register is not None else address)
        flagged = status_fields(await bench.read(STATUS))["write_error"]
        await bench.write(STATUS, 1 << 12)
        checks[name] = bool(error == 1 and flagged == 1 and before == after)

    await refused("rate_30", CTRL, (30 << 4))
    await refused("trim_minus_32", TRIM[0], 0x20)
    await refused("window_8", LOCKCFG, (1 << 16) | 8)
    await refused("tolerance_0", LOCKCFG, 128)
    await refused("sclk_read_only", SCLK, 5)
    await refused("step_read_only", STEP, 5)
    await refused("spread_read_only", SPREAD[0], 5)
    await refused("unmapped", 0x80, 1, register=CTRL)

    error = await bench.write(HOLDWAIT, 120)
    checks["holdwait_taken"] = error == 0 and await bench.read(HOLDWAIT) == 120
    checks["write_error_cleared"] = status_fields(await bench.read(STATUS))["write_error"] == 0

    # rate and band during the band search, trim codes during the trim
    bench.start_plant(vctrl=0.6, c1=0.6)
    await bench.start(trim_en=True)
    await bench.wait_for(lambda b: b.state() == SEARCH, 5.0)
    await refused("rate_while_running", CTRL, (28 << 4) | 2, register=CTRL)
    await refused("band_while_searching", BAND, 0x8 | 2)
    await bench.wait_for(lambda b: b.state() == SCLK_MEASURE or b.state() == FAIL, LOCK_LIMIT_US)
    await refused("trim_while_trimming", TRIM[1], 5)
    bench.fixed = True
    await bench.write(CTRL, 4)
    checks["soft_reset_idle"] = status_fields(await bench.read(STATUS))["state"] == 0
    return {"checks": checks, "pass": all(checks.values())}


# lock time for the model bench (python3 -m logic.run --lock)

@cocotb.test()
async def lock_time(dut):
    record = {"case": "lock_time", "pass": False}
    try:
        p = params.load(os.environ["LOGIC_LOCK_PARAMS"])
        rate = int(os.environ["LOGIC_LOCK_RATE"])
        bench = Bench(dut, p, rate=rate, seed=1)
        lock_us = await cold_start(bench, limit_us=40.0)
        record.update({"lock_us": lock_us, "band": int(dut.band.value), "pass": lock_us is not None})
        if lock_us is not None:
            record["vctrl_v"] = round(bench.plant.vctrl, 4)
        bench.fixed = True
    except Exception as error:
        record["error"] = f"{type(error).__name__}: {error}"
    recorder().write(record)
    assert record["pass"], record


# trim of one mismatch sample for the phases bench (python3 -m logic.run --trim)

@cocotb.test()
async def phases_trim(dut):
    record = {"case": "phases_trim", "pass": False}
    try:
        p = params.load(os.environ["LOGIC_TRIM_PARAMS"])
        rate = int(os.environ["LOGIC_TRIM_RATE"])
        bench = Bench(dut, p, rate=rate, sclk_hz=96.28e6, seed=rate, independent=True)
        lock_us = await cold_start(bench, trim_en=True)
        record["lock_us"] = lock_us
        if lock_us is None:
            bench.fixed = True
        else:
            status, codes = await finish_trim(bench)
            record.update(trim_figures(bench, status, codes))
            record["pass"] = True
    except Exception as error:
        record["error"] = f"{type(error).__name__}: {error}"
        traceback.print_exc()
    recorder().write(record)
    assert record["pass"], record
