# Sampler with a track switch on the clk edge

To take the sampling instant from the shared clk edge alone, the windowed sense amplifier was replaced by a track-and-hold front end. A PMOS switch (MSD, 8 µm) with its gate on clk tracked d onto the gate of the input device while clk was low and opened on the rising clk edge. An equal switch (MSR) sampled the threshold, so that clk feedthrough and kickback were common mode. The input pair grew to 2 µm by 0.5 µm (1 µm² each, about 3.9 mV of threshold mismatch against 7.6 mV before), and the four window inverters were removed. The latch and the retiming flip-flop were unchanged.

The cell was run once in benches/sampler_tb.sp at tt on the schematic (2158 CPU seconds).

| Figure | Track switch | Windowed amplifier |
|---|---|---|
| aperture, rising d | -3.6 ps | 46.3 ps |
| aperture, falling d | -28.6 ps | 21.2 ps |
| wrong words at 3.2 GHz | 5 of 35 | 1 of 36 |
| wrong words at 2.4 GHz | 4 of 34 | 0 of 37 |
| d input capacitance, clk low / clk high / time-weighted | 14.2 / 5.0 / 9.6 fF | 1.8 / 2.9 / 2.4 fF |
| sampler power | 0.024 mW | 0.030 mW |

Every wrong word was a late reading by 5 to 8 ps. One of them (3.2 GHz, sample 22, d1 rising 2 ps after the clk edge at the source) was rebuilt with the phases shifted so that the same timing fell on the first and then on the third clk edge of a run. The first edge read the expected word and the third read the wrong one, with the word run's coarse step and with a step of 1 ps alike, so the error is physical and not numerical. The PMOS switch cannot pull hd below about its own threshold while d is low, so hd enters each sampling edge from a level that depends on the previous cycles and not from 0 V as on the first edge of a run. A rising d that outruns the rising clk also keeps the switch conducting after the nominal instant. The aperture runs use the first edge only and therefore do not describe the steady state. The threshold node moved by only 6 mV between the first and the third edge (about 0.1 ps), which rules it out.

The cell was withdrawn and the windowed amplifier restored. A track switch needs an NMOS half (a transmission gate on clk and its complement) so that hd follows d to ground every cycle, and the larger input load has to be agreed with the phase buffer.

The track switch was later restored with the NMOS half on the local inverted clock, a six-stage sclkdrv and the sense amplifier started about 100 ps after the clk pin, when both held levels have settled (see Sampler aperture mismatch). Its word runs are recorded in Phase sampler and sampling-clock driver.
