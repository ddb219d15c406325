# Phase sampler and sampling-clock driver

## Design

Each of the four samplers takes one phase pin on the rising edge of clk and hands the bit to the logic on the falling edge of the same clk, so the word q[3:0] comes from one sample. One sclkdrv drives the clk pins of all four.

The sampler is a StrongARM sense amplifier with a short input window, followed by a set-reset latch of two NAND gates and a falling-edge master-slave flip-flop. d drives one NMOS input device directly, which is safe because a 1.5 V gate drive is within the kit's limit. The other input device sees a threshold of 0.625 vcore (0.75 V at tt, half of the vdd swing on d) from an rppd divider of 30 kΩ and 50 kΩ, held by 150 fF of cap_cmim against kickback.

The input pair (2 µm by 0.13 µm each) sits on the clocked tail MT, and its drains reach the amplifier through two series switches MS1 and MS2. The switches are driven by ckdb, which four skewed inverters derive from clk inside the cell. ckdb is high when clk rises and falls about 65 ps later, so the input pair only acts on the amplifier during that window. When the window closes, cke turns on two hold devices MB1 and MB2 that tie the sources of the cross-coupled NMOS pair to the tail. The amplifier then regenerates from the imbalance built during the window and no later d edge can reach it. The set-reset latch holds the decision through the precharge while clk is low. The flip-flop is clocked by two local inverters.

sclkdrv is four inverters at vcore with a taper of about 2.5. The last stage is 12 µm NMOS and 28 µm PMOS.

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

The sampler contains 53 MOS devices, two rppd and one cap_cmim. sclkdrv contains eight MOS devices.

## Testbench

benches/sampler_tb.sp clocks four samplers from one sclkdrv. sclk is 97.0123 MHz through 200 Ω with 50 ps edges. The clk route is a star of four 50 µm branches (26 Ω and 10 fF each), and every q is loaded by 5 fF. Each d is driven through 200 Ω with 25 ps edges.

For the aperture, d1 to d3 carry 3.2 GHz clocks at 90°, 180° and 270°, and d0 carries a 3.2 GHz clock whose edge near the clk edge is moved by bisection to within 0.05 ps, first for a rising and then for a falling edge. These runs read the set-reset latch 1.5 ns after the edge. The aperture is the time of the vdd/2 crossing at the d pin minus the vcore/2 crossing at the sampler's clk pin. Decision times are taken at 0.01, 0.1, 1 and 10 ps from the rising aperture.

For the word check, d0 to d3 carry four phases of one clock, as c0 to c270, first at 3.2 GHz and then at 2.4 GHz, for 40 sclk cycles each. The sampling instants walk over the phase period because the two frequencies are incommensurate. After each falling clk edge the word on q is compared with the d levels at the clk pin edge plus the aperture of the nearer d edge's polarity. A sample whose instant lies within 3 ps of a d crossing is left out and counted. These two runs use a relative tolerance of 1e-3 to keep the run time down.

A four-cycle run with d0 alternating every sclk cycle checks that q0 reads 1, 0, 1, 0 and that q1 to q3 copy their latches while d keeps toggling, and it gives clk to q, the supply power, the clk pin skew and the charge drawn by d1 edges.

## Results

All figures come from one run of benches/sampler_tb.sp at tt on the schematic.

| Figure | Value |
|---|---|
| aperture, rising d | 46.3 ps |
| aperture, falling d | 21.2 ps |
| d slew at the pin, 20 to 80 % | 58 mV/ps rising, 58 mV/ps falling |
| end of the input window after the clk edge (ckdb at vcore/2) | 63 ps |
| decision time at 10, 1, 0.1 and 0.01 ps from the aperture | 127, 219, 319 and 407 ps |
| regeneration time constant from the last two | 38 ps |
| wrong words at 3.2 GHz | 1 of 36, 4 left out |
| wrong words at 2.4 GHz | 0 of 37, 3 left out |
| clk to q from the falling clk edge | 178 ps rising q, 215 ps falling q |
| d input capacitance, d1 edge 0.53 ns after the clk edge and later while clk is high | 2.9 fF |
| d input capacitance while clk is low | 1.8 fF |
| d input capacitance, time-weighted over one sclk period | 2.4 fF |
| sampler power at 97 MHz, worst of four | 0.030 mW, budget 0.1 mW |
| sclkdrv power at 97 MHz | 0.040 mW |
| skew of the four clk pins | 0.02 ps |
| clk 20 to 80 % at the pin | 28.1 ps rising, 24.3 ps falling |

