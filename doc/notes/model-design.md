# Loop model

The loop model in `model/` is a sampled loop in Python (numpy only) that advances one reference period at a time. Between detector events the pump current is constant, so the filter is solved exactly over each interval, and the ring phase is the integral of its tuning curve along the resulting vctrl. The logic bench drives the RTL against it, and the model bench takes its figures from it at each corner with parameters fitted to the block benches of that corner.

## Blocks

Each block is one short function or class in `model/blocks.py`.

| Block | Model | Parameters |
|---|---|---|
| pfd | Tri-state on rising edges. When both outputs are high they stay high for reset_s, and an edge that arrives during the reset is lost. | `pfd.reset_s` |
| pump | Current into vctrl is up_a(vctrl) while up, minus dn_a(vctrl) while dn, plus the signed leakage. With a charge run for the rate, the leakage is replaced by the run's overlap charge, which flows while both are high (section "Reference spur"). The currents are read once a period at the starting vctrl. With hold asserted no current flows. | `pump`, `charge` |
| filter | Series R and C1 with C2 shunt. The charge C1 v1 + C2 v2 grows as i t, and v2 - v1 relaxes with tau = R C1 C2 / (C1 + C2) toward i R C1 / (C1 + C2). | `filter` |
| hold | vctrl and the C1 plate each follow the measured settling from 0 V, entered where its distance from the final value equals the present one. Release leaves both where they are. | `hold` |
| v2i and ring | Ring frequency is the band's tuning curve at vctrl, interpolated by a monotone cubic (Fritsch and Carlson) so that curvature is kept. Within a segment f follows vctrl through the local slope. The mean control is held between the rails. | `bands` |
| dividers | fb rises a fixed delay after every N ring cycles. | `divider.delay_s` |

The ring also receives a random phase step each period from the 1/f² part of its L(f), read at the table point nearest 1 MHz. The variance of the step is 10^(L/10) f_offset² T / f0². `Plant(..., ring_noise=False)` turns it off, which the step response and the bulk stepping need.

## Plant

`Plant(p, seed, vctrl, c1, phase_s)` starts from the given vctrl, C1 plate and phase of fb against ref (positive when fb lags). A leading start sets dn before the first ref edge. `ref_cycle(hold, band, n)` returns the fb rising edges of that period, measured from its ref edge. The properties `vctrl`, `c1`, `ring_hz`, `phase_error_s` (last fb edge against its nearest ref edge) and `time_s` give the state after the call.

`run_locked(cycles)` steps a locked loop and returns whether it held, which means as many fb edges as periods within one, each within 1 ns of ref. Without ring noise, once three periods in a row leave the state unchanged the remaining periods are skipped, so 1.6 million periods of trimming take well under a second. With ring noise on, every period is stepped.

Over the first 40 periods after a 1 ns phase step at nominal parameters, vctrl at the ref edges agrees within 0.05 mV (0.25% of the 22 mV peak deviation) with a fixed-step reference of the same loop at 1 ps steps, which reads the tuning curve at every step. The unit test holds this to 1%.

The plant runs at about 11,000 periods a second of process time for a cold start (200 periods of hold from 0 V, then 1,500 of acquisition) and about 12,000 in lock with ring noise, at nominal parameters.

## Phase margin

`model.loop.phase_margin` uses the continuous-time open loop L(s) = Icp Z(s) Kvco / (N s) exp(-s T/2), where Icp is the mean of up_a and dn_a, Kvco is the slope of the tuning curve in Hz/V at the ring and exp(-s T/2) stands for the sampling of the detector. The crossover is found by bisection of |L| = 1 and the margin is read there.

`worst_phase_margin` takes the least margin over N of 24, 28 and 32, each band whose curve reaches N times ref inside the usable vctrl (0.3 to 0.7 vcore), and three vctrl points for each such band: its lock point and both ends of the usable range.

