# divn: feedback divider by 6, 7 or 8

divn takes the differential output of the second CML divide-by-2 and gives fb, one rising edge every 6, 7 or 8 input cycles, at vcore CMOS levels for the phase-frequency detector. The input stage runs from vdd and the clock drivers and counter from vcore.

## Input stage

Each input is AC-coupled through a 150 fF cap_cmim onto the gate of a 1u/2u inverter on vdd, which a 52 kΩ rppd from output to gate holds at its own trip point (about 0.76 V at tt). The bias therefore tracks the inverter's threshold over corners. A second 1u/2u inverter on vdd squares each half, and a weak cross-coupled pair (0.2u/0.3u) on vdd between the two halves keeps them complementary. Two 1u/2u drivers on vcore give clk (in phase with inp) and clkb. Their gates take the full vdd swing, which stays within the 1.575 V gate limit of the low-voltage devices.

The input stage was first built on vcore. It lost the clock at ss and -40 °C with the real second div2 as driver, and the note on the slow-cold margin gives the figures.

## Counter

The counter is a four-stage Johnson ring of C2MOS flip-flops, each a clocked inverter master, a clocked inverter slave and a static output inverter. The shift path alternates polarity, so the flip-flops deliver q1n, q2, q3n and q4, and one extra inverter gives q3. The feedback into flip-flop 1 is

next q1 = NOT( q4 AND (q2 OR ndiv1) OR q3 AND (NOT q1 OR div6) ), with div6 = NOR(ndiv1, ndiv0).

Two sg13g2_o21ai_1 cells form feed_a and feed_b, and the master of flip-flop 1 is a clocked NAND of the two. A sg13g2_nor2_1 decodes div6. fb is q4 inverted by a 1u/2u driver, so the detector load stays off the feedback node.

| ndiv1 ndiv0 | Division | fb high time |
|---|---|---|
| 00 | 6 | 3 of 6 cycles |
| 01 | 7 | 3 of 7 cycles |
| 10 | 8 | 4 of 8 cycles |
| 11 | 8 (same as 10) | 4 of 8 cycles |

An exhaustive check of the 16 counter states shows that every state enters the main cycle within five input cycles in all codes, so the block needs no reset. By the same check, a code change puts the counter into the new cycle within five input cycles, so only the fb periods around the change have odd lengths. A code change has not been simulated.

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | in | CML from the second div2, 210 to 370 mV peak to peak per side, common mode about vdd - 0.15 V, 0.32 to 1.93 GHz |
| ndiv0, ndiv1 | in | static CMOS at vcore |
| fb | out | CMOS at vcore, into the detector (about 10 fF) |
| vdd | supply | 1.5 V, input stage |
| vcore | supply | 1.2 V |
| vss | ground | |

## Results

All figures come from the schematic. The block testbench (benches/divn_tb.sp) drives divn from the real second div2, whose clock is a sine of 300 mV peak to peak per side at vdd - 0.15 V through 200 Ω, the level of the first div2's output. divn sees 10 fF of route per input, and fb drives a kit inverter (1u/0.5u) and 20 fF. Steps are 1/100 of a divn input cycle, capped at 8 ps, with trap integration. Each run starts from counter state 0100, one of the slowest to enter the cycle. A case counts as exact when each of six fb periods after the first 30 input cycles lies within 0.05 input cycles of the division and the run reached its stop time. The top point is 1.1 times the ring's top at the passive corner, divided by 4. Divide by 8 then scans up in 15% steps to its first failure. The input capacitance comes from the fundamental of the pin voltage and pin current at 0.8 GHz and divide by 8.

| Figure | tt | slow and cold |
|---|---|---|
| Exact at 0.8 GHz and at the top point, all three codes | yes (top 1.485 GHz) | yes (top 1.18 GHz) |
| fmax, divide by 8 (GHz, last pass of the scan) | 3.95 | 2.74 |
| fb duty, 6 / 7 / 8 (%) | 50.6 / 43.3 / 50.4 | 51.1 / 43.8 / 50.8 |
| vdd / vcore current at 0.8 GHz, divide by 8 (mA) | 0.168 / 0.033 | 0.096 / 0.031 |
| Power at 0.8 GHz, divide by 8 (mW) | 0.29 | 0.17 |
| Input capacitance at 0.8 GHz, inp / inn (fF) | 12.1 / 12.1 | 5.7 / 5.7 |
| Input cycles to the first good fb edge, divide by 8, from 1001 / 0101 | 6.7 / 2.2 | 6.9 / 2.9 |
| CPU time of the testbench (s) | 511 | 579 |

The budget is 1 mW at tt. From rest with uic, where the div2 driver and both 52 kΩ bias networks also start from 0 V, fb was exact from 12.4 input cycles on at slow and cold. At tt it did not reach four exact periods within ten fb periods at 1.2 GHz, and the cause was not examined further.

Every other corner and crossing was run in the chain testbench, where divn divided exactly at 1.1 times the ring's top in all three codes (see the note on the divider chain).

## Known weaknesses

- The operating point fails at ss and -40 °C unless clk and clkb are held at the rails for it (see the note on the lost operating point), and at ss and 105 °C in divide by 6 unless the counter state is set as well. The testbenches do this with .ic and .nodeset, and a deck that instantiates divn needs the same.
- The master and slave nodes are dynamic. With the input stopped the state can decay, so fb may give a stray edge when the input returns.
- The bias resistors are 100 µm of rppd each, the largest parts of a layout.
- The 15% scan reads fmax to one step and assumes that division fails above the first failing point.
- The testbench takes about 8.5 CPU minutes at tt, above the 5 minutes aimed for.
