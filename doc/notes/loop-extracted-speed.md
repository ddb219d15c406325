# Whole loop deck on the extracted blocks

With the ring and the phase buffer taken from `signoff extract`, the 20 ns timing run of the loop bench at tt took 6.15 CPU minutes and 2536 steps, against 1.75 minutes on the schematics (`signoff sim signoff/wimquad.toml loop --corner tt`, with other runs on the machine). The in-lock cycles and the settling fits would have taken the loop bench past its 90 minutes and CI far past an hour.

## Cause

The extraction lists every finger and every multiplied device on its own line: the ring's tail arrays of 32 devices of two fingers become 64 devices each, and the buffer's driver of eight fingers becomes eight. The two blocks carry 483 devices extracted against about 210 on their schematics, and the PSP evaluation of each device is most of the cost of a step. The wiring capacitors themselves (340 in the ring, 290 in the buffer) cost little.

## Fix

The loop's benches simulate a netlist that keeps the schematic's devices and adds every wiring capacitor of the extraction between the same two nets (`scripts/annotate.py`, `make annotated`). A capacitor to a net that the schematic lacks, such as the middle of a folded resistor or a floating piece of metal, goes to vss; capacitance between two such nets is left out (10.5 fF of 831 fF in the ring, 17.0 fF of 452 fF in the buffer). signoff takes it through the `extracted` key of each drawn cell, and matches it against the schematic and against Magic's capacitance in the sign-off run. The configurations of the drawn blocks alone (signoff/ring.toml and signoff/phbuf.toml) still simulate Magic's extraction itself.

What the annotated netlist leaves out is the devices' drawn junction areas (the schematic's pre-layout areas are used) and the resistance of the wiring, which is not extracted anywhere in this project.
