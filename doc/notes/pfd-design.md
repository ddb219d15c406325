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

## Testbench

benches/pfd_tb.sp drives ref and fb at 100 MHz through 200 Ω with 50 ps edges, and each phase error is a separate copy of the detector with its own sources and supply meter. Every copy is loaded by a real pump with hold low, its own iref of 50 µA through 1 MΩ, and the real filter starting at vcore/2. The pump has its own supply, so the power is that of the detector alone. The testbench reads the fourth reference cycle. Positive errors mean that fb lags ref.

## Results

Figures from benches/pfd_tb.sp on the schematic at the three corners.

| Figure | tt | slow | fast |
|---|---|---|---|
| Reset overlap over all phase errors (ps) | 192 to 199 | 267 to 278 | 139 to 145 |
| up - dn at +20 / -20 ps of error (ps) | 20.02 / -20.19 | 19.89 / -20.10 | 20.12 / -20.26 |
| Gain error from ±20 ps / ±1 ns (%) | +0.53 / +0.12 | -0.03 / +0.13 | +0.95 / +0.11 |
| Worst skew, complement minus true (ps) | 3.1 | 4.2 | 1.6 |
| Power in lock (mW) | 0.023 | 0.020 | 0.026 |
| Input capacitance of ref (fF) | 4.2 | 3.9 | 3.4 |
| Frequency lane (fb at 90 MHz), mean up / dn (% of vcore) | 23.9 / 1.8 | 24.6 / 2.5 | 23.5 / 1.3 |
| CPU time of the run (s) | 151 | 187 | 160 |

The overlap of 150 to 250 ps is met at typical only. It is 267 to 278 ps at slow and 139 to 145 ps at fast, with the real pump as load. Three attempts to narrow its spread over the corners are recorded in pfd: reset overlap too long.

The same testbench was run once at the crossings. The detector holds no passive device, so the passive crossings repeat the MOS corners exactly.

| Case | Reset overlap (ps) | Gain error from ±20 ps (%) | Worst skew (ps) | Power (mW) | CPU (s) |
|---|---|---|---|---|---|
| slow, -40 °C | 260 to 268 | -3.7 | 2.7 | 0.020 | 207 |
| fast, 105 °C, low supplies | 173 to 182 | +4.4 | 2.5 | 0.022 | 199 |
| slow MOS, bcs passives | 267 to 278 | -0.03 | 4.1 | 0.020 | 212 |
| fast MOS, wcs passives | 139 to 145 | +0.95 | 1.6 | 0.026 | 208 |

## Known weaknesses

- An input edge that arrives while reset is still high is lost. During frequency acquisition this blinds the detector for a few percent of the period.
- The two sides are identical in the schematic, so the zero-error offset reads close to 0. Device mismatch was not simulated, and it will give a small static offset between up and dn.
- Arm and state are dynamic for up to half an input period when the keeper is off. A stopped input clock would leave them to leakage.
