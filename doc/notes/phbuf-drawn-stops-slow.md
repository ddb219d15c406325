# Drawn phase buffer stops toggling at slow and 3.2 GHz

In the loop bench at slow and 3.2 GHz, the forced run of the whole transistor deck (band 7, vctrl held at 0.7135 V, the drawn ring and phase buffer as their schematic devices with the extracted wiring) found no c0 edge in its second half: all four pins toggled from the start until 5.5 to 6.4 ns and then stayed at 0 V, while the ring and the divider chain ran on (fb kept toggling). The run is the sign-off run of `.ci/run` on commit e1e8e85 (spec/loop/slow_rate_ghz_3.2/forced). The bench stopped with "the ring gives 0 edges in the forced run", so lock_top_rate has no figure at slow.

The phases bench showed the same buffer, and the drawn buffer before its last power change, stop at slow under the kit's mismatch at 2.8 and 3.2 GHz, and on one of three samples at 2.4 GHz.

## Cause

The drawn wiring. The same forced deck with the buffer's schematic netlist in place of its annotated one (the same devices without the extracted wiring capacitance, ring still annotated), run by hand from the sign-off run's folder, toggled on all four pins through the whole 16 ns. What in the wiring stops it is not settled. The buffer's own bench (signoff/phbuf.toml) drives it from sine sources at the ring's level and passes at slow over all 63 codes; the loop deck drives it from the ring itself through the extracted wiring. The power attempts recorded in the note on the phase buffer's power lost the pin at slow whenever a stage between n3 and t4 was made narrower, and n3 swings only 0.31 to 1.09 V at slow on the drawn buffer, so the chain has no margin there.

## Status

Open. lock_top_rate, spacing, duty_low and duty_high stand on the pending list with this note.
