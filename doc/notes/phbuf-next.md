# Phase buffer, next design

phbuf_next is the schematic of the buffer that is to replace phbuf. It takes one CML pair from the ring, delays it through two trimmed CML stages, limits it in a third CML stage without trim, converts it to a CMOS clock at vdd with both sides of the pair, and drives the pin through three stages. It is a hand-written SPICE subcircuit (cells/phbuf_next/phbuf_next.spice) with the ports of phbuf in the same order. There is no layout and no xschem schematic yet, and every figure below is from the schematic without wiring.

## Circuit

A 0.5 by 32.7 µm rppd sets about 50 µA into a diode-connected NMOS. Two mirrors of five times that give each trimmed CML stage a 0.25 mA tail, and a mirror of three times gives the limiting stage 0.15 mA. The reference is rppd like the loads, so the swing of a stage holds over the passive corners.

The first CML stage is an NMOS pair of 8 µm (the size of the present buffer's pair) with rppd loads of 1 by 5 µm, 1.35 kohm at tt, 1.50 kohm at slow and 1.22 kohm at fast. The second stage has the same loads and a pair of 4 µm, whose gates are fixed load on the first stage's drains. The trim units load both drains of both stages.

The limiting stage is a pair of 4 µm on the second stage's drains, with rppd loads of 1 by 9.3 µm. Its swing does not follow the code, so the conversion's delay depends far less on the code, and a unit weighs about the same on either trimmed stage. It also stands between the conversion and the kick that the trim switches put on the drains at a code change.

Each side of the limiting stage is then AC-coupled through about 10 fF into three self-biased inverters in a row. Each inverter holds its own input at its own trip point through a 49 kohm rhigh from its output, and each is coupled to the next through a cap_cmim of about 12 fF, so no offset of one stage reaches the next. The last inverter of each side drives za or zb, which are tied by cross-coupled inverters of a quarter of the driving inverter's strength. za drives the output stages, and zb carries a dummy gate load equal to theirs. Every inverter from the conversion to the pin has a P/N width ratio of 2.5.

The three output stages (8.5/3.4 µm, 21.6/8.64 µm and 54/21.6 µm) run at a fanout of 2.5 from za. The driver slews 42 mV/ps at slow into the sampler and 60 fF.

The pin is high while inp is above inn. A higher code gives a later edge.

The top level holds 40 MOS devices, 13 resistors, 6 coupling capacitors and 22 groups of trim units (126 units, each of two cap_cmim, a switch and a keeper).

## Trim

A unit is two cap_cmim of 1.34 by 1.14 µm in series (about 1.2 fF), from the drain to vss through an NMOS switch of 0.6 µm (1.23 kohm at tt, 1.66 kohm at slow). Two capacitors in series give about half the smallest legal cap_cmim, so the loads can be twice as large for the same step and the stages swing twice as far on the same current. The capacitors are 6% wider than the smallest, for the range at fast. The node between the capacitors is held at vss by a minimum NMOS with its gate at vss, and the bottom plate by the switch itself when it is off. Both are off-biased devices of 3.4 to 77 Gohm at 10 mV across them (op of single devices at slow, tt and fast). Every unit has its own keeper, so every unit presents the same parasitics.

The number of units switched onto each drain pair is code + 32, from 1 at code -31 to 63 at code +31. Bit 5 drives its switches through an inverter on vcore (3/1.5 µm). The first stage takes the odd unit of every code, so codes alternate between the stages.

| Bit | Units on each drain, first stage | Units on each drain, second stage |
|---|---|---|
| trim0 | 1 | |
| trim1 | 1 | 1 |
| trim2 | 2 | 2 |
| trim3 | 4 | 4 |
| trim4 | 8 | 8 |
| trim5 (inverted) | 16 | 16 |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | in | CML, about 300 mV peak to peak per side at vdd - 0.44 V | 14.6 fF each at tt, 12.9 at slow, 16.6 at fast |
| trim0 to trim5 | in | vcore CMOS, static | signed code, trim5 is the sign bit |
| out | out | CMOS at vdd | sampler input plus 60 fF |
| vdd | supply | 1.5 V | everything except the sign inverter |
| vcore | supply | 1.2 V | sign inverter only |
| vss | ground | | |

## Testbenches

`make bench-phbuf_next CORNER=tt` (or slow, fast, slow_cold) runs benches/phbuf_next_tb.sp with the corner header of the limits file, as the phbuf benches do. The drive and load are those of the phbuf bench: sine inputs at vdd - 0.44 V with 146 mV amplitude behind rppd of 4 by 6 µm, trim bits on vcore behind 200 ohm, and the sampler with its clock driver held plus 60 fF on the pin.

The deck starts each of the 63 codes from its own DC operating point, with the inputs at rest and the trim bits static, and runs it for 24 periods at 3.2 GHz. A code is read on periods 20 and 21, from 6.25 ns on, and is counted as unsettled if periods 16 and 17 differ from that reading by more than 0.05 ps. A code is held for hundreds of microseconds in use, and the off plates then sit at their DC level, which a reading soon after a change in one transient does not see (note on the steps at the carries). The delay is the mean rising-edge delay of two periods, from the differential crossing at the buffer's inputs to the pin at vdd/2, each period unwrapped against the code before. The duty cycle is the mean of two cycles at vdd/2.

At code 0 every period is read, and the settling time is the end of the last period that differs from the reading by more than 0.2 ps or 0.1%. Slew (20 to 80% of vdd, slower edge), power of both supplies over two periods, the time constant of every node after the conversion (za, zb, qd, pd, out as 10 to 90% of the rail over 2.2, the larger of rise and fall) and the input capacitance (AC analysis at the operating point) are taken at code 0. Every measurement starts from -1 and is counted as failed if it stays there, and a failed measurement or an unsettled code voids the step and range. The deck reads its figures itself, and tests/test_phbuf_next_bench.py runs it on a stand-in buffer of known delay, step, duty cycle and settling.

`make bench-phbuf_next_mismatch CORNER=slow` runs benches/phbuf_next_mismatch_tb.sp, twelve buffers in one netlist at code 0, each behind its own source resistors and loaded by its own sampler and 60 fF. Every buffer draws its own mismatch from the kit's mismatch sections for MOS, rppd, rhigh and cap_cmim at the slow corner, on seed 11. Duty cycle and rising-edge delay are the mean of four periods read from 6.4 ns on. This deck also starts from the operating point, so its code is read settled.

## Results

All figures are from commit 9c347e0, at 3.2 GHz, from the command above at each corner (the last column is `CORNER=slow_cold`, the slow corner at -40 °C). Each run took 8 to 9 minutes of CPU and of wall time, with up to two runs at once on a loaded machine.

| Figure | Target | tt | slow | fast | slow at -40 °C |
|---|---|---|---|---|---|
| Largest step (ps) | at most 1 at slow | 0.727 | 0.974 | 0.554 | 0.963 |
| Smallest step (ps) | | 0.464 | 0.778 | 0.381 | 0.743 |
| Range, code 0 to -31 (ps) | at least 15 at fast | 19.86 | 27.75 | 15.63 | 26.82 |
| Range, code 0 to +31 (ps) | at least 15 at fast | 16.37 | 25.85 | 13.13 | 24.79 |
| Duty cycle over all codes (%) | 48.5 to 51.5 | 50.98 to 51.13 | 49.78 to 51.00 | 50.62 to 50.68 | 51.00 to 51.30 |
| Slew at the pin, slower edge (mV/ps) | at least 40 at slow | 58.8 | 42.0 | 80.4 | 52.3 |
| Power, both supplies, code 0 (mW) | at most 5 at tt | 4.92 | 3.99 | 6.03 | 3.89 |
| Largest node time constant after the conversion (ps) | at most 30 at slow | 24.1 (za) | 44.0 (za) | 19.0 (za) | 30.2 (za) |
| Bias settling from the start (ns) | | 2.08 | 3.33 | 0.83 | 3.64 |
| Input capacitance at code 0, inp / inn (fF) | | 13.7 / 13.7 | 12.1 / 12.1 | 15.7 / 15.7 | 13.3 / 13.3 |
| Largest drift of a code over its last four periods (ps) | | 0.001 | 0.003 | below 0.001 | 0.014 |
| Failed measurements, unsettled codes | | 0, 0 | 0, 0 | 0, 0 | 0, 0 |

At tt every target is met, and the duty cycle holds its limits at every corner and code. Settled, every step at slow lies between 0.778 and 0.974 ps, and the carries into codes -16, 0 and +16 sit on the line of their neighbours (0.929, 0.896 and 0.872 ps). A unit on the second stage (steps into even codes) still weighs up to 0.1 ps more than one on the first at slow. The slow step is 1.65 to 2.15 times the fast one over the codes, so the range to code +31 at fast is 13.13 ps. At slow the node time constants are 44.0 ps on za, 37.2 on zb, 30.4 on qd and 30.2 on pd.

The deck of commit de8f91e read each code about 1 ns after the change, which gave 1.84 ps into code 0 at slow, and took the input capacitance at code -31 (14.6 fF at tt). At slow and -40 °C the figures above hold only once the off plates have recovered, which takes far longer than a code is held (note on the plate kick of the trim switches).

## Mismatch

| Figure | Aim | Twelve draws at slow |
|---|---|---|
| Duty sigma (%) | 1 | 0.70 |
| Duty range (%) | 47 to 53 | 49.32 to 51.51 |
| Rising-edge delay sigma (ps) | 2 | 4.20 |
| Rising-edge delay range (ps) | | 15.89 |

The duty cycle of every draw lies within 47 to 53%. The delay sigma misses 2 ps. In a run of the earlier design with mismatch on the CML stages and trim units alone (the other devices at mm_ok=0), the delay sigma was 2.54 ps, so the CML stages hold much of it, and the limiter is one more such stage.

## Open

- The range to code +31 at fast (13.13 ps), the node time constant at slow (44.0 ps on za, 30.4 ps on qd and 30.2 ps on pd) and the rising-edge delay sigma under mismatch (4.20 ps) miss their targets. The settled step at slow (0.974 ps at most) meets its target with little margin. The notes on the limiting stage and on the slow duty cycle and step record the attempts.
- At slow the steps are 1.65 to 2.15 times those at fast, so a range of 15 ps at fast and a step of 1 ps at slow cannot both be met by sizing the units.
- The keepers are off devices of 3.4 to 77 Gohm. A plate kicked by its switch recovers in about 10 µs at slow, but at slow and -40 °C it keeps most of the kick for milliseconds, and a code held there reads up to 1.21 ps into code 0 (note on the plate kick of the trim switches).
- The input capacitance at code 0 is 13.7 fF at tt against 17.7 fF for the present buffer, so the ring's bands would move. The oscillator bench was not run with this buffer.
- Not run: the crossings other than slow at -40 °C, the rates of 2.8 and 2.4 GHz, the phases and loop benches, and signoff. The block is not listed in any signoff configuration.