The routine is checked against finding DR6 of the design review. With the loop gain set for each crossover from 2 to 4.5 MHz and the zero placed for the best least margin, C1/C2 = 16 gives 54.3° and C1/C2 = 30 gives 61.4°, and the unit test holds both to 0.3°.

## Noise and jitter

`model.noise.jitter_ps` integrates the output phase noise of the closed loop from 10 kHz to 50 MHz at the ring. The figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The sources and their shaping are listed below, with G the forward gain, L = G / N and V = 2π Kvco / s.

| Source | Input | Shaping to the output phase |
|---|---|---|
| Reference | -150 dBc/Hz flat (the datasheet's condition) | N L / (1 + L) |
| Pump | `noise.pump_a2_per_hz`, scaled by (reset_s + static error) / T | Z V / (1 + L) |
| Filter resistor | 4kTR at the corner's temperature, reaching vctrl through C1 / (C1 + C2) / (1 + s tau) | V / (1 + L) |
| V-to-I converter | `noise.vctrl_v2_per_hz`, referred to vctrl | V / (1 + L) |
| Ring | `noise.ring_dbc_per_hz` of the rate | 1 / (1 + L) |

The integration is exact for a power law between table points, and the unit tests check it against a flat L(f) and a 1/f² slope.

## Reference spur

The spur and the static phase error come from the charge of a locked period in a transistor run of detector, pump and filter (`wimquad.fit.charge`, the `charge` section of the parameter file, one record for each rate). One transient holds one lane of `pfd`, `pump`, `filter` and `v2i` for each rate, with vctrl preset on both filter plates at that rate's lock point. ref comes through 200 Ω with 50 ps edges, as in the loop bench. fb replays the edge that divn gives at the detector's pin in the divider run of the same corner and rate, because the detector's offset moves with the slew of fb (the note on the model's reference spur). The run lasts three reference periods, and the last whole one (from a quarter period before its ref edge) gives the net charge, the pin error of fb against ref at vcore/2 and the complex amplitude of the pump current at f_ref, read through a 0 V source at the pump's output.

