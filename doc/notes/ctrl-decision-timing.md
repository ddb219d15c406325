# ctrl: the trim decision missing setup at slow

The first run of the stock OpenROAD flow on ctrl (RTL of commit 01fec68) missed setup at the slow corner on the trim decision. The path ran from the copied pair counts to the next trim codes: errors, edge times, late values, moves against the dead band, clipping at the code ends, the next codes, the common code with its limits and the write of the codes, about 60 gate levels in one 10 ns reference cycle. Before placement it had 52 logic levels and a slack of -16.5 ns at slow. The repair after the clock tree ended at -6.74 ns on 182 endpoints (total -626 ns) and the repair after global routing at -8.29 ns, and an earlier trial routed clean but missed by 7.67 ns at its finish. Synthesis maps ctrl at the typical Liberty, where the same logic fits in 10 ns, so the miss showed only after placement.

The decision runs once a reading, at most once every 676 µs, so it now takes nine reference cycles (section Decisions of the ctrl document). The working registers that hold the copied pair counts are 25 bits wide and hold in turn the edges, their sum, the late values and their magnitudes, and at last the span and sum of the next codes. The moves, the clipped moves, the score, the common code and the flags of the decision class each get a register of their own. Nothing that the decision reads changes while it runs, because trim writes are refused during the trim and the next reading is requested only after the decision. The readings' handshake bound of the logic bench grows from 16 to 24 reference cycles a reading.

A first form in seven steps (commit 5abfaee), with the sum of the edges and the late values in one cycle, closed with 0.844 ns of setup slack at slow after routing, and its worst path before repair was the late value of c270. The sum and the late values were therefore given a cycle each, as were the span and sum of the next codes ahead of the common code. The nine-step form (commit 665010e) closes with 0.853 ns at slow and 2.578 ns at fast, and its flip-flops went from 851 to 943 (section Physical design of the ctrl document).

The logic bench printed every case figure as before the change, the spread bins of commensurate_231_8_spread included, and the directed trim tests and the bring-up bench passed unchanged.
