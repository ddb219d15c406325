# Phases bench

The phases bench (`python3 -m wimquad.phases`, bench `phases` of the sign-off configuration) signs off the phase spacing and duty cycle of one fixed-seed mismatch sample at the slow corner, at the rate that the row gives in SIGNOFF_RATE_GHZ. It simulates the ring with its V-to-I converter, its divider and dummy, the four phase buffers and the four samplers on their clock driver, loaded as in the loop, with the drawn blocks as signoff extracts them. Every ngspice run of a sample uses the same netlist of kit devices in the same order, because ngspice draws each device's mismatch in netlist order when it parses the deck (the test `test_mismatch_draws_follow_netlist_order` shows this on the kit's models). The clock driver and the samplers come first in every deck, so a deck that holds only them draws the same mismatch for them.

## Runs of one sample

| Run | Steps a cycle | What it gives |
|---|---|---|
| tuning, one to five short runs | 50 | band and vctrl at which this sample's ring runs within 1% of the rate; the last run's pin edges |
| apertures, the samplers alone | time step 1 ps | each sampler's rising-edge aperture against the clk pin, bisected to 0.1 ps with all four d edges at once |
| sweep | 200 | at code 0, in up to five windows: the pin offsets and the ring's own spacings, and each pin's duty cycle, read in the first window whose offsets agree with the window before; each buffer's delay from its ring crossing at its predicted code and one code either side, and at the ends of the range |
| ctrl in Icarus | | the codes that the logic settles on against the model fed with this sample's offsets, curves and apertures (`python3 -m logic.run --trim`) |
| final | 200 | the pins with those codes applied from the start, read in the window in which the sweep found the offsets settled, and the ring's spacings there, which must repeat the sweep's within 0.2 ps |

Each window of the sweep and the final run lasts six periods of the rate. A code change takes about three periods to reach a pin's delay in full at slow, and each reading takes the last full cycle of c0 in the window's measured part, which starts 3.5 periods into the window. That part is 2.5 periods long, so that it holds two c0 edges although the tuned ring runs up to 1% slower than the rate. A measured part of exactly two periods lost one edge at slow and 3.2 GHz on sample 3, whose ring ran at 3.177 GHz, when c0 rose 1 ps before the part began and 0.5 ps after it ended (clean-clone `.ci/run` of commit c8a6658). A window that held two edges reads the same edges with the longer part.

The predicted code of each buffer comes from the tuning run's pin offsets and the apertures, with a step of 0.9 ps. In each window of the sweep one buffer is held at code 0, and its change of delay since the first window is taken out of all four, because the buffers' delays still drift together by up to about 1 ps a nanosecond 4 ns after the start at slow while the ring and its neighbours settle. Codes that were not measured are linear between measured ones, and the bench prints how many of the trimmed codes fall there (`codes_interpolated`).

The buffers' bias can still be settling in the first window after the start (review of the drawn blocks, DB3), so the sweep opens with five windows at code 0. The untrimmed offsets, the ring's spacings and the duty cycles are read in the first of them whose four pin offsets agree with the window before within 0.3 ps, and the final run reads the trimmed pins in the same window. If no two successive code-0 windows agree, the run stops with an error and gives no figure.

At slow and 3.2 GHz the drawn buffer settles slowly (`signoff sim signoff/wimquad.toml phases --corner slow --samples 2 --at rate_ghz=3.2` on the code of commit 448e491). The offsets of sample 2 moved 3.69, 1.39, 0.60 and 0.33 ps between its five code-0 windows, so that run stopped without a figure. Sample 1 settled in the fifth window, with 0.28 ps of change, and read an untrimmed spread of 24.4 ps, against 35.8 ps in the first window of earlier runs. Its c270 buffer then moved only from -14.6 to -11.4 ps over the whole code range, and ctrl ended with cause range. The same command at 2.4 GHz, run on the same code before the number of code-0 windows was raised from three to five, settled in the second window on both samples, with 0.09 and 0.16 ps of change, and read spacings of 1.34 and 0.61 ps after trim.

The bench prints spacing_error_ps (the worst of the four spacings at the pins against a quarter period, from the final run), duty_low_pct and duty_high_pct (from the settled code-0 window), and, for reading only, the untrimmed spacing error, the spread of the untrimmed pin offsets (`untrimmed_spread_ps`), the spread of the four sampler apertures (`aperture_spread_ps`), the settled window and the change of the offsets into it (`settled_window`, `settling_change_ps`), the drift that was taken out, and the trimmed spacings that the measured curves predict.

## Limits of the method

- The apertures are read with a bench clock on d at the rate, with 30 ps edges behind 50 ohm, and not with the buffers' own edges.
- The sweep measures each buffer at codes that are switched during the run, while the final run holds its codes from the start. A switched capacitor whose switch opens during a run keeps the charge of that instant on its floating plate, and at slow the trimmed spacings of one sample moved by up to 0.18 ps between the two ways of applying the same codes.
- The ctrl run takes the loop parameters of the model at their nominal values; only its trim section comes from the sample.
