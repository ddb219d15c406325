# Divider chain at the corners and crossings

The feedback divider is the first div2, clocked by the ring's I outputs, the second div2 and divn. benches/divchain_tb.sp runs the three together with their real neighbours, so divn is driven by the real second div2 and the first div2 carries the load it has on the ring.

## Testbench

The ring is replaced by four sine sources at its output level, 300 mV peak to peak on each side about vdd - 0.4 V (1.1 V at tt), each behind 200 Ω. The I pair carries the first div2, the phase buffers of c0 and c180 at code 0 with 60 fF on each pin, and 20 fF of route per side. The Q pair carries div2dummy and 20 fF per side. The Q phase buffers are left out because an ideal source on Q passes none of their load to I. The second div2 sees 6 fF of route, divn 10 fF, and fb drives a kit-size inverter with 20 fF. Every cell has its own ideal supply source without series impedance, so supply drop and coupling through the rails are not modelled.

The source frequency follows the range that the widened ring is designed for, chosen by the passive corner of the run because rppd and MIM set most of the ring's frequency.

| Passive corner | Bottom, band 0 (GHz) | Top, top band with vctrl at the pump's rail (GHz) |
|---|---|---|
| wcs | 1.4 | 4.3 |
| typ | 1.6 | 5.4 |
| bcs | 1.9 | 7.0 |

A run skips 24 input cycles and then finds three rising fb edges. Between each pair of edges the rising zero crossings of the ring input, the first div2 and the second div2 must be exactly 4N, 2N and N, which checks each stage against the one before it. If fb stops, the counts over the whole window still show whether the CML stages divided. The named points are 0.9 times the bottom at full and at half swing (divide by 6), and 1.1 times the top in divide by 6, 7 and 8. The scan then steps up by 15% in divide by 8 until the first failure or beyond 1.5 times the top, and takes one step down by a factor of 1.5. The maximum step is period/50, capped at 10 ps.

## Results

All figures come from the schematics, each from one run of the chain testbench at the corner or crossing named. The corners ran with headers from scripts/header.py. The crossings ran by hand with the same headers edited for temperature, supplies and passive corner, because the script moves only the temperature. The fast-and-hot crossing runs at 1.425 V and 1.14 V. Every named point divided exactly in every case, including the bottom at half swing, so a first div2 that runs freely when its clock is weak does not take over at the ring's lowest frequency.

| Case | MOS, passives, temperature, vdd / vcore | Needed (GHz) | Chain divides (GHz) | First failure above (GHz) | divn input at 1.1 times the top (mV) | Least clock Vds / Vds - Vdsat (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | tt, typ, 27 °C, 1.5 / 1.2 V | 1.44 to 5.94 | 0.96 to at least 9.03 | none | 249 | 0.587 / 0.340 | 425 |
| slow | ss, wcs, 105 °C, 1.425 / 1.14 V | 1.26 to 4.73 | 0.84 to at least 7.19 | none | 206 | 0.583 / 0.342 | 588 |
| fast | ff, bcs, -40 °C, 1.575 / 1.26 V | 1.71 to 7.70 | 1.71 to at least 11.71 | none | 289 | 0.597 / 0.345 | 415 |
| slow and cold | ss, wcs, -40 °C, 1.425 / 1.14 V | 1.26 to 4.73 | 0.84 to 10.94 | 12.58 (divn) | 209 | 0.472 / 0.256 | 769 |
| fast and hot | ff, bcs, 105 °C, 1.425 / 1.14 V | 1.71 to 7.70 | 1.14 to at least 11.71 | none | 227 | 0.588 / 0.315 | 509 |
| slow MOS, fast passives | ss, bcs, 105 °C, 1.425 / 1.14 V | 1.71 to 7.70 | 1.14 to 10.18 | 11.71 (divn) | 184 | 0.605 / 0.359 | 555 |
| fast MOS, slow passives | ff, wcs, -40 °C, 1.575 / 1.26 V | 1.26 to 4.73 | 0.84 to at least 7.19 | none | 335 | 0.581 / 0.328 | 672 |

The upper end reads "at least" where the scan stopped above 1.5 times the top without a failure. The slow-and-cold run and an earlier tt run scanned on to 12 GHz, and the earlier tt run divided up to 13.74 GHz. The lower end is the one step below 0.9 times the bottom, and at fast that step (1.14 GHz) stopped short in the simulator, so only the named bottom is claimed there. In both cases with a failure above the window, the two CML stages still divided over the whole window and divn miscounted, so divn sets the upper end of the chain. Each CML stage therefore divides over at least the window of the chain, the second div2 at half and divn at a quarter of those frequencies. The first div2 alone reaches 17.8 GHz at fast in its own testbench, and divn alone 3.95 GHz at tt (see the note on divn).

The slow-and-cold run printed the power of the second div2, the dummy and divn with a wrong supply voltage in the product. The table below gives its current times the right rail, and every other run printed it directly.

The clock devices' Vds is the lowest drain voltage of the four clock devices of both div2 over the counted windows of the named points. Their Vds - Vdsat stays above 0.25 V in every case, so the clock devices remain saturated under the npn13G2 emitters. The CPU time is that of the whole testbench at one corner, about twice the 5 minutes aimed for.

Power comes from the same runs at 1.1 times the top in divide by 8, averaged over the counted fb periods.

| Case | First div2 (mW) | Second div2 (mW) | div2dummy (mW) | divn, vdd + vcore (mW) |
|---|---|---|---|---|
| tt | 1.44 | 1.44 | 1.49 | 0.34 + 0.07 |
| slow | 1.13 | 1.10 | 1.16 | 0.22 + 0.05 |
| fast | 1.81 | 1.86 | 1.89 | 0.54 + 0.11 |
| slow and cold | 1.05 | 1.00 | 1.09 | 0.17 + 0.05 |
| fast and hot | 1.50 | 1.49 | 1.56 | 0.44 + 0.09 |
| slow MOS, fast passives | 1.28 | 1.25 | 1.33 | 0.27 + 0.09 |
| fast MOS, slow passives | 1.60 | 1.68 | 1.66 | 0.43 + 0.07 |

At tt the first div2 is within its 2.3 mW, the second within 1.5 mW and divn within 1 mW. div2dummy is 0.39 mW over its 1.1 mW (see the note on the dummy's power).

## Open points

- The source is a sine at the ring's level, not the ring itself. The ring's own output at the top band and at vctrl = 0 V can differ in swing and shape.
- The ring ranges above are the design figures of the widened ring, not measured in this testbench. A run of the oscillator testbench at each crossing must confirm them.
- Mismatch was not run.
