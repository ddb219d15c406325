# Ring layout: substrate ties of the input tails

The kit's latch-up rule LU.b allows at most 20 um from any part of N+ active outside the N-well to a
substrate tie.

Cause: each input tail M1 of the ring (64 fingers, 56.6 um of active) had substrate taps at its two ends
only, which left its middle 17.4 um of fingers farther than 20 um from any tie (25.1 um at the farthest),
on both stages. The kit's KLayout deck did not flag it: its LU.b marks only an N+ active that no tie comes
within 20 um of at all, and the taps at the ends come that close. The 28-finger latch tail is covered by its
end taps (12.5 um at its middle).

Fix: cells/ring/layout.tcl draws a third tap above the middle of each input tail, 0.5 um over the poly
ends, strapped on Metal2 up to the vss track of the tails' channel. It stays clear of the tail's Metal3 bar:
Magic's extraction gives taila 0.002 fF and itune 0.02 fF more to vss, where a fF on a tail moves the
band-4 drift by about 4 mV. `make layouts` now measures every drawn block with scripts/substrate_ties.py
and fails a layout with any part of its N+ active beyond 20 um: the ring's farthest is now 17.4 um, in the
decoder's NMOS row, and the phase buffer's 7.7 um (make layouts on commit a664e1c). `signoff run
signoff/ring.toml` on that layout gave SIGNOFF PASS, with the quadrature error at 0.234, 0.237 and 0.224 ps
at tt, slow and fast (extracted), as on the layout before the tap.
