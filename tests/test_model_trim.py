import numpy as np
import pytest

from model import params, trim
from model.trim import PhaseSampler

RATE = 2.4e9
PERIOD = 1 / RATE
SCLK = 97.3e6


def with_offsets(offsets_ps, duty=None):
    p = params.nominal()
    p.phase_offset_s = np.asarray(offsets_ps, dtype=float) * 1e-12
    if duty is not None:
        p.duty = np.asarray(duty, dtype=float)
    return p


def measured_ps(p, codes=(0, 0, 0, 0), sclk=SCLK, count=262144, mixed=0.0, seed=1):
    words = PhaseSampler(p, RATE, sclk, seed).words(codes, count, mixed)
    return trim.spacings_from_counts(trim.pair_counts(words), count, PERIOD) * 1e12


# counting

def test_spacings_from_counts_known_answer():
    spacing = trim.spacings_from_counts([16384, 16000, 16768, 16384], 65536, PERIOD)
    assert spacing * 1e12 == pytest.approx([104.167, 101.725, 106.608, 104.167], abs=1e-3)


def test_spacings_from_counts_rejects_garbled_counts():
    for counts in ([1, 2, 3], [1, 2, 3, np.nan], [1, 2, 3, -4]):
        with pytest.raises(ValueError):
            trim.spacings_from_counts(counts, 100, PERIOD)
    with pytest.raises(ValueError):
        trim.spacings_from_counts([160, 60, 0, 0], 100, PERIOD)
    with pytest.raises(ValueError):
        trim.spacings_from_counts([1, 1, 1, 1], 0, PERIOD)


def test_pair_counts_read_each_pair_in_order():
    # 0b0011: c0 and c90 high, so only the pair c90 to c180 counts
    words = np.array([0b0011, 0b0001, 0b1100, 0b0110], dtype=np.uint8)
    assert list(trim.pair_counts(words)) == [1, 1, 1, 1]
    assert list(trim.pair_counts(np.array([0b0011] * 3, dtype=np.uint8))) == [0, 3, 0, 0]
    with pytest.raises(ValueError):
        trim.pair_counts(np.array([], dtype=np.uint8))
    with pytest.raises(ValueError):
        trim.pair_counts(np.array([0.5, 3.0]))


# sampling

def test_equal_phases_read_a_quarter_period():
    assert measured_ps(with_offsets([0, 0, 0, 0])) == pytest.approx([104.17] * 4, abs=0.6)


def test_a_late_c90_widens_the_first_spacing_and_narrows_the_second():
    spacing = measured_ps(with_offsets([0, 5, 0, 0]))
    assert spacing[0] == pytest.approx(109.17, abs=0.6)
    assert spacing[1] == pytest.approx(99.17, abs=0.6)


def test_codes_move_the_edges_like_offsets():
    spacing = measured_ps(with_offsets([0, 0, 0, 0]), codes=(0, 0, 4, 0))
    assert spacing[1] == pytest.approx(108.17, abs=0.6)
    assert spacing[2] == pytest.approx(100.17, abs=0.6)


def test_aperture_offset_reads_as_an_earlier_edge():
    p = with_offsets([0, 0, 0, 0])
    p.aperture_s = np.array([0.0, 3e-12, 0.0, 0.0])
    spacing = measured_ps(p)
    assert spacing[0] == pytest.approx(101.17, abs=0.6)


def test_duty_does_not_move_spacings_unless_bits_are_mixed():
    p = with_offsets([0, 0, 0, 0], duty=[0.53, 0.47, 0.53, 0.47])
    assert measured_ps(p, count=1 << 20) == pytest.approx([104.17] * 4, abs=0.5)
    mixed = measured_ps(p, count=1 << 20, mixed=0.05)
    assert np.max(np.abs(mixed - 104.17)) > 0.5


def test_commensurate_sclk_is_blind():
    # 100 MHz x 32/33 at 3.2 GHz puts every sample on the same point of the period
    p = with_offsets([0, 5, 0, 0])
    p.sclk_jitter_s = 0.0
    words = PhaseSampler(p, 3.2e9, 1e8 * 32 / 33, seed=4, spread_ppm=0).words((0, 0, 0, 0), 65536)
    assert len(np.unique(words)) == 1


