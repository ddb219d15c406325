# phbuf_next: trim keepers that loaded the units

The first keeper of the new buffer's trim units was an NMOS of 0.15 µm width with its gate at vdd, one for each group of n units, from the shared bottom plate to vss. Its length was 40 µm / n, which gives about 0.5 Mohm a unit at fast. The channel of such a device is also a gate capacitor to vdd, about 60 fF for a single unit and 4 fF for sixteen, so the bottom plates of the small groups were held at AC ground and their units stayed on. In a static run of eleven codes at tt, codes -31 and -30 read the same rising-edge delay (243.62 ps), bits 0 and 1 moved nothing, and the carry from -1 to 0 moved the edge by 8.3 ps.

The keepers were replaced by minimum NMOS devices with their gates at vss. Their off-state conduction holds the node at vss, and their capacitance is only that of a small junction. The unit's switch holds its bottom plate the same way when it is off.

With one keeper for each group, the static run at slow read 1.16 ps for the carry from -1 to 0 and 0.94 ps for the carry from 15 to 16, against 0.49 to 0.70 ps for the other steps, most likely because at a carry each small group that switches off brings its own keeper junction, against one on the group that switches on. Every unit now has its own keeper (the device is multiplied with the unit), so each unit presents the same parasitics, and the same run read 0.62 to 0.82 ps for every step at slow.

The static run places eleven buffers side by side at codes -31, -30, -16, -15, -1, 0, 1, 15, 16, 30 and 31, each behind its own copies of the ring's rppd load and loaded by a sampler and 60 fF, and reads the rising edge after 5 ns. It was a working deck and is not kept.
