# Ring oscillator

The ring is two latched CML stages of npn13G2 on vdd. Each stage has an input pair (Q1, Q2 and Q5, Q6) on a tail mirrored from itune and a cross-coupled latch pair (Q3, Q4 and Q7, Q8) on a tail mirrored from ilatch. Both pairs share the rppd loads of about 407 ohm. Stage a is inverting (ip follows qn) and stage b is not (qp follows ip), so the loop has one inversion and qp lags ip by a quarter period. The frequency rises with itune against the fixed ilatch, roughly in proportion to (itune minus a fraction of ilatch) over the node capacitance, so the fractional tuning is nearly the same in every band.

## Bands

Every output carries a fixed cap_cmim of 9.45 µm x 9.45 µm and seven switched units, each a cap_cmim to vss through a kit NMOS switch. A static decoder on vcore turns band[2:0] into the thermometer lines en1 to en7, and unit k is switched in while the band is below k. Band 7 therefore has every unit out and band 0 has every unit in. Each unit is about 8.5% smaller than the one below it, so the frequency ratio between adjacent bands is nearly constant and the bands overlap equally (see the note on band steps).

| Unit | cap_cmim (µm x µm) | Capacitance, typical (fF) | Switch w (µm) | Switched in for bands |
|---|---|---|---|---|
| 1 | 5.67 x 5.67 | 49.1 | 5.3 | 0 |
| 2 | 5.43 x 5.43 | 45.1 | 4.9 | 0 and 1 |
| 3 | 5.20 x 5.20 | 41.4 | 4.5 | 0 to 2 |
| 4 | 4.96 x 4.96 | 37.7 | 4.1 | 0 to 3 |
| 5 | 4.72 x 4.72 | 34.2 | 3.7 | 0 to 4 |
| 6 | 4.49 x 4.49 | 31.0 | 3.4 | 0 to 5 |
| 7 | 4.28 x 4.28 | 28.1 | 3.1 | 0 to 6 |

The switch width is in proportion to its unit, about 150 ohm for 37 fF, which keeps the time constant near 5 ps in every unit. The decoder gates are a NOR3, NOR2, AOI21, inverter, OAI21, NAND2 and NAND3, with NMOS of w 1 µm and PMOS of w 2 µm, and stacked devices wider in proportion. Each en line drives the four switch gates of its unit, one on each output, so I and Q carry identical loads. The decoder is the only use of vcore in the ring and draws no static current.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| itune | in | about 0.47 V | gate of the input-pair tails (32 units of w 4u l 0.5u per stage), from the v2i itune diode |
| ilatch | in | about 0.48 V | gate of the latch tails (14 units per stage), from the v2i ilatch diode |
| band0, band1, band2 | in | vcore CMOS | band code, band2 is the MSB, 7 is the highest band |
| ip, in | out | about 1.1 V, 300 mV swing | 0 and 180 degrees |
| qp, qn | out | about 1.1 V, 300 mV swing | 90 and 270 degrees |
| vdd | supply | 1.5 V | |
| vcore | supply | 1.2 V | band decoder only |
| vss | ground | | |

The tail current of one stage is 16 times the v2i itune diode current and 14 times the v2i ilatch diode current. The two nets are bias lines, so they must be routed short and shielded, because the mirror ratio multiplies any noise picked up on them.

## Results

All figures in this section are from the schematic, with the ring's real loads: the first div2 on I, its dummy on Q, and the four phase buffers, each with its sampler and 60 fF, plus the estimated wire loads of the top level. They come from the oscillator bench `osc` (`python3 -m wimquad.osc --corner X`), which holds vctrl at 0.3, 0.5 and 0.7 vcore and measures every band. The chain is the longest run of bands joined without a gap, and the overlap of two adjacent bands is the high end of the lower band minus the low end of the upper one, over the high end of the lower band.

The loads changed while these runs were made. The tt, slow and fast runs below used the phase buffer and V-to-I converter of commit e5df517 and the sampler of commit 5106422. The crossings ran while the phase buffer (6f3f13c), the sampler (bebfa03) and the V-to-I converter (4a938d2) were replaced, so each of them mixes old and new cells between its runs. None of them was repeated with the new cells.

| Corner | Chain (GHz) | Least overlap (%) | Kvco / f (1/V) | Bands 0 and 7 at vctrl = 0 (GHz) | vctrl shift of band 4 to the other temperature end (mV) |
|---|---|---|---|---|---|
| tt | 1.837 to 4.856 | 7.0 | 0.35 to 0.41 | 1.724, 3.837 | -2.1 (to 105 °C) |
| slow | 1.540 to 3.801 | 4.9 | 0.31 to 0.37 | 1.453, 3.118 | +0.7 (to -40 °C) |
| fast | 2.291 to 6.518 | 10.1 | 0.41 to 0.46 | 2.125, 4.886 | +37.1 (to 105 °C) |