def test_sampler_rejects_bad_codes_and_counts():
    sampler = PhaseSampler(params.nominal(), RATE, SCLK)
    with pytest.raises(ValueError):
        sampler.words((0, 0, 32, 0), 10)
    with pytest.raises(ValueError):
        sampler.words((0, 0, 0), 10)
    with pytest.raises(ValueError):
        sampler.words((0, 0, 0, 0), 0)
    with pytest.raises(ValueError):
        sampler.words((0, 0, 0, 0), 10, mixed=1.5)


def test_spread_keeps_the_mean_rate_over_whole_modulation_periods():
    # 3,000 samples a modulation period, so every 3,000th instant lies on the plain grid
    p = params.nominal()
    sclk = 97e6
    plain = PhaseSampler(p, RATE, sclk, seed=2, spread_ppm=0).instants(9001)
    spread = PhaseSampler(p, RATE, sclk, seed=2, spread_ppm=1000, modulation_hz=sclk / 3000).instants(9001)
    assert spread[[0, 3000, 6000, 9000]] - plain[[0, 3000, 6000, 9000]] == pytest.approx([0] * 4, abs=1e-6)
    assert np.max(np.abs(spread - plain)) > 1


def test_spread_instant_error_spans_deviation_times_period_over_four():
    # 1,000 ppm at 32 kHz: 1e-3 x 31.25 us / 4 = 7.81 ns peak to peak
    p = params.nominal()
    plain = PhaseSampler(p, RATE, SCLK, seed=3, spread_ppm=0).instants(20000)
    sampler = PhaseSampler(p, RATE, SCLK, seed=3, spread_ppm=1000, modulation_hz=32e3)
    error_s = (sampler.instants(20000) - plain) * PERIOD
    assert np.ptp(error_s) == pytest.approx(7.81e-9, rel=0.03)
    half = PhaseSampler(p, RATE, SCLK, seed=3, spread_ppm=500, modulation_hz=32e3)
    assert np.ptp((half.instants(20000) - plain) * PERIOD) == pytest.approx(3.91e-9, rel=0.03)


def test_spread_defaults_to_the_parameters():
    p = params.nominal()
    p.sclk_spread_ppm = 1500
    p.sclk_modulation_hz = 30e3
    given = PhaseSampler(params.nominal(), RATE, SCLK, seed=5, spread_ppm=1500, modulation_hz=30e3).instants(5000)
    assert np.array_equal(PhaseSampler(p, RATE, SCLK, seed=5).instants(5000), given)


def test_spread_runs_on_across_calls():
    p = params.nominal()
    whole = PhaseSampler(p, RATE, SCLK, seed=4, spread_ppm=2000).instants(30000)
    sampler = PhaseSampler(p, RATE, SCLK, seed=4, spread_ppm=2000)
    parts = np.concatenate([np.mod(sampler.instants(10000), 1.0) for _ in range(3)])
    assert np.max(np.abs(np.mod(whole - parts + 0.5, 1.0) - 0.5)) < 1e-6


def test_independent_counts_are_binomial():
    # 4,096 samples, share 1/4: sqrt(4096 x 0.25 x 0.75) = 27.7 counts rms
    p = with_offsets([0, 0, 0, 0])
    counts = np.array([trim.pair_counts(PhaseSampler(p, 3.2e9, 1e8 * 32 / 33, seed=seed, independent=True)
                                        .words((0, 0, 0, 0), 4096)) for seed in range(200)])
    assert np.all(np.abs(counts - 1024) < 5 * 27.7)
    assert np.std(counts[:, 1]) == pytest.approx(27.7, rel=0.15)
    assert np.mean(counts) == pytest.approx(1024, abs=5)


