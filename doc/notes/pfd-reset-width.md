# pfd: reset overlap too long

With reset taken from the outputs, the first sizing gave 290 ps of overlap at typical, against 150 to 250 ps. The loop from an output edge back to the output ran through seven gates (NAND, inverter, arm, state, two buffers, driver), and each took about 40 ps because every stage drove a fanout of three or more.

The true output now follows state through a pass gate and one inverter, with the complement through two inverters, which removed one gate from the loop. The gates of the loop were skewed toward the edge that starts the reset: NMOS of 1 µm in the NAND stacks against 0.3 µm PMOS, a reset inverter of 1.6 µm PMOS against 0.3 µm NMOS, M3 at 1 µm and M4 at 2.5 µm. The overlap is now 201 to 209 ps at typical. The slow falling edge of reset only delays the next precharge of arm.
