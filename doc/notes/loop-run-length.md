# Whole transistor loop over 30 minutes a corner

The 20 ns timing run of the whole transistor loop at the typical corner took 2711 time steps and 105 s of CPU time at 50 steps a VCO cycle (about 39 ms a step, mostly device evaluation of the 700 transistors). The run that the loop needs from a 1 ns phase error, about 60 reference cycles to settle and 20 held (the note on the settling run's length), extrapolates to about 70 CPU minutes.

That is over the 30 minutes a corner that the specification allows for one run, so the loop bench runs the two-run form. The settling run keeps the detector, pump, filter and V-to-I converter as transistors and replaces the ring and dividers by a phase integrator that follows the corner's measured tuning curve. Ten reference cycles of the whole transistor deck, preset at the settled vctrl and about 100 ps off in phase, then show the divide count and the sign of the correction. The whole run remains available as `python3 -m wimquad.loop --form whole`.
