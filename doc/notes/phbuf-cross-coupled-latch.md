# phbuf: cross-coupled inverters latched the two paths

Weak cross-coupled inverters were first placed between the a and b paths, once after the first stage and once after the second, to pull the two paths' edges together.

After the first stage they formed a latch that the 0.2 V input could not flip, and the output took 4 ns to start toggling. After the second stage, at the slow corner, the latch held a3 and b3 at unequal levels (0.11 to 0.99 V against 0.45 to 1.32 V) and the output duty cycle fell to 30%.

Both pairs were removed. The b path now stops after one inverter (M13, M14) that gives b2 the same load as a2, and the duty cycle is held by the rppd feedback and the P/N ratio of the chain instead.
