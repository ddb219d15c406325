# Phase buffer layout

The layout is drawn by cells/phbuf/layout.tcl, which places the kit's devices from Magic's own generators (sg13_lv_nmos, sg13_lv_pmos, rppd) and paints the mims, taps and wires itself. `make layouts` writes build/layout/phbuf.gds. The four buffer instances of the IP are this one cell, so they are drawn alike by construction. The picture is doc/plots/phbuf_layout.png.

## Floorplan

The block is a strip of about 257 µm by 52 µm. A channel of horizontal metal3 tracks runs along its length. The nmos, rppd and mims hang below the channel and the pmos stand above it in one n-well, with a substrate tie strip under the channel and n-well tie strips on both sides of the pmos row. Every terminal is brought to a metal3 strap or pad on the side of its device that faces the channel and drops to its net's track on its own metal4 column, so no two columns share an x position. The vss track is the lowest, vdd the highest.

From left to right the strip holds the bias (M1, M2, R1), the CML pair, the loads, the coupling mims, the feedback rppd, the first and second stages, the cross-coupled pair, the buffer stage's coupling mims and feedback rppd, the buffer and its dummy, the second stage, the four trim stages with their series rppd, the predriver, the driver, the trim bank and the sign inverter. The sign inverter's pmos sits in a well of its own on vcore at the right end, so that trim5_n stays beside the bank.

The feedback rppds (R4, R5 of 38 µm, R8, R9 of 19 µm) and the 32.7 µm bias rppd (R1) are each drawn as two halves of half the length joined on metal2 at the far end, so both terminals are at the channel. Extraction lists them as two rppd in series, which the match merges.

The trim bank holds four rows of 16 unit mims, one row for each trim node, with every unit over its own switch. The units of one bit on one node share a metal5 bottom plate, the top plates of a row are one TopMetal1 strip, and each bit line runs across all four rows on metal3. The rows are ordered t1, t3, t2, t4 with a wider gap between t3 and t2, so that neighbouring rows switch in the same direction, and the four trim tracks in the channel follow the same order with one empty track between the pairs. The lowest row's first unit (t4 has 15 units) is a bottom plate without mim or switch.

## Symmetry

The two conversion paths are placed side by side, stage by stage, every device beside its twin and drawn the same way (same finger order, same strap sides, same pin positions), in the order M4/M3, R3/R2, C2/C1 (stacked, C1 nearer the channel), R5/R4, M10/M9/M8/M7, M14/M13/M12/M11, M22/M21/M24/M23, C6/C5, R9/R8, M39/M38/M26/M25, then the second stage M41/M40 on the n path alone. The input pair of each buffer is the same device on both sides. The coupling mims have their top plate on the inverter inputs (n1, p1, n3c, p3c), which are the high-impedance nodes, and their bottom plate on xn, xp, n3 and p3. The inverter inputs are on the top tracks, one empty track apart, each beside its own CML drain.

In the channel no two nodes of the front end with opposite sign run on neighbouring tracks (the note on the drawn phase buffer stopping at slow).

The wiring loads of the twin nodes from extraction are below (Magic, C only, the extraction of `signoff run signoff/phbuf.toml` at commit fd071d7, total of every capacitance on the net, couplings included).

| Node pair | Wiring (fF) |
|---|---|
| xn / xp | 15.1 / 13.8 |
| n1 / p1 | 12.1 / 11.1 |
| n2 / p2 | 16.4 / 15.6 |
| n3 / p3 | 23.8 / 22.5 |
| b1 / b2 | 14.1 / 9.2 |
| tail, bias | 15.1, 7.2 |
| d1 to d4 | 14.6 to 15.0 |
| t1, t2, t3, t4 | 29.1, 25.8, 24.1, 24.5 |
| pd, out | 22.6, 27.7 |
| inp, inn | 1.6, 1.8 |
| g11 (one unit), g15 (eight units) | 1.3, 7.5 |

b1 drives the first trim stage while b2 drives nothing, so they differ. The bottom plate of a single unit with its switch drain (g11) carries about 1.3 fF, which keeps a switched-off unit at about a third of its own capacitance in series.

## Changes for the drawn loads

The extracted loads roughly double the load of every inner node, and the first drawn version latched at slow (see the note on the drawn loads latching the pair). The schematic now has the sizes below, and the loop simulates the same netlist.

