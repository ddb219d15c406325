import math

import numpy as np
import pytest

from wimquad import measure, noise
from wimquad.noise import NoiseError


def stepped_ring(frequency, kicks, steps, stop, drift=0.0, settle=60e-12, sample=1e-12):
    """Differential sine whose phase jumps by steps[k] at kicks[k] with a short settling tail."""
    time = np.arange(0.0, stop, sample)
    phase = 2 * math.pi * frequency * time * (1 + drift * time / stop)
    for kick, step in zip(kicks, steps):
        after = time >= kick
        phase[after] += step * (1 - 0.3 * np.exp(-(time[after] - kick) / settle))
    positive = 1.2 + 0.15 * np.sin(phase)
    negative = 1.2 - 0.15 * np.sin(phase)
    return time, positive, negative


# phase read-out

def test_kick_shift_known_steps_and_signs():
    frequency = 2.8e9
    period = 1 / frequency
    kicks = np.array([3.3, 10.6, 17.9, 25.2]) * period
    steps = np.array([0.02, -0.035, 0.01, -0.005])
    time, positive, negative = stepped_ring(frequency, kicks, steps, 34 * period)
    found = noise.kick_shifts(time, positive, negative, kicks, np.full(4, 2e-15), cycles_skipped=2)
    assert found.shift == pytest.approx(steps, abs=2e-4)
    assert found.period == pytest.approx(period, rel=1e-4)


def test_kick_phase_is_measured_from_the_rising_crossing():
    frequency = 2.4e9
    period = 1 / frequency
    kicks = np.array([3.25, 10.5, 17.75]) * period
    time, positive, negative = stepped_ring(frequency, kicks, [0.01, 0.01, 0.01], 26 * period)
    found = noise.kick_shifts(time, positive, negative, kicks, np.full(3, 1e-15), cycles_skipped=2)
    expected = 2 * math.pi * np.array([0.25, 0.5, 0.75]) + np.array([0.0, 0.01, 0.02])
    assert found.phase == pytest.approx(expected, abs=2e-3)
    swapped = noise.kick_shifts(time, negative, positive, kicks, np.full(3, 1e-15), cycles_skipped=2)
    assert (swapped.phase - found.phase) % (2 * math.pi) == pytest.approx(np.full(3, math.pi), abs=2e-3)


def test_kick_shift_ignores_a_slow_frequency_drift():
    frequency = 3.2e9
    period = 1 / frequency
    kicks = np.array([4.1, 11.4, 18.7]) * period
    steps = np.array([0.015, -0.02, 0.03])
    time, positive, negative = stepped_ring(frequency, kicks, steps, 27 * period, drift=2e-3)
    found = noise.kick_shifts(time, positive, negative, kicks, np.full(3, 1e-15), cycles_skipped=2)
    assert found.shift == pytest.approx(steps, abs=3e-4)


def test_first_kick_clears_the_start_up_drift():
    # the period settles from 12% long with a 1 ns time constant, as the ring does behind its bias
    frequency = 3.2e9
    times, nodes, charges, stop = noise.kick_plan(1 / frequency)
    steps = 0.05 * np.sin(np.arange(times.size))
    time = np.arange(0.0, stop, 1e-12)
    phase = 2 * math.pi * frequency * (time - 0.12e-9 * (1 - np.exp(-time / 1e-9)))
    for kick, step in zip(times, steps):
        after = time >= kick
        phase[after] += step * (1 - 0.3 * np.exp(-(time[after] - kick) / 60e-12))
    found = noise.kick_shifts(time, 1.2 + 0.15 * np.sin(phase), 1.2 - 0.15 * np.sin(phase), times, charges)
    assert found.shift == pytest.approx(steps, abs=5e-3)


