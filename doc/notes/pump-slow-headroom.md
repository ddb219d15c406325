# pump: up source out of headroom at slow

At slow (1.14 V, 105 °C) the mismatch at 0.7 vcore reached 3.3%. The up source and its switch had only 0.34 V between vcore and vctrl, the 4 µm PMOS switch dropped 116 mV, and the source left saturation, beyond what the trim (then ±10%) could correct.

The output switches were doubled (8 µm PMOS, 4 µm NMOS, with the replicas at the same finger width), and the up group (Mup, Mrepp, Mbias, Mpa) went from L = 2 µm to L = 1 µm to lower its saturation voltage. The trim tail went from 2.5 µA to 5 µA, with the fixed share from 11.25 µA to 10 µA, which widens the trim to ±20%. The mismatch at slow is now 0.55%.
