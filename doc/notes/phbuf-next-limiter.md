# phbuf_next: limiting stage ahead of the conversion

The untrimmed CML stage between the second trimmed stage and the conversion was added so that the conversion sees the same swing at every code. Its sizes and the unit width were reached in the steps below. Every row is `make bench-phbuf_next` (the deck as committed) on a copy of the cell, changed from the design of commit 1150ace as the first column says. The rows at 0.2 mA also carried a sign inverter four times wider, which the note on steps at the carries shows to change nothing. That deck read each code about 1 ns after the change, so the steps in this note include the transients at the carries, and the note on the steps at the carries gives the settled figures of the design.

| Change | Corner | Largest step (ps) | Range to -31 / +31 (ps) | Duty cycle over all codes (%) | Power (mW) | Largest node time constant (ps) |
|---|---|---|---|---|---|---|
| limiter of 0.2 mA with 1 by 7 µm loads, two self-biased inverters a side | tt | 0.94 | 20.71 / 17.63 | 51.08 to 51.20 | 4.80 | 30.9 (za) |
| as above | fast | 0.71 | 15.77 / 13.47 | 50.91 to 50.98 | 5.87 | 22.4 (za) |
| as above | slow | pin lost edges | | | | za short of 90% of the rail |
| as above, feedback rhigh of 8 µm | slow | pin lost edges from the start | | | | |
| as the first row, units of 1.42 µm | fast | 0.77 | 18.14 / 15.12 | 50.91 to 51.01 | 5.88 | 22.6 (za) |
| limiter of 0.2 mA, three self-biased inverters a side | tt | 0.82 | 18.83 / 15.24 | 50.94 to 51.10 | 5.01 | 24.0 (za) |
| as above | slow | 2.14 | 27.17 / 22.79 | 50.00 to 51.00 | 4.06 | 42.7 (za) |
| as above, units of 1.42 µm | slow | 2.96 | 31.97 / 25.61 | 49.46 to 50.99 | 4.06 | 45.1 (za) |
| as above, units of 1.42 µm | fast | 0.69 | 16.84 / 13.58 | 50.59 to 50.66 | 6.15 | 19.0 (za) |
| limiter of 0.15 mA with 1 by 9.3 µm loads, three self-biased inverters a side | tt | 0.78 | 18.70 / 15.30 | 50.98 to 51.10 | 4.92 | 24.0 (za) |
| as above | slow | 1.55 | 26.46 / 23.25 | 50.02 to 51.11 | 4.00 | 42.5 (za) |
| as above | fast | 0.64 | 14.74 / 12.26 | 50.61 to 50.69 | 6.03 | 19.0 (za) |
| as above, units of 1.34 µm (the design) | slow | 1.84 | 28.75 / 24.78 | 49.79 to 51.03 | 4.00 | 43.6 (za) |
| as above, units of 1.34 µm (the design) | fast | 0.67 | 15.82 / 12.91 | 50.62 to 50.69 | 6.04 | 19.0 (za) |

With two self-biased inverters the conversion has too little gain at slow, so za does not reach the rails and the pin misses edges. A faster bias (8 µm rhigh) lowers the gain further and the pin does not toggle at all. The third inverter was restored, and the limiter's tail was lowered to 0.15 mA with longer loads to bring the power back under 5 mW at tt.

With the limiter a unit weighs about the same on either stage at slow. Away from the carries into codes -16, 0 and +16 (and the code read after each), a unit on the first stage moved the edge by 0.65 to 1.05 ps and one on the second by 0.45 to 1.00 ps with the units of 1.26 µm and the 0.15 mA limiter. The duty cycle at slow stays within 49.8 to 51.1% over all codes. The range to +31 at fast, though, fell from 12.94 to 12.26 ps with the same units, most likely because the conversion no longer adds delay as the swing falls at high codes, which at fast had added to the range. Units 6% wider (1.34 µm) bring it back to 12.91 ps and raise the largest slow step away from the carries to 1.15 ps. Units of 1.42 µm reach 13.58 ps at fast with a slow step of 1.10 ps away from the carries at 0.2 mA. The range of 15 ps at fast and the step of 1 ps at slow cannot both be met with this trim, since the slow steps are about twice the fast ones.

The mismatch bench (`make bench-phbuf_next_mismatch CORNER=slow`) on the 0.15 mA limiter with units of 1.26 µm read a duty sigma of 0.66% (49.49 to 51.52%) and a rising-edge delay sigma of 4.07 ps (15.38 ps range).

## Node time constant of za at slow

za stays the slowest node at slow with the limiter in place (43.6 ps in the design). Four changes to the last inverter and the latch were run with `make bench-phbuf_next CORNER=slow` on copies of the design, and none was kept:

| Change | za (ps) | Largest step (ps) | Duty cycle over all codes (%) | Power at slow (mW) |
|---|---|---|---|---|
| the design | 43.6 | 1.84 | 49.79 to 51.03 | 4.00 |
| latch at an eighth of the inverter that drives it | 41.9 | 1.77 | 51.09 to 51.84 | 3.95 |
| inverter that drives za and zb 1.5 times wider (5.1/2.0 µm) | 37.6 | 2.10 | 49.95 to 51.15 | 4.05 |
| as above, latch at an eighth of the old inverter | 36.6 | 2.06 | 50.67 to 51.53 | 4.00 |
| as above, latch at about a fifth of the old inverter | 37.1 | 2.09 | 50.10 to 51.25 | 4.02 |

The wider inverter brings za down by about 6 ps but no lower than 36.6 ps against the 30 ps target, most likely because ka, which drives it, is itself slow at slow, and every one of these changes made the carries at slow worse. The weaker latch also pushed the duty cycle above 51.5%.
