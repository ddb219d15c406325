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

Three changes were tried on that deck and its two sister samples (the tuning decks of samples 1 to 3, band 7, code 0, run by hand for 8 ns). The table gives the pins that still toggle in the last 3 ns, out of twelve, and the fraction of each period that they spend above vdd/2.

| Change | Netlist of the change | Pins toggling | High fraction |
|---|---|---|---|
| none (re-tracked buffer) | drawn | 0 of 12 | |
| R4 and R5 taken from b1 and b2 instead of n2 and p2, so that three stages hold the mean (sample 1 only) | drawn, change without wiring | 4 of 4 | n1 swings 0.54 to 0.90 V against 0.60 to 0.81 V from the ring alone, a slow swing of the bias loop on top of the signal; at four times the resistance the pin stops for whole nanoseconds |
| buffer stage M25, M26 AC-coupled through a mim as C1 (C5, C6) and self-biased by a 20 kohm rppd from b1 (R8, R9) | change without wiring | 12 of 12 | 43.2 to 64.9% |
| the same, drawn | drawn | 5 of 12 | |
| the same, with a second stage M40, M41 between b1 and the first trim stage, and M3 and M4 swapped to keep the pin's sign | drawn | 12 of 12 | 31.6 to 62.0% |

The self-bias was not carried further, because its loop spans three inverters and swings at its own rate. The AC-coupled stage centres b1 on the trip point of M25 and M26 whatever the offsets before it, and the second stage gives the gain that the drawn wiring takes away, so the buffer now carries both (commit 1c1a968). On the sample decks at 2.4 GHz (tuning decks of samples 1 to 3 of the phases bench, band 4) the drawn buffer with both changes spends 47.6 to 51.8% of the period high, against 41.0 to 57.1% for the re-tracked buffer alone. In the forced deck of the loop without mismatch at 3.2 GHz it gives 44.3 to 48.6%.

At slow and 3.2 GHz the duty cycle still spreads under mismatch. On sample 1, with both changes added without their wiring, buffer 270 leaves its second stage at 51% high and reaches its pin at 61%, and buffer 180 goes from 46% to 41%: every stage from the first trim stage to the driver moves the fraction a little further from 50%, because none of them reaches the rails in half a period at this corner. Holding the duty cycle there needs a stage chain with more bandwidth after the trim nodes or a duty-cycle loop, and both cost power that the buffer's budget does not have (the note on the phase buffer's power).

## Slow start of the buffer stage

With R8 and R9 at 20 kohm, the phases bench at slow and 3.2 GHz (1c1a968, sample 1) found no c180 edge in its tuning window from 3.5 to 5 ns. The pins started 1 to 2 ns late. At rest n3 sits at its offset level (1.01 V on that sample), and once the ring swings its mean falls, so C5 must recharge through R8 before n3c is back at the trip point. Until then b3 sits low and the trim stages swallow its pulses. R8 and R9 are now 10 kohm (ad87cd9). On the tuning decks of samples 1 to 3, every pin then gives 4 or 5 rising edges in that window (5 are expected), and the duty cycle in the last 3 ns barely moves (38.0 to 59.9% against 31.6 to 62.0%).

## The phases bench on each version

Each version of the buffer was run through the phases bench at slow (three mismatch samples a rate). The first two rows are runs by hand (`signoff sim signoff/wimquad.toml phases --corner slow --at rate_ghz=R --samples 3`), the last is the sign-off run of `.ci/run` on 2d080db. A dash is a run that gave no figure.

| Version | 2.4 GHz spacing (ps) | 2.8 GHz spacing (ps) | 3.2 GHz spacing (ps) | Duty cycle of the runs that finished |
|---|---|---|---|---|
| re-tracked layout (800abfa) | 2.31, 1.68, 4.37 | not run | -, -, - (pins stop) | 40.6 to 55.6% |
| AC-coupled buffer stage and second stage, R8 and R9 at 20 kohm (1c1a968) | not run | 3.49, -, 2.40 (trim timeout) | -, -, 11.1 (tuning run without c180 edges; lost pulses in the sweep) | 41.6 to 55.2% |
| the same with R8 and R9 at 10 kohm (ad87cd9, run on 2d080db) | 2.05, 1.01, 2.14 | 1.51, -, - (trim timeouts) | -, -, - (spread beyond the range; step out of bounds; trim timeout) | 48.3 to 54.3% |

The spacing on transistors still exceeds the residual that the measured curves predict by up to 1.6 ps, and ctrl's timeouts are the open case of the trim's counting noise (design review LP1 and LP2), so spacing and the duty rows stay open with these three records.

## Status

The drawn buffer toggles at slow at every rate, with and without mismatch, on the decks above. duty_low and duty_high stay on the pending list with this note.
