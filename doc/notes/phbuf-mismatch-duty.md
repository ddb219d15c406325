# phbuf: duty cycle under mismatch at slow

Without mismatch the buffer holds 49.6 to 50.5% over every code and rate at slow and fast. With the kit's MOS mismatch it reaches the edge of the specification's 50 ± 3% and does not hold the rise-fall asymmetry to ±1.5% of the period.

The mismatch run is `make bench-phbuf_mismatch CORNER=slow` (benches/phbuf_mismatch_tb.sp, schematic). It places six buffers, each with its own mismatch draw, three at 3.2 GHz and three at 2.4 GHz, at codes -31, 0 and +31, on seeds 11, 23 and 37. The MOS devices take the section mos_ss_mismatch of the kit, so each instance gets its own threshold and mobility offsets. The rppd and cap_cmim devices carry no mismatch in this run. The run took 211 CPU seconds.

| Seed | 3.2 GHz, code -31 | 3.2 GHz, code 0 | 3.2 GHz, code +31 | 2.4 GHz, code -31 | 2.4 GHz, code 0 | 2.4 GHz, code +31 |
|---|---|---|---|---|---|---|
| 11 | 50.01% | 50.52% | 52.68% | 49.58% | 49.95% | 49.16% |
| 23 | 52.44% | 51.17% | 53.00% | 51.07% | 50.78% | 49.77% |
| 37 | 49.98% | 47.97% | 48.23% | 49.90% | 51.07% | 50.88% |

The duty cycle spans 47.97 to 53.00%, and the rise-fall asymmetry reaches 2.96% of the period (seed 23, 3.2 GHz, code +31). The largest reading is 53.002%, on the limit. Each column is a different buffer, so the spread across a row is mismatch and not the code.

## Cause

The offsets that matter sit in the n path in front of the buffer M25, M26. Each self-biased inverter holds its own input at its own trip point, but the second stage trips at its own threshold, and n2 swings slowly at slow and 3.2 GHz. A 20 mV source in series with one gate moved the duty cycle by the amounts below (schematic, slow, 3.2 GHz, code +31, nominal 49.6%, static runs with the bench's drive and load).

| Gate offset of 20 mV on | Duty cycle change (%) |
|---|---|
| M7 or M8 (first stage, n path) | -3.1 / -2.7 |
| M11 or M12 (second stage, n path) | +3.1 / +3.0 |
| M13 (second stage, p path) | -0.7 |
| M25 or M26 (buffer) | -1.1 / -1.1 |
| M30 or M31 (first trim stage) | +0.8 / +0.8 |
| M32 (second trim stage) | -1.1 |
| M19 (predriver) | +0.8 |
| M27 (driver) | -0.3 |

The p path reaches the pin only through the weak cross-coupled pair, so it weighs about a quarter of the n path, and the two paths do not average each other's offsets.

## Attempts

| Attempt (schematic, slow, seeds 11, 23 and 37) | Duty cycle | Largest rise-fall asymmetry |
|---|---|---|
| CML pair and four trim nodes | 44.7 to 54.0% | 5.3% |
| Inverters AC-coupled to the ring, two trim nodes (this design) | 47.97 to 53.00% | 2.96% |
| As this design with the cross-coupled pair doubled (1.2/0.6 µm) | 48.2 to 54.2% | 4.0% |
| As this design with the second stages AC-coupled (about 24 fF) and self-biased by 20 kΩ from n3 and p3 | 49.5 to 53.3% | 3.3% |

The last two rows were run on the same deck with a netlist written by a script, one seed per process. With the doubled pair the p path weighed about 40% of the n path (M13 -1.4% against M11 +3.3% for 20 mV), but the mean moved up and the spread did not shrink. The AC-coupled second stage narrowed the spread from 5.0 to 3.8 points but its mean sat at 50.6%, so its largest reading rose to 53.3%. It also added 0.1 mW at tt and took the input capacitance at fast to 21.0 fF, so it was not kept.

## Open

The duty cycle row is on its limit and the asymmetry misses ±1.5%, with the best figures from this design (47.97 to 53.00%, 2.96%). The first and second stages of the n path set most of the spread. Larger devices in the first two stages would reduce it at the cost of their static current, which the power row cannot afford. An output stage whose edges are set by n3 and p3 together, rather than by n3 alone, would let the p path average the n path's offsets.
