# Phase sampler and sampling-clock driver

## Design

Each of the four samplers takes one phase pin on the rising edge of clk and hands the bit to the logic on the falling edge of the same clk, so the word q[3:0] comes from one sample. One sclkdrv drives the clk pins of all four.

The sampler is a track-and-hold front end, a StrongARM sense amplifier on the held levels, a set-reset latch of two NAND gates and a falling-edge master-slave flip-flop. While clk is low, a PMOS switch MSP (12 µm) tracks d onto the gate of the input device MN1 (node hd). Its gate is the clk pin itself, so the rising clk edge from sclkdrv opens it and sets the sampling instant with no delay inside the cell. A small NMOS switch MSN on the local inverted clock ckb pulls hd to ground while d is low, because the PMOS alone stops about a threshold above ground and hd would then start each edge from a level set by the previous cycles. The threshold of 0.625 vcore (0.75 V at tt, half of the vdd swing on d) comes from an rppd divider of 30 kΩ and 50 kΩ with 150 fF of cap_cmim, and reaches the other input device MN2 (node hr) through an equal pair of switches, so that clk feedthrough and charge injection are common mode.

The precharge devices of the amplifier release on the clk pin, and its tail MT starts on the local clock ck about 100 ps later at slow. By then both switches are off, so the amplifier compares two held levels and its own timing does not enter the aperture. The input pair is 8 µm by 0.3 µm and the cross-coupled NMOS pair 4 µm by 0.3 µm, both long for matching, and the PMOS pair (2 µm by 0.3 µm) is weak against them. d drives the source of a PMOS switch whose well is at vcore, so at vdd the junction is forward biased by 0.3 V at most. The set-reset latch holds the decision through the precharge while clk is low. The flip-flop is clocked by the local inverters ckb and ck.

sclkdrv is six inverters at vcore with a taper of 2.3. The last stage is 51.5 µm NMOS and 129 µm PMOS, so that the clk pins rise in 25 ps (20 to 80 %) at slow with the eight track switches of four samplers on them.

| Port | Cell | Direction | Description |
|---|---|---|---|
| d | sampler | input | phase pin, 0 to vdd |
| clk | sampler | input | shared sampling clock from sclkdrv |
| q | sampler | output | sampled bit, changes after the falling edge of clk |
| vcore | sampler | supply | 1.2 V at tt |
| vss | sampler | supply | ground |
| sclk | sclkdrv | input | about 97 MHz CMOS at vcore from the die |
| clk | sclkdrv | output | non-inverted copy of sclk to the four clk pins |
| vcore | sclkdrv | supply | 1.2 V at tt |
| vss | sclkdrv | supply | ground |

The sampler contains 45 MOS devices, two rppd and one cap_cmim. sclkdrv contains twelve MOS devices.

## Testbench

benches/sampler_tb.sp clocks four samplers from one sclkdrv. sclk is 97.0123 MHz through 200 Ω with 50 ps edges. The clk route is a star of four 50 µm branches (26 Ω and 10 fF each), and every q is loaded by 5 fF. Each d is driven through 200 Ω with 25 ps edges.

For the aperture, d1 to d3 carry 3.2 GHz clocks at 90°, 180° and 270°, and d0 carries a 3.2 GHz clock whose edge near the clk edge is moved by bisection to within 0.05 ps, from 70 ps before to 60 ps after the clk pin at the source, first for a rising and then for a falling edge. These runs read the set-reset latch 1.5 ns after the edge. The aperture is the time of the vdd/2 crossing at the d pin minus the vcore/2 crossing at the sampler's clk pin. Decision times are taken at 0.01, 0.1, 1 and 10 ps from the rising aperture.

For the word check, d0 to d3 carry four phases of one clock, as c0 to c270, first at 3.2 GHz and then at 2.4 GHz, for 40 sclk cycles each. The sampling instants walk over the phase period because the two frequencies are incommensurate. After each falling clk edge the word on q is compared with the d levels at the clk pin edge plus the aperture of the nearer d edge's polarity. A sample whose instant lies within 3 ps of a d crossing is left out and counted. These two runs use a relative tolerance of 1e-3 to keep the run time down.

A four-cycle run with d0 alternating every sclk cycle checks that q0 reads 1, 0, 1, 0 and that q1 to q3 copy their latches while d keeps toggling, and it gives clk to q, the supply power, the clk pin skew and the charge drawn by d1 edges.

## Results