def test_kick_shift_rejects_garbled_input():
    frequency = 2.8e9
    period = 1 / frequency
    kicks = np.array([3.3, 10.6]) * period
    time, positive, negative = stepped_ring(frequency, kicks, [0.01, 0.01], 20 * period)
    with pytest.raises(NoiseError):
        noise.kick_shifts(time, positive, negative, [], [])
    with pytest.raises(NoiseError):
        noise.kick_shifts(time, positive, negative, kicks, [1e-15, math.nan])
    with pytest.raises(NoiseError):
        noise.kick_shifts(time, positive, negative, kicks[::-1], [1e-15, 1e-15])
    with pytest.raises(NoiseError):
        noise.kick_shifts(time, np.full(time.size, 1.2), np.full(time.size, 1.2), kicks, [1e-15, 1e-15])
    with pytest.raises(NoiseError):
        noise.kick_shifts(time, positive, negative, [0.5 * period, 1.0 * period], [1e-15, 1e-15])


def test_double_kick_departure_from_the_single_kicks():
    phases = 2 * math.pi * np.arange(16) / 16 + 0.1
    before = math.pi / 2 + 0.02
    at = before + 0.05

    def kicks(gain):
        shifts = np.concatenate((1e13 * np.sin(phases) * 1e-15, [1e13 * math.sin(before) * 1e-15,
                                 gain * 2e-15 * 1e13 * math.sin(at)]))
        charges = np.concatenate((np.full(17, 1e-15), [2e-15]))
        return noise.Kicks(np.concatenate((phases, [before, at])), shifts, charges, 1 / 2.8e9)

    assert noise.linearity(kicks(1.0), ["ip"] * 18) == pytest.approx(0.0, abs=1e-6)
    # a step 1.5 times the linear one departs by half the ISF there, over an rms of 1 / sqrt 2
    expected = 0.5 * math.sin(at) * math.sqrt(2)
    assert noise.linearity(kicks(1.5), ["ip"] * 18) == pytest.approx(expected, rel=1e-3)
    assert noise.linearity(kicks(0.5), ["ip"] * 18) == pytest.approx(-expected, rel=1e-3)
    wrong = kicks(1.0)
    wrong.charge[3] = 2e-15
    with pytest.raises(NoiseError):
        noise.linearity(wrong, ["ip"] * 18)


def test_double_kick_follows_the_departures_of_its_neighbours():
    phases = 2 * math.pi * np.arange(16) / 16
    steps = np.sin(phases)
    # two single kicks at 1.2 and 1.4 rad sit off the sine in a way the series cannot follow
    for low, high in ((0.1, 0.3), (0.3, 0.1)):
        for at in (1.28, 1.32):
            true = math.sin(at) + low + (high - low) * (at - 1.2) / 0.2
            for gain, expected in ((1.0, 0.0), (1.5, 0.5 * true * math.sqrt(2))):
                kicks = noise.Kicks(
                    np.concatenate((phases, [1.2, 1.4, at])),
                    np.concatenate((steps, [math.sin(1.2) + low, math.sin(1.4) + high], [2 * gain * true])),
                    np.concatenate((np.ones(18), [2.0])), 1 / 2.8e9)
                assert noise.linearity(kicks, ["ip"] * 19) == pytest.approx(expected, abs=0.03)

    # the double kick is mapped through its own node's lag
    kicks = noise.Kicks(
        np.concatenate((phases, [1.3 + math.pi])),
        np.concatenate((steps, [2 * 1.2 * math.sin(1.3)])),
        np.concatenate((np.ones(16), [2.0])), 1 / 2.8e9)
    assert noise.linearity(kicks, ["ip"] * 16 + ["in"]) == pytest.approx(0.2 * math.sin(1.3) * math.sqrt(2), abs=0.03)


def test_kick_plan_repeats_the_last_single_kick_at_double_charge_then_single():
    period = 1 / 2.8e9
    times, nodes, charges, stop = noise.kick_plan(period)
    assert times.size == noise.KICKS + 2
    assert charges[-2] == 2 * charges[0]
    assert np.all(np.delete(charges, -2) == charges[0])
    assert nodes[-3] == nodes[-2] == nodes[-1]
    assert np.diff(times[-3:]) / period == pytest.approx([noise.CYCLES_BETWEEN] * 2)
    mapped = np.sort([((t - noise.START_UP) / period * 2 * math.pi - noise.LAG[node]) % (2 * math.pi)
                      for t, node in zip(times[:-2], nodes[:-2])])
    assert np.max(np.diff(np.append(mapped, mapped[0] + 2 * math.pi))) < 0.6
    assert stop > times[-1] + noise.CYCLES_BETWEEN * period


