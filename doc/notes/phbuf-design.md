# Phase buffer

phbuf turns one CML pair from the ring into a CMOS clock at vdd and carries the delay trim of its phase. Four identical instances drive c0, c90, c180 and c270. The c180 and c270 instances take their pair swapped. Both sides of the pair take part in the conversion, and the trim loads only nodes that swing rail to rail.

## Circuit

An NMOS pair (M3, M4, 8 µm each) on a mirrored tail of about 0.5 mA (R1 and M1 set 50 µA, M2 mirrors it ten times) drives two rppd loads of about 900 Ω (R2, R3). The drains xn and xp swing about 450 mV and carry no trim load.

Each drain is AC-coupled through about 45 fF (C1, C2, top plate on the inverter side) into its own self-biased inverter (M7 and M8 from xn, M9 and M10 from xp), held at its trip point by a 20 kΩ rppd (R4, R5). The second stages (M11 to M14) drive n3 and p3, which are tied by a weak cross-coupled pair (M21 to M24, about a fourteenth of the second stage). Every edge after the pair is made by a rising transition on one side and a falling transition on the other, so differences between pull-up and pull-down strength cancel, and no single side's threshold sets the duty cycle.

n3 drives the buffer M25, M26 and p3 drives an equal dummy (M38, M39), each through a second coupling mim like C1 (C5, C6) and held at its trip point by a 10 kΩ rppd from its output (R8, R9). Under mismatch the second stages' thresholds leave n3 and p3 hundreds of millivolts apart at rest, and the coupling keeps that offset out of b1. A second stage (M40, M41, at the buffer's P/N ratio) gives b3 the swing that the first trim stage needs at slow, and the pair's inputs are swapped (M3 takes inn) to keep the pin's sign.

Four equal inverters (M30 to M37, 15.2/6.65 µm) drive the trim nodes t1 to t4, three through a series rppd of about 190 Ω (R10 to R12) and the last through a shorter one (R13). The series resistors make the step follow the passive corners more than the MOS corner, and the shorter R13 makes a unit on t4 weigh about the same as one on t1 to t3. A predriver (M19, M20) and the driver (M27, M28, 44/17 µm) take t4 to the pin.

The pin is high while inp is above inn. A higher code gives a later edge.

The block has 89 devices: 36 MOS in the signal path and sign inverter, 19 trim switches, 19 trim capacitors, 4 coupling capacitors and 11 rppd. The schematic cells/phbuf/phbuf.sch is the source.

## Trim

Each trim unit is a cap_cmim of 1.3 µm by 1.14 µm (about 2.3 fF) to vss through its own NMOS switch of w 0.3 µm. Bits 0 to 4 drive their switches directly, and bit 5 drives its switches through an inverter on vcore (M5, M6), so the switched load is code + 32 units, from 1 unit at code -31 to 63 units at code +31.

| Bit | Units on t1 | t2 | t3 | t4 |
|---|---|---|---|---|
| trim0 | | 1 | | |
| trim1 | 1 | | 1 | |
| trim2 | 1 | 1 | 1 | 1 |
| trim3 | 2 | 2 | 2 | 2 |
| trim4 | 4 | 4 | 4 | 4 |
| trim5 (inverted) | 8 | 8 | 8 | 8 |

Spreading the units over four nodes keeps each node's time constant short enough that it settles within a half period at slow and code +31, so the swing does not collapse as the code rises. t1 and t3 rise while t2 and t4 fall, and the loads on the two sets differ by at most one unit, so a code moves the rising and falling edges of the pin together.

A unit that has just been switched off leaves its bottom plate floating, and the plate takes several cycles to settle to its new level. Until then its load on the node differs from the steady state, which shows at the major carry (see the note on the largest trim step at slow).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | in | CML, about 300 mV peak to peak per side at vdd - 0.44 V | about 18 fF each at tt |
| trim0 to trim5 | in | vcore CMOS, static | signed code, trim5 is the sign bit |
| out | out | CMOS at vdd | sampler input plus 60 fF |
| vdd | supply | 1.5 V | everything except the sign inverter |
| vcore | supply | 1.2 V | sign inverter only, no static current |
| vss | ground | | |

## Testbench

`make bench-phbuf CORNER=...` runs benches/phbuf_tb.sp on the schematic netlist.

