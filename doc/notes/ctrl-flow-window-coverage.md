# ctrl flow: a Metal1 coverage marker counted as a violation

The sign-off run of the CI on commit 518d0fe failed flow_violations with one violation, and the flow run of the same RTL reproduced it (klayout_drc_violations = 1). The marker was M1Fil.h/k, the kit's rule on Metal1 and its fill covering 25 to 75% of any 800 by 800 µm window. The flow's report counted the deck's global density rules apart, from a list that held the rules whose markers the first runs had shown, and M1Fil.h/k was not on it because Metal1 of the seven-step RTL (12,603 cells) still covered 25% of the block. The nine-step RTL synthesised to 12,191 cells and fell below.

The window of that rule is wider than the 580.8 by 582.12 µm block, so the chip's fill around ctrl decides it, as it does for the same rule on Metal2 to Metal5. The list now holds every rule of the deck on global density or on window coverage (16 rules, from the category descriptions of the deck's report), and the markers stay printed as density_markers and on the pending list.

The stock flow's metal fill (USE_FILL=1 with the platform's fill rules) was run on the routed block of the same run. It removed the markers of M5Fil.h/k, TM1.c/d and TM2.c/d and left 10, because its fill shapes do not raise Metal1 to Metal5 to the 35% of the global density rules, so the flow does not use it.