def test_double_kick_between_single_kicks():
    # the double kick need not be the last: here a single kick of its node follows it
    phases = 2 * math.pi * np.arange(16) / 16 + 0.1
    before, at, after = math.pi / 2 - 0.03, math.pi / 2 + 0.02, math.pi / 2 + 0.06

    def kicks(gain):
        shifts = np.concatenate((np.sin(phases), [math.sin(before), 2 * gain * math.sin(at), math.sin(after)]))
        charges = np.concatenate((np.ones(17), [2.0, 1.0]))
        return noise.Kicks(np.concatenate((phases, [before, at, after])), shifts, charges, 1 / 2.8e9)

    assert noise.linearity(kicks(1.0), ["ip"] * 19) == pytest.approx(0.0, abs=1e-6)
    expected = 0.5 * math.sin(at) * math.sqrt(2)
    assert noise.linearity(kicks(1.5), ["ip"] * 19) == pytest.approx(expected, rel=1e-3)
    assert noise.linearity(kicks(0.5), ["ip"] * 19) == pytest.approx(-expected, rel=1e-3)
    first = kicks(1.0)
    first.charge[0], first.charge[17] = 2.0, 1.0
    with pytest.raises(NoiseError):
        noise.linearity(first, ["ip"] * 19)
    none = kicks(1.0)
    none.charge[17] = 1.0
    with pytest.raises(NoiseError):
        noise.linearity(none, ["ip"] * 19)


def test_isf_fit_recovers_a_sampled_curve():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 20))
    values = 3.0 + 2.0 * np.sin(phases - 0.4) - 0.5 * np.cos(3 * phases)
    curve = noise.fourier(phases, values)
    grid = np.linspace(0, 2 * math.pi, 50)
    assert curve(grid) == pytest.approx(3.0 + 2.0 * np.sin(grid - 0.4) - 0.5 * np.cos(3 * grid), abs=1e-9)
    with pytest.raises(NoiseError):
        noise.fourier(phases[:5], values[:5])
    with pytest.raises(NoiseError):
        noise.fourier(np.full(20, 1.0), values)


