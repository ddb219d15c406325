# phbuf: MOS feedback resistor shifted the duty cycle

In the earlier single-ended buffer, the first self-biased inverter was first biased by a long NMOS (w 0.15 µm, l 4 µm, gate at vdd) from its output back to its input. The output duty cycle at vdd/2 read 55% at tt, code 0 (2.4 GHz, schematic, prototype deck).

The NMOS conducts better when its output side is low, because its source then moves to the lower terminal and its gate drive grows. Its average current is therefore not zero when the two node averages are equal, so the input settled 60 mV away from the trip point and every following stage saw a shifted crossing.

The feedback is now a linear rppd of about 20 kΩ (R4, R5). With a linear resistor the mean input equals the mean output, and the duty cycle at code 0 moved to 49.7% before the final P/N tuning.
