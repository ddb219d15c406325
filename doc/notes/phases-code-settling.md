# Phases bench: a trim code change needs more than a period

The sweep of the phases bench changes the four trim words every few periods in one transient and reads each window's last full c0 cycle. With windows of three periods, read from one period after the change, the c0 edge that opened the last window's cycle sometimes carried only part of the new code's delay: at slow and 3.2 GHz, the step from code -31 to +31 gave a c0 cycle of 332 ps against a ring period of 310.7 ps (sample 2 of `signoff sim signoff/wimquad.toml phases --corner slow --at rate_ghz=3.2`, schematic). Which edge was read depended on the phase of c0 against the change, so other windows were hit or missed at random.

The switched capacitors sit on the inner nodes of the buffer's chain, and the buffer's self-biased stages and the floating plates of the units whose switches open take several periods to find their new levels. A run of the extracted buffer alone at slow and 3.2 GHz, with its rising delay read after a change from code 0 to +16, gave 198.1 ps 1.08 periods after the change, 208.5 ps after 2.08 and 221.6 ps after 3.08 periods, against 222.3 ps settled. Windows of three and a half periods read from one and a half periods after the change were tried first and were still short by up to 10 ps.

Windows are now six periods long and are read from four periods after the change, which leaves two full periods to read.
