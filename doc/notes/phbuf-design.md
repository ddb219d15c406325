# Phase buffer

phbuf turns one CML pair from the ring into a CMOS clock at vdd and carries the delay trim of its phase. Four identical instances drive c0, c90, c180 and c270. The c180 and c270 instances take their pair swapped. Both sides of the pair take part in the conversion, and the trim loads only nodes that swing rail to rail.

## Circuit

The ring pair is AC-coupled straight into two self-biased inverters, with no CML stage between them. inn reaches n1 through C1 and inp reaches p1 through C2 (about 44 fF each, cap_cmim of 26 by 1.14 µm). M7 and M8 (5/2.5 µm) and their twins M9 and M10 are held at their trip point by 20 kΩ rppd feedback (R4, R5), so the ring's common mode does not matter. These two inverters are most of the load that the buffer puts on the ring. The second stages (M11 to M14) drive n3 and p3, which are tied by a weak cross-coupled pair (M21 to M24, about a seventh of the second stage).

n3 drives the buffer M25, M26 and p3 drives an equal dummy (M38, M39). The P/N ratio of this buffer is the duty-cycle trim of the design at the slow corner, because the slopes around the pair are slowest there.

Two equal inverters (M30 to M33, 15/6.6 µm) drive the trim nodes t1 and t2, each through a series rppd (R10 of about 190 Ω, R11 of about 150 Ω). The series resistors make the step follow the passive corners more than the MOS corner. R11 is shorter because t2 also carries the predriver gate, so that a unit on t2 weighs about the same as one on t1. A predriver (M19, M20) and the driver (M27, M28, 44/17 µm) take t2 to the pin.

The pin is high while inp is above inn. A higher code gives a later edge.

The block has 54 devices: 26 MOS in the signal path and sign inverter, 11 trim switches, 11 trim capacitors, 2 coupling capacitors and 4 rppd. The schematic cells/phbuf/phbuf.sch is the source.

## Trim

Each trim unit is a minimum cap_cmim (1.14 µm square, about 2.1 fF) to vss through its own NMOS switch of w 0.3 µm. Bits 0 to 4 drive their switches directly, and bit 5 drives its switches through an inverter on vcore (M5, M6), so the switched load is code + 32 units, from 1 unit at code -31 to 63 units at code +31.

| Bit | Units on t1 | Units on t2 |
|---|---|---|
| trim0 | | 1 |
| trim1 | 1 | 1 |
| trim2 | 2 | 2 |
| trim3 | 4 | 4 |
| trim4 | 8 | 8 |
| trim5 (inverted) | 16 | 16 |

t1 rises while t2 falls, and their loads differ by at most one unit, so a code moves the rising and falling edges of the pin together. Each node carries at most 32 units, which keeps its time constant short enough to settle within a half period at slow and code +31.

A unit that has just been switched off leaves its bottom plate floating, and the plate takes several cycles to settle to its new level. Until then its load on the node differs from the steady state, which shows at the major carry (see the note on the largest trim step at slow).

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | in | CML, about 300 mV peak to peak per side, AC-coupled | about 16 fF each at tt |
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

All figures are from the schematic at 3.2 GHz unless a rate is named, from `make bench-phbuf CORNER=...` on the cells of this design.

| Figure | tt | slow | fast |
|---|---|---|---|
| Largest step (ps) | 0.83 | 1.025 | 0.615 |
| Smallest step (ps) | 0.55 | 0.55 | 0.45 |
| Range, code 0 to -31 (ps) | 22.0 | 28.1 | 16.3 |
| Range, code 0 to +31 (ps) | 19.2 | 22.0 | 15.05 |
| Duty cycle over all 63 codes (%) | 50.30 to 50.50 | 49.63 to 50.01 | 50.37 to 50.51 |
| Duty cycle over five codes, 2.8 GHz (%) | 50.30 to 50.48 | 49.95 to 50.20 | 50.37 to 50.49 |
| Duty cycle over five codes, 2.4 GHz (%) | 50.31 to 50.46 | 50.08 to 50.27 | 50.36 to 50.46 |
| Rise minus fall delay at code 0 (% of period) | -0.38 | 0.28 | -0.43 |
| Slew at the pin, slower edge (mV/ps) | 58.0 | 41.3 | 79.5 |
| Power, both supplies, code 0 (mW) | 4.79 | 3.93 | 5.83 |
| Input capacitance, inp / inn (fF) | 16.6 / 15.7 | 13.4 / 13.2 | 19.5 / 18.1 |

