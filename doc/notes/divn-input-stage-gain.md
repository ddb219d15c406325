# divn: input stage too weak at 2 GHz

In a hand-written prototype netlist with first inverters of 0.5u/1u and second inverters of the same size, the block divided correctly at 1.5 GHz at tt but stopped at 2 GHz. The first inverter output then swung only from 0.34 V to 0.88 V for 0.3 V at its gate, and the clock driver no longer pulled clk below 0.27 V, so the C2MOS flip-flops lost their clock phases.

The cause is the gain-bandwidth of the self-biased first inverter, whose output pole is set by its own output conductance and the second inverter's gate. Doubling the first and second inverters to 1u/2u brought the clock back to full swing at 3 GHz. The quiescent current rose with the widths, but the schematic still draws 0.104 mA from vcore at 0.8 GHz (tt, ndiv = 10, block testbench).
