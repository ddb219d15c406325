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
    words = PhaseSampler(p, 3.2e9, 1e8 * 32 / 33, seed=4).words((0, 0, 0, 0), 65536)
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
    plain = PhaseSampler(p, RATE, sclk, seed=2).instants(9001)
    spread = PhaseSampler(p, RATE, sclk, seed=2, spread_ppm=1000, modulation_hz=sclk / 3000).instants(9001)
    assert spread[[0, 3000, 6000, 9000]] - plain[[0, 3000, 6000, 9000]] == pytest.approx([0] * 4, abs=1e-6)
    assert np.max(np.abs(spread - plain)) > 1


def test_spread_instant_error_spans_deviation_times_period_over_four():
    # 1,000 ppm at 32 kHz: 1e-3 x 31.25 us / 4 = 7.81 ns peak to peak
    p = params.nominal()
    plain = PhaseSampler(p, RATE, SCLK, seed=3).instants(20000)
    sampler = PhaseSampler(p, RATE, SCLK, seed=3, spread_ppm=1000, modulation_hz=32e3)
    error_s = (sampler.instants(20000) - plain) * PERIOD
    assert np.ptp(error_s) == pytest.approx(7.81e-9, rel=0.03)
    half = PhaseSampler(p, RATE, SCLK, seed=3, spread_ppm=500, modulation_hz=32e3)
    assert np.ptp((half.instants(20000) - plain) * PERIOD) == pytest.approx(3.91e-9, rel=0.03)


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

def test_common_code_is_the_mean_rounded_toward_zero():
    assert list(trim.remove_common(np.array([3, 5, 2, 4]))) == [0, 2, -1, 1]
    assert list(trim.remove_common(np.array([-3, -5, -2, -4]))) == [0, -2, 1, -1]
    assert list(trim.remove_common(np.array([-1, 5, 2, 0]))) == [-2, 4, 1, -1]


def test_common_code_keeps_every_code_in_range():
    assert list(trim.remove_common(np.array([31, 31, 31, -20]))) == [20, 20, 20, -31]
    assert list(trim.remove_common(np.array([-31, -31, -31, 28]))) == [-28, -28, -28, 31]


def test_decide_moves_one_code_toward_the_quarter():
    move, outward = trim.decide(np.array([300.0, -300.0, 50.0, -50.0]), np.zeros(4, dtype=int), 160.0)
    assert list(move) == [-1, 1, 0, 0] and not outward
    move, outward = trim.decide(np.array([-300.0, 0.0, 0.0, 0.0]), np.array([31, 0, 0, 0]), 160.0)
    assert list(move) == [0, 0, 0, 0] and outward


def test_trim_reaches_equal_spacing_without_counting_noise():
    result = trim.run_trim(with_offsets([0, 3, -4, 6]), RATE, SCLK, binomial=False)
    assert result["done"] and not result["fail"]
    assert np.max(np.abs(result["spacing_error_s"])) < 1e-15
    assert list(result["codes"] - result["codes"][0]) == [0, -3, 4, -6]
    assert result["step_measured"] == pytest.approx(157.3, abs=2)


def test_trim_with_counting_noise_ends_within_a_step():
    result = trim.run_trim(with_offsets([0, 3, -4, 6]), RATE, SCLK)
    assert result["done"] and not result["fail"]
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
    sampler = PhaseSampler(p, RATE, SCLK, seed=5)
    draw = np.random.default_rng(5)
    spread = [trim.spacings_from_counts(trim.update_counts(sampler, (0, 0, 0, 0), 4, draw=draw),
                                        65536, PERIOD)[0] for _ in range(100)]
    assert np.std(spread) * 1e12 == pytest.approx(0.70, rel=0.2)
    plain = [trim.spacings_from_counts(trim.update_counts(sampler, (0, 0, 0, 0), 4), 65536, PERIOD)[0]
             for _ in range(20)]
    assert np.std(plain) * 1e12 < 0.2