The divider takes 15 µA of the sampler's supply current. The charge on a d edge inside the input window was taken on d0, which carried a falling edge in that run, and is not quoted.

In the run that gave these figures, d0 still carried the inverted clock of the falling-edge aperture runs during the word check, so d0 equalled d2. Every word was compared with the actual d levels, so the check holds, but the pattern was not the four phases. The deck now resets the polarity before the word check, and that version has not been run.

The wrong word at 3.2 GHz came from d3 falling 3.5 ps after the falling aperture, just outside the 3 ps that are left out. The word runs use a coarser time step and tolerance than the aperture runs, and it was not resolved whether the miss is numerical or a real spread of the aperture with the activity on the other phases and the clk route.

## Slow corner

The testbench was started once at the slow corner on the schematic and stopped after the 3.2 GHz word run to free the machine for the mismatch run. The aperture bisection placed the rising aperture about 66 ps and the falling aperture about 28 ps after the clk pin edge (from the bisection's final d offsets against the clk pin delay of 236 ps, so about 1 ps coarse). Decision times at 10, 1, 0.1 and 0.01 ps from the rising aperture were 194, 343, 493 and 604 ps. At 3.2 GHz 1 word of 33 was wrong, with 7 left out, again a single phase read on the wrong side of a falling edge that crossed about 4 ps after the falling aperture (sample 40, d3), as at tt. The 2.4 GHz run, the four-cycle run and the fast corner were not run.

## Aperture mismatch

benches/sampler_mismatch_tb.sp clocks four samplers from one sclkdrv over the same star route and gives every sampler its own 3.2 GHz d through 200 Ω. The d edge of each sampler is bisected at once with the others to within about 0.01 ps, first for rising and then for falling edges, and the aperture is read as in the main testbench. The kit's ngspice models take mismatch through their own library sections (mos_ss_mismatch, res_wcs_mismatch and cap_wcs_mismatch at slow), in which every device instance draws its threshold, mobility, width and length offsets with agauss when the netlist is parsed. A fixed seed (`.options seed=20261220`) makes the draw repeatable, and `reset` between bisection steps keeps it. The testbench takes these sections from header.spice and fails if the four apertures come out equal.

One run at slow with seed 20261220 on the schematic (463 CPU seconds) gave:

| Sampler | Rising aperture (ps) | Falling aperture (ps) |
|---|---|---|
| 0 | 61.50 | 29.91 |
| 1 | 62.68 | 31.41 |
| 2 | 66.24 | 27.17 |
| 3 | 67.08 | 26.83 |
| rms among the four | 2.70 | 2.21 |
| largest minus smallest | 5.58 | 4.59 |

The spread is about 2.7 ps rms against the 0.2 ps budget and 5.6 ps against the 0.6 ps limit on the spread of the four, so finding FL2 stands and is worse than its estimate of 1 ps rms. The rising and falling apertures move in opposite directions from sampler to sampler, which points at the threshold side of the amplifier (the rppd divider and MN2, whose gate sits at 0.71 V with little overdrive) rather than at the d side. One seed was run. The track-switch cell meant to replace the window was withdrawn before a mismatch run (see Sampler with a track switch on the clk edge).

The input capacitance of the present cell is unchanged at 1.8 fF with clk low, 2.9 fF with clk high and 2.4 fF time-weighted at tt. The track-switch cell would have loaded each phase with 14.2 fF while clk is low and 9.6 fF time-weighted.

## Not run

The crossings were not run. No noise estimate of the window was made.

## Known weaknesses

The rising and falling apertures differ by about 25 ps. While d is high its input device has several times the current of the threshold device, so a short high time inside the window outweighs a longer low time. With a phase duty of 50 % the sampler therefore reads three adjacent phases high in a band of about 25 ps at every word boundary, which is about a quarter of the samples at 2.4 GHz and a third at 3.2 GHz. The words are consistent with the two measured apertures, so the word check counts them as correct, but a histogram that compares rising with falling edges sees the difference as a duty error. Spacings measured between edges of the same polarity are not affected.

Regeneration is slow once the input pair is cut off (time constant about 38 ps), so a decision within 0.01 ps of the aperture takes about 400 ps. This leaves a wide margin to the falling clk edge, and d no longer takes part in it.

The aperture depends on the shape of the d edge and not only on its vdd/2 crossing, because d's full swing works against a fixed threshold during a window of finite length. Slew differences between the four phase buffers therefore appear as spacing error in the histogram.
