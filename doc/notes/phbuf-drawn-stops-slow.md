# Drawn phase buffer stops toggling at slow and 3.2 GHz

In the loop bench at slow and 3.2 GHz, the forced run of the whole transistor deck (band 7, vctrl held at 0.7135 V, the drawn ring and phase buffer as their schematic devices with the extracted wiring) found no c0 edge in its second half: all four pins toggled from the start until 5.5 to 6.4 ns and then stayed at 0 V, while the ring and the divider chain ran on (fb kept toggling). The run is the sign-off run of `.ci/run` on commit e1e8e85 (spec/loop/slow_rate_ghz_3.2/forced). The bench stopped with "the ring gives 0 edges in the forced run", so lock_top_rate has no figure at slow.

The phases bench showed the same buffer, and the drawn buffer before its last power change, stop at slow under the kit's mismatch at 2.8 and 3.2 GHz, and on one of three samples at 2.4 GHz.

## Cause without mismatch: coupling between the front-end tracks

The forced deck of that run was run again by hand with the buffer's internal nodes saved, and with single groups of the buffer's wiring capacitors changed in its netlist (ring, other cells and deck unchanged, 16 ns each):

| Buffer netlist | Pins at the end of 16 ns |
|---|---|
| as extracted | stopped after 6 ns |
| coupling t1 to t3 and t2 to t4 (8.5 and 8.1 fF) removed | stopped after 9 ns |
| the same two moved to vss | stopped after 8 ns |
| every capacitor on n3, p3, b1 and b2 removed | toggling |
| only the rail capacitors of n3, p3, b1 and b2 removed | toggling |
| every capacitor on n3, p3, b1 and b2 at half | toggling |
| only the six couplings n2-n3, n3-p3, b1-n3, b2-p3, n2-p3 and b1-d1 removed (10.4 fF in all) | toggling |

The nodes show how it stops: the swing shrinks from one trim node to the next, and the mean of each node drifts over about 10 ns, until t4 stays low. The stages between the coupling mims and the trim stages swing least at slow (n3 from 0.44 to 0.98 V), so a little more load on them leaves b1 off centre, and the trim stages, slow at this corner, swallow the narrower half of each cycle.

The channel router had put nodes of opposite sign side by side: n2 beside p2 and n3, p3 beside n2, b1 beside n3 and d1. The layout now places p2 and n3 on the lowest track, leaves the next one empty over the front end, and puts p3 with d1, then n2, then an empty track, then b1 with b2 (commit 800abfa). The couplings fell from 3.27 to 0.79 fF (n2-p2), 1.62 to 0.82 (n2-n3), 1.60 to 0.80 (b1-n3), 1.60 to 1.07 (b2-p3) and 1.76 to 1.09 fF (b1-d1); n3-p3 stays at 2.5 fF, as it is wired inside the cross-coupled pair. The block keeps its size and its 12 tracks, and `signoff run signoff/phbuf.toml` passes DRC, LVS and pex on it. With this buffer the same forced deck toggles on all four pins through the 16 ns, and t4's mean settles between 0.63 and 0.73 V.

## Cause under mismatch: offset at the second stage

The phases bench at slow and 3.2 GHz on the re-tracked buffer (`signoff sim signoff/wimquad.toml phases --corner slow --at rate_ghz=3.2 --samples 3`, commit 800abfa) still stops on all three samples before 3.5 ns. Sample 1's tuning deck, run again by hand with the nodes of buffer 0 saved, shows why. At its operating point n1 and n2 sit at 0.71 V, but n3 sits at 1.07 V and p3 at 0.41 V: the second stage's trip point differs from the first stage's by the sample's threshold offsets, its gain at DC multiplies that, and the cross-coupled pair holds the split. n3 then swings 0.57 to 1.19 V, b1 only -0.01 to 0.62 V, and the first trim stage never switches.

Two changes were tried on that deck (schematic devices with the drawn wiring, sample 1, 8 ns):

| Change | Result |
|---|---|
| second stages AC-coupled too, with a coupling mim and a 20 kohm self-bias each (as C1 and R4) | n3 centred (0.48 to 0.96 V), but b1 swings 0.18 to 1.08 V around 0.63 V, below the first trim stage's trip, and the pin stops after 3 ns |
| R4 and R5 taken from b1 and b2 instead of n2 and p2, so that three stages hold the mean | the pin toggles, but n1 swings 0.54 to 0.90 V against 0.60 to 0.81 V from the ring alone, a slow swing of the bias loop on top of the signal; at four times the resistance the pin stops for whole nanoseconds |

Neither was carried into the design. Each stage from n1 to b1 gains only 1.3 to 2 at slow and 3.2 GHz, and the P/N ratios rise along the chain (2.0, 2.15, 2.04, 2.29), so each trip point sits tens of millivolts from the mean of the node that drives it. A buffer that holds at slow under mismatch needs either more gain in front of the trim stages or a bias that follows the mean at the first trim stage's input, and both cost power that the buffer's budget no longer has (the note on the phase buffer's power).

## Status

Open. Without mismatch the drawn buffer now runs at slow and 3.2 GHz. Under mismatch it still stops, so spacing, duty_low and duty_high stay on the pending list with this note.
