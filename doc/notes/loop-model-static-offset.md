# Static offset in the loop model's trajectory

The loop model takes the static phase error of a locked loop from the charge run of detector, pump and filter. At 2.4 GHz that run gives -11.8 ps at tt and -18.4 ps at slow (fb leading). The plant that predicts the loop bench's runs did not carry it. Its pump delivered the ideal up and dn pulses of the static currents and the fitted leakage, which balance within 0.7 ps of zero at every corner, so its trajectory settled about zero while the deck's settled about the offset. Over the in-lock cycles at slow and 2.4 GHz the deck's error and the model's parted from the third cycle on:

| Cycle | 0 | 2 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|
| Deck (ps) | 101.8 | 62.3 | 24.5 | -3.2 | -21.2 | -32.2 |
| Model before (ps) | 101.8 | 66.6 | 38.9 | 19.2 | 5.7 | -3.3 |
| Model now (ps) | 101.8 | 61.6 | 28.7 | 5.1 | -11.1 | -21.9 |

The C1 plate comparison read 13.0% there, and the same comparison made on the phase errors 21.0%.

The plant now adds, during each detector reset, what the charge run delivered beyond the ideal pulses at its own pin error (`model.blocks.overlap_charge`), in place of the leakage. It then settles at the static error that `model.spur.static_error_s` gives, within a few femtoseconds at the fitted currents. The spur's pulse train already split the run's charge this way. The loop bench prints the phase comparison as `model_phase_error_pct` beside the plate's `model_error_pct`, with the same normalisation (deviation from the common first sample over the deck's RMS deviation), for each run (`settling_` and `in_lock_`) and as the worse of the two.

## Results

Loop bench at each corner (`signoff sim signoff/wimquad.toml loop --corner tt`, then `slow` and `fast`), schematic blocks with the drawn ring's annotated netlist. Before is commit 518d0fe, where the phase figures were computed afterwards from the printed errors of every cycle, and now is commit 7ea6cd8. Every other figure of these runs printed equal, apart from CPU times and the settling run's last cycles and held errors, which follow from its new length (the note on the settling run's length). The settling run's figures before and now therefore cover different numbers of cycles.

| Corner, rate | Plate, in lock, before and now | Phase, in lock, before and now | Plate, settling run, before and now | Phase, settling run, before and now |
|---|---|---|---|---|
| tt, 2.4 GHz | 10.26% and 1.92% | 12.8% and 2.90% | 1.43% and 1.19% | 0.63% and 0.90% |
| tt, 3.2 GHz | 10.60% and 2.13% | 13.9% and 3.47% | 1.37% and 1.19% | 0.59% and 0.97% |
| slow, 2.4 GHz | 12.98% and 3.96% | 21.0% and 7.61% | 1.18% and 1.99% | 0.48% and 2.18% |
| slow, 3.2 GHz | 12.63% and 2.47% | 19.8% and 6.78% | 2.24% and 1.93% | 0.81% and 2.28% |
| fast, 2.4 GHz | 5.50% and 2.89% | 9.5% and 3.74% | 1.63% and 1.24% | 0.78% and 0.45% |
| fast, 3.2 GHz | 6.76% and 2.29% | 8.6% and 1.56% | 1.85% and 1.38% | 1.08% and 0.55% |

## What remains

In the in-lock cycles at slow the deck's error still falls faster than the model's from the third cycle on and ends 10 ps below it. A larger offset does not explain it. In the model, 1.5 times the charge run's surplus brings the phase figure to 1.9% but takes the plate to 12%. A ring 100 to 150 ppm faster than the model's brings both under 4.3% at slow (30 to 60 ppm at tt brings both under 2.1%). The in-lock preset comes from one correction step on the forced run's frequency, so a residual of that size in the ring's frequency in lock is the likely cause. Ten cycles cannot separate it from the loop's own response, and it was not measured.

In the settling run the model now trails the deck in the last cycles. The deck's last errors lie between -7 and +3 ps, where the model's lie between -15 and -21 ps, on their way to its static error. The settling run's fb is a behavioural edge, not divn's, and the detector's offset moves with the slew of fb (the note on the model's reference spur), so the charge run, which replays divn's edge, does not hold for it. The phase figure of the settling run stays under 2.3%, because the 1 ns step dominates its deviation.