Every step is positive, so the trim is monotonic at every corner. At slow every step is 0.55 to 0.99 ps except the major carry from code -1 to 0, which reads 1.025 ps (see the note on the largest trim step at slow). The step is largest at the bottom of the code range and smallest at the top, and steps that add a unit on t2 read a few percent more than those that add one on t1.

The single-ended buffer before the CML rebuild read 15.6 / 15.7 fF at tt, 14.0 / 14.1 fF at slow and 17.2 / 17.4 fF at fast. This buffer is within 6% of those figures at tt and slow and 13% above at fast. The input capacitance is now mostly the gates of M7 to M10 behind C1 and C2, so it follows the MOS corner more than before.

A run at one corner takes 3.5 to 5 CPU minutes, depending on the load on the machine (tt 291 s, slow 287 s, fast 287 s in the runs above).

## Crossings

The crossings were run once with the same deck: `make bench-phbuf CORNER=slow TEMP=-40`, and CORNER=fast_hot (ff MOS with bcs passives at 105 °C and the slow supplies), ss_bcs (ss MOS with bcs passives at 105 °C and the slow supplies) and ff_wcs (ff MOS with wcs passives at -40 °C and the fast supplies).

| Figure | slow, -40 °C | fast_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|
| Largest step (ps) | 0.997 | 0.725 | 0.885 | 0.76 |
| Range, to -31 / to +31 (ps) | 28.3 / 23.2 | 18.4 / 16.6 | 23.0 / 19.4 | 21.0 / 18.7 |
| Duty cycle, all rates and codes (%) | 50.00 to 50.30 | 50.24 to 50.38 | 49.54 to 50.21 | 50.37 to 50.55 |
| Slew (mV/ps) | 50.0 | 54.3 | 42.3 | 76.6 |
| Power (mW) | 3.78 | 4.80 | 3.91 | 5.93 |
| CPU time (s) | 249 | 243 | 243 | 230 |

At ss_bcs the rising delay passes a whole period at code 10 and the falling delay at code 11. The deck unwraps each edge on its own along the sweep, so the step there reads as every other step does.

## Mismatch

`make bench-phbuf_mismatch CORNER=slow` runs six buffers, each drawing its own MOS mismatch from the kit's mismatch sections, on seeds 11, 23 and 37 (benches/phbuf_mismatch_tb.sp). The duty cycle spans 47.97 to 53.00% and the rise-fall asymmetry reaches 2.96% of the period, so the largest reading sits on the specification's 50 ± 3% (see the note on the duty cycle under mismatch).

## Limits of these results

- The power at tt is 4.79 mW against the block's 3 mW and the accepted 3.5 mW, so the four buffers take about 19 mW of the loop's 35 mW (see the note on power).
- The mismatch run reaches 53.00% against 50 ± 3%, and its asymmetry of 2.96% misses ±1.5%. It covers MOS mismatch only, with no rppd or cap_cmim mismatch.
- The largest step at slow is 1.025 ps at the major carry in the sweep, against at most 1 ps. Every other step at slow is below 1 ps.
- The smaller range at fast is 15.05 ps, on the 15 ps limit. Layout adds wiring capacitance to t1 and t2, which lengthens the step at every corner.
- The supplies are ideal at the block's pins. Supply noise on vdd turns into edge jitter through the seven inverters, and this has not been estimated.
- Nothing here is extracted. The drawn buffer is later work.
