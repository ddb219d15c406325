# Phase buffer

phbuf turns one CML pair from the ring into a CMOS clock at vdd and carries the delay trim of its phase. Four identical instances drive c0, c90, c180 and c270. The c180 and c270 instances take their pair swapped. Both sides of the pair take part in the conversion, and the trim loads only nodes that swing rail to rail.

## Circuit

An NMOS pair (M3, M4, 8 µm each) on a mirrored tail of about 0.5 mA (R1 and M1 set 50 µA, M2 mirrors it ten times) drives two rppd loads of about 900 Ω (R2, R3). The drains xn and xp swing about 450 mV and carry no trim load.

Each drain is AC-coupled through about 34 fF (C1, C2) into its own self-biased inverter (M7 and M8 from xn, M9 and M10 from xp), held at its trip point by a 20 kΩ rppd (R4, R5). The second stages (M11 to M14) drive n3 and p3, which are tied by a weak cross-coupled pair (M21 to M24, about a seventh of the second stage). Every edge after the pair is made by a rising transition on one side and a falling transition on the other, so differences between pull-up and pull-down strength cancel, and no single side's threshold sets the duty cycle.

n3 drives the buffer M25, M26 and p3 drives an equal dummy (M38, M39). The P/N ratio of this buffer is the design's duty-cycle trim at the slow corner, because the slopes around the pair are slowest there.

Four equal inverters (M30 to M37, 16/7 µm) drive the trim nodes t1 to t4, three through a series rppd of about 190 Ω (R10 to R12) and the last through a shorter one (R13). The series resistors make the step follow the passive corners more than the MOS corner, and the shorter R13 makes a unit on t4 weigh about the same as one on t1 to t3. A predriver (M19, M20) and the driver (M27, M28, 44/17 µm) take t4 to the pin.

The pin is high while inp is above inn. A higher code gives a later edge.

The block has 83 devices: 34 MOS in the signal path and sign inverter, 19 trim switches, 19 trim capacitors, 2 coupling capacitors and 9 rppd. The schematic cells/phbuf/phbuf.sch is the source.

## Trim

Each trim unit is a minimum cap_cmim (1.14 µm square, about 2.1 fF) to vss through its own NMOS switch of w 0.3 µm. Bits 0 to 4 drive their switches directly, and bit 5 drives its switches through an inverter on vcore (M5, M6), so the switched load is code + 32 units, from 1 unit at code -31 to 63 units at code +31.

| Bit | Units on t1 | t2 | t3 | t4 |
|---|---|---|---|---|
| trim0 | | 1 | | |
| trim1 | 1 | | 1 | |
| trim2 | 1 | 1 | 1 | 1 |
| trim3 | 2 | 2 | 2 | 2 |
| trim4 | 4 | 4 | 4 | 4 |
| trim5 (inverted) | 8 | 8 | 8 | 8 |

Spreading the units over four nodes keeps each node's time constant short enough that it settles within a half period at slow and code +31, so the swing does not collapse as the code rises. t1 and t3 switch one way while t2 and t4 switch the other, and the loads on the two sets differ by at most one unit, so a code moves the rising and falling edges of the pin together.

A unit that has just been switched off leaves its bottom plate floating, and the plate takes a few cycles to settle to its new level. Until then the node is loaded slightly more than in steady state.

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

The inputs are sine waves at the ring's common mode and swing, each behind an rppd of the ring's load geometry (w 4 µm, l 6 µm), so the source impedance follows the corner. The levels were measured from the ring in the oscillator deck (wimquad_osc with the pump, second divider, samplers and 60 fF loads, schematic, 3 to 6 ns after start):

| Corner | Band, vctrl | Mean of ip | Peak to peak of ip |
|---|---|---|---|
| tt | 5, 0.6 V | 1.063 V | 292 mV |
| slow | 7, 0.57 V | 0.984 V | 299 mV |
| fast | 3, 0.63 V | 1.146 V | 293 mV |

The common mode sits 0.43 to 0.44 V below vdd at all three corners, so the bench drives vdd - 0.44 V with a 146 mV amplitude at every corner and crossing. The supplies are ideal sources at the block's pins, with no package or grid resistance. The pin drives the sampler cell, whose clock driver is held, and 60 fF.

The trim code steps through all 63 codes at 3.2 GHz, and through -31, -15, 0, 16 and 31 at 2.8 and 2.4 GHz, each code for six input periods behind 200 Ω with 50 ps edges. Each code is measured from the third period on, which lets the bottom plates of units just switched off settle. The delay is the mean of the rising and falling delays from the input differential crossing to the pin at vdd/2, unwrapped along the sweep where it passes a whole period. The duty cycle is the mean of two cycles at vdd/2. Slew (20 to 80% of vdd, slower edge), power of both supplies and the rise-fall asymmetry are taken at code 0 and 3.2 GHz. The input capacitance is the small-signal value at the operating point from an AC analysis at 3.2 GHz with both inputs driven in antiphase.

The measurements in the deck are checked by tests/test_phbuf_bench.py, which runs the same deck on a stand-in buffer of known delay, step and duty cycle.

## Results

RESULTS

## Limits of these results

LIMITS