def test_fit_residual_measures_what_the_series_cannot_follow():
    phases = 2 * math.pi * np.arange(22) / 22
    # the 8th harmonic is orthogonal to orders 0 to 5 on 22 even samples
    for ripple in (0.3, 0.1):
        values = 2.0 * np.sin(phases) + ripple * np.cos(8 * phases)
        assert noise.fit_residual(phases, values) == pytest.approx(ripple / 2.0, rel=1e-6)
    assert noise.fit_residual(phases, 2.0 * np.sin(phases - 0.3)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(NoiseError):
        noise.fit_residual(phases, np.zeros(22))
    with pytest.raises(NoiseError):
        noise.fit_residual(phases, np.where(phases > 3, math.nan, 1.0))
    with pytest.raises(NoiseError):
        noise.fit_residual(phases[:8], np.sin(phases[:8]))


# ISF to L(f)

def sinusoidal_weights(amplitude, dc=0.0, samples=48):
    phase = 2 * math.pi * np.arange(samples) / samples
    frozen = 2 * math.pi * np.arange(noise.FROZEN) / noise.FROZEN
    return noise.node_weights(phase, dc + amplitude * np.sin(phase), frozen)


def test_white_noise_of_a_sinusoidal_isf_has_its_closed_form():
    amplitude = 2e13
    white = 4e-24
    weights = sinusoidal_weights(amplitude)
    offsets = np.array([1e5, 1e6, 1e7])
    psd = np.full((*weights.shape, offsets.size), white)
    found = noise.phase_noise(offsets, weights, psd, np.full(weights.shape, white))
    # four nodes, each with an rms ISF of amplitude / sqrt 2
    expected = 10 * np.log10(4 * (amplitude ** 2 / 2) * white / (2 * (2 * math.pi * offsets) ** 2))
    assert found == pytest.approx(expected, abs=0.05)
    assert found[1] - found[0] == pytest.approx(-20.0, abs=0.01)


def test_flicker_reaches_phase_only_through_the_isf_dc():
    white = 1e-24
    corner = 1e6
    offsets = np.array([1e4, 1e5])
    frozen = noise.FROZEN
    flicker = white * (1 + corner / offsets)
    psd = np.broadcast_to(flicker, (frozen, 4, offsets.size)).copy()
    white_psd = np.full((frozen, 4), white)

    odd = sinusoidal_weights(3e13)
    only_white = noise.phase_noise(offsets, odd, np.broadcast_to(white, psd.shape).copy(), white_psd)
    assert noise.phase_noise(offsets, odd, psd, white_psd) == pytest.approx(only_white, abs=1e-9)

    dc = 1e13
    level = sinusoidal_weights(0.0, dc=dc)
    expected = 10 * np.log10(4 * dc ** 2 * flicker / (2 * (2 * math.pi * offsets) ** 2))
    assert noise.phase_noise(offsets, level, psd, white_psd) == pytest.approx(expected, abs=0.05)


def test_noise_that_flows_only_while_the_isf_is_small_costs_little():
    weights = sinusoidal_weights(2e13)
    offsets = np.array([1e6])
    frozen = 2 * math.pi * np.arange(noise.FROZEN) / noise.FROZEN
    quiet = np.abs(np.sin(frozen)) < 0.6
    on_ip = np.zeros(weights.shape)
    on_ip[:, 0] = np.where(quiet, 1e-23, 0.0)
    found = noise.phase_noise(offsets, weights, on_ip[..., None], on_ip)
    expected = np.mean((weights[:, 0] ** 2) * on_ip[:, 0]) / (2 * (2 * math.pi * 1e6) ** 2)
    assert found[0] == pytest.approx(10 * np.log10(expected), abs=0.05)


def test_symmetric_lag_between_nodes():
    weights = sinusoidal_weights(1.0)
    frozen = 2 * math.pi * np.arange(noise.FROZEN) / noise.FROZEN
    assert weights[:, 1] == pytest.approx(np.sin(frozen - math.pi / 2), abs=0.01)
    assert weights[:, 2] == pytest.approx(-weights[:, 0], abs=0.01)


def test_phase_noise_rejects_garbled_input():
    weights = sinusoidal_weights(1e13)
    offsets = np.array([1e6])
    psd = np.full((*weights.shape, 1), 1e-24)
    white = np.full(weights.shape, 1e-24)
    with pytest.raises(NoiseError):
        noise.phase_noise(offsets, weights, psd[:, :3], white)
    with pytest.raises(NoiseError):
        noise.phase_noise(offsets, weights, -psd, white)
    bad = psd.copy()
    bad[0, 0, 0] = math.nan
    with pytest.raises(NoiseError):
        noise.phase_noise(offsets, weights, bad, white)
    with pytest.raises(NoiseError):
        noise.phase_noise(np.array([0.0]), weights, psd, white)
    with pytest.raises(NoiseError):
        noise.node_weights([0.0, 1.0], [1.0, 2.0], [0.5])


# inputs

def test_operating_points_must_cover_every_rate():
    good = {24: (3, 0.6), 28: (4, 0.6), 32: (5, 0.6)}
    assert noise.checked_operating(good, 1.2) == good
    with pytest.raises(NoiseError):
        noise.checked_operating({24: (3, 0.6), 28: (4, 0.6)}, 1.2)
    with pytest.raises(NoiseError):
        noise.checked_operating({**good, 32: (9, 0.6)}, 1.2)
    with pytest.raises(NoiseError):
        noise.checked_operating({**good, 32: (5, math.nan)}, 1.2)
    with pytest.raises(NoiseError):
        noise.checked_operating({**good, 32: (5.5, 0.6)}, 1.2)
    with pytest.raises(NoiseError):
        noise.checked_operating({**good, 32: "band 5"}, 1.2)
    with pytest.raises(NoiseError):
        noise.parse_operating(["24:3"])


def test_spectrum_reader_fails_on_missing_or_wrong_files(tmp_path):
    with pytest.raises(NoiseError):
        noise.spectrum(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(NoiseError):
        noise.spectrum(empty)


def test_spectrum_reader_picks_the_swept_offsets():
    frequency = np.logspace(3, 9, 61)
    psd = 1e-20 / frequency + 1e-24
    values, white = noise.on_offsets(frequency, psd)
    assert values.size == noise.OFFSETS.size
    assert values[10] == pytest.approx(1e-24 + 1e-24, rel=1e-6)
    assert white == pytest.approx(1e-24 + 1e-29, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.on_offsets(frequency[:40], psd[:40])


def test_osc_body_needs_the_subcircuit(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(NoiseError):
        noise.osc_body(top)
    ports, body = noise.osc_body()
    assert ports[:3] == ["vctrl", "iref", "ipump"]
    assert any(line.startswith("xring") for line in body)


def test_standin_fit_on_a_known_line():
    def hz(farads):
        return 1 / (1e-9 * (300e-15 + farads) / 300e-15)

    farads = noise.fit_standin(hz(21e-15), [(15e-15, hz(15e-15)), (27e-15, hz(27e-15))])
    assert farads == pytest.approx(21e-15, rel=1e-9)
    with pytest.raises(NoiseError):
        noise.fit_standin(hz(21e-15), [(15e-15, hz(27e-15)), (27e-15, hz(15e-15))])
    with pytest.raises(NoiseError):
        noise.fit_standin(math.nan, [(15e-15, hz(15e-15)), (27e-15, hz(27e-15))])
    with pytest.raises(NoiseError):
        noise.fit_standin(hz(500e-15), [(15e-15, hz(15e-15)), (27e-15, hz(27e-15))])


def test_nearest_band_in_both_orders():
    assert noise.nearest_band({3: 2.35e9, 4: 2.6e9}, 2.4e9) == 3
    assert noise.nearest_band({3: 2.6e9, 4: 2.35e9}, 2.4e9) == 4
    assert noise.nearest_band({3: math.nan, 4: 2.6e9}, 2.4e9) == 4
    with pytest.raises(NoiseError):
        noise.nearest_band({3: math.nan}, 2.4e9)


def test_free_period_reads_the_window_before_the_kicks():
    # 12% long at the start and settling with a 1 ns time constant to 350 ps
    period = 350e-12
    time = np.arange(0.0, noise.START_UP + 8 * period, 1e-12)
    phase = 2 * math.pi * (time - 0.12e-9 * (1 - np.exp(-time / 1e-9))) / period
    found = noise.free_period(time, 1.2 + 0.15 * np.sin(phase), 1.2 - 0.15 * np.sin(phase))
    assert found == pytest.approx(period, rel=1e-4)
    # the same wave read from its start comes out about 1% long
    whole = 1 / measure.differential_frequency(time, np.sin(phase), -np.sin(phase))
    assert whole > 1.005 * found


def test_free_period_rejects_garbled_input():
    time = np.arange(0.0, noise.START_UP + 3e-9, 1e-12)
    wave = np.sin(2 * math.pi * time / 350e-12)
    with pytest.raises(NoiseError):
        noise.free_period(time, np.full(time.size, 1.2), np.full(time.size, 1.2))
    with pytest.raises(NoiseError):
        noise.free_period(time, wave, -wave[:-1])
    with pytest.raises(NoiseError):
        noise.free_period(time, np.where(time < noise.START_UP - 2.5e-9, wave, 0.0), np.zeros(time.size))
    with pytest.raises(NoiseError):
        noise.free_period(time[::-1], wave, -wave)
