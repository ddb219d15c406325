# phbuf: largest trim step at slow

The trim must step by at most 1 ps at slow and reach at least 15 ps each way from code 0 at every corner, both at 3.2 GHz. The step follows the drive of the trim stages, which is about 1.8 times weaker at slow than at fast once the MIM and rppd corners are included, so the two limits leave almost no room.

The redrawn buffer steps by 0.75 to 0.98 ps at slow over every code except the major carry from -1 to 0, where the sweep reads 1.19 ps. There all five lower bits switch off and the 32 units of bit 5 switch on. Static runs of codes -2 to 1, each started from its own operating point and measured after 4 ns, give steps of 0.90, 1.06 and 0.89 ps. The difference between the sweep and the static runs at the carry is most likely the floating bottom plates of the 31 units just switched off, whose level depends on how long they have been off. The sweep read 1.16 ps when it waited 1.5 periods after the code change and 1.19 ps after 3 periods, and no run longer than 4 ns was made to settle the question. The smaller side of the range at fast is 15.4 ps (`make bench-phbuf CORNER=fast`, schematic).

| Attempt (schematic, 3.2 GHz) | Largest step at slow | Smaller range at fast |
|---|---|---|
| Four trim stages of 13.8/6.1 µm, series rppd of about 230 Ω on every node, codes -31, -30, 0, 30, 31 only | 1.02 ps (codes -31 to -30) | 17.5 ps |
| 16/7 µm stages, t4 without series rppd, all codes | 0.95 ps (carry), others up to 0.91 ps | not run |
| 16/7 µm stages, shorter series rppd on t4 (this design), all codes | 1.19 ps in the sweep, 1.06 ps in the static runs (carry) | 15.4 ps |

The first row's drive weighed the four nodes unequally, and the steps where bit 2 changes reached 1.1 ps at slow once all codes were swept. In the second row t4 weighed less than t1 to t3, the steps were 0.70 to 0.91 ps at slow and the range at fast fell with them. The third row balances the nodes and keeps the fast range above 15 ps, and the carry alone stays above 1 ps.

The step row is still missed at the major carry, by 0.06 ps in the static runs and 0.19 ps in the sweep. A trim unit smaller than the minimum cap_cmim, or a bit 5 that is split so that the carry moves fewer units at once, would give the room.
