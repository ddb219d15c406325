# Ring start-up kick broke the operating point

The ring's block bench starts the ring with `.ic` on ip 50 mV off its balanced operating point, because with equal loads that point is metastable. The oscillator and loop benches first did the same, as 0.35 V below vdd. In the whole transistor loop the operating point then stopped with "timestep too small" at the first ring transistor, and at the fast corner one oscillator run failed the same way.

With its real loads the ring is not balanced: the first divider on I holds a latch state that the Q dummy does not, so the four outputs see unequal input currents. Without any `.ic` on the ring, the operating point converged at every corner and the ring started by itself in band 0 at vctrl = 0 V and 0.3 vcore, band 3 at vmid and band 7 at 0.7 vcore (tt, slow and fast), at the same frequencies as the kicked runs within 0.2%. The system benches therefore set no `.ic` on the ring, and a ring that fails to start shows up as a band with no frequency, which fails the bench.