The inputs are sine waves at the ring's common mode and swing, each behind an rppd of the ring's load geometry (w 4 µm, l 6 µm), so the source impedance follows the corner. The levels were measured on the ring with the loads of the oscillator deck (wimquad_osc with the pump, second divider, samplers and 60 fF, and the earlier buffers as the ring's load), schematic, 3 to 6 ns after start:

| Corner | Band, vctrl | Mean of ip | Peak to peak of ip |
|---|---|---|---|
| tt | 5, 0.6 V | 1.063 V | 292 mV |
| slow | 7, 0.57 V | 0.984 V | 299 mV |
| fast | 3, 0.63 V | 1.146 V | 293 mV |

The frequency of those runs was not read. The common mode sits 0.43 to 0.44 V below vdd at all three corners, so the bench drives vdd - 0.44 V with a 146 mV amplitude at every corner and crossing. The supplies are ideal sources at the block's pins, with no package or grid resistance. The pin drives the sampler cell, whose clock driver is held, and 60 fF.

The trim code steps through all 63 codes at 3.2 GHz, and through -31, -15, 0, 16 and 31 at 2.8 and 2.4 GHz, each code for six input periods behind 200 Ω with 50 ps edges. Each code is measured from its fourth period on, about a nanosecond after the change. The delay is the mean of the rising and falling delays from the input differential crossing to the pin at vdd/2, unwrapped along the sweep where it passes a whole period. The duty cycle is the mean of two cycles at vdd/2. Slew (20 to 80% of vdd, slower edge), power of both supplies and the rise-fall asymmetry are taken at code 0 and 3.2 GHz. The input capacitance is the small-signal value at the operating point from an AC analysis at 3.2 GHz with both inputs driven in antiphase.

The measurements in the deck are checked by tests/test_phbuf_bench.py, which runs the same deck on a stand-in buffer of known delay, step and duty cycle. With the deck's largest time step of 2 ps a single step reads within about 0.1 ps of its true value, and a range within 0.3 ps.

## Results

All figures are from the schematic at 3.2 GHz unless a rate is named, from `make bench-phbuf CORNER=...` on the cells of this design before it was drawn. The layout widened the first two stages, the buffers, the coupling mims and the trim units and changed the trim stages, and the note on the phase buffer layout gives the sizes and the figures of the drawn and extracted buffer.

| Figure | tt | slow | fast |
|---|---|---|---|
| Largest step (ps) | 0.79 | 1.19 | 0.58 |
| Smallest step (ps) | 0.60 | 0.75 | 0.45 |
| Range, code 0 to -31 (ps) | 21.5 | 28.4 | 15.8 |
| Range, code 0 to +31 (ps) | 20.8 | 26.1 | 15.4 |
| Duty cycle over all 63 codes (%) | 50.14 to 50.34 | 49.38 to 49.82 | 50.24 to 50.35 |
| Duty cycle over five codes, 2.8 GHz (%) | 50.10 to 50.26 | 49.81 to 50.06 | 50.22 to 50.29 |
| Duty cycle over five codes, 2.4 GHz (%) | 50.05 to 50.18 | 49.56 to 50.14 | 50.16 to 50.22 |
| Rise minus fall delay at code 0 (% of period) | -0.21 | 0.47 | -0.29 |
| Slew at the pin, slower edge (mV/ps) | 58.1 | 41.2 | 79.5 |
| Power, both supplies, code 0 (mW) | 6.49 | 5.46 | 7.79 |
| Input capacitance, inp / inn (fF) | 17.7 / 17.5 | 15.8 / 15.8 | 19.6 / 19.4 |

Every step is positive, so the trim is monotonic at every corner. At slow every step is 0.75 to 0.98 ps except the major carry from code -1 to 0, which reads 1.19 ps (see the note on the largest trim step at slow). The step is largest at the bottom of the code range and smallest at the top.

The earlier single-ended buffer read 15.6 / 15.7 fF at tt, 14.0 / 14.1 fF at slow and 17.2 / 17.4 fF at fast, from the same AC analysis at 2.4 GHz. The new buffer is 13% higher at every corner. Each ring output drives one inp and one inn, so it sees about 35 fF from the two buffers at tt.

A run at one corner takes 3.4 to 3.8 CPU minutes (tt 226 s, fast and hot at low supply 205 s), and up to 6.2 minutes of wall time on a loaded machine.

## Crossings

The crossings were run once with the same deck. Slow and cold is `make bench-phbuf CORNER=slow TEMP=-40`. The other three used headers written by hand in a run folder of their own: ff MOS with bcs passives at 105 °C and the slow supplies (1.425 V, 1.14 V), ss MOS with bcs passives at 105 °C and the slow supplies, and ff MOS with wcs passives at -40 °C and the fast supplies.

| Figure | slow, -40 °C | ff, bcs, 105 °C, low supplies | ss, bcs, 105 °C, low supplies | ff, wcs, -40 °C |
|---|---|---|---|---|
| Largest step (ps) | 1.06 | 0.67 | 0.95 | 0.72 |
| Range, to -31 / to +31 (ps) | 28.2 / 26.5 | 17.9 / 17.4 | 22.8 / 21.6 | 20.5 / 19.8 |
| Duty cycle, all rates and codes (%) | 50.02 to 50.53 | 49.98 to 50.15 | 49.18 to 49.95 | 50.27 to 50.49 |
| Slew (mV/ps) | 50.0 | 54.3 | 41.7 | 78.4 |
| Power (mW) | 5.38 | 6.40 | 5.49 | 7.72 |

## Mismatch

`make bench-phbuf_mismatch CORNER=slow` runs six buffers, each drawing its own MOS mismatch from the kit's mismatch sections, on seeds 11, 23 and 37 (benches/phbuf_mismatch_tb.sp). The duty cycle spans 44.7 to 54.0% and the rise-fall asymmetry reaches 5.3% of the period. This misses the specification's 50 ± 3%, see the note on the duty cycle under mismatch.

## Limits of these results

- The mismatch run misses 50 ± 3% (44.7 to 54.0%). It covers MOS mismatch only, with no rppd or cap_cmim mismatch.
- The largest step at slow is 1.19 ps at the major carry in the sweep and 1.06 ps in static runs, against at most 1 ps. Every other step at slow is below 1 ps.
- The power at tt is 6.49 mW against the block's 3 mW, so the four buffers take about 26 mW of the loop's 35 mW (see the note on power).
- The smaller range at fast is 15.4 ps, little above 15 ps. Layout adds wiring capacitance to t1 to t4, which lengthens the step.
- The bench's delay is the delay modulo one period at code -31, unwrapped from there along the sweep.
- The supplies are ideal at the block's pins. Supply noise on vdd turns into edge jitter through the pair and nine inverters, and this has not been estimated.
- Nothing here is extracted. The drawn buffer is later work.
