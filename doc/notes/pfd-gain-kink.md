# pfd: gain kink at zero phase error

The first schematic took reset from a NOR of the two state nodes, followed by two inverters. Its up - dn read +20.0 ps at +20 ps of error but -24.5 ps at -20 ps, and 0 error gave -2 ps. The NOR had both of its PMOS in one series stack, so state_up and state_dn saw different loads and delays. The PMOS were split into two stacks that take the inputs in opposite order, which removed the offset at zero.

The symmetric version still read ±22.2 ps at ±20 ps and +105 ps at +100 ps, a gain 11% high near lock that fell back toward 1 at large errors. Reset reached the later side while its inner nodes were still settling, and the input edge had pushed the floating arm node above vcore by up to 50 mV that decayed over about 100 ps. The later side therefore started its reset from a different state and its output fell a few picoseconds earlier. A NAND of the buffer nodes one stage further on was worse (±25.8 ps at ±20 ps), because the pass gate made the buffer node settle slowly.

Reset is now the NAND of the outputs up and dn, again with two NMOS stacks in opposite order. By the time both outputs cross mid-rail, the later side has finished its edge. The testbench now reads ±20.1 ps at ±20 ps and +100.4 ps at +100 ps, a gain error of +0.38% (schematic, typical).
