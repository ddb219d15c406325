# ctrl: trim decision missing setup at slow in the stock flow

The first run of the stock OpenROAD flow (`make flow`) on the RTL of commit 01fec68 missed setup at slow on the trim decision. Before placement, the path from the averaging register through the errors, edges, late values, moves, next codes and common code to the best-set and trim registers had 52 logic levels and a slack of -16.5 ns at slow. The repair after the clock tree ended at -6.74 ns on 182 endpoints (TNS -626 ns), and the repair after global routing at -8.29 ns. The run was stopped in detailed routing, because its timing could not close.

The decision is now spread over seven reference cycles (commit 5abfaee, described under Decisions in the ctrl document). On that RTL the repair after the clock tree found no setup miss, and the routed block meets setup and hold at slow and fast with the 5% derate (section Physical design of the ctrl document).
