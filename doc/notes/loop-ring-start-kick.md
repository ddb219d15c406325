# Ring start-up kick broke the operating point

The ring's block bench starts the ring with `.ic` on ip 50 mV off its balanced operating point, because with equal loads that point is metastable. The oscillator and loop benches first did the same, as 0.35 V below vdd. In the whole transistor loop the operating point then stopped with "timestep too small" at the first ring transistor, and at the fast corner one oscillator run failed the same way.

With its real loads the ring is not balanced: the first divider on I holds a latch state that the Q dummy does not, so the four outputs see unequal input currents. Without any `.ic` on the ring, the operating point converged at every corner and the ring started by itself in band 0 at vctrl = 0 V and 0.3 vcore, band 3 at vmid and band 7 at 0.7 vcore (tt, slow and fast), at the same frequencies as the kicked runs within 0.2%. The system benches therefore set no `.ic` on the ring, and a ring that fails to start shows up as a band with no frequency, which fails the bench.

## Operating point of the whole loop

Even without the kick, the operating point of the whole transistor loop failed at the slow corner, and at the typical corner it converged in some decks and not in others. Removing blocks one at a time showed the static divider as the cause: with its AC-coupled input stage at the trip point, every clocked stage of the Johnson counter is half on, and the counter's loop has no operating point that Newton finds reliably. The loop decks now preset the divider's count with its input stage resolved (`.ic` on clk, clkb, the squared input and the four stage outputs); the count chosen is in the note on the settling run's start. The operating point is solved once with vctrl held by a source and passed to every later run as `.nodeset`; it then converges directly at tt, slow and fast.
