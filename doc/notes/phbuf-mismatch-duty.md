# phbuf: duty cycle under mismatch at slow

Without mismatch the buffer holds 49.7 to 50.7% over every code at slow and fast. With the kit's MOS mismatch it does not hold the specification's 50 ± 3%.

The mismatch run is `make bench-phbuf_mismatch CORNER=slow` (benches/phbuf_mismatch_tb.sp, schematic). It places six buffers, each with its own mismatch draw, three at 3.2 GHz and three at 2.4 GHz, at codes -31, 0 and +31, on seeds 11, 23 and 37. The MOS devices take the section mos_ss_mismatch of the kit, so each instance gets its own threshold and mobility offsets. The rppd and cap_cmim devices carry no mismatch in this run.

| Seed | 3.2 GHz, code -31 | 3.2 GHz, code 0 | 3.2 GHz, code +31 | 2.4 GHz, code -31 | 2.4 GHz, code 0 | 2.4 GHz, code +31 |
|---|---|---|---|---|---|---|
| 11 | 44.70% | 49.46% | 51.08% | 49.63% | 51.79% | 52.09% |
| 23 | 48.16% | 46.19% | 50.68% | 49.47% | 48.74% | 49.29% |
| 37 | 54.00% | 46.09% | 48.11% | 49.44% | 49.10% | 50.05% |

The duty cycle spans 44.7 to 54.0%, and the rise-fall asymmetry reaches 5.3% of the period (seed 11, 3.2 GHz, code -31). Ten of the 18 buffers stay within 50 ± 1.5% and 14 within 50 ± 3%. Each column is a different buffer, so the spread across a row is mismatch and not the code. The run took one ngspice process with six buffers on 6 ns per seed. A second run of seed 11 alone gave the same six figures.

## Cause

The offsets that matter sit in front of the cross-coupled pair. The self-biased inverter holds its own input at its trip point, but the second stage (M11 to M14) trips at its own threshold. At slow and 3.2 GHz n2 and p2 swing only about 0.1 to 1.1 V with slow edges, so a threshold offset of a few millivolts between the two stages moves the crossing by picoseconds. The schematic shows the same sensitivity. Widening M11 and M13 by 8% moved the slow duty cycle by about 3%. The cross-coupled pair averages the two paths, which helps, but each path's offset is independent.

## Open

The duty cycle row is not met by this design under mismatch. The ways out are a duty loop with its own reference of vdd/2 that corrects the bias of both first stages (a first global loop without a reference locked up, see the note on the duty loop), or front-end devices of several times the area with the current to keep them fast at slow.
