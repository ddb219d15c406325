# phbuf: single-ended conversion lost the duty cycle at slow

The earlier buffer converted only one side of the CML pair. Its drain xn was AC-coupled into a self-biased inverter and a chain of four inverters, while the other drain xp ended in a dummy inverter. The delay trim sat on xn and xp themselves (1 to 63 units of about 2.1 fF on about 430 ohm, plus 51 fF of coupling capacitor).

At the slow corner and 3.2 GHz the pin's duty cycle was 46.0% at code 0 and 40.9% at code +31, with no mismatch. The loaded xn had a time constant of about 85 ps against a half period of 156 ps, so its swing shrank as the code rose, and the weak chain at slow did not restore full edges before the pin. Any threshold offset between the self-biased inverter and the next stage then turned directly into duty error.

The buffer was redrawn:

- Both drains are AC-coupled into equal self-biased inverters (M7 to M10), and the two second stages (M11 to M14) are tied by a weak cross-coupled pair (M21 to M24), so every edge after the pair is set by one rising and one falling transition together.
- The trim moved off the CML nodes onto four full-swing CMOS nodes (t1 to t4) after a buffer (M25, M26), each driven by an equal inverter through a short series rppd.
- The CML drains carry no trim load. Their swing is about 450 mV on about 900 ohm.

The redrawn buffer's duty cycle at slow and 3.2 GHz is 49.4 to 49.8% over all 63 codes, and 49.2 to 50.5% over every corner, crossing, rate and code that was run (schematic, `make bench-phbuf`). It still misses 50 ± 3% under mismatch at slow, which has a note of its own.

The CML stage was later removed to save power, and each side of the ring pair now reaches its self-biased inverter through its own coupling capacitor (see the note on power). The two paths, the pair and the full-swing trim nodes were kept.
