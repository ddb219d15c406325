# phbuf: drawn loads latched the pair at slow

The first drawn buffer placed the p path as a mirror image of the n path about the tail and bias, with the cross-coupled pair (M21 to M24) in the middle, and took every net through one channel of metal3 tracks. Extracted, n1 carried 22.7 fF of wiring, n2 14.7 fF and n3 39.5 fF, against a few femtofarads of gate on the schematic. At slow and code +31 (static run, 3.2 GHz, the bench's drive and load) n1 swung 0.17 V instead of 0.28 V, n2 0.4 V instead of 0.54 V, and the second stages could no longer flip the pair: n3 and p3 stayed near 0.1 V and 1.3 V and the pin stopped toggling. The trim sweep reported no edge at the last codes.

Three causes were found in the extraction:

- n1 was the bottom plate of C1, so the whole metal5 plate and its route loaded the inverter's input. The coupling mims now have their top plate on n1 and p1 and the bottom plate on xn and xp, which the CML pair drives through about 900 Ω.
- The mirrored floorplan put n3 and p3 at opposite ends of the core, so each crossed the other path to reach the pair. The two paths are now placed side by side, stage by stage, with every device next to its twin and drawn the same way, and the pair sits between the second stages and the buffers.
- The far end of each 38 µm feedback rppd was 40 µm of metal4 away from the channel. The rppd (R1, R4 and R5) are now folded in two, with the bend joined on metal2 at the far end and both terminals at the channel.

The drawn inverter inputs still carry about 11 to 12 fF and the second stage outputs about 22 fF. In a static run with 9, 12 and 18 fF added to the schematic's n1, n2 and n3 (and their twins), the original sizes left n3 between 0.74 and 1.30 V, while first and second stages 1.5 times wider and a mim 30% larger swung it from 0.21 to 1.24 V. On the extracted buffer at slow and code +31 that was still not enough for the trim nodes (t4 peaked at 0.97 V), and the second stages and the buffers had to be widened again. The final sizes keep every P/N ratio and are listed in the note on the phase buffer layout.