`model.spur.static_error_s` moves fb's edge from the run's pin error until the net charge is cancelled, at the dn current for a surplus and the up current for a shortfall. The plant carries the same offset. What the run delivered beyond the up and dn pulses of the static currents at its own pin error (`model.blocks.overlap_charge`, which holds the period's leakage too) flows in the plant during each detector reset, in place of the leakage, so the plant settles at the static error. The two agree to within the difference of the up and dn currents times the run's pin error (a few femtoseconds at the fitted values). `locked_harmonic_a` adds to the run's current at f_ref the cancelling charge, carried evenly over that move. The ripple is V1 = |Z(j 2π f_ref)| I1, the modulation index is beta = Kvco V1 / f_ref and the spur is 20 log10(beta / 2). Parameters without a charge section, such as the nominal ones, keep the form from the static currents, in which the up and dn pulses balance the mismatch and leakage. A perfectly matched pump without leakage then leaves no ripple, and the routine raises rather than print a level it cannot give.

`model.spur.sequence_vctrl` drives the model's filter with the pulses of a run of periods at given phase errors, with the transistor run's pulse shapes carried by a sinusoid at f_ref, so that a sequence held at the static error gives the ripple of `spur_dbc`. The loop bench passes it the deck's own phase errors over the cycles in which it reads the deck's ripple, and prints the result beside it (`in_lock_model_ripple_spur_dbc` beside `in_lock_ripple_spur_dbc`).

## Trim path

`model.trim.PhaseSampler` gives 4-bit words. Sample k is taken at k / sclk_hz plus the sclk jitter, which is Gaussian and common to the four samplers, and sampler i adds its own aperture offset. Phase i rises at i T/4 plus its untrimmed offset plus the delay of its code, and is high for its duty share of T. A share of the words can take part of their bits from the sample before, to represent synchronisers that capture a bit late. The sclk frequency can carry a triangular spread (`spread_ppm`, `modulation_hz`, or the parameters' `sclk_spread_ppm` and `sclk_modulation_hz`), whose instants are solved exactly. Without it the instants are never randomised beyond the jitter, so a commensurate sclk gives the biased histogram of finding DR3. With `independent=True` every sample takes its ring phase at random instead, as from an sclk with no relation to the ring.

A spacing is the share of words with phase i high and phase i+1 low, times the period. Both ends of that window are rising edges, so only the rising aperture of each sampler enters. The sampler bench shows rising and falling apertures about 25 ps apart, which this measurement does not see.

`model.trim.TrimLogic` makes the decisions of the control logic one reading at a time, in the integer arithmetic of ctrl, and `model.trim.run_trim` feeds it from the sampler. Each 16K update is counted as a multinomial draw over the four pair windows, at the shares that its words show. The words alone carry far less counting noise than that, because the instants k / sclk_hz fall almost evenly over the period, and the draw stands for the wander of a free-running sclk. `binomial=False` turns the draw off.

| Rule | Value |
|---|---|
| Reading | A updates of 16,384 samples, with A = 4, 16 or 64 |
| Spread check | before the step, the words of one SCLK window (2^17 reference cycles): quadrant against quadrant 384 words later at gaps of 1 to 64 words from an LFSR; trim_fail (sclk_spread) with fewer than 128 comparisons or more than seven eighths in two neighbouring bins |
| Step | learnt from two readings at A = 16, the second with c0 moved 16 codes toward zero, as the change of pair 3 less pair 0 over 128 (32 codes at four times the counts of 65,536 samples), floored, and held between 76 and 315, 89 and 367 or 102 and 419 counts per 65,536 samples at 2.4, 2.8 and 3.2 GHz |
| Late | four times the edge's offset from the mean of the four edges, in counts, positive for a late phase |
| Dead band | 2 step A / 4 in late units |
| Move | one code earlier for a late phase beyond the dead band, one code later for an early one, clipped to nothing at ±31, which makes the decision outward |
| Common code | the mean of the four new codes, rounded toward zero and limited so that no code leaves ±31, is subtracted from all four after any move |
| Class | quiet (no move), reversal (every move undoes that phase's last move) or progress |
| Averaging | raised from 4 to 16 and from 16 to 64 by a quiet or reversal decision, and after the 32nd decision at 4 and the 16th at 16 whatever their class, never lowered |
| Score | the largest late of a reading at A = 64 |
| Ending quiet | a quiet decision at A = 64 |
| Ending pair | after a reversal at A = 64, the new set is read too and the trim keeps the one of the two with the lower score, the first on a tie |
| Ending budget | 1,024 updates used by decisions, on the set with the lowest score read at A = 64 |
| trim_fail (step) | learnt step below half the least step, in whole counts |
| trim_fail (range) | two outward decisions in a row |
| trim_fail (timeout) | the budget spent before any reading at A = 64 |

The sclk ratio check of the logic and its timer on a single reading are not modelled here. A reading that the logic would discard can be passed with `discarded=True`, which counts its updates toward the budget and nothing else.

With duties of 53% and 47% and 5% of the words mixed, a trim of offsets 0, +3, -4 and +6 ps without the counting draw ends done with spacing errors of ±1 ps at 2.4 GHz and none at 2.8 and 3.2 GHz. Without mixed words the same trim ends with no error at all three rates, so duty alone does not move the spacings.

## Comparison with transistors

`model.compare.response_error_pct` compares the model with a transistor run sample by sample, one sample at each reference edge of the run. The model starts from the run's own state at its first reference edge, so both traces share their first sample. Each is taken as its deviation from that sample, and the RMS difference is divided by the RMS of the transistor deviation. No final value is used, because a short run has not settled, and a small residual drift of the transistor run would then read as a large error. In the ten cycles of the in-lock run (first phase error 80 ps, C1 plate compared, nominal parameters), a halved Icp reads 39% or 63% and a doubled Kvco 40% or 64%, depending on which of the two is taken as the transistor run, while a drift of 0.04 mV over the ten cycles reads 3.8%. The loop bench samples the C1 plate and vctrl 0.1 ns before each reference edge, where the detector is idle, and starts the model (`wimquad.loop.model_prediction`) from vctrl, the plate and the first phase error read there. It prints the phase error of the deck and of the model at every reference edge of both runs (for example `in_lock_error_ps_3` and `in_lock_model_error_ps_3`), and the same comparison made on those phase errors (`model_phase_error_pct`, beside the plate's `model_error_pct`). A run with a slipped cycle has no phase figure.

`model.loop.settling_time_s` gives the time until the phase error stays within a tolerance to the end of a run. The loop bench takes it from the settling run's own start, to half the lock window, and adds the held cycles to set the run's length (the note on the settling run's length).

## Nominal parameters

`model.params.nominal()` holds the design values: eight bands 10.5% apart from 1.85 GHz, each tuning 15% over 0.36 to 0.84 V (0.29 f per volt at mid-range), Icp of 100 µA matched and without leakage, R of 4.69 kΩ, C1 of 47.0 pF, C2 of 1.56 pF, a reset of 200 ps and vcore of 1.2 V. The hold settling is an exponential of 260 ns for vctrl and 340 ns for C1, fitted by hand to the pump bench at tt. The divider delay of 400 ps is an estimate for two CML stages and the CMOS counter and comes from no bench. The noise tables are design assumptions (pump 2.2e-23 A²/Hz, V-to-I 2.5e-17 V²/Hz, ring -95 dBc/Hz at 1 MHz for 2.4 GHz with a 100 kHz flicker corner). The trim section is the nominal one (1 ps a code, linear, no offsets, 50% duty, 2 ps of sclk jitter), and `trim_source` then reads `nominal`.

## Results at nominal parameters

These figures come from the model with its nominal parameters, not from a bench. They show that the model runs and what it gives for the design values.

| Figure | 2.4 GHz | 2.8 GHz | 3.2 GHz |
|---|---|---|---|
| Band at lock, vctrl | 2, 0.551 V | 3, 0.743 V | 5, 0.512 V |
| Least phase margin over the bands and usable vctrl | 61.8° | 61.3° | 61.9° |
| Crossover at that point | 2.07 MHz | 1.97 MHz | 2.09 MHz |
| Jitter estimate, 10 kHz to 50 MHz | 1.67 ps | 1.75 ps | 1.66 ps |

A 1 ns phase step settles to within 10 ps in 70 periods at 2.4 GHz, with 22 mV of vctrl overshoot.

The trim sweep over 200 seeds (`python3 -m model.sweep seeds`) drew untrimmed phase offsets of 3 ps rms and sampler apertures of 0.2 ps rms, at sclk 97.3 MHz, on a linear code table, and trimmed each seed at the three rates, with the earlier trim rule of the note on trim timeouts. The worst spacing error at the pins over four spacings and three rates is taken over the seeds whose three trims all ended done. The sweep now runs 300 seeds at 96.28 MHz under the spread with the present rule, and its figures are in the note on the trim ending.

| Code step | Seeds done | Trims failed (timeout) | Median | 90% | Worst |
|---|---|---|---|---|---|
| 1 ps | 178 of 200 | 23 of 600 | 0.84 ps | 1.18 ps | 1.47 ps |
| 1.44 ps | 89 of 200 | 150 of 600 | 0.92 ps | 1.32 ps | 1.75 ps |

No trim that ended done was over 2 ps. The 1.44 ps step stands for the slow corner's step, and a linear table is assumed because the phases bench has not given its measured code table yet. The sweeps took 56 s and 84 s of process time. The timeouts are described in the note on trim timeouts.

The sclk sweep (`python3 -m model.sweep sclk`) trims at every exact ratio of ring to sclk with q up to 64 in the sclk range and beside each, under the spread that the datasheet requires. It and the spread are described in the note on commensurate sclk.
