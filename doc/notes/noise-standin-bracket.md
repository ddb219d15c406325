# Noise kick deck: stand-in for the phase buffers

The kick runs first replaced the four phase buffers by a capacitor on each ring output, fitted at every corner against a run with the real loads, because the buffers cost about three times the ring's own simulation time. With the phase buffer that couples the ring pair straight into its self-biased inverters, the model bench at tt stopped with `stand-in of -17.5 fF is out of range`: the ring with the real loads ran faster than the stand-in deck with 20 fF and with 35 fF, so the fitted line crossed below zero. The stand-in deck also replaced the second divider by 20 fF and the pump by its reference diode, and these differ from the real loads by more than the new buffer's input now adds.

The kick and frequency runs now carry the oscillator bench's real loads, and the stand-in and its fit are removed. This costs more CPU time a corner in the model bench, measured in its `cpu_s` figures.
