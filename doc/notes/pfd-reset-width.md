# pfd: reset overlap too long

With reset taken from the outputs, the first sizing gave 290 ps of overlap at typical, against 150 to 250 ps. The loop from an output edge back to the output ran through seven gates (NAND, inverter, arm, state, two buffers, driver), and each took about 40 ps because every stage drove a fanout of three or more.

The true output now follows state through a pass gate and one inverter, with the complement through two inverters, which removed one gate from the loop. The gates of the loop were skewed toward the edge that starts the reset: NMOS of 1 µm in the NAND stacks against 0.3 µm PMOS, a reset inverter of 1.6 µm PMOS against 0.3 µm NMOS, M3 at 1 µm and M4 at 2.5 µm. The overlap is now 201 to 209 ps at typical. The slow falling edge of reset only delays the next precharge of arm.

## Over the corners

The overlap of this loop is gate delay alone, and gate delay moves by about -30% at fast and +40% at slow, while the window of 150 to 250 ps allows a ratio of 1.67 from the slowest to the fastest corner. The detector reads 145 to 150 ps at fast and 281 to 292 ps at slow in the testbench with 10 fF loads, so the window is missed at both ends. Three changes were tried on the schematic. The overlap figures of the first two come from a one-lane copy of the testbench with 6 fF loads at the zero-error point.

| Attempt | tt (ps) | slow (ps) | fast (ps) | Why it was not kept |
|---|---|---|---|---|
| rppd of 4 kΩ into gate capacitance after the reset nand, and output gates (a nor on up, a nand on upb) that reset ends directly | 190 | 239 | 153 | upb rose 94 ps after up fell in the full testbench at tt, so the pump's up switches broke before they made, and the dn side lost the same time from its pulse |
| the delayed reset node pulls state high in one stage (M8) and cuts the pull-down (M7), outputs through the pass gate as before, rppd of 2.1 kΩ | 224 | 293 | 175 | slow still 43 ps over the window |
| the same with wider pass gates, output drivers of 4 µm and 2 µm, and 1.6 kΩ | 200 | 265 | 153 | in the full testbench with the real pump as load the slow corner read 258 to 271 ps, and the gain near lock rose by 17% (±20 ps of error gave ±23.4 ps of up - dn) |

The detector was returned to the loop above. Its overlap with the real pump as load is given in Phase-frequency detector, Results. The remaining fix is a reset delay that does not scale with gate delay, for example one whose trip point sits near a fixed fraction of vcore, with the loop's own gate delay cut below about 100 ps at typical.
