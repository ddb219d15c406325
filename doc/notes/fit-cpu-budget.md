# CPU budget of the fit at the fast corner

The whole fit at one corner must take at most 8 CPU minutes (480 s). On the schematic netlists of commit aeafc67 it took 329 s at tt and 329 s at slow, but 520 s and 524 s in two runs at fast, so the budget is still open at the fast corner. The tuning runs take about three quarters of it (400 s and 412 s at fast) and the three divider runs most of the rest (104 s and 96 s).

The time step is fixed at 6 ps at every corner, so the tuning runs have about the same number of time points (5,249 at fast against 4,664 at tt), but fast needs about 40% more Newton iterations (24,595 against 17,534 in the run at 0.3 vcore). The CPU time per iteration also rises with the load on the machine. Every figure here was taken while other jobs kept the load between 10 and 15 on 8 cores, and an earlier fast run of the same tuning decks took 325 s instead of 400 s.

The attempts so far are these:

1. The oscillator bench's own deck (a 7 ns run a point with the samplers) would have taken about 27 CPU minutes at tt. The fit's deck drops the samplers and holds vctrl in each run while it steps the bands, which brought tt to 429 s (fast 447 s) with a 9 ns divider run.
2. The divider runs were shortened from 9 ns to 6.5 ns, because the first fb edge comes 3.2 to 4.6 ns into the run at every corner and rate. This brought the divider from 101 s to 52 s at tt, but under a heavier load the fast corner still took 520 s.

3. A 7 ps step in the tuning runs was tried at tt on the cells of commit 73e86e3. It read band 7 at 0.36 V 0.198% high against the 14 ns run of the bench's deck, at the edge of the 0.2% agreement, and the two runs took 107 CPU seconds against 102 s at 6 ps, so no saving showed through the load. The step stays at 6 ps.

Not yet tried are a shorter start in band 7, tuning runs without the second divider, and a divider run that stops at 5.5 ns. The best figure at fast is 447 CPU seconds, from the first form under the lighter load.