The overlaps are nearly equal at every corner (4.9 to 5.5% at slow, 7.0 to 7.7% at tt, 10.1 to 10.7% at fast). They grow from slow to fast because the tuning of each band grows with the corner while the band steps stay fixed. Kvco over f falls toward band 7 at every corner, because the intrinsic delay of the stages is a larger share of the period there.

Band table at tt:

| Band | f at 0.36 V (GHz) | f at 0.6 V (GHz) | f at 0.84 V (GHz) | Kvco (GHz/V) | Kvco / f (1/V) | Overlap with band below (%) |
|---|---|---|---|---|---|---|
| 0 | 1.837 | 2.017 | 2.222 | 0.80 | 0.398 | |
| 1 | 2.061 | 2.266 | 2.500 | 0.92 | 0.404 | 7.3 |
| 2 | 2.319 | 2.550 | 2.812 | 1.03 | 0.403 | 7.2 |
| 3 | 2.613 | 2.869 | 3.174 | 1.17 | 0.408 | 7.1 |
| 4 | 2.929 | 3.220 | 3.553 | 1.30 | 0.404 | 7.7 |
| 5 | 3.287 | 3.609 | 3.971 | 1.42 | 0.394 | 7.5 |
| 6 | 3.679 | 4.026 | 4.408 | 1.52 | 0.377 | 7.3 |
| 7 | 4.098 | 4.460 | 4.856 | 1.58 | 0.354 | 7.0 |

Band table at slow (vctrl at 0.342, 0.57 and 0.798 V):

| Band | Low (GHz) | Mid (GHz) | High (GHz) | Kvco (GHz/V) | Kvco / f (1/V) | Overlap with band below (%) |
|---|---|---|---|---|---|---|
| 0 | 1.540 | 1.668 | 1.814 | 0.60 | 0.361 | |
| 1 | 1.725 | 1.870 | 2.036 | 0.68 | 0.364 | 4.9 |
| 2 | 1.936 | 2.098 | 2.285 | 0.77 | 0.365 | 4.9 |
| 3 | 2.174 | 2.356 | 2.564 | 0.86 | 0.364 | 4.9 |
| 4 | 2.423 | 2.624 | 2.850 | 0.94 | 0.357 | 5.5 |
| 5 | 2.702 | 2.919 | 3.160 | 1.00 | 0.344 | 5.2 |
| 6 | 2.999 | 3.228 | 3.480 | 1.05 | 0.326 | 5.1 |
| 7 | 3.308 | 3.544 | 3.801 | 1.08 | 0.305 | 5.0 |

Band table at fast (vctrl at 0.378, 0.63 and 0.882 V):

| Band | Low (GHz) | Mid (GHz) | High (GHz) | Kvco (GHz/V) | Kvco / f (1/V) | Overlap with band below (%) |
|---|---|---|---|---|---|---|
| 0 | 2.291 | 2.564 | 2.872 | 1.15 | 0.449 | |
| 1 | 2.581 | 2.892 | 3.245 | 1.32 | 0.456 | 10.1 |
| 2 | 2.915 | 3.269 | 3.669 | 1.50 | 0.458 | 10.2 |
| 3 | 3.297 | 3.698 | 4.157 | 1.71 | 0.462 | 10.1 |
| 4 | 3.714 | 4.172 | 4.691 | 1.94 | 0.464 | 10.7 |
| 5 | 4.195 | 4.709 | 5.280 | 2.15 | 0.457 | 10.6 |
| 6 | 4.730 | 5.291 | 5.896 | 2.31 | 0.437 | 10.4 |
| 7 | 5.301 | 5.889 | 6.518 | 2.41 | 0.410 | 10.1 |

The fast figures come from the oscillator bench one revision earlier, which held each band for four and a half periods, required 0.2% between the last two periods, and ran the vctrl = 0 and temperature points at the slow-corner times. The final bench was then run at fast with the new cells (V-to-I converter 4a938d2, phase buffer 6f3f13c, sampler bebfa03). It gave a chain of 2.273 to 6.449 GHz, a least overlap of 10.4% (10.4 to 11.3%), Kvco over f of 0.43 to 0.47, 2.102 and 4.875 GHz at vctrl = 0 in bands 0 and 7, and a band-4 drift of +31.0 mV to 105 °C, in 14,706 timepoints and 481 CPU seconds. The new cells moved the fast chain down by about 1%. The tt and slow corners were not repeated with them.

### Margin for the extracted ring

An extracted ring that runs 15% slower at every frequency must still cover 2.4 to 3.2 GHz. The overlaps do not change under a common factor.

| Corner | Schematic chain times 0.85 (GHz) | Covers 2.4 to 3.2 GHz |
|---|---|---|
| tt | 1.561 to 4.128 | yes |
| slow | 1.309 to 3.231 | yes, 1.0% above 3.2 GHz |
| fast | 1.947 to 5.540 | yes |

