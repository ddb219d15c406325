# Phases bench: two runs of one sample that disagreed

Early runs of the phases bench at slow (`signoff sim signoff/wimquad.toml phases --corner slow`, schematic blocks) read trimmed spacings on transistors up to 7.5 ps away from those that the sweep's curves predicted, and in one sample the ring's own spacings differed by 0.51 ps between the sweep run and the final run, which hold the same ring.

## Cause

The decks of one sample include the cell netlists by path, and those netlists were rewritten between the sweep run and the final run while other work on the same checkout rebuilt them. The two runs then held different devices, so the kit's mismatch draws, which follow netlist order, were different samples. A sign-off run in a clean clone does not rebuild netlists during a run.

## Fix

The final run reads the ring's four spacings, which no trim code moves, and the bench fails when they differ from the sweep run's by more than 0.2 ps (`repeat_error_ps`). Two other early faults of the bench were mended on the way: the tuning moved bands the wrong way, because a higher band runs faster, and the aperture runs read q before the retimed output had settled when the clk pulse was cut to 0.3 ns.
