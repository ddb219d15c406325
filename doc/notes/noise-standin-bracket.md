# Noise kick deck: stand-in for the phase buffers

The kick runs first replaced the four phase buffers by a capacitor on each ring output, fitted at every corner against a run with the real loads, because the buffers cost about three times the ring's own simulation time. With the phase buffer that couples the ring pair straight into its self-biased inverters, the model bench at tt stopped with `stand-in of -17.5 fF is out of range`: the ring with the real loads ran faster than the stand-in deck with 20 fF and with 35 fF, so the fitted line crossed below zero. The stand-in deck also replaced the second divider by 20 fF and the pump by its reference diode, and these differ from the real loads by more than the new buffer's input now adds.

The kick and frequency runs now carry the oscillator bench's real loads, and the stand-in and its fit are removed. This costs more CPU time a corner in the model bench, measured in its `cpu_s` figures.

## Stand-in restored with the CML phase buffer

With the CML-input phase buffer back in the design, the real loads made the three kick runs the longest part of the model bench: 633 s of ngspice analysis time for the run at n = 24 alone at tt, and about 30 minutes of wall time for the noise section under the load of a whole sign-off run (sign-off run of `.ci/run` on aff7f2e). With the stand-in the same kick run takes 77 s of analysis time (sign-off run on 73dbfa1). That run also reran the model bench for the filter fault at every corner. The stand-in is therefore back, fitted at every corner against one frequency run with the real loads (the oscillator bench's own load lines) and held within 0.5% of it.

The noise section was run by hand (`python3 -m wimquad.noise`, schematic, on the code of commit 096afc6) at the lock points of that sign-off run and compared with its real-load sections. The CPU column is the whole noise section with the stand-in.

| Corner | Stand-in (fF) | Frequency error (%) | L(1 MHz) shift, n = 24 / 28 / 32 (dB) | L(10 MHz) shift (dB) | CPU (s) |
|---|---|---|---|---|---|
| tt | 28.9 | -0.056 | +0.10 / -0.08 / -0.28 | +0.09 / -0.08 / -0.26 | 306 |
| slow | 26.1 | -0.068 | -0.20 / -0.15 / -0.17 | -0.19 / -0.15 / -0.35 | 323 |
| fast | 31.0 | +0.106 | +0.11 / +0.11 / -0.15 | +0.11 / +0.09 / -0.15 | 336 |

The shifts are well inside what the jitter rows leave, and every kick check passed (double-kick departure within 0.052, fit residual within 0.048).
