# divn: feedback divider by 6, 7 or 8

divn takes the differential output of the second CML divide-by-2 and gives fb, one rising edge every 6, 7 or 8 input cycles, at vcore CMOS levels for the phase-frequency detector. The whole block runs from vcore. The vdd port exists for the top level but is not connected inside.

## Input stage

Each input is AC-coupled through a 150 fF cap_cmim onto the gate of a 1u/2u inverter, which a 52 kΩ rppd from output to gate holds at its own trip point (0.62 V at tt). The CML common mode near vdd - 0.15 V therefore never reaches a vcore gate, and the bias tracks the inverter's threshold over corners. A second 1u/2u inverter squares each half. A weak cross-coupled pair (0.2u/0.3u) between the two halves keeps them complementary, and two 1u/2u drivers give clk (in phase with inp) and clkb.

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
| inp, inn | in | CML, about 300 mV peak to peak per side, common mode about vdd - 0.15 V, 0.46 to 1.5 GHz |
| ndiv0, ndiv1 | in | static CMOS at vcore |
| fb | out | CMOS at vcore, into the detector (about 10 fF) |
| vdd | supply | not connected inside |
| vcore | supply | 1.2 V |
| vss | ground | |

## Results

All figures come from the schematic in the block testbench (`make bench-divn` at tt, the same deck run by hand at the other corners). The input is a sine of 300 mV peak to peak on each side with a common mode of vdd - 0.15 V, through 200 Ω per side, at 64 steps per input cycle with trap integration. fb drives a kit inverter (1u/0.5u) and 7 fF. Each run starts from counter state 0100, one of the slowest to enter the cycle. A case counts as exact when each of eight fb periods after the first 30 input cycles lies within 0.05 input cycles of the division. The fmax scan steps by 0.4 GHz from 1.6 GHz and then by 0.1 GHz above the last pass. The input capacitance is the imaginary part of the input admittance at the fundamental, taken from the pin voltage and the current through the 200 Ω resistor over the same eight fb periods at 0.8 GHz and divide by 8 (the method reads 10.0 fF for a plain 10 fF load).

| Figure | tt | slow | fast |
|---|---|---|---|
| Exact at 0.6, 0.8 and 1.2 GHz, all three codes | yes | yes | yes |
| fmax, each code (GHz) | 3.5 | 2.3 | 4.8 |
| fb duty, 6 / 7 / 8 (%) | 49.9 / 42.8 / 49.9 | 49.9 / 42.8 / 49.9 | 49.9 / 42.8 / 49.9 |
| vcore current at 0.8 GHz, divide by 8 (mA) | 0.104 | 0.084 | 0.135 |
| Power at 0.8 GHz, divide by 8 (mW) | 0.124 | 0.096 | 0.170 |
| Input capacitance at 0.8 GHz, inp / inn (fF) | 4.6 / 4.6 | 3.2 / 3.2 | 8.1 / 8.1 |
| Input cycles to the first good fb edge, divide by 8, from 1001 / 0101 / rest | 6.5 / 2.5 / 13.5 | 6.7 / 2.7 / 13.7 | 6.4 / 2.4 / 8.3 |

The budget is 1 mW at tt and 0.8 GHz. The speed target is 1.18 GHz at tt (1.5 GHz aimed for), about 0.97 GHz at slow and about 1.5 GHz at fast.

The crossings were run once by hand with divide by 6 and 8 only and without the start-up cases. Both codes divided exactly at 0.6, 0.8 and 1.2 GHz in every crossing.

| Crossing | MOS, passives, temperature, vdd / vcore | fmax, 6 / 8 (GHz) | Power at 0.8 GHz, divide by 8 (mW) |
|---|---|---|---|
| slow and cold | ss, wcs, -40 °C, 1.425 / 1.14 V | 1.4 / 1.4 | 0.079 |
| fast and hot at low supply | ff, bcs, 105 °C, 1.425 / 1.14 V | 4.2 / 4.4 | 0.153 |
| slow MOS, fast passives | ss, bcs, 105 °C, 1.425 / 1.14 V | 2.2 / 2.2 | 0.097 |
| fast MOS, slow passives | ff, wcs, -40 °C, 1.575 / 1.26 V | 4.8 / 4.8 | 0.168 |

Because the second div2 gives only about 240 mV per side at slow, the slow corner was also run by hand with 230 mV peak to peak per side and divide by 8. It divided exactly at 0.6, 0.8 and 1.2 GHz, with an fmax of 1.9 GHz.

## Known weaknesses

- The operating point fails at ss and -40 °C unless clk and clkb are held at the rails for it (see the note on the lost operating point). The testbench does this with .ic and .nodeset, and a deck that instantiates divn needs the same.
- At ss and -40 °C each first inverter carries only about 4 µA at its trip point, so fmax falls to 1.4 GHz there, the lowest of all cases.
- The master and slave nodes are dynamic. With the input stopped the state can decay, so fb may give a stray edge when the input returns.
- The bias resistors are 100 µm of rppd each, the largest parts of a layout.
- The testbench drives 300 mV per side at every corner. The reduced swing of the second div2 at slow was checked by hand only.
- The 0.4/0.1 GHz scan reads fmax to 0.1 GHz and assumes that division fails above the first failing point.
- The testbench takes about 15 minutes at tt, mostly in the fmax scans.
