# Model: trim ending under counting noise and an uneven step

The trim moves each phase by one code a decision until the four spacings are equal within a dead band. With the earlier rule every decision read 4 updates of 16,384 samples, a decision without a move was followed by a check decision of 16 updates, and the trim ended on a check without a move or failed with the cause timeout after 128 decisions.

## Cause

At 2.4 GHz one reading of 65,536 samples carries about 0.70 ps rms of counting noise on a spacing, which is more than a dead band of half a small step. The codes then dithered by one code around their target and a quiet check decision was seldom reached. An uneven step has the same effect without any noise. Where no code puts an edge within half the mean step of its quarter, that phase toggles between two codes on every decision.

The earlier rule was rerun here on the seeds of the sweep below (model, 300 seeds a condition, old `model.trim.run_trim` from commit 85d1a58 driven by a script that is not kept in the project). It gives again the figures of the design review (review of the drawn blocks, DB6): 83 timeouts of 300 at a 0.66 ps step and 2.4 GHz, 3 of 300 at 1 ps, and codes up to 2.35 ps off.

| Step (ps) | Timeouts at 2.4 / 2.8 / 3.2 GHz | Worst residual of the timed-out trims |
|---|---|---|
| 0.50 | 173 / 115 / 68 | 2.37 ps |
| 0.66 | 83 / 25 / 16 | 2.35 ps |
| 1.00 | 3 / 0 / 0 | 1.71 ps |
| 1.21, 0.20, 0.70, 0.65 repeated | 111 / 68 / 36 | 2.74 ps |

Without the counting draw (`binomial=False`, 100 seeds), the repeating uneven step still timed out in 4, 10 and 11 trims at the three rates with the earlier rule. The new rule ended all 300 of them, within 1.48 ps.

## Fix

The trim now averages more as it closes in. Readings take 4 updates at first, then 16 and then 64. Each phase keeps the sign of its last applied move, and a decision that moves nothing or only undoes earlier moves raises the averaging. At 64 updates a decision without a move ends the trim (ending quiet). A decision of reversals only at 64 updates applies them and reads the new set at 64 updates too, and the trim keeps whichever of the two sets shows the smaller largest late (ending pair). A budget of 1,024 updates ends the trim on the best set read at 64 updates (ending budget), or with the cause timeout if none was read there. The dead band stays at half the learnt step at every averaging. ctrl and `model.trim.TrimLogic` follow the same rule, which is tabled in the note "Loop model" (trim path).

## Sweep with the new rule

Model, `make model-sweeps` (its seeds run, `python3 -m model.sweep seeds --jobs 2`) at commit 7202f1c. Each condition is 300 seeds at 96.28 MHz sclk under the datasheet's spread (300 ppm peak, triangular at 31.5 kHz), with untrimmed offsets of 3 ps rms and sampler apertures of 0.2 ps rms, and each update counted as an independent-sample multinomial draw. 96.28 MHz is allowed by ctrl's zones at every rate. The residual is the worst of the four spacing errors at the pins after trim. Updates are the median of those used by the trim decisions, without the 32 of step learning.

| Rate (GHz) | Step (ps) | Timeouts | Quiet | Pair | Budget | Updates | Median (ps) | 95th percentile (ps) | Worst (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 2.4 | 0.50 | 0 | 116 | 184 | 0 | 180 | 0.52 | 0.91 | 1.24 |
| 2.8 | 0.50 | 0 | 137 | 163 | 0 | 176 | 0.48 | 0.91 | 1.13 |
| 3.2 | 0.50 | 0 | 136 | 164 | 0 | 176 | 0.49 | 0.87 | 1.18 |
| 2.4 | 0.66 | 0 | 142 | 158 | 0 | 164 | 0.52 | 0.99 | 1.27 |
| 2.8 | 0.66 | 0 | 164 | 136 | 0 | 154 | 0.55 | 0.99 | 1.36 |
| 3.2 | 0.66 | 0 | 173 | 127 | 0 | 132 | 0.51 | 0.89 | 1.23 |
| 2.4 | 1.00 | 0 | 200 | 100 | 0 | 112 | 0.67 | 1.19 | 1.54 |
| 2.8 | 1.00 | 0 | 222 | 78 | 0 | 108 | 0.63 | 1.12 | 1.58 |
| 3.2 | 1.00 | 0 | 230 | 70 | 0 | 104 | 0.64 | 1.11 | 1.34 |
| 2.4 | 1.21, 0.20, 0.70, 0.65 | 0 | 88 | 212 | 0 | 172 | 0.68 | 1.31 | 1.74 |
| 2.8 | 1.21, 0.20, 0.70, 0.65 | 0 | 101 | 199 | 0 | 168 | 0.66 | 1.22 | 1.62 |
| 3.2 | 1.21, 0.20, 0.70, 0.65 | 0 | 100 | 200 | 0 | 170 | 0.66 | 1.25 | 1.62 |

No trim failed and none reached the budget. The whole run took 632 CPU seconds in two processes. The uneven step starts its pattern at code 0 and is the same for the four phases.

The rule has since gained two parts for an sclk under the spread (the note on commensurate sclk): the step is learnt from readings of 16 updates, and the averaging rises after 32 decisions at 4 updates and 16 at 16 updates. The sclk of the seeds moved from 97.3 MHz to 96.28 MHz with them. Under the spread 97.3 MHz sweeps across the ratio 74/3 at 2.4 GHz, 28 ppm away, which ctrl's zones refuse. The same seeds there gave one residual of 2.22 ps with the uneven step at 2.4 GHz (same command at commit 17c9ffb, 97.3 MHz). At 97.78 MHz, which the later swing zones refuse at 3.2 GHz, they gave no timeout and a worst residual of 1.74 ps (commit 8427b45). The earlier run of this section, at commit 756840f without spread and with the earlier rule, gave 95th percentiles of 0.86 to 1.32 ps and a worst residual of 1.84 ps.

A linear 1.44 ps step, the slow step of the earlier switched-load buffer, was run the same way (`python3 -m model.sweep seeds --step-ps 1.44`, same commit). It ended every trim, with a 95th percentile of 1.36 to 1.49 ps and one residual of 2.01 ps at 2.4 GHz. The buffer's step is now at most about 1 ps at slow, so this case has left `make model-sweeps`.

## Commensurate sclk

The sclk run of `make model-sweeps` at the same commit, a 5 ps error on c90 at each sclk point and rate, gives 454 passes, 6 flags and 2 wrong trims. The earlier rule, rerun here on the same points, gave 451 passes, 11 flags and no wrong trim. Both wrong trims are biased histograms at 2.8 GHz that the earlier rule happened to flag as timeouts and the new rule ends with trim_done on a pair. At 96.00 MHz (ratio 175/6) the residual is 9 ps, and ctrl's zone table refuses that sclk before the trim, which the model does not include. At 97.0667 MHz (ratio 375/13) the residual is 15 ps, and the SCLK count of 127,227 lies in no zone, so ctrl would end with trim_done there. This is the open case of the commensurate sclk (DB7), which the new ending no longer hides.
