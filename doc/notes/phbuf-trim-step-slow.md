# phbuf: largest trim step at slow

The trim must step by at most 1 ps at slow and reach at least 15 ps each way from code 0 at every corner, both at 3.2 GHz. The step follows the drive of the trim stages, which is about 1.8 times weaker at slow than at fast once the MIM and rppd corners are included, so the two limits leave almost no room.

The buffer with two trim nodes steps by 0.55 to 0.99 ps at slow over every code except the major carry from -1 to 0, where the sweep reads 1.025 ps. There all five lower bits switch off and the 32 units of bit 5 switch on. A static run of each of the two codes, started from its own operating point and measured 3 ns later, gives 0.95 ps for the same carry. The difference is most likely the floating bottom plates of the 31 units just switched off, whose level depends on how long they have been off. The smaller side of the range at fast is 15.05 ps (`make bench-phbuf CORNER=fast`, schematic).

| Attempt (schematic, 3.2 GHz) | Largest step at slow | Smaller range at fast |
|---|---|---|
| Four trim stages of 13.8/6.1 µm, series rppd of about 230 Ω on every node, codes -31, -30, 0, 30, 31 only | 1.02 ps (codes -31 to -30) | 17.5 ps |
| Four stages of 16/7 µm, t4 without series rppd, all codes | 0.95 ps (carry), others up to 0.91 ps | not run |
| Four stages of 16/7 µm, shorter series rppd on t4, all codes | 1.19 ps in the sweep, 1.06 ps in static runs (carry) | 15.4 ps |
| Two stages of 15/6.6 µm, R11 shorter than R10, all codes (this design) | 1.025 ps in the sweep, 0.95 ps in static runs (carry) | 15.05 ps |

In the first row the drive weighed the four nodes unequally, and the steps where bit 2 changes reached 1.1 ps at slow once all codes were swept. In the second row t4 weighed less than t1 to t3, and the range at fast fell with it. The third and fourth rows balance the nodes and keep the fast range above 15 ps, and the carry alone stays above 1 ps in the sweep.

The step row is still missed at the major carry, by 0.025 ps in the sweep. A trim unit smaller than the minimum cap_cmim, or a bit 5 that is split so that the carry moves fewer units at once, would give the room.
