# Phase-frequency detector

The pfd is a dynamic tri-state detector of 38 transistors on vcore. Each input has its own two-stage edge cell. The arm node is precharged through two series PMOS (M1, M2) while the input is low and reset is low, and it is discharged by M3 while reset is high. The state node is pulled low by the input and arm in series (M5, M6) on a rising input edge, and pulled high by M4 once arm falls, so state is the asserted-low output. A weak long PMOS (M7, gate on the output) holds state at vcore between edges and stops it from being pushed above the supply by the input edge. Arm and state are refreshed every reference cycle, so no node floats for more than half a period.

The true output (up) is driven from state through a pass gate (M8, M9) and one inverter (M10, M11). The complement (upb) goes through two inverters (M12 to M15). The pass gate takes the place of the missing inverter, so the pair crosses within a few picoseconds near mid-rail. The dn side (M16 to M30) is an exact copy on fb.

Reset is the NAND of the outputs up and dn (M31 to M36) followed by a skewed inverter (M37, M38). The NAND takes the outputs, not an inner node, so the later side has finished its edge before the reset reaches it. Its two NMOS stacks take the inputs in opposite order, so up and dn load the NAND equally. The reset loop (NAND, inverter, arm, state, pass gate, driver) sets the time both outputs stay high together, about 200 ps at typical. No separate delay line is used.

## Ports

| Port | Direction | Notes |
|---|---|---|
| ref | in | gates of M1 and M5, 4.2 fF effective on a rising edge |
| fb | in | gates of M16 and M20, 4.2 fF effective on a rising edge |
| up | out | high from the ref edge to the end of reset |
| upb | out | complement of up |
| dn | out | high from the fb edge to the end of reset |
| dnb | out | complement of dn |
| vcore | supply | 1.2 V |
| vss | ground | |

The input capacitance is the charge drawn from the 200 Ω source during the rising edge divided by vcore, so it includes the Miller charge of the state node.

## Results at typical

Figures from `make bench-pfd` (schematic). The testbench drives ref and fb at 100 MHz through 200 Ω with 50 ps edges, loads each output with 10 fF, and reads the fourth reference cycle. Each phase error is a separate copy of the detector with its own sources and supply meter. Positive errors mean that fb lags ref.

| Phase error | up (ps) | dn (ps) | up - dn (ps) | both high (ps) |
|---|---|---|---|---|
| 0 | 208.5 | 208.5 | 0.00 | 208.5 |
| +20 ps | 222.3 | 202.2 | 20.06 | 202.2 |
| -20 ps | 202.2 | 222.3 | -20.09 | 202.2 |
| +100 ps | 301.1 | 200.7 | 100.37 | 200.7 |
| +1 ns | 1202.7 | 201.8 | 1000.90 | 201.8 |
| -1 ns | 201.8 | 1202.8 | -1000.98 | 201.8 |

| Figure | Value |
|---|---|
| Reset overlap, 0 error / range over all errors | 208.5 / 200.7 to 208.5 ps |
| Gain error from ±20 ps | +0.38% |
| Gain error from ±1 ns | +0.09% |
| Skew, complement minus true, rising / falling up | +1.2 / -5.2 ps (the same on dn) |
| Crossing of up and upb, rising / falling up | 50.9 / 54.2% of vcore |
| Output edge, 20 to 80% | 51 ps rising, 46 ps falling |
| vcore current in lock | 19.9 µA |
| Power in lock / at 1 ns error | 0.0238 / 0.0240 mW, against 0.2 mW |
| Frequency lane (fb at 90 MHz), mean up / dn | 24.0 / 1.9% of vcore |

The output edge times come from a hand-run copy of the testbench, not from the testbench itself.

## Other corners

The same testbench was run by hand at the slow and fast corners and at two crossings (slow process at -40 °C, fast process at 105 °C with vcore 1.14 V).

| Corner | Reset overlap (ps) | up - dn at ±20 ps (ps) | Gain error (%) | Worst skew (ps) | Power (mW) |
|---|---|---|---|---|---|
| slow | 281 to 292 | 19.98 / -20.03 | +0.03 | 6.8 | 0.0211 |
| fast | 145 to 150 | 20.07 / -20.13 | +0.50 | 3.8 | 0.0269 |
| slow, -40 °C | 274 to 282 | 19.37 / -19.42 | -3.0 | 7.3 | 0.0211 |
| fast, 105 °C, 1.14 V | 181 to 190 | 20.65 / -20.68 | +3.3 | 4.4 | 0.0222 |

The 150 to 250 ps window for the overlap applies at typical only. At the slow corner the overlap reaches 292 ps, and at fast it falls to 145 ps.

## Known weaknesses

- An input edge that arrives while reset is still high is lost. Reset is high for about 280 ps at typical (from 209 to 490 ps after a common input edge), because its falling edge is deliberately slow. During frequency acquisition this blinds the detector for about 3% of the period.
- The two sides are identical in the schematic, so the zero-error offset reads exactly 0. Device mismatch was not simulated, and it will give a small static offset between up and dn.
- Arm and state are dynamic for up to half an input period when the keeper is off. A stopped input clock would leave them to leakage.
