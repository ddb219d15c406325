# ctrl: flops not reset when rst_n is low from time zero

In the first logic bench the reset input started low at time zero and was then released. Icarus saw no falling edge of rst_n, so the flops with asynchronous reset in the fb domain were never reset. The Gray counter stayed unknown and the band search read an unknown count, which turned band into x at the end of the first trial.

The testbench now starts with rst_n high and then asserts it with all clocks running, so that every asynchronous reset sees an edge. In silicon the reset acts on its level, so this is a simulation matter only. The reset test counts unknown output bits both while reset is asserted and after its release, so a flop that is missed by reset shows there.
