# Sweep window at the slow corner

At the slow corner the sweep reported no oscillation in band 0 at vctrl = 0 V. A 14 ns run of the same point showed the ring running at 1.38 GHz. The 5.5 ns window, with 1.5 ns of start-up, held only five cycles above 1.5 GHz, so the sixth crossing fell outside it. The sweep now runs 7 ns, which measures down to 0.9 GHz.
