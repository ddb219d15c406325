# div2: transient runs ending with "timestep too small"

Runs of the div2 testbench with a maximum step of period/50 stopped at low clock frequencies (0.5 GHz, step 40 ps) and at one 1.85 GHz run, with "The temperature limiting function received NaN" and "Timestep too small ... trouble with xsecond.xq8". The waveforms up to the stop were smooth, and the same deck ran to the end with a 10 ps maximum step, while 20 and 30 ps failed. Turning off npn self-heating or changing to gear integration did not help, so the cause is a Newton failure on a large step across a latch edge, after which a NaN stays in the solution.

The testbench now caps the step at 5 ps, which is finer than 50 steps a cycle at every frequency below 4 GHz. Each run also checks that it reached its stop time and counts as a failure otherwise, and the number of runs that stopped short is printed as aborted_runs.
