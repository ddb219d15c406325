# Phase buffer: the AC-coupled input loads the ring

A version of the buffer without its CML stage coupled the ring pair through about 44 fF straight into two self-biased inverters, each held at its trip point by 20 kOhm of rppd from its output. It took 4.79 mW at tt and 3.2 GHz against 6.49 mW for the buffer with the CML stage, and its own bench met its duty and trim figures.

In the oscillator bench at fast it moved the whole band chain up by about 14% (2.588 to 7.337 GHz against 2.273 to 6.449 GHz with the CML-input buffer), so the chain no longer started below 2.4 GHz, and band 4 needed 108.6 mV of vctrl at the other temperature end against 60 mV (`python3 -m wimquad.osc --corner fast`, schematic). At slow it read 1.817 to 4.234 GHz with 4.2% least overlap.

The cause is the feedback resistor seen through the inverter's gain: at the ring's frequency the coupling capacitor is a low impedance, and the resistor appears at the inverter's input divided by one plus its gain, a few kOhm to AC ground on each ring output. That is in parallel with the ring's own rppd loads, so it lowers the ring's swing and its delay, and the inverter's gain moves with temperature. The buffer's own bench drives it through copies of the ring's load, but it printed only the input capacitance.

A feedback resistor ten times larger (200 kOhm of rhigh) left the buffer's figures at tt unchanged, but the oscillator bench at fast then failed its settling check in band 3 (periods of 285.58 and 284.62 ps), because the input bias now settles in about 11 ns after each step.

The buffer with the CML stage is restored: its CML pair presents only gate capacitance to the ring, and the band plan was set with it. Its figures (6.49 mW at tt, duty 44.7 to 54.0% in the mismatch run at slow, largest step 1.19 ps at slow) are those of its design note, and its power keeps the whole IP near the 35 mW limit at 2.4 GHz and above it at 3.2 GHz. A low-power buffer must present a load to the ring that does not depend on its own gain, and its check belongs in the oscillator bench, not only in the buffer's bench.
