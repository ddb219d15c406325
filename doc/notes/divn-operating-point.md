# divn: operating point lost at ss and -40 °C

At the slow-cold crossing (ss, wcs, -40 °C, vcore 1.14 V) ngspice found no operating point for the block testbench. Gmin stepping, source stepping and the transient operating point all failed, and every node ended as NaN. The same deck converged at tt, slow and fast, and every part of the block converged on its own.

With the input sine at zero, both self-biased inverters sit at their trip points and the clock drivers give mid-rail clk and clkb. Every clocked inverter of the counter then conducts, and the four flip-flops with the feedback gates close into one loop of very high gain, which Newton cannot settle with the subthreshold devices of the cold ss corner. Neither rshunt, a larger gmin, KLU nor more iterations helped.

The testbench now holds clk at 0 and clkb at vcore through .ic for the operating point and gives square_p and square_n a matching .nodeset. This breaks the loop, and the operating point converges at all corners. The block itself is unchanged, so a deck that instantiates divn needs the same two lines (with its own instance path) or a start with uic.

With the input stage moved to vdd, the chain testbench found no operating point at the slow corner (ss, wcs, 105 °C) in divide by 6, while divide by 8 converged and divn alone converged in both codes with only the clocks set. Setting the counter state as well (0100 through .ic on each slave and master node) makes the operating point converge at every corner and crossing. The chain and div2 testbenches now set clocks and state, and the divn testbench already did.