The slow top is the tight end. Layout capacitance is mostly fixed per node and therefore slows band 7 more than band 0, so an extracted slow top below 3.23 GHz is possible if the layout adds more than 15%. Cutting the fixed capacitor by about 8 fF would raise the slow top by about 2 to 3%, at the cost of about 0.2 points of overlap at slow and with the fast bottom still near 2.32 GHz. This was estimated from the load sweeps and not simulated.

### Highest frequency

The dividers must count up to 10% above the ring's highest frequency, band 7 with vctrl at 0.8 vcore. It was measured with the oscillator bench's deck and loads, band 7 alone from rest, with the new V-to-I converter, phase buffer and sampler (commits 4a938d2, 6f3f13c and bebfa03).

| Corner | vctrl (V) | Band 7 (GHz) | Plus 10% (GHz) |
|---|---|---|---|
| tt | 0.96 | 5.048 | 5.55 |
| slow | 0.912 | 3.904 | 4.29 |
| fast | 1.008 | 6.777 | 7.45 |

### Quadrature and power

With the real loads, ip to qp was within 0.08 ps of a quarter period at fast, in band 7 at 0.882 V (213.2 ps period) and in band 4 at 0.63 V (239.7 ps), read from the oscillator bench's own runs over the last cycles of the hold.

One operating point from `make bench-ring` (benches/ring_tb.sp), tt, band 4, vctrl 0.6 V, with each output loaded by 55 fF in place of the real loads:

| Figure | Value |
|---|---|
| freq_ghz | 3.325 |
| swing_mv (single-ended, ip) | 290 |
| iq_deg (qp after ip) | 90.18 |
| ring_ma (vdd) | 4.265 |
| v2i_ua (vcore, v2i and band decoder) | 265 |
| power_mw (both supplies) | 6.72 |

The ring takes 6.40 mW from vdd against its 7.5 mW budget. The band decoder is static and adds no current. The vcore current includes the 50 uA that v2i sources into the pump reference.

### Crossings

The oscillator bench was run once at each crossing with its own model header (`python3 -m wimquad.osc --corner slow --crossing slow_cold -40 1.425 1.14 -`, and likewise), schematic and real loads. The band-4 drift is taken to the other temperature end, as at the corners.

| Crossing | MOS, passives and HBT, temperature, vdd / vcore | Chain (GHz) | Least overlap (%) | Kvco / f (1/V) | Bands 0 and 7 at vctrl = 0 (GHz) | Band-4 drift (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| slow and cold | ss, wcs, -40 °C, 1.425 / 1.14 V | 1.457 to 4.099 | 7.3 | 0.41 to 0.46 | 1.423, 3.287 | -28.3 | 814 |
| fast and hot at low supply | ff, bcs, 105 °C, 1.425 / 1.14 V | 2.431 to 5.832 | 7.9 | 0.34 to 0.44 | 2.205, 4.575 | -65.1 | 648 |
| slow MOS, fast passives | ss, bcs, 105 °C, 1.425 / 1.14 V | 2.338 to 5.473 | 7.7 | 0.33 to 0.43 | 2.183, 4.414 | -67.3 | 595 |
| fast MOS, slow passives | ff, wcs, -40 °C, 1.575 / 1.26 V | 1.452 to 4.261 | 6.7 | 0.37 to 0.45 | 1.407, 3.307 | +59.4 | 655 |

The ring ran in every band at every crossing, also at vctrl = 0. Every crossing covers 2.4 to 3.2 GHz except fast and hot, whose chain starts at 2.431 GHz. The band-4 drift exceeds 60 mV at both hot crossings with fast passives. Both misses are open (see the note on the fast and hot crossing). Times 0.85, every crossing still covers 2.4 to 3.2 GHz, with the lowest top at slow and cold (3.48 GHz).

At fast MOS with slow passives, Kvco over f steps from 0.45 in band 3 to 0.39 in band 4, where the bench changes from the lower to the upper run, while the frequencies join without a step. The other corners and crossings show no such step. It was not investigated.

Mismatch and phase noise were not run.

## Known weaknesses

- The least overlap at slow is about 5% and is set by the tuning of each band (15 to 18% at slow), not by the band plan. More overlap needs a larger Kvco, and Kvco is already 0.41 to 0.47 of f per volt at fast, above the planned 0.3 to 0.4.
- The equal-ratio plan spans more than twice in frequency, so the ring reaches 6.78 GHz at fast (band 7, vctrl at 0.8 vcore). The first divider must divide up to 10% above that.
- The emitter node of the input pair sits at about 0.29 V on average at typical and lower at -40 °C. The tail NMOS has a Vdsat of about 0.1 V, so the slow-and-cold crossing is the case most likely to push the tails out of saturation.
- Collector-base junctions of the on devices see up to 0.3 V forward bias at the swing peaks.
- The rppd loads raise OSDI warnings that a terminal voltage exceeds the r3_cmc vmax parameter. The runs complete and the warnings were not investigated further.
- An off unit leaves its bottom plate floating behind the switch's junction, and the schematic has no bottom-plate or wiring capacitance. Both come with the extracted layout, which is expected to run up to 15% slower.
