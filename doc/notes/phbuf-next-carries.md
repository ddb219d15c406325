# phbuf_next: steps at the carries at slow

Up to commit de8f91e the bench stepped through the codes in one transient and read each code about 1 ns after the change. At slow it read the codes -16, 0 and +16 away from the line of their neighbours (1.84 ps into code 0, 1.58 ps into +16 and 1.43 ps into -16), and the code after each of them back on the line. These steps were an error of the reading, not of the trim.

Two transients follow a code change. The charge of the switches that change reaches the drains and disturbs the conversion, whose AC couplings and feedback resistors ring for about 3 ns at slow. The switches that turn off also kick their plates negative, and an off plate can only leak back through its own switch and junction. At a carry nearly every unit changes, so both transients are largest there.

A working deck (not kept) held code -1 from its operating point at slow, changed to code 0 at 10 ns with the bench's 50 ps edges, and read every period. The kicked plate of a bit-0 unit fell by about 0.18 V. The rising-edge delay rang for about 3 ns, and the step into code 0 then read 1.42 ps 4 ns after the change and 1.37 ps 19 ns after it, against 0.90 ps between the two codes each held from its own operating point. The same change with the inputs still, run to 1 ms, showed the plate recovering from -0.139 V to -0.006 V in 10 µs. So a code read within a transient's reach keeps most of the kick, and its step depends on how long it is held.

| Reading at slow | Step into code 0 (ps) |
|---|---|
| one transient, about 1 ns after the change (commit de8f91e) | 1.84 |
| held from code -1, 4 ns after the change | 1.42 |
| held from code -1, 19 ns after the change | 1.37 |
| each code from its own operating point, read 6.25 ns in (commit 9c347e0) | 0.896 |

A code is held for hundreds of microseconds in use, which at slow and above is long enough for the plates to recover. The bench therefore starts every code from its own operating point, where the off plates sit at their DC level, and reads two periods from 6.25 ns on. This simulates about as much time as a hold of 6.25 ns after each change in one transient would, and a hold of 10 ns would still read 0.5 ps too much into code 0. A corner now takes 7.8 to 8.8 minutes of CPU. The bias settles within 3.3 ns at slow from the operating point, and codes -1 and 0 held from their operating points to 25 ns read within 0.01 ps of their readings at 6.25 ns. The bench fails any code whose reading moved by more than 0.05 ps over its last four periods.

## Settled steps

All figures are from commit 9c347e0 (`make bench-phbuf_next CORNER=slow` and `CORNER=fast`, schematic), at 3.2 GHz on rising edges.

| Figure | slow | fast |
|---|---|---|
| Largest step (ps) | 0.974 (into code -30) | 0.554 (into code -30) |
| Smallest step (ps) | 0.778 | 0.381 |
| Step into codes -16, 0 and +16 (ps) | 0.929, 0.896, 0.872 | 0.507, 0.470, 0.432 |
| Range, code 0 to -31 / +31 (ps) | 27.75 / 25.85 | 15.63 / 13.13 |
| Largest drift over the last four periods of a code (ps) | 0.003 | below 0.001 |

The carries sit on the line of their neighbours. At slow a unit on the second stage (steps into even codes, 0.85 to 0.97 ps) still weighs more than one on the first (odd codes, 0.78 to 0.89 ps), and the steps fall slowly towards code +31. The slow step is 1.65 to 2.15 times the fast one over the codes. At slow and -40 °C the kicked plates do not recover while a code is held, which the note on the plate kick of the trim switches covers.

## Trials on the early reading

Before the cause was found, three changes aimed at the carries were run with the deck of that time, on copies of the cell at slow, and none was kept. The sign bit drives its 64 switches through an inverter on vcore (3/1.5 µm). Four times wider (12/6 µm, on the cell of commit 1150ace) it still read -2.16 ps into code 0 and 4.31 ps into code +1, so its delay was not the cause. On the cell with a 0.15 mA limiter and units of 1.26 µm (1.55 ps largest step on that reading), a latch between za and zb at half of the inverter that drives it read 1.84 ps. Feedback rhigh of 5 µm in the second and third self-biased inverters, for a faster bias, left za short of 90% of the rail. The largest steps in the notes on the limiting stage and on the slow duty cycle and step were read the same way.
