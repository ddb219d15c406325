# phbuf_next: steps at the carries at slow

At slow the bench reads the codes -16, 0 and +16 away from the line of their neighbours, and the code after each of them is read back on the line. The error is a transient, not a static fault of the trim.

The sign bit drives its 64 switches through an inverter on vcore (3/1.5 µm), which lags the other bits at the carry into code 0, so for a short time nearly every unit could be off. With the inverter four times wider (12/6 µm) on the cell of commit 1150ace, `make bench-phbuf_next CORNER=slow` still read a step of -2.16 ps into code 0 and 4.31 ps into code +1 (4.20 ps largest before), with 52.7% duty at code 0. The inverter's delay is therefore not the cause, and the inverter was kept at its size.

The carry was then followed period by period in a working deck (not kept) that holds code -1 at slow and changes to code 0 at 6 ns with the bench's 50 ps edges, on the cell with the 0.2 mA limiter of the note on the limiting stage. Before the change the rising-edge delay was 74.31 ps. The mean of bn dropped by 9 mV for one period at the change, when the switches of 63 units on each side of the pair toggle. The delay then read 75.56, 68.90, 73.13, 79.95 and 76.75 ps in the next five periods and settled at 75.67 ps about 3 ns after the change, with the duty cycle at 55.0% for one period. The same ringing appears after the start, where the bias settled after 3.3 ns.

The kick from the switches' charge reaches the conversion and disturbs the three self-biased inverters, whose AC couplings and feedback resistors in cascade ring for about 3 ns at slow. The bench reads each code about 1 ns after the change, inside that ringing. The limiting stage ahead of the conversion brought the largest slow step from 4.20 to 1.84 ps (note on the limiting stage). Two changes aimed at the ringing were run with `make bench-phbuf_next CORNER=slow` on copies of the cell, and neither was kept:

| Change | Largest step at slow (ps) | Node time constant of za at slow (ps) |
|---|---|---|
| 0.15 mA limiter, units of 1.26 µm, for reference | 1.55 | 42.5 |
| as above, latch between za and zb at half of the inverter that drives it | 1.84 | 45.7 |
| the design, feedback rhigh of the second and third inverters at 5 µm for a faster bias | za short of 90% of the rail | |

The stronger latch made the carries worse. The faster bias lowers the gain of the later inverters, so za no longer reached the rails at slow, and the run was stopped.

A smaller kick (switches with compensating dummies) or a conversion with fewer coupled stages would shorten the ringing. Neither was tried.
