# npn13G2 side by side: pSD.b at a 7.0 um pitch

The kit's npn13G2 cell carries a pSD rectangle of 6.70 um x 7.11 um. Placed at a 7.0 um pitch, the gaps
of 0.30 um failed pSD.b (pSD space 0.31 um) in the kit's KLayout deck, 12 times (`signoff run
signoff/ring.toml --only drc,lvs`, first drawing). The pitch is now 7.2 um and the deck passes.

The first drawing also placed each device of the common-centroid order 1 2 2 1 as two cells, so every npn came
out with four emitters against Nx=2 in the schematic; LVS named it ("XQ1 is npn13g2 emitters=2 in the
schematic and emitters=4 in the layout"). Each entry of the order is now one cell, so each device is two
npn13G2 cells of one emitter, which LVS takes as Nx=2.