The figures come from benches/sampler_tb.sp on the schematic with the cells of commit 71029cf, run as `make bench-sampler CORNER=slow` and `CORNER=tt`. The hold check of the four-cycle run then read each latch 0.3 ns after the rising edge, which the present amplifier does not always meet near its aperture, and it failed on the first edge at slow, where the latches of samplers 2 and 3 were still moving and settled to the value that q then copied, and once at tt. The check now reads the latch 1 ns after the edge. The figures of the four-cycle run (clk to q, power, input charge, skew) were taken again from that run alone with the check at 1 ns, from a copy of the deck without the aperture and word runs.

| Figure | tt | slow | windowed cell, tt |
|---|---|---|---|
| aperture, rising d | -12.6 ps | -16.2 ps | 46.3 ps |
| aperture, falling d | -5.4 ps | -8.5 ps | 21.2 ps |
| d slew at the pin, 20 to 80 %, rising and falling | 56 and 69 mV/ps | 52 and 65 mV/ps | 58 and 58 mV/ps |
| decision time at 10, 1, 0.1 and 0.01 ps from the aperture | 211, 295, 459 and 614 ps | 302, 442, 667 and 832 ps | 127, 219, 319 and 407 ps |
| regeneration time constant from the last two | 67 ps | 72 ps | 38 ps |
| wrong words at 3.2 GHz | 0 of 35, 5 left out | 0 of 35, 5 left out | 1 of 36, 4 left out |
| wrong words at 2.4 GHz | 0 of 36, 4 left out | 0 of 37, 3 left out | 0 of 37, 3 left out |
| clk to q from the falling clk edge | 176 ps rising q, 208 ps falling q | 252 ps rising q, 293 ps falling q | 178 ps rising q, 215 ps falling q |
| d input capacitance while clk is high | 7.7 fF | 8.0 fF | 2.9 fF |
| d input capacitance while clk is low | 29.4 fF | 28.5 fF | 1.8 fF |
| d input capacitance, time-weighted over one sclk period | 18.6 fF | 18.2 fF | 2.4 fF |
| sampler power at 97 MHz, worst of four | 0.036 mW | 0.030 mW | 0.030 mW |
| sclkdrv power at 97 MHz | 0.140 mW | 0.121 mW | 0.040 mW |
| skew of the four clk pins | 0.80 ps | 0.64 ps | 0.02 ps |
| clk 20 to 80 % at the pin | 18.2 ps rising, 18.0 ps falling | 24.9 ps rising, 25.2 ps falling | 28.1 ps rising, 24.3 ps falling |

Both apertures now lie before the crossing of the clk pin, and rising and falling edges differ by 7 to 8 ps instead of 25 ps. The amplifier starts about 100 ps after the clk pin and regenerates slowly, so a decision within 0.01 ps of the aperture takes about 0.8 ns at slow, well inside the 5 ns to the falling edge. The input charge is drawn mostly while clk is low, when d charges hd and the input device through the open switch. The clk pins now differ by up to 0.8 ps, because the gate capacitance of each track switch depends on the level of its own d, so each aperture is read against its own clk pin.

## Aperture mismatch

The rising aperture of four samplers on one sclkdrv differs by 0.28 ps rms between two samplers over seeds 1 to 10 at slow, and the largest minus the smallest aperture is 0.40 ps on average and 0.67 ps at worst. The runs, the attempts and the remaining terms are in Sampler aperture mismatch. benches/sampler_mismatch_tb.sp, which bisects rising and falling apertures together, now brackets the edge from 70 ps before to 60 ps after the clk pin, and it has not been run on the present cell.

## Not run

The fast corner and the crossings were not run on the present cell, nor was benches/sampler_mismatch_tb.sp, so the mismatch of the falling aperture is not known. No noise estimate of the track switch was made.

## Known weaknesses

The input capacitance of the phase pin rises from about 2 fF to about 8 fF while clk is high and 28 fF while it is low, because d charges the gate of the large input device through the open switch. The step of about 20 fF at the sclk rate changes the load of each phase buffer in time with sclk, which moves the phase edges that the die's own samplers receive. Its effect on the phase buffer's delay has not been measured.

The aperture still depends on the shape of the d edge and not only on its vdd/2 crossing. The clk pin rises at about 27 mV/ps at slow, slower than d, so a rising d keeps the switch conducting for a few picoseconds after the nominal instant. Slew differences between the four phase buffers therefore appear as spacing error in the histogram.
