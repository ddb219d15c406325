# Commensurate sclk and the spread condition

When the ring frequency is exactly p/q times the sclk frequency, the samples fall on a static grid of q points of the ring period. A pair count then reads how many grid points lie between two edges, not the time between them, so the reading is biased. The sclk jitter (2 ps rms in the model) smooths the grid only where its points are a few picoseconds apart. Without spread, 2,358 of the 3,312 exact ratios with q from 8 to 64 in the sclk range read a bias above 0.5 ps with unequal spacings, up to 33 ps (table below). Each of these zones is 0.1 to 1 ppm wide (review of the drawn blocks, DB7), below the 8 ppm resolution of the SCLK count, so ctrl cannot refuse them by count.

## Choice

The plan gives three ways out. A detector of repeating words in ctrl was ruled out, because a static grid cannot be told from a good sclk by the words of one reading and the detector would cost about 1,350 flip-flops (review of the revised plan, RP3). A dither of the sampling instant would need a new delay line in sclkdrv that spans a whole ring period at every rate in steps of at most 5 ps, because a coarser dither is itself a grid (RP4). This release takes the third way. The datasheet requires a triangular spread of the sclk frequency, ctrl keeps its zones by count for small denominators, and a spread check in ctrl refuses an sclk without the spread (section below). The check asks only whether the ring phase moves unevenly against sclk, which the words of one SCLK window can show, and so is not the detector of repeating words that RP3 rules out.

## Spread in the model

`model.trim.PhaseSampler` takes a peak deviation (`spread_ppm`) and a modulation frequency (`modulation_hz`), or reads them from the parameters as `sclk_spread_ppm` and `sclk_modulation_hz`. The sclk phase is quadratic over each quarter of the triangle, so each sample instant is solved in closed form, and the instants are kept in ring cycles from the first sample of each call. The modulation starts at a phase drawn from the seed. The sclk jitter is added as before. Without spread the sampler gives the same words as before, bit for bit.

## Reading bias under spread

Model, `python3 -m model.sweep bias --spread-ppm 0 100 300 1000` on the code of commit c11973c (its 3,000 ppm run was stopped), and the same `model.sweep.bias_table` on the same code at 200 and 600 ppm from a script that is not kept in the project. Each exact ratio p/q with q up to 64 between 95.5 and 98.5 MHz is read at zero codes from the start of one run of words without counting noise, after 4, 16 and 64 updates. The ratios take three sets of untrimmed offsets in turn (c90 3 ps late, and (0, 2, -3, 1) and (0, -3, 1, 4) ps), with 2 ps of sclk jitter and a 31.5 kHz modulation. The bias is the worst of the four spacing errors against the spacings that an unrelated sclk reads. Figures are the worst over the three rates.

| Peak spread | q up to 7 | q 8 to 64, 4 updates | 16 updates | 64 updates | q 8 to 64 over 0.5 ps |
|---|---|---|---|---|---|
| none | 316 ps | 33.4 ps | 33.1 ps | 33.1 ps | 2,358 of 3,312 |
| 100 ppm | 43.8 ps | 3.65 ps | 3.65 ps | 3.69 ps | 268 |
| 300 ppm | 28.5 ps | 8.15 ps | 3.72 ps | 1.52 ps | 228 |
| 600 ppm | 26.3 ps | 26.2 ps | 24.7 ps | 10.2 ps | 298 |
| 1,000 ppm | 26.1 ps | 26.1 ps | 11.7 ps | 10.2 ps | 418 |

No spread meets 0.5 ps at every exact ratio, so the least spread that rule asks for does not exist for a triangular modulation. Two effects remain.

The first is the turning point of the modulation. The instantaneous frequency passes through the mean twice a period with a finite slope, so the ring phase dwells against the grid for a few microseconds. At an exact ratio the dwell lands on the same grid offset in every modulation period, and no averaging removes it. It falls slowly with the spread and with q. At 300 ppm it reaches 28 ps at q = 1 and 6 ps at q = 3, up to 1.5 ps for q of 8 to 12 and about 1.1 ps for q of 13 to 24.

