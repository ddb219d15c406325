# Settling run at slow started with dn asserted

At the slow corner the first settling run did not lock: the phase error grew from 1.2 ns to 4.4 ns over the first four cycles, slipped one cycle and was still 177 ps on average at the end of the run. At tt and fast the same deck locked.

The phase integrator that stands in for the ring and dividers started at 0.4 of an fb cycle, so fb was high at the start and fell 1 ns later, before the first reference edge. The detector's state nodes are preset for ref and fb both low, and at slow the falling fb set dn, which held the pump down until the next reference edge. The settling run now puts its first reference edge at 1 ns, so the integrator starts at 0.8 of a cycle with fb low and its first edge is the rising one 1 ns after the reference. With this start the settling run locked at slow in 480 ns and at fast in 380 ns.

The whole transistor deck had the same hazard from its divider preset. At count 0000, fb starts high and falls before the first reference edge. At count 0001, fb rises 0.1 ns after the start, before any reference edge can be placed ahead of it, so dn held the pump down for 9 ns and the cycles that should have started in lock at tt ended 326 ps off. The divider now starts at count 1111: fb is low and first rises after four input cycles (4.3 ns at tt, 3.8 ns at slow, 5.0 ns at fast), once the ring runs, and the reference's first edge is placed just ahead of it.
