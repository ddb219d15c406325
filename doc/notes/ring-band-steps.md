# Band steps and the range margin for layout

The first ring had a fixed cap_cmim of 10.6 µm x 10.6 µm on every output and three switched units of 4.9 µm x 4.9 µm in m = 1, 2 and 4, removed by the set bits of band[2:0]. The node capacitance therefore fell in equal steps from band 0 to band 7, so the frequency ratio between adjacent bands grew toward the top (8.7% at the bottom, 13% at the top). With the real loads the oscillator bench gave 1.73 to 4.22 GHz at tt, 1.45 to 3.30 GHz at slow and 2.17 to 5.66 GHz at fast, with a least overlap of 3.5% at slow, always between bands 6 and 7. The slow top sat only 3% above 3.2 GHz.

Layout adds about 30 to 50 fF to a band-7 node of about 230 fF (bottom plates and switches of the off units, and the wiring to three receivers), so the extracted slow top would fall near 2.7 to 2.9 GHz. Cutting the fixed capacitor to re-centre the range would have widened the top step further and removed what was left of the overlap. Lowering the degeneration resistor of the V-to-I converter had already raised the tuning to 18 to 21% a band, and non-binary weights on three bits lowered the worst step by only about 1.3 points.

## Fix

The three bits are now decoded inside the ring into a thermometer code, and seven graded units replace the binary ones. Unit k is switched in while the band is below k. Each unit is about 8.5% smaller than the one below it, which makes the frequency ratio between adjacent bands nearly constant, so every pair of bands overlaps by about the same amount. The fixed capacitor was cut to 9.45 µm x 9.45 µm and the unit sizes were scaled so that the schematic reaches at least 3.77 GHz at slow (3.2 GHz / 0.85) and starts at or below 2.4 GHz at fast. An extracted ring that runs 15% slower than the schematic at every frequency then still covers 2.4 to 3.2 GHz at every corner.

The unit sizes came from two passes. A first set was computed from load sweeps of the ring with its V-to-I converter and ideal load capacitors, with a constant overlap of 3.9% at slow. The oscillator bench, in a version that read each band a few periods after its step, then showed equal overlaps of about 5.9% at slow, but a fast bottom of 2.48 GHz, because the MIM units track the capacitor corner while the ideal loads of the sweep did not. All units were made 10% larger for the second pass, and the fixed capacitor 2 fF smaller to make up for the extra off-state capacitance of the wider switches. The results of the second pass are in the ring's design note.

The tuning of each band is set by the tail currents and not by the band plan, so the overlap at slow stays near 5% and cannot be raised further without a larger Kvco. The latch tail was tried at m = 18 and 22 instead of 14, in the ring and V-to-I converter alone with 75 fF on each output at tt. This raised the tuning of band 7 at tt from 18.0% to 21.0% and 23.6%, but the frequency fell by 23% and 38%, and band 0 stopped oscillating at the low end of vctrl. The latch stays at m = 14.
