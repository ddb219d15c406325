# Magic in -dnull: the first generated device, and getcell without a box tool

Two things went wrong while the ring's script (cells/ring/layout.tcl) was first tried in `magic -dnull`:

- In small test scripts that began with `box position X Y` and then `magic::gencell`, the first device of
  the session was missing from the written GDS while every later one was there. Starting from
  `box 0 0 0 0` instead, the first device was drawn.
- Before any device had been generated, `getcell npn13G2` (the kit's fixed npn cell, read from
  sg13g2_pr.gds after `gds readonly true`) refused with "Box tool must be present". After one `gencell` it
  worked.

The script therefore starts with `box 0 0 0 0`, generates one throwaway device of a size used nowhere else
(w 0.55, l 0.33, so no later device shares its cell) and deletes its instance (`cellname list childinst
ring`, `select cell`, `delete`). The npn cells are placed with `getcell npn13G2 child 0 0 parent X Y`,
which puts the cell's origin (the emitter's centre) at X, Y; a plain `getcell` snapped the cell's bounding
box to the box corner, a few nm off the intended spot. Neither cause was looked into further.
