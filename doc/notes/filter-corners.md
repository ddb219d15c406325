# Loop filter over the corners

The filter is R1 (rppd, 1 µm by 18 µm) in series with C1 (four cap_cmim of 88.5 µm square) from vctrl to ground, with C2 (one cap_cmim of 32.2 µm square) across it. benches/filter_tb.sp reads R1 from the real part of the admittance at 100 MHz, C2 from its imaginary part there, and C1 from the imaginary part at 1 kHz less C2. The values were left as drawn.

| Case | R1 (kΩ) | C1 (pF) | C2 (pF) | zero (MHz) | C1/C2 |
|---|---|---|---|---|---|
| tt | 4.69 | 47.0 | 1.56 | 0.72 | 30.1 |
| slow | 5.23 | 51.8 | 1.72 | 0.59 | 30.1 |
| fast | 4.20 | 42.3 | 1.41 | 0.90 | 30.0 |
| slow, -40 °C | 5.11 | 51.7 | 1.72 | 0.60 | 30.1 |
| fast, 105 °C, low supplies | 4.29 | 42.4 | 1.41 | 0.88 | 30.0 |
| slow MOS, bcs passives | 4.29 | 42.4 | 1.41 | 0.88 | 30.0 |
| fast MOS, wcs passives | 5.11 | 51.7 | 1.72 | 0.60 | 30.1 |

The filter holds only passives, so the MOS corner does not enter and the two passive crossings repeat the passive corners at the other temperature. The ratio C1/C2 stays at 30 everywhere, so the phase margin at the crossover moves only with the zero, which the loop model takes from these values. Each run takes under 0.5 CPU seconds on the schematic.
