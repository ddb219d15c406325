# phbuf: too little gain at the slow corner

The first chain of the earlier single-ended buffer had a self-biased inverter and two more stages after a preamplifier with a resistor tail. At tt it worked, but at slow (ss, 1.425 V, 105 °C) the third node swung only 0.15 to 1.16 V, the duty cycle at the pin was 44% and the pin slewed at 30 mV/ps.

The resistor tail drew 1.7 mA yet the pair did not switch fully, because the tail node follows the higher input. The tail is now a mirrored NMOS source (R1, M1, M2) at about 0.8 mA with a wider pair (8 µm), which raised the swing on the trim nodes, and a fifth inverter was added with a taper of about 2 a stage. The pin now slews at about 41 mV/ps at slow, code 0.

The CML stage and its tail were later removed to save power (see the note on power). The self-biased inverters are now AC-coupled to the ring directly and were enlarged to 5/2.5 µm, and the pin slews at 41.3 mV/ps at slow, code 0.
