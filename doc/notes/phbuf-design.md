# Phase buffer

phbuf turns one CML pair from the ring into a CMOS clock at vdd and carries the delay trim of its phase. Four identical instances drive c0, c90, c180 and c270. The c180 and c270 instances take their pair swapped, so the circuit is symmetric between the two inputs and between rising and falling edges.

## Circuit

An NMOS pair (M3, M4, 8 µm each) on a mirrored tail of about 0.8 mA (R1 and M1 set 50 µA, M2 mirrors it 16 times) drives two rppd loads of about 430 Ω (R2, R3). These two drains, xn and xp, are the trim nodes. Their delay is set by the rppd load and the switched cap_cmim, so the step follows the resistor and MIM corners (±10% each) more than the MOS corner.

Each trim node carries a binary bank of minimum cap_cmim units (1.14 µm square, about 2.1 fF) in m = 1, 2, 4, 8, 16 and 32. Every unit goes to vss through its own NMOS switch of w 0.3 µm. The small switch keeps the off-state load low. Bits 0 to 4 drive their banks directly. Bit 5 drives the 32-unit bank through an inverter on vcore (M5, M6), so the switched load is code + 32 units, from 1 unit at code -31 to 63 units at code +31. Both trim nodes always carry the same load, so the rising and falling edges at the pin move together.

The trim nodes are AC-coupled through 51 fF (C1, C2) into two self-biased inverters (M7 and M8 on the a side, M9 and M10 on the b side). Each is biased at its own trip point by a 20 kΩ rppd from output to input (R4, R5). The a side continues through four inverters with a taper of about 2 (M11 to M20) to the pin. The b side ends in one inverter (M13, M14) that loads b2 like a2, so the two trim nodes see equal loads.

The pin is high while inp is above inn. A higher code gives a later edge.

The block has 51 devices: 32 MOS, 5 rppd and 14 cap_cmim.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | in | CML, 300 mV single-ended swing | works from a common mode of 1.0 V to vdd - 0.15 V at tt |
| trim0 to trim5 | in | vcore CMOS, static | signed code, trim5 is the sign bit |
| out | out | CMOS at vdd | sampler input plus 60 fF |
| vdd | supply | 1.5 V | everything except the sign inverter |
| vcore | supply | 1.2 V | sign inverter only, no static current |
| vss | ground | | |

## Results at typical

All figures are from the schematic, from `make bench-phbuf` (benches/phbuf_tb.sp). The inputs are sine waves of 150 mV amplitude about vdd - 0.15 V, each behind 200 Ω. The pin carries 60 fF and an NMOS gate of w 2 µm, l 0.13 µm in place of the sampler. Delays are from the input differential crossing to the pin at vdd/2, averaged over six rising and six falling edges after 2.5 ns. All 63 codes are swept at 2.4 GHz and eleven codes (-31, -24, -16, -8, -1, 0, 1, 8, 16, 24, 31) at 3.2 GHz.

| Figure | 2.4 GHz | 3.2 GHz |
|---|---|---|
| Delay at code 0 (ps) | 213.6 | 206.8 |
| Largest step (ps) | 0.765 | |
| Smallest step (ps) | 0.590 | |
| Range, code 0 to -31 (ps) | 23.0 | 22.0 |
| Range, code 0 to +31 (ps) | 20.1 | 16.7 |
| Duty cycle at code 0 (%) | 50.11 | 50.20 |
| Duty cycle over all codes swept (%) | 50.05 to 50.17 | 49.74 to 50.24 |
| Rise minus fall delay at code 0 (% of period) | -0.11 | -0.20 |
| Slew at the pin, 20 to 80% of vdd, slower edge (mV/ps) | 59.6 | |
| vdd current (mA) | 2.18 | |
| Power, both supplies (mW) | 3.27 | 3.80 |

The smallest step is positive, so the sweep is monotonic. The step is largest at the bottom of the code range and smallest at the top, because the loaded time constant grows toward a quarter of the period.

The input capacitance is 15.6 fF at inp and 15.7 fF at inn. It is the small-signal value at the balanced operating point, from an AC analysis at 2.4 GHz with both inputs driven in antiphase. Each ring output drives one inp and one inn, so it sees about 31 fF from the two buffers.

The power is 3.27 mW at 2.4 GHz and 3.80 mW at 3.2 GHz, above the 3 mW budget of the block. The tail takes about 0.8 mA and the inverter chain the rest. With four buffers this adds 1.1 to 3.2 mW to the loop's total.

## Other corners

The same deck was run by hand with the slow and fast headers in the same run folder (schematic, same loads).

| Figure | slow | fast |
|---|---|---|
| Delay at code 0, 2.4 GHz (ps) | 283.8 | 156.4 |
| Largest step, 2.4 GHz (ps) | 0.925 | 0.600 |
| Smallest step, 2.4 GHz (ps) | 0.608 | 0.503 |
| Range to -31 / to +31, 2.4 GHz (ps) | 26.7 / 21.4 | 18.2 / 16.6 |
| Range to -31 / to +31, 3.2 GHz (ps) | 25.3 / 17.9 | 18.4 / 15.5 |
| Duty cycle over all codes, 2.4 GHz (%) | 49.13 to 49.99 | 50.17 to 50.24 |
| Duty cycle over eleven codes, 3.2 GHz (%) | 40.85 to 48.06 | 50.11 to 50.13 |
| Rise minus fall delay at code 0, 3.2 GHz (% of period) | 3.98 | -0.12 |
| Slew at the pin, 2.4 GHz (mV/ps) | 41.7 | 83.2 |
| Power, 2.4 GHz / 3.2 GHz (mW) | 2.60 / 2.98 | 4.13 / 4.74 |
| Input capacitance, inp / inn (fF) | 14.0 / 14.1 | 17.2 / 17.4 |

The largest step at slow is 0.925 ps against at most 1 ps, and the smaller range at fast is 15.5 ps (3.2 GHz, positive side) against at least 15 ps. The largest step at slow is 1.84 times the smallest step at fast. The mean step is 0.78 ps at slow, 0.70 ps at tt and 0.56 ps at fast.

At the slow corner and 3.2 GHz the duty cycle misses the ±1.5% limit. It is 46.0% at code 0 and falls to 40.9% at code +31. The loaded trim nodes swing less there and the inverter chain no longer restores full edges before the pin. At 2.4 GHz the slow corner stays within 49.1 to 50.0%.

## Limits of these results

- The crossings (slow and cold, fast and hot at low supply, passives against the opposite MOS corner) were not run, and no mismatch run was made.
- The ring's outputs sit near 1.1 V rather than vdd - 0.15 V. A single run at tt and code 0 with the input common mode at 1.35, 1.2, 1.1 and 1.0 V moved the delay by less than 3 ps, but the code sweep was run only at vdd - 0.15 V.
- The sampler is a stand-in gate until that cell exists.
- The delay is close to half a period at 2.4 GHz, so supply noise on vdd turns into edge jitter through a long chain. This has not been estimated.