| Devices | Before | Now |
|---|---|---|
| M7, M9 / M8, M10 | 3 / 1.5 µm | 4.5 / 2.25 µm |
| M11, M13 / M12, M14 | 4.3 / 2 µm | 8.4 / 3.9 µm |
| M25, M38 / M26, M39 | 5.5 / 2.7 µm | 8.25 / 4.05 µm |
| M30, M32, M34, M36 / M31, M33, M35, M37 | 16 / 7 µm | 15.2 / 6.65 µm |
| C1, C2 | 20 µm by 1.14 µm | 26 µm by 1.14 µm, top plate on n1 and p1 |
| trim unit | 1.145 µm by 1.14 µm | 1.3 µm by 1.14 µm |

The wider units bring the range at fast back above 15 ps with the extracted bottom-plate loads. The trim stages were first drawn at 20/8.75 µm with units of 1.48 µm, because at 16/7 µm the drawn t4 peaked at 0.97 V at slow and code +31 and the pin stopped toggling. They were then narrowed together with the units for power, which keeps the swing (see the note on the phase buffer's power). The stages ahead of the trim keep their P/N ratios.

## Results

`signoff run signoff/phbuf.toml` (commit fd071d7) runs benches/phbuf_trim_range_tb.sp on the extracted buffer at tt, slow and fast (3.2 GHz, every code for six periods, the sampler and its clock driver and 60 fF on the pin). The inputs are sine waves at vdd - 0.44 V with 146 mV amplitude on each side, each behind a copy of the ring's rppd load, which are the ring levels measured in the oscillator deck and given in the design note of the phase buffer. The delay is the bench's mean of the rising and falling delays from the input crossing to the next pin edge at vdd/2, so it is known only to within one period (312.5 ps). Duty cycle, power and input capacitance are taken at code 0. The sign-off run passed DRC (kit KLayout deck, zero errors), LVS and phbuf_trim_range at every corner, and missed phbuf_step at slow (SIGNOFF OPEN).

| Figure | tt | slow | fast |
|---|---|---|---|
| Smaller side of the range (ps) | 21.6 | 21.1 | 15.7 |
| Range to code -31 / to +31 (ps) | 22.2 / 21.6 | 26.9 / 21.1 | 16.2 / 15.7 |
| Largest step (ps) | 0.92 | 1.11 | 0.695 |
| Smallest step (ps) | 0.50 | 0.55 | 0.375 |
| Delay at code 0 (ps) | 80.6 | 206.1 | 303.1 |
| Duty cycle at code 0 (%) | 50.86 | 50.23 | 50.68 |
| Power, both supplies (mW) | 8.75 | 7.15 | 10.26 |
| Input capacitance, inp / inn (fF) | 16.6 / 16.5 | 15.0 / 15.0 | 18.3 / 18.1 |

The same bench on the schematic of the same commit (`signoff sim signoff/phbuf.toml phbuf --schematic --corner ...`) reads:

| Figure | tt | slow | fast |
|---|---|---|---|
| Smaller side of the range (ps) | 24.1 | 29.9 | 18.0 |
| Range to code -31 / to +31 (ps) | 25.0 / 24.1 | 32.5 / 29.9 | 18.3 / 18.0 |
| Largest step (ps) | 0.92 | 1.31 | 0.67 |
| Smallest step (ps) | 0.70 | 0.85 | 0.55 |
| Delay at code 0 (ps, within one period) | 303.5 | 82.6 | 234.9 |
| Duty cycle at code 0 (%) | 50.91 | 51.30 | 50.67 |
| Power, both supplies (mW) | 7.25 | 6.07 | 8.75 |
| Input capacitance, inp / inn (fF) | 17.6 / 17.4 | 15.7 / 15.6 | 19.6 / 19.2 |

Extraction shrinks the range by 10% at tt, 13% at fast and 29% at slow, partly because a switched-off unit now keeps its bottom-plate wiring in series with it, and for the same reason the slow step falls from 1.31 to 1.11 ps. The duty cycle stays within 0.9 points of 50% at code 0. Power rises by 1.5 mW at tt and 3.2 GHz (1.1 mW at slow, 1.5 mW at fast), mostly the charging of the wiring. The input capacitance that the ring sees falls by about 1 fF, most likely because the wiring on xn and xp lowers the Miller gain of the pair.

A run of the bench takes about 9.4 CPU minutes a corner on the extracted buffer (565 s at tt) and about 4 on the schematic (256 s at tt). The sign-off run took 9.5 minutes of wall time with the three corners at once.

At slow the steps above 1 ps are at the carries near the bottom of the range (codes -30 to -29, -29 to -28, -25 to -24 and -17 to -16, the last 1.11 ps). Since the fast range is 15.7 ps and the slow step 1.11 ps, no common scaling of the units meets both 15 ps and 1 ps.
