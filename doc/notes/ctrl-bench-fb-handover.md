# ctrl bench: lol raised when fb changed source

In the logic bench, fb comes from the model's plant until lock and then from a fixed clock 300 ps after ref. In the first runs, lol was set in some cases just after lock (the sclk sweep points at 96.55 MHz and 96.97 MHz and the sclk drift case), with a window count of 126. The trim results were not affected, but lol would have hidden a real loss of lock.

Two bench faults lost fb edges at the change. The plant was stepped on each ref edge awaited from the simulator, so a plant pulse that ended on a ref edge made the driver miss that edge and skip a period. The change to the fixed clock was also made before the period's plant edge was driven, so an edge that lagged ref by a fraction of a picosecond was dropped. With fb this close to ref, a window already reads 127 or 129 at times, and a lost edge took it to 126.

The plant is now stepped on a time base of its own, exactly one reference period apart. On the change, the plant edges of the first half of the period are still driven, and the fixed clock takes over 6 ns after the ref edge, when both sources are low. lol then stays clear in every case of the bench.