The second is a swing that reaches a ratio of small q. The dwell then moves from one modulation period to the next and a reading averages it over its periods (21 at 4 updates, 340 at 64), which is why the 4-update figures grow with the spread. Where the drift of the dwell over one modulation period is close to a whole number of grid steps, it does not average out at 64 updates either. At 600 ppm the ratio 1847/56 at 3.2 GHz (sclk 97.02 MHz, 540 ppm from 100 MHz × 32/33) reads 10.2 ps after 64 updates, and 1494/61 and 1249/51 at 2.4 GHz (330 and 400 ppm from 49/2) read 2.1 and 2.3 ps.

## Least spread for the trim

The trim ends on readings of 64 updates, so its own residual was taken as the measure. Full trims were run on the exact ratios with q up to 24 (`model.sweep.sclk` from a script that is not kept, on the code of commit c11973c, 481 cases of which 42 lie in ctrl's zones and are refused). A residual of exactly two 1 ps codes counts as within 2 ps.

| Peak spread | Trims over 2 ps | Worst residual of a done trim |
|---|---|---|
| 100 ppm | 16 | 3.00 ps |
| 300 ppm | 0 | 2.00 ps (three trims at 2.4 GHz, q of 9 and 10) |
| 1,000 ppm | 0 | 2.00 ps (one trim at 2.8 GHz, 542/19) |

The least spread is between 100 and 300 ppm (200 ppm was not trimmed). A margin of 2 above it could not be kept, because above 300 ppm the swing crosses more ratios of small q and the worst 64-update bias rises from 1.5 ps to 10.2 ps at 600 and 1,000 ppm. The datasheet therefore asks for 300 ppm peak, triangular, at 31.5 kHz. That is the spread of the sweep below, and no margin above the least spread is shown.

## Sweep

Model, `python3 -m model.sweep sclk --jobs 4` (run by `make model-sweeps`) at commit e87f171, on the nominal parameters (1 ps linear step, 2 ps of sclk jitter). Every exact ratio with q up to 64 in the sclk range at the three rates, and the points 0.1 and 1 ppm beside it on both sides, is trimmed in full by `model.trim.run_trim` under a 300 ppm triangular spread at 31.5 kHz. The ratios take the three sets of untrimmed offsets in turn. A case whose mean SCLK count lies in a zone of `rtl/ctrl_zones.svh` is refused as ctrl refuses it, and the per-reading check of the same zones is not modelled. The spread check runs on the words of the SCLK window before each trim, as in ctrl. The second column trims the ratios with q up to 7 and the points beside them without spread. A silent wrong trim is one that ends with trim_done and a worst spacing error above 2 ps. The first column of figures is with the zones over the spread's swing (section below), the second without them (commit 8427b45).

| Outcome | 300 ppm spread | Same, before the swing zones | q up to 7, no spread |
|---|---|---|---|
| Cases | 16,795 | 16,795 | 235 |
| Refused by the zones (sclk_ratio) | 5,418 | 210 | 210 |
| Refused by the spread check (sclk_spread) | 0 | 0 | 25 |
| trim_done, quiet | 7,505 | 10,937 | 0 |
| trim_done, pair | 3,872 | 5,646 | 0 |
| trim_done, budget | 0 | 2 | 0 |
| trim_fail, any other cause | 0 | 0 | 0 |
| Silent wrong trims | 0 | 0 | 0 |
| Worst residual of a trim_done | 2.000 ps | 2.000 ps | none |

Every trim under the spread ended with trim_done within 2 ps or was refused by the zones, and the spread check refused none of them. The worst residuals are exactly two codes. Without spread every case was refused, by the zones or by the spread check. The sweep took 1,639 s of CPU time in four processes with the swing zones and 2,251 s in six before them.

The earlier run of the same sweep, at commit 60a0dd4 with the trim before its decision bounds and step readings of 16 updates and without the spread check, ended 9 trims in trim_fail (7 timeouts and 2 on the learnt step), and its column without spread ended 20 trims with trim_done within 1 ps and 5 on the learnt step. Its worst residual of a trim_done was also 2.000 ps.

The zone include file was generated again with `python3 -m logic.zones` and came out unchanged. The zones are judged on a reading of 4 updates at equal spacings, and that reading and the sampler without spread are as before.

At 30 and 33 kHz only the exact ratios with q up to 24 were trimmed (481 cases each, the same script as in the section above, at commit 60a0dd4). Neither gave a trim over 2 ps, and the worst residual was two codes in both. Not run: the full sweep at modulation frequencies other than 31.5 kHz, deviations away from 300 ppm, other corners or step tables, and the logic bench with a spread sclk.

## Spread check

ctrl checks that sclk carries a spread before each trim (the ctrl reference, section on the spread check). While the SCLK window is open, the quadrant of one word is compared with the quadrant 384 words later and the difference is binned. Without a spread the ring advances by the same fraction of a period over the lag every time, so the differences fall in two neighbouring bins. Under the datasheet's spread the advance moves by 384 × 25 × 300 ppm, about ±2.8 ring periods, and the differences fill all four bins. The check fails when two neighbouring bins hold more than seven eighths of the comparisons, or when fewer than 128 were made. It costs 57 flip-flops in the sclk domain and 36 for the copy that SPREAD01 and SPREAD23 read.

The first form compared back-to-back blocks of 896 words. The comparisons then sample the triangle at a fixed rate, about 3.5 times a modulation period at 31.5 kHz, and where that rate is close to a ratio of small integers the advance takes only a few values. In the model, at 120 random points (sclk 95.5 to 98.5 MHz, modulation 30 to 33 kHz, the three rates) the largest share of two neighbouring bins reached 0.72 at 300 ppm, close to a threshold of three quarters. A gap of 1 to 64 words from an LFSR after each comparison breaks the fixed rate, and a lag of 384 words gives about 300 comparisons in the window. At 600 random points for each of 270, 300 and 330 ppm the share then stayed between 0.50 and 0.69, and at 180 points without spread between 0.99 and 1.00. These screening runs were made on the model with a script that is not kept. The threshold of seven eighths lies between the two with a margin of about 0.19 on the side of the spread and 0.11 on the side without it.

An sclk whose own jitter moves its phase against the ring by more than about a quarter period over the 384 samples passes the check without a spread. Such an sclk fills the grid of every ratio with q above 4, and the zones by count refuse the smaller ones.

## What ctrl cannot detect

ctrl sees the mean sclk frequency through its count and, through the spread check, whether the ring phase moves unevenly against sclk. It cannot measure the depth, shape or modulation frequency of the spread. A spread far narrower or wider than the datasheet's, which the check still passes, can leave a biased reading at the teeth described below.

## The nine failed trims of the sweep

The nine trims of the sweep that ended in trim_fail were found again by the same cases with the q of 25 and above (model, `model.sweep.sclk` on commit 35751de from a script that is not kept, 460 s on eight processes; the cases with q up to 24 give none). All lie at or within 1 ppm of an exact ratio with q from 37 to 62:

| Rate | Ratio | Beside (ppm) | Cause |
|---|---|---|---|
| 24 | 1269/52 | +0.1 | timeout |
| 24 | 1525/62 | +0.1 | timeout |
| 24 | 1209/49 | +0.1 | timeout |
| 28 | 1433/50 | -0.1 | timeout |
| 28 | 1411/49 | 0 | timeout |
| 32 | 1917/59 | +0.1 | step |
| 32 | 1437/44 | +1 | timeout |
| 32 | 1209/37 | +0.1 | timeout |
| 32 | 1909/57 | -1 | step |

A trace of 1269/52 at 2.4 GHz shows why the budget runs out before any reading of 64 updates. Under the spread the bias of such a ratio moves from one modulation period to the next, so the target of the 16-update readings moves too. The codes follow it one code a decision in the same direction for 62 decisions, through sets such as (0, 0, 4, -1), (-1, -3, 4, 0) and (2, -1, 2, -1). No decision is quiet or made of reversals only, and the averaging stays at 16. At 1917/59 and 3.2 GHz the two step-learning readings of 4 updates are biased by different amounts, and the learnt step comes out at -16 counts, so the trim ends with cause step. Both end in trim_fail, which ctrl reports, and neither is a silent wrong trim. The same cause held other trims at 4 updates for all 256 decisions of the budget (1209/49 at 2.4 GHz, 1433/50 at 2.8 GHz and 1209/37 at 3.2 GHz).

The averaging now rises after the 32nd decision at 4 updates and the 16th at 16 updates whatever their class, so a moving target ends the trim on readings of 64 updates, which average the dwell over about 340 modulation periods. The step is learnt from two readings of 16 updates. The nine cases, run again with that rule (model, from a script that is not kept, on the code of commit 87f9555), ended with trim_done within 1 ps (seven pairs and two quiet, with 136 to 536 updates), and the learnt step at 1917/59 and 1909/57 came out at 201 and 212 counts against about 210 for the 1 ps step.

## Teeth of the spread

Under the spread the bias of a ratio p/q returns wherever the ring phase drifts by a whole or half multiple of 1/q of a ring period over one modulation period. These teeth lie f_m / (q f_ring) apart in relative sclk frequency (1.458 ppm for q = 9 at 2.4 GHz and 31.5 kHz), with a half-tooth midway between each pair. `model.sweep.teeth` lists the teeth and half-teeth of every ratio with q up to 24 out to the spread plus 100 ppm, and keeps those with a mean sclk from 95.5 to 98.5 MHz. A ratio just outside the range contributes the teeth that fall inside it.

`python3 -m model.sweep teeth` refuses a tooth whose mean SCLK count lies in a zone of ctrl, as ctrl would. Every other chosen tooth is read once for 64 updates at zero codes by `model.sweep.reading_bias_s`, with the three unequal offset sets in turn and the seed taken from the tooth's place in the list. Each tooth read with a bias above 0.5 ps is trimmed in full by `model.trim.run_trim`, and 200 teeth drawn from the rest are trimmed as well. A silent wrong trim is one that ends with trim_done and a worst spacing error above 2 ps, judged at 1 fs as in the sweep above.

There are too many teeth to read them all (1,120,294 with q up to 24 at 300 ppm and 31.5 kHz, of which 144,514 have q up to 12). Every tooth of q = 1 and 2 was read, and 250 teeth drawn at random over the three rates for each q from 3 to 24 (seed 1). One further run at 300 ppm and 31.5 kHz read every tooth of q up to 4 and 1,000 teeth for each q from 5 to 12 (seed 2). Above those denominators the figures are counts in a sample, not totals.

The runs below were made on the code of commit a7d621b with the nominal parameters (1 ps linear step, 2 ps of sclk jitter), in two processes.

| Command | Spread | CPU time | Wall time |
|---|---|---|---|
| `python3 -m model.sweep teeth --jobs 2` | 300 ppm, 31.5 kHz | 570 s | 4.8 min |
| `python3 -m model.sweep teeth --spread-ppm 270 330 --jobs 2` | 270 and 330 ppm, 31.5 kHz | 1,130 s | 9.5 min |
| `python3 -m model.sweep teeth --modulation-hz 30e3 --jobs 2` | 300 ppm, 30 kHz | 586 s | 4.9 min |
| `python3 -m model.sweep teeth --modulation-hz 33e3 --jobs 2` | 300 ppm, 33 kHz | 542 s | 4.5 min |
| `python3 -m model.sweep teeth --largest 12 --every 4 --sample 1000 --seed 2 --jobs 2` | 300 ppm, 31.5 kHz | 2,283 s | 18.9 min |

| Outcome | 300 ppm, 31.5 kHz | 270 ppm | 330 ppm | 30 kHz | 33 kHz | 300 ppm, q up to 12, larger sample |
|---|---|---|---|---|---|---|
| Teeth listed | 1,120,294 | 1,036,102 | 1,204,393 | 1,176,498 | 1,069,373 | 144,514 |
| Teeth chosen | 7,034 | 6,930 | 7,130 | 7,113 | 6,964 | 14,227 |
| Refused by the zones | 303 | 312 | 305 | 323 | 298 | 470 |
| Teeth read | 6,731 | 6,618 | 6,825 | 6,790 | 6,666 | 13,757 |
| Bias above 0.5 ps | 1,671 | 1,637 | 1,777 | 1,709 | 1,699 | 4,647 |
| Worst bias | 58.3 ps | 60.3 ps | 51.9 ps | 52.8 ps | 67.3 ps | 56.4 ps |
| Trims | 1,871 | 1,837 | 1,977 | 1,909 | 1,899 | 4,847 |
| trim_done, quiet | 1,177 | 1,134 | 1,253 | 1,205 | 1,219 | 3,091 |
| trim_done, pair | 693 | 701 | 723 | 703 | 679 | 1,754 |
| trim_fail, range | 1 | 2 | 1 | 1 | 1 | 2 |
| Silent wrong trims | 662 | 635 | 707 | 673 | 648 | 1,296 |
| Worst residual of a trim_done | 53 ps | 52 ps | 47 ps | 46 ps | 50 ps | 54 ps |

No trim ended on the budget, a timeout or the learnt step. Every trim_fail ended on cause range with a spacing error above 2 ps. The silent wrong trims fall on ratios of small q only:

| q | 300 ppm, 31.5 kHz | 270 ppm | 330 ppm | 30 kHz | 33 kHz | Larger sample |
|---|---|---|---|---|---|---|
| 1 | 253 of 347 | 225 of 315 | 277 of 379 | 257 of 366 | 243 of 331 | 252 of 347 |
| 2 | 292 of 975 | 277 of 903 | 314 of 1,039 | 313 of 1,026 | 286 of 932 | 316 of 975 |
| 3 | 81 of 234 | 88 of 233 | 78 of 235 | 70 of 233 | 75 of 234 | 559 of 1,657 |
| 4 | 0 of 250 | 0 of 250 | 0 of 250 | 0 of 250 | 0 of 250 | 0 of 2,927 |
| 5 | 27 of 233 | 30 of 230 | 24 of 234 | 21 of 233 | 32 of 231 | 118 of 946 |
| 6 | 8 of 243 | 10 of 242 | 13 of 243 | 9 of 243 | 9 of 242 | 43 of 953 |
| 7 | 1 of 237 | 5 of 233 | 1 of 236 | 3 of 234 | 3 of 234 | 8 of 963 |
| 8 and above | 0 | 0 | 0 | 0 | 0 | 0 |

The worst cases are teeth of q = 1, nearly all at 2.4 GHz around 96 MHz:

| Spread | Rate | Ratio | Offset from the ratio | Bias read | Ending | Residual |
|---|---|---|---|---|---|---|
| 300 ppm, 31.5 kHz | 2.4 GHz | 25 | +170.625 ppm | 51.8 ps | quiet | 53 ps |
| 270 ppm, 31.5 kHz | 2.4 GHz | 25 | +236.250 ppm | 47.8 ps | pair | 52 ps |
| 330 ppm, 31.5 kHz | 2.4 GHz | 25 | +288.750 ppm | 46.1 ps | quiet | 47 ps |
| 300 ppm, 30 kHz | 2.4 GHz | 25 | -125.000 ppm | 45.9 ps | quiet | 46 ps |
| 300 ppm, 33 kHz | 2.4 GHz | 25 | -206.250 ppm | 32.3 ps | quiet | 50 ps |
| 300 ppm, 31.5 kHz, larger sample | 2.4 GHz | 25 | +118.125 ppm | 56.4 ps | pair | 54 ps |

In the model the spread does not keep the trim from ending silently wrong. At each of the five conditions about three quarters of the teeth of q = 1 that were read end trim_done with the wrong spacing, as do about a third of those of q = 2 and 3 and fewer of q = 5 to 7. The eight worst cases of each run lie 105 to 302 ppm from the ratio, inside the swing of the spread and beyond ctrl's zones, which reach about 100 ppm from a ratio at most. The ends of the tolerance window change the count of silent wrong trims by under 10 %, and the worst residual stays between 46 and 53 ps. The teeth of q = 4 read up to 2.7 ps but trimmed within 1 ps. For q of 8 and above no sampled trim ended over 2 ps, the worst residual of a trim_done was two codes (at q of 9 to 11, 14 and 16) and the worst bias read was 2.4 ps. The zones by count and the datasheet's spread condition together therefore do not guard the trim against an sclk that sits on a tooth of a small denominator.

Not run: every tooth with q above 2 (above 4 in the larger run), points between the teeth (so the width of a tooth is not known), the larger sample at the ends of the tolerance window, other corners and step tables, a staircase modulator and the logic bench with a spread sclk.

## Zones over the swing

Every tooth of every ratio with q up to 7 was then read and trimmed at 300 ppm, with the zones of that time (model, `model.sweep.teeth_sweep` with largest and every at 7, called from a script that is not kept, on the code of commit e846d4c, 686 s of wall time in seven processes). Of 33,628 teeth, 1,555 were refused and 14,509 read a bias above 0.5 ps and were trimmed.

| q | Trims | Silent wrong | Worst residual | Offsets of the wrong trims from the ratio |
|---|---|---|---|---|
| 1 | 324 | 252 | 51 ps | 45 to 381 ppm |
| 2 | 543 | 294 | 22 ps | 30 to 328 ppm |
| 3 | 1,196 | 556 | 12 ps | 15 to 304 ppm |
| 4 | 488 | 0 | 1 ps | |
| 5 | 4,079 | 800 | 6 ps | 12 to 297 ppm |
| 6 | 1,369 | 173 | 4 ps | 13 to 291 ppm |
| 7 | 6,510 | 147 | 4 ps | 15 to 289 ppm |

The wrong trims spread evenly over the swing, so no narrower zone would do. A ratio of q = 1 also biases the trim up to about 80 ppm beyond the peak, where the apex of the triangle dwells close to the ratio. The teeth of q = 4 read up to 2.8 ps but trim within one code, most likely because each of the four quarter windows of the quadrature holds one point of a four-point grid. That reason was not checked further.

`python3 -m logic.zones` now adds a zone over the whole swing about every ratio of q 1, 2, 3, 5, 6 and 7 whose swing reaches the sclk range, 430 ppm each way for q = 1 and 380 ppm for the others. That covers the largest peak of 330 ppm and the farthest wrong trim found beyond the peak. The count then refuses 28.2%, 34.9% and 42.4% of the sclk range at 2.4, 2.8 and 3.2 GHz, and 26% of the range is allowed at all three rates. The benches' sclk moved from 97.0 MHz, which the new zones refuse at 2.8 and 3.2 GHz, to 96.28 MHz, which is allowed at every rate.

The same teeth were trimmed again with the new zones (`python3 -m model.sweep teeth --largest 7 --every 7 --spread-ppm 300 330 270 --jobs 7` at commit 8bf2bc3, 1,414 CPU seconds, and the same with `--modulation-hz 30e3` and `33e3` at commit 7202f1c, whose model and zones are the same, 459 and 484 CPU seconds).

| Spread | Teeth | Refused | Read | Trimmed | Silent wrong | Worst residual of a trim_done |
|---|---|---|---|---|---|---|
| 300 ppm | 33,628 | 30,383 | 3,245 | 689 | 0 | 2.000 ps (199/7 at 2.8 GHz, 399 ppm off) |
| 330 ppm | 36,140 | 30,636 | 5,504 | 701 | 0 | 1.000 ps |
| 270 ppm | 31,133 | 28,426 | 2,707 | 646 | 0 | 1.000 ps |
| 300 ppm at 30 kHz | 35,340 | 31,912 | 3,428 | 672 | 0 | 1.000 ps |
| 300 ppm at 33 kHz | 32,117 | 29,013 | 3,104 | 717 | 0 | 1.000 ps |

Every trim of a tooth with q up to 7 ended within 2 ps or was refused, and every trim that the new zones let through at 270 ppm lay on a ratio of q = 4.
