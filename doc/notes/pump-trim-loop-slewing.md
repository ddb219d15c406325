# pump: trim loop slewed by vctrl ripple

In the first replica loop the amplifier set the whole up bias. A 1 ns up pulse puts about 80 mV on vctrl through C2, the replica node could not follow through its compensation capacitor, and the amplifier drove the up current to 130 µA. The charge of a 1 ns pulse came out at 167 fC instead of about 100 fC.

A fixed share from the iref mirror now carries most of the up bias, and the amplifier steers only a small tail into the same diode (10 µA and 5 µA in the final sizing), so the up current can move by at most ±20%. The loop gain is still enough for 0.35% mismatch at typical, and the charge of a 1 ns pulse is 105.7 fC.
