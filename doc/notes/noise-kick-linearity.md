# Double-kick check of the ring's ISF

## Failure

The model bench (`python3 -m wimquad.loop model`) at tt stopped in the noise sources with `n = 32: the double kick departs by 0.157 of the ISF's rms` after 10.8 minutes of wall time. The limit is 0.1. The run was on the schematic netlists of the ring with its graded band units, the present phase buffer and the present V-to-I converter, at the bench's own lock point (band 4, vctrl 0.584 V) with a fitted stand-in of 28.8 fF.

## Cause

The first kick fell inside the ring's start-up. The transient gave the ring 3 ns before the first kick, and the period of ip - in was still settling then. It was 351 ps in the first cycle, 316 ps at 1.5 ns, 312.4 ps at 3.3 ns and 311.6 ps from about 8 ns on, and ilatch was still falling by 0.3 mV between 3 ns and 8 ns. The first kick is fitted on the crossings of the three cycles before it, where this drift is far from the quadratic that the fit allows. Its step came out 0.010 rad/fC above the fitted ISF, which is 39% of the ISF's rms, while the other nineteen kicks lay within 0.002 rad/fC of it.

The order-5 series bent towards that sample near 5.6 rad. The double kick (on qn, at 5.95 rad referred to ip) and the single kick before it (5.78 rad) lie on that part of the curve, so the difference of the curve between them, which the check adds to the single kick's step, was off by 0.004 rad/fC. That is the 0.157. The same raw data refitted without the first kick gives a departure of 0.043 and a fit residual of 2.4% of the rms. At n = 28 the first kick was 0.016 rad/fC off, which passed the check by chance (0.042) but raised the ISF's rms by 5%.

The other suspects were checked on the same run and cleared:

- A 2 fC kick moves its node by 6.8 mV against the ring's single-ended swing of 0.29 V, and the 4 fC kick by 13.6 mV, twice as much.
- The fitted stand-in left the ring within 0.002% of its frequency with the real phase buffers and samplers.
- Orders 3 and 4 leave 7% of the rms as fit residual without the first kick, against 2.4% at order 5.
- The step is covered by a repeat below.

## Second failure at fast

With the first kick moved, the fast run failed at n = 24 with a departure of 0.140. The ring ran at 2.378 GHz, 0.9% below the rate, because the lock points are found with a 27.5 fF stand-in and the fitted one at fast is 31.3 fF. The double kick is placed six planned cycles after the kick it repeats, so it landed 0.41 rad from it, across the steep edge of the ISF near 2.8 rad. The series misses that edge by up to 0.0014 rad/fC at single kicks, which the check took as nonlinearity. A single kick of the same run lay 0.007 rad from the double kick and agreed with it to 3% of the rms.

Comparing with the single kick nearest in phase passed that case (0.026), but at fast, n = 28, it gave 0.078. There the nearest kick was 0.14 rad away, and it and the double kick sat on opposite sides of the series by 0.0007 and 0.0010 rad/fC. The series leaves up to 11% of the rms at single kicks near the edge at fast, about as much as the check allows.

## Fix

- The kicks start after 6 ns of free running (10 ns since the failures at slow and fast below), so the first kick's fit window begins at about 5 ns, where the period is within 0.05% of its final value at tt.
- The double kick is compared with the fitted series at its own phase plus the departures of the two single kicks on either side of it, interpolated in phase. The limit of 0.1 is unchanged. On the runs above this gives 0.028 (fast, n = 24) and 0.029 (fast, n = 28).
- The single kicks must lie within 10% of the ISF's rms (as the rms of their departures) of their fitted series, or the run fails. The two bad first kicks gave 12% and 20%. This check and not the double kick now guards the series, because the interpolated departures absorb a bent series. The failed model-bench run gives 0.027 at n = 32 with the new comparison.
- The stand-in trials are 20 fF and 35 fF, so that the fit interpolates with the present phase buffer (26 to 31 fF).

## Results

The ring was rerun with the fix at the failed point (tt, n = 32, band 4, vctrl 0.584 V, stand-in 28.8 fF, schematic netlists of the cells as committed at 110c872), at the usual step and at a shorter one.

| Step (ps) | Ring (GHz) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | Double-kick departure | Fit residual | ISF rms (rad/fC) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 3.5 | 3.209 | -81.41 | -101.43 | -0.027 | 0.020 | 0.0250 | 56 |
| 3.0 | 3.209 | -81.41 | -101.43 | -0.026 | 0.023 | 0.0250 | 60 |

