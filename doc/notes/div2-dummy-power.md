# div2dummy: power above its budget

div2dummy draws 0.99 mA from vdd at tt (1.49 mW) against 1.1 mW in the plan. Its clock devices run at the same gate bias and drain voltage as those of div2, so they carry the same current. This is what makes the gate capacitance seen through the coupling capacitors follow div2 over the clock cycle and over corners.

A dummy without current was tried. Its clock devices had drain and source on vss, so the channel is in the linear region at the same gate bias, and the widths were scaled to 0.95 and 0.97 of those in div2 to offset the larger linear-region gate capacitance. The npn13G2 emitter followers were left out. The large-signal input capacitance at clkp was read from the fundamental of pin voltage and source current, with each cell driven by sines of 300 mV peak to peak per side at vdd - 0.4 V through 200 Ω. These were short hand runs on the schematics, outside the testbenches.

| Condition | Clock (GHz) | div2 (fF) | div2dummy (fF) | Without current, 0.97 (fF) | Without current, 0.95 (fF) |
|---|---|---|---|---|---|
| tt | 1.6 | 20.31 | 19.99 | 20.01 | 19.70 |
| tt | 6.0 | 18.91 | 19.53 | 19.57 | 19.25 |
| slow | 1.6 | 19.89 | 19.62 | 19.26 | 18.95 |
| slow | 6.0 | 18.84 | 19.23 | 18.90 | 18.59 |
| fast | 1.6 | 20.76 | 20.35 | 20.79 | 20.49 |
| fast | 6.0 | 19.15 | 19.79 | 20.24 | 19.93 |
| ss, wcs, -40 °C | 1.6 | 20.46 | 20.32 | 20.21 | 19.89 |
| ss, wcs, -40 °C | 6.0 | 19.42 | 19.93 | 19.85 | 19.53 |
| ss, bcs, 105 °C | 1.6 | 19.47 | 19.11 | 18.98 | 18.70 |
| ss, bcs, 105 °C | 6.0 | 18.16 | 18.53 | 18.41 | 18.12 |

The present dummy stays within 0.64 fF (3.3%) of div2 in every case. Without current the worst difference grows to 1.09 fF (5.7%, fast at 6 GHz) at 0.97 and to 0.94 fF at 0.95, because the linear-region capacitance depends less on the gate bias than the saturated one does. The difference would save about 1.4 mW at tt. The dummy was kept as it is, so the block is 0.39 mW over its share of the plan while the whole IP stays well inside the 35 mW limit of the specification. The question is open for the integration of the ring, where the I and Q loads can be compared in the ring itself.
