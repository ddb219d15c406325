# Ring start-up kick failed in the whole loop

The oscillator bench starts the ring with `.ic` on ip 0.35 V below vdd, because its balanced operating point is metastable. The same `.ic` in the whole transistor loop stopped the operating point with "timestep too small" at the first ring transistor.

The loaded ring in the whole loop is not balanced: the divider, its Q dummy and the phase buffers load the four outputs unequally, and the ring starts on its own from the operating point. The loop deck therefore sets no `.ic` on the ring, and the timing run checks that the feedback divider produces an edge.