The whole noise section was also run by hand at tt with the model bench's three lock points (`--operating`, same netlists). It passed with a stand-in of 28.5 fF and took 241 CPU seconds.

| n | Band | vctrl (V) | Ring (GHz) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | Double-kick departure | Fit residual |
|---|---|---|---|---|---|---|---|
| 24 | 1 | 0.741 | 2.414 | -83.3 | -103.4 | 0.003 | 0.024 |
| 28 | 3 | 0.543 | 2.816 | -82.4 | -102.4 | 0.016 | 0.029 |
| 32 | 4 | 0.584 | 3.212 | -81.4 | -101.4 | 0.024 | 0.026 |

The full runs at tt, slow and fast pass both checks at every rate, with departures within 0.03 and fit residuals within 0.06. Their figures are in the note on the noise sources.

## Failures at slow and at fast on the drawn ring

The model bench at slow stopped with `n = 24: the double kick departs by -0.117 of the ISF's rms` (clean-clone `.ci/run` of commit a664e1c, drawn ring with its extracted wiring). The lock point had moved from vctrl 0.5887 to 0.5908 V against the run before, whose departure there was already -0.074; the same deck with the ring's three wiring capacitors of the run before, or at steps of 3.0 and 2.5 ps, gave -0.115, -0.115 and -0.114, so the step and the wiring were not the cause.

Two causes were found in the kick data.

- At slow the ring's period still shortens by 0.2 ps a cycle at 5 ns and comes within 0.02% of its final value only at about 7 ns. The first kick at 6 ns, fitted from about 4 ns on, came out 0.109 of the rms off in this run and 0.107 in the run before, and it pulled the series and the interpolated departures near 5.5 rad, where the double kick lay.
- The kicks were planned on the rate's period, and the lock point leaves the ring up to 0.4% off it: 313.7 ps against 312.5 ps at fast and n = 32. Six cycles of that and the single kick's own phase step put the double kick 0.22 rad from the single kick it repeats, here across a gap of 0.72 rad between single kicks in phase next to the ISF's steep edge, where the series bulged 0.19 of the rms beyond both neighbours. With the start at 10 ns the fast run failed there with 0.178, and with one more single kick after the double one, 0.30 rad from it, with 0.112.

## Fix of the failures on the drawn ring

- The kicks start after 10 ns.
- A run of the same deck without kicks gives the ring's period from 8 ns to eight planned cycles after 10 ns, and the kicks are planned on it. The double kick then lands within 0.06 rad of the single kick it repeats, moved only by that kick's own phase step.
- One more single kick repeats the double one's node and phase 6 cycles after it, so a single kick of that node lies on each side of it in phase.
- The limits of 0.1 on the departure and on the fit residual are unchanged.

The model bench at tt, slow and fast with the fix (`signoff sim signoff/wimquad.toml model --corner X`, drawn blocks with their extracted wiring, tree of commit a664e1c plus the fix):

| Corner | n | Period, free run (ps) | Period, kick run (ps) | Double-kick departure | Fit residual | Double kick from its single kick (rad) |
|---|---|---|---|---|---|---|
| tt | 24 | 415.61 | 415.58 | +0.012 | 0.023 | 0.043 |
| tt | 28 | 357.37 | 357.33 | -0.007 | 0.018 | 0.005 |
| tt | 32 | 314.48 | 314.46 | -0.005 | 0.017 | 0.051 |
| slow | 24 | 415.86 | 415.81 | +0.006 | 0.011 | 0.031 |
| slow | 28 | 357.57 | 357.52 | -0.016 | 0.006 | 0.006 |
| slow | 32 | 313.72 | 313.68 | +0.007 | 0.009 | 0.051 |
| fast | 24 | 414.06 | 414.03 | +0.024 | 0.054 | 0.058 |
| fast | 28 | 357.04 | 357.00 | -0.002 | 0.040 | 0.019 |
| fast | 32 | 313.70 | 313.67 | +0.007 | 0.042 | 0.060 |

The free run takes 7 to 10 CPU s a rate and the kick run 33 to 40 CPU s, against 27 to 34 CPU s in the failed run. The jitter estimates of these runs are 6.115 ps at tt, 6.467 ps at slow and 5.577 ps at fast.

## Status

Fixed. The model bench passed at the three corners on the fix.
