# ctrl flow: detailed routing time

With the tracks on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5) and a global routing adjustment of 0.3 on every layer, the route stage of ctrl took 16.4 minutes of wall time and 57.8 CPU minutes on four threads (flow inputs of commit 232ced0). The global router put almost every wire on Metal2 and Metal3 (demand 46% and 37% of their derated capacity) and left Metal4 and Metal5 at 7% and 3%. Detailed routing started from 5,997 violations, most of them shorts and spacing on Metal2 where the pins of neighbouring cells are reached, and needed four iterations of 4 to 5 minutes each to reach 0.

The adjustment is now set by layer: 0.6 on Metal2, 0.5 on Metal3 and 0.2 on Metal4 and Metal5. The global router then sends the longer wires to Metal4 (18% of its capacity) and leaves Metal2 for pin access. Detailed routing starts from 3,176 violations and ends at 0 with no antenna violation. From the same synthesis, detailed routing took 6.7 minutes (24.4 CPU minutes) on an otherwise idle machine, and the route stage of the bench run of commit 153ac1e took 10.6 minutes (38.3 CPU minutes), its CPU time for the same iterations about 60% higher than in the first run.
