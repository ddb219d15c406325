# pump: mirrors alone miss the 2% match

A first sizing with plain mirrors (NMOS L = 2 µm, PMOS L = 2 µm, no trim) gave up and down currents 4% apart at 0.3 vcore and 2.6% apart at 0.7 vcore, at typical. The down source changed by 4.6% over the vctrl range even though the output switch, with its gate at vcore, cascodes it at the top of the range. The lv NMOS of the kit loses output resistance to drain-induced barrier lowering, and a sweep from L = 0.26 µm to 4 µm never brought the current change over 0.36 to 0.84 V below 6.5%.

The up bias is now trimmed by a replica loop. A quarter-size copy of both sources and both output switches runs in series, and an amplifier holds its midpoint at vctrl, so the copies match at the output voltage and the real sources follow. The worst mismatch is 0.35% at typical.
