# ctrl: the trim decision in one reference cycle

A trial of ctrl through the stock OpenROAD flow routed clean but missed setup at the slow corner by 7.67 ns at its finish (total -756 ns), and the flow's timing repair moved the worst path only from -7.89 to -6.93 ns. The path ran from the copied pair counts to the next trim codes: errors, edge times, late values, moves against the dead band, clipping at the code ends, the next codes, the common code with its limits and the write of the codes, about 60 gate levels in one 10 ns reference cycle. It needed 19.6 ns after global routing. Synthesis maps ctrl at the typical Liberty, where the same logic fits in 10 ns, so the miss showed only after placement (design review, FR6).

The decision runs once a reading, at most once every 676 µs, so it now takes nine reference cycles. The working registers that hold the copied pair counts are 25 bits wide and hold in turn the edges, their sum, the late values and their magnitudes, and at last the span and sum of the next codes. The moves, the clipped moves, the score, the common code and the flags of the decision class each get a register of their own. Nothing that the decision reads changes while it runs, because trim writes are refused during the trim and the next reading is requested only after the decision. The readings' handshake bound of the logic bench grows from 16 to 24 reference cycles a reading.

The logic bench printed every case figure as before this change, the spread bins of commensurate_231_8_spread included, and the directed trim tests and the bring-up bench passed unchanged. In the stock flow, a first form in seven steps, with the sum of the edges and the late values in one cycle, closed at the slow corner with 0.735 ns of setup slack after routing. Its worst path before repair was the late value of c270, so the sum and the late values were given a cycle each, as were the span and sum of the next codes ahead of the common code.