def test_independent_samples_see_a_late_c90_at_a_commensurate_sclk():
    p = with_offsets([0, 5, 0, 0])
    words = PhaseSampler(p, 3.2e9, 1e8 * 32 / 33, seed=4, independent=True).words((0, 0, 0, 0), 1 << 20)
    spacing = trim.spacings_from_counts(trim.pair_counts(words), 1 << 20, 1 / 3.2e9) * 1e12
    assert spacing[0] == pytest.approx(83.13, abs=0.5)
    assert spacing[1] == pytest.approx(73.13, abs=0.5)


def test_sampler_rejects_bad_spread_and_modes():
    p = params.nominal()
    for arguments in ({"spread_ppm": -1}, {"spread_ppm": 1e5}, {"modulation_hz": 0}, {"modulation_hz": 2e6},
                      {"spread_ppm": 1000, "independent": True}, {"spread_ppm": float("nan")}):
        with pytest.raises(ValueError):
            PhaseSampler(p, RATE, SCLK, **arguments)


# decisions

def pairs_for(late, averaging=4):
    """Pair counts that read the given lates, which must sum to zero and
    differ from late0 by multiples of four."""
    assert sum(late) == 0 and all((x - late[0]) % 4 == 0 for x in late)
    quarter = averaging * trim.UPDATE // 4
    edge = [0] + [(x - late[0]) // 4 for x in late[1:]]
    error = [edge[1] - edge[0], edge[2] - edge[1], edge[3] - edge[2], -edge[3]]
    return [quarter + x for x in error]


# the step readings take 16 updates, four times the counts of the 4-update scale of the step
STEP_QUARTER = 4 * trim.UPDATE
STEP_SCALE = 4


def learnt(step=100, rate=24, codes=(0, 0, 0, 0)):
    logic = trim.TrimLogic(rate, codes)
    quarter = STEP_QUARTER
    logic.take([quarter] * 4)
    change = STEP_SCALE * 16 * step if logic.codes[0] > codes[0] else -STEP_SCALE * 16 * step
    logic.take([quarter - change, quarter, quarter, quarter + change])
    assert not logic.fail and logic.step == step
    return logic


def quiet(averaging):
    return pairs_for([0, 0, 0, 0], averaging)


def raised_to(averaging, logic=None):
    logic = logic or learnt()
    while logic.averaging < averaging:
        logic.take(quiet(logic.averaging))
    return logic


def test_common_code_is_the_mean_rounded_toward_zero():
    assert list(trim.remove_common(np.array([3, 5, 2, 4]))) == [0, 2, -1, 1]
    assert list(trim.remove_common(np.array([-3, -5, -2, -4]))) == [0, -2, 1, -1]
    assert list(trim.remove_common(np.array([-1, 5, 2, 0]))) == [-2, 4, 1, -1]


def test_common_code_keeps_every_code_in_range():
    assert list(trim.remove_common(np.array([31, 31, 31, -20]))) == [20, 20, 20, -31]
    assert list(trim.remove_common(np.array([-31, -31, -31, 28]))) == [-28, -28, -28, 31]


def test_late_counts_known_answer():
    # c90 100 counts late at 4 updates
    assert trim.late_counts([16484, 16284, 16384, 16384], 4) == [-100, 300, -100, -100]
    assert trim.late_counts([65436, 65636, 65536, 65536], 16) == [100, -300, 100, 100]
    assert trim.late_counts(pairs_for([-4000, 2000, 2000, 0], 64), 64) == [-4000, 2000, 2000, 0]


def test_decision_classes():
    assert trim.decision_class([0, 0, 0, 0], [1, -1, 0, 0]) == "quiet"
    assert trim.decision_class([-1, 1, 0, 0], [1, -1, 0, 0]) == "reversal"
    assert trim.decision_class([-1, 0, 0, 0], [1, -1, 0, 0]) == "reversal"
    assert trim.decision_class([-1, 0, 1, 0], [1, -1, 0, 0]) == "progress"
    assert trim.decision_class([1, 0, 0, 0], [1, -1, 0, 0]) == "progress"


@pytest.mark.parametrize("averaging, band", [(4, 200), (16, 800), (64, 3200)])
def test_dead_band_at_each_averaging(averaging, band):
    logic = raised_to(averaging)
    logic.take(pairs_for([band, -band, 0, 0], averaging))
    assert list(logic.codes) == [0, 0, 0, 0]
    if averaging < 64:
        assert logic.averaging == 4 * averaging and not logic.done
    else:
        assert logic.done and logic.ending == "quiet"

    for sign in (1, -1):
        logic = raised_to(averaging)
        third = sign * (band + 1) // 3
        logic.take(pairs_for([sign * (band + 1), -third, -third, -third], averaging))
        assert list(logic.codes) == [-sign, 0, 0, 0]
        assert logic.averaging == averaging and not logic.done


def test_quiet_raises_the_averaging_and_ends_at_64():
    logic = learnt()
    assert logic.updates == 4 and logic.updates_used == 0
    logic.take(quiet(4))
    assert logic.averaging == 16 and logic.updates == 16
    logic.take(quiet(16))
    assert logic.averaging == 64 and logic.updates == 64 and not logic.done
    logic.take(quiet(64))
    assert logic.done and not logic.fail and logic.ending == "quiet"
    assert logic.decisions == 3 and logic.updates_used == 84 and logic.updates == 0
    with pytest.raises(RuntimeError):
        logic.take(quiet(64))


def test_reversal_only_raises_the_averaging():
    logic = learnt()
    logic.take(pairs_for([-300, 100, 100, 100]))
    assert list(logic.codes) == [1, 0, 0, 0] and logic.averaging == 4
    logic.take(pairs_for([300, -100, -100, -100]))
    assert list(logic.codes) == [0, 0, 0, 0] and logic.averaging == 16
    assert list(logic.last) == [-1, 0, 0, 0]


def test_reversal_with_a_new_move_keeps_the_averaging():
    logic = learnt()
    logic.take(pairs_for([-300, 100, 100, 100]))
    logic.take(pairs_for([300, -300, 0, 0]))
    assert list(logic.codes) == [0, 1, 0, 0] and logic.averaging == 4


def at_64_after_a_move():
    logic = learnt()
    logic.take(pairs_for([300, -100, -100, -100]))
    logic = raised_to(64, logic)
    assert list(logic.codes) == [-1, 0, 0, 0] and list(logic.last) == [-1, 0, 0, 0]
    return logic


@pytest.mark.parametrize("second, codes", [
    ([0, 3600, -3600, 0], [0, 0, 0, 0]),
    ([0, 4400, -4400, 0], [-1, 0, 0, 0]),
    ([0, 4000, -4000, 0], [-1, 0, 0, 0]),
])
def test_pair_ending_keeps_the_better_set(second, codes):
    logic = at_64_after_a_move()
    logic.take(pairs_for([-4000, 2000, 2000, 0], 64))
    assert list(logic.codes) == [0, 0, 0, 0] and not logic.done
    logic.take(pairs_for(second, 64))
    assert logic.done and logic.ending == "pair"
    assert list(logic.codes) == codes


def progress_at_64(scores):
    """Progress decisions at 64 that move c1 up and c2 down, each reading
    scoring as given, until the trim ends. Returns the codes of each reading."""
    logic = raised_to(64)
    sets = []
    for score in scores:
        sets.append(list(logic.codes))
        logic.take(pairs_for([0, -score, score, 0], 64))
        if logic.done or logic.fail:
            return logic, sets
    raise AssertionError("the budget did not end the trim")


@pytest.mark.parametrize("better, worse", [(3, 10), (10, 3)])
def test_budget_ends_on_the_best_set_read_at_64(better, worse):
    scores = [4000] * 16
    scores[better] = 3300
    scores[worse] = 3600
    logic, sets = progress_at_64(scores)
    assert logic.done and logic.ending == "budget"
    assert logic.decisions == 18 and logic.updates_used == 20 + 16 * 64
    assert list(logic.codes) == sets[better]


def test_budget_ties_keep_the_earlier_set():
    logic, sets = progress_at_64([4000, 3600, 4000, 3600] + [4000] * 12)
    assert list(logic.codes) == sets[1]


def test_progress_raises_the_averaging_after_its_level_bound():
    logic = learnt()
    early = [[-300, 100, 100, 100], [100, -300, 100, 100], [100, 100, -300, 100], [100, 100, 100, -300]]
    for decision in range(32):
        assert logic.averaging == 4 and not logic.done and not logic.fail
        logic.take(pairs_for(early[decision % 4]))
    assert logic.averaging == 16
    for decision in range(16):
        assert logic.averaging == 16 and not logic.done and not logic.fail
        logic.take(pairs_for([4 * x for x in early[decision % 4]], 16))
    assert logic.averaging == 64 and not logic.done and not logic.fail
    assert logic.decisions == 48 and logic.updates_used == 32 * 4 + 16 * 16


def test_a_quiet_reading_restarts_the_level_count():
    logic = learnt()
    logic.take(pairs_for([-300, 100, 100, 100]))
    logic.take(quiet(4))
    assert logic.averaging == 16
    early = [[-1200, 400, 400, 400], [400, -1200, 400, 400]]
    for decision in range(15):
        logic.take(pairs_for(early[decision % 2], 16))
    assert logic.averaging == 16
    logic.take(pairs_for(early[1], 16))
    assert logic.averaging == 64


def test_discards_between_progress_use_the_budget_and_time_out():
    logic = learnt()
    early = [[-300, 100, 100, 100], [100, -300, 100, 100], [100, 100, -300, 100], [100, 100, 100, -300]]
    decision = 0
    while not (logic.done or logic.fail):
        scale = logic.averaging // 4
        logic.take(pairs_for([scale * x for x in early[decision % 4]], logic.averaging))
        decision += 1
        if logic.done or logic.fail:
            break
        for _ in range(2):
            logic.take(quiet(logic.averaging), discarded=True)
        assert logic.averaging < 64
    assert logic.fail and logic.cause == "timeout" and not logic.done
    assert logic.updates_used >= trim.UPDATE_BUDGET


def test_discarded_readings_count_toward_the_budget_only_after_learning():
    logic = trim.TrimLogic(24)
    logic.take([STEP_QUARTER] * 4, discarded=True)
    assert logic.updates_used == 0 and logic.learning
    logic = learnt()
    logic.take(pairs_for([-300, 100, 100, 100]), discarded=True)
    assert logic.updates_used == 4 and logic.decisions == 0
    assert list(logic.codes) == [0, 0, 0, 0]


def test_two_outward_decisions_in_a_row_end_in_range():
    logic = learnt(codes=(0, 31, -31, 0))
    logic.take(pairs_for([100, -300, 100, 100]))
    assert not logic.fail and logic.averaging == 16 and logic.outward_last
    logic.take(pairs_for([400, -1200, 400, 400], 16))
    assert logic.fail and logic.cause == "range"
    assert list(logic.codes) == [0, 31, -31, 0]


def test_an_inward_decision_between_outward_ones_clears_range():
    logic = learnt(codes=(0, 31, -31, 0))
    logic.take(pairs_for([100, -300, 100, 100]))
    logic.take(pairs_for([-1200, 400, 400, 400], 16))
    assert list(logic.codes) == [1, 31, -31, 0] and not logic.outward_last
    logic.take(pairs_for([400, -1200, 400, 400], 16))
    assert not logic.fail and logic.outward_last


def test_step_is_floored_and_refused_below_half_the_least():
    quarter = STEP_QUARTER
    logic = trim.TrimLogic(24)
    assert logic.updates == trim.STEP_AVERAGING == 16
    logic.take([quarter] * 4)
    assert list(logic.codes) == [16, 0, 0, 0] and logic.updates == 16
    # 4863 counts over 128 (32 codes at four times the counts) is 37.99, floored to 37, below 76 >> 1
    logic.take([quarter - 2431, quarter, quarter, quarter + 2432])
    assert logic.fail and logic.cause == "step" and logic.step_measured == 37
    assert list(logic.codes) == [0, 0, 0, 0] and logic.decisions == 0

    logic = trim.TrimLogic(24)
    logic.take([quarter] * 4)
    logic.take([quarter - 2432, quarter, quarter, quarter + 2432])
    assert not logic.fail and logic.step_measured == 38 and logic.step == 76
    assert logic.updates == 4


@pytest.mark.parametrize("rate, measured, held", [(24, 50, 76), (24, 100, 100), (24, 400, 315),
                                                  (32, 100, 102), (28, 400, 367)])
def test_step_is_held_between_the_bounds(rate, measured, held):
    quarter = STEP_QUARTER
    logic = trim.TrimLogic(rate)
    logic.take([quarter] * 4)
    logic.take([quarter - 64 * measured, quarter, quarter, quarter + 64 * measured])
    assert logic.step_measured == measured and logic.step == held and not logic.fail


def test_step_from_a_positive_c0_moves_it_down():
    quarter = STEP_QUARTER
    logic = trim.TrimLogic(24, codes=(5, 0, 0, -5))
    logic.take([quarter] * 4)
    assert list(logic.codes) == [-11, 0, 0, -5]
    logic.take([quarter + 6400, quarter, quarter, quarter - 6400])
    assert logic.step == 100 and not logic.fail
    assert list(logic.codes) == [5, 0, 0, -5]


@pytest.mark.parametrize("counts", [
    [16384, 16384, 16384],
    [16384] * 5,
    [16384, 16384, -1, 16384],
    [16384, 16384, 16384.5, 16384],
    [16384.0, 16384, 16384, 16384],
    [16384, None, 16384, 16384],
    [16384, True, 16384, 16384],
    [16384, 262145, 16384, 16384],
    "abcd",
    None,
])
def test_garbled_counts_raise(counts):
    logic = learnt()
    with pytest.raises(ValueError):
        logic.take(counts)
    with pytest.raises(ValueError):
        trim.TrimLogic(24).take(counts)


def test_bad_rate_or_codes_raise():
    with pytest.raises(ValueError):
        trim.TrimLogic(30)
    with pytest.raises(ValueError):
        trim.TrimLogic(24, codes=(0, 32, 0, 0))
    with pytest.raises(ValueError):
        trim.TrimLogic(24, codes=(0, 0, 0))


def test_numpy_counts_are_taken():
    logic = learnt()
    logic.take(np.array(pairs_for([-300, 100, 100, 100]), dtype=np.int64))
    assert list(logic.codes) == [1, 0, 0, 0]


# trim on the model

def test_trim_reaches_equal_spacing_without_counting_noise():
    result = trim.run_trim(with_offsets([0, 3, -4, 6]), RATE, SCLK, binomial=False)
    assert result["done"] and not result["fail"] and result["ending"] == "quiet"
    assert np.max(np.abs(result["spacing_error_s"])) < 1e-15
    assert list(result["codes"] - result["codes"][0]) == [0, -3, 4, -6]
    assert result["step_measured"] == pytest.approx(157.3, abs=2)
    assert result["updates_used"] >= 84


def test_trim_with_counting_noise_ends_within_a_step():
    result = trim.run_trim(with_offsets([0, 3, -4, 6]), RATE, SCLK)
    assert result["done"] and not result["fail"]
    assert result["ending"] in ("quiet", "pair", "budget")
    assert result["updates_used"] <= trim.UPDATE_BUDGET + 64
    assert np.max(np.abs(result["spacing_error_s"])) <= 1e-12 + 1e-15


def test_trim_fails_on_a_dead_trim():
    p = with_offsets([0, 3, -4, 6])
    p.code_delay_s = np.zeros((4, 63))
    result = trim.run_trim(p, RATE, SCLK)
    assert result["fail"] and result["cause"] == "step"


def test_trim_fails_beyond_range():
    result = trim.run_trim(with_offsets([0, 45, 0, -45]), RATE, SCLK)
    assert result["fail"] and result["cause"] == "range"
    assert not result["done"]


def test_binomial_counting_noise_matches_the_budget():
    # 65,536 samples at 2.4 GHz: sqrt(0.25 x 0.75 / 65536) x 416.7 ps = 0.70 ps rms
    p = params.nominal()
    sampler = PhaseSampler(p, RATE, SCLK, seed=5, spread_ppm=0)
    draw = np.random.default_rng(5)
    spread = [trim.spacings_from_counts(trim.update_counts(sampler, (0, 0, 0, 0), 4, draw=draw),
                                        65536, PERIOD)[0] for _ in range(100)]
    assert np.std(spread) * 1e12 == pytest.approx(0.70, rel=0.2)
    plain = [trim.spacings_from_counts(trim.update_counts(sampler, (0, 0, 0, 0), 4), 65536, PERIOD)[0]
             for _ in range(20)]
    assert np.std(plain) * 1e12 < 0.2


# spread check

def test_quadrant_of_each_word():
    words = np.array([0b1001, 0b0011, 0b0110, 0b1100, 0b0000, 0b0101, 0b1111], dtype=np.uint8)
    assert list(trim.quadrants(words)) == [0, 1, 2, 3, -1, -1, -1]
    with pytest.raises(ValueError):
        trim.quadrants(np.array([], dtype=np.uint8))
    with pytest.raises(ValueError):
        trim.quadrants(np.array([0.5, 1.0]))


def test_spread_bins_compare_across_the_lag_and_the_gaps():
    # c0 high alone is quadrant 0; the word 384 later is in quadrant 1
    words = np.full(385, 0b1001, dtype=np.uint8)
    words[384] = 0b0011
    assert trim.spread_bins(words) == [0, 1, 0, 0]
    words[0], words[384] = 0b0011, 0b1001
    assert trim.spread_bins(words) == [0, 0, 0, 1]
    assert trim.spread_bins(words[:384]) == [0, 0, 0, 0]

    # the first gap is 3 words (0xE1 steps to 0xC2), so the second comparison ends on word 771
    steady = np.full(772, 0b1001, dtype=np.uint8)
    assert trim.spread_bins(steady) == [2, 0, 0, 0]
    assert trim.spread_bins(steady[:771]) == [1, 0, 0, 0]

    # a word with no single pair bit is left out
    steady[387] = 0b0101
    assert trim.spread_bins(steady) == [1, 0, 0, 0]


@pytest.mark.parametrize("bins, missing", [
    ([100, 100, 0, 0], True),
    ([0, 0, 100, 100], True),
    ([100, 0, 0, 100], True),
    ([60, 60, 40, 40], False),
    ([40, 40, 60, 60], False),
    ([56, 56, 8, 8], False),
    ([57, 56, 8, 7], True),
    ([40, 30, 30, 27], True),
])
def test_spread_missing_at_seven_eighths_in_two_bins(bins, missing):
    assert trim.spread_missing(bins) is missing


@pytest.mark.parametrize("bins", [[1, 2, 3], [1, 2, 3, -4], [1.0, 2, 3, 4], [True, 2, 3, 4], None])
def test_spread_missing_refuses_garbled_bins(bins):
    with pytest.raises((ValueError, TypeError)):
        trim.spread_missing(bins)


@pytest.mark.parametrize("rate", [2.4e9, 2.8e9, 3.2e9])
def test_spread_check_over_one_window(rate):
    p = params.nominal()
    count = trim.window_samples(97.3e6)
    assert count == 127533
    spread = PhaseSampler(p, rate, 97.3e6, seed=6).words((0, 0, 0, 0), count)
    plain = PhaseSampler(p, rate, 97.3e6, seed=6, spread_ppm=0).words((0, 0, 0, 0), count)
    assert sum(trim.spread_bins(spread)) > 250
    assert not trim.spread_missing(trim.spread_bins(spread))
    assert trim.spread_missing(trim.spread_bins(plain))


def test_trim_without_spread_is_refused():
    p = with_offsets([0, 3, 0, 0])
    p.sclk_spread_ppm = 0.0
    result = trim.run_trim(p, RATE, SCLK)
    assert result["fail"] and result["cause"] == "sclk_spread" and result["decisions"] == 0
    assert list(result["codes"]) == [0, 0, 0, 0]
