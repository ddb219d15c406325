# Margin bench

The margin bench (`python3 -m wimquad.margin`, bench `margin`) gives the loop model's least phase margin from the loop filter and the pump fitted at the corner. It runs two decks of the block fits. The filter deck is the model bench's own AC run, and R, C1 and C2 are fitted to its admittance below 300 MHz. The pump deck is the DC sweep of up, dn and leakage current over 0.2 to 0.8 vcore. Its switch inputs sit at the rails, because the detector's outputs rest within 10 µV of them at every corner. The tuning curves are the model's nominal ones (eight bands 10.5% apart, each tuning 15% over 0.36 to 0.84 V), and the phase margin uses no other block.

The figure `margin.pm_deg` is the least margin over N of 24, 28 and 32, every nominal band that reaches the rate inside the usable vctrl (0.3 to 0.7 of the corner's vcore), and three points of each band (its lock point and both ends of the range), as the model bench takes it. The row filter_phase_margin holds it at 55° or more at every corner. The model bench gives the same kind of figure from every block fit, but it took 7 to 13 CPU minutes a corner in the recorded sign-off runs, and a fault reruns its row at every corner. The margin bench takes under 2 CPU seconds a corner, so the copied-C2 fault is aimed at it.

Because the ring's own tuning is not fitted here, the crossover sits near 2.1 MHz with the nominal gain of about 0.29 f per volt, and the figure is not the margin of the loop as built. It moves with C1/C2, the zero and the pump current, which is what the row is for.

## Results

Model figures with the filter and pump fitted from their schematics, from `signoff sim signoff/wimquad.toml margin --corner CORNER` on commit 8a997d6. Each run took 1.4 to 1.6 s of wall time and 1.5 to 1.7 CPU seconds, of which the two ngspice runs took 0.5 to 0.8 s.

| Figure | tt | slow | fast |
|---|---|---|---|
| R (kΩ) | 4.695 | 5.232 | 4.197 |
| C1 (pF) | 47.05 | 51.77 | 42.34 |
| C2 (pF) | 1.562 | 1.718 | 1.406 |
| C1/C2 | 30.13 | 30.14 | 30.12 |
| Zero (MHz) | 0.721 | 0.588 | 0.896 |
| Icp at vmid (µA) | 106.4 | 99.5 | 115.9 |
| Least phase margin, 2.4 / 2.8 / 3.2 GHz (°) | 62.29 / 61.89 / 62.37 | 64.33 / 64.16 / 64.36 | 59.17 / 58.59 / 58.21 |
| Least phase margin (°) | 61.89 | 64.15 | 58.21 |
| Crossover at the least (MHz) | 2.09 | 2.16 | 2.01 |

The least margin lies at the top of the usable vctrl at every corner, where the nominal curves tune least. At fast the zero moves up to 0.90 MHz while the crossover stays near 2.0 MHz, so the margin falls there.

With tests/faults/filter_c2_copied.patch applied to a copy of the same commit (C2 at m=4, built with `make netlists`), the same command gave C1/C2 of 7.54 and a least margin of 48.20° at tt, 47.20° at slow and 47.12° at fast, so the row fails at every corner.
