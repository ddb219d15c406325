# Sampler bench control pitfalls

In an ngspice control block, `let bit = qval > vh` does not compare: `>` redirects the output of `let` to a file named vh, and bit takes the value of qval. Comparisons in `let` use gt, lt, ne and eq, and the bench uses the same words in `if` and `while` to be safe. ngspice has no max or min of a vector either. vecmax and vecmin are used.

The first bisection bracket was placed against the sclk source. The driver and route put the clk pin about 177 ps later, so the bracket sat on the wrong d edge and the bisection converged on a point far from the aperture without any error. The bench now measures the clk pin first and centres the bracket on it.

A full sclk cycle with four samplers of PSP devices took about a minute for each bisection step. The aperture runs now stop 1.5 ns after the sampling edge and read the set-reset latch, which q copies at the falling edge. The four-cycle run checks that copy on all four samplers while their d inputs keep toggling.

Measuring the aperture at the vdd/2 crossing of d hides a d level offset: shifting the d waveform by 10 mV moved the measured aperture by exactly the slew of the edge, although the sense amplifier itself did not change. A test of threshold sensitivity must shift the sampler, not the source.

Two more pitfalls came up in the mismatch bench. `vector(4)` returns 0, 1, 2, 3 and not zeros. A name built with braces, such as `first{$i}`, is substituted in `let` and in node names but not inside an `if` condition, where it is read as a missing vector that compares false, so a bisection built on it quietly collapsed onto one end of its bracket. The bench copies such values into a plain vector before it tests them, and latch readings carry names that no node uses, because `q0` would also name the node voltage.
