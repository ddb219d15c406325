# phbuf: power above the 3 mW budget

The block budget is 3 mW at tt and 3.2 GHz, so that four buffers stay within 12 mW of the loop's 35 mW, and at most 3.5 mW a buffer is accepted. The buffer takes 4.79 mW there (both supplies, code 0, schematic, `make bench-phbuf CORNER=tt`). This is down from 6.49 mW for the four-node buffer behind the CML pair, and still 1.3 mW above the accepted figure.

## Where it goes

The split below is from a separate deck that gives each group of devices its own vdd source, with the bench's drive and load and code 0 held static (schematic, tt, 3.2 GHz). Its total equals the bench's figure.

| Group | Devices | Power (mW) |
|---|---|---|
| Self-biased inverters | M7 to M10 | 0.60 |
| Second stages and pair | M11 to M14, M21 to M24 | 0.49 |
| Buffer and dummy | M25, M26, M38, M39 | 0.46 |
| Trim stages | M30 to M33 | 1.51 |
| Predriver | M19, M20 | 0.90 |
| Driver | M27, M28 | 0.82 |

The predriver and driver are set by the slew of 40 mV/ps into the sampler and 60 fF at slow (41.3 mV/ps), so 1.7 mW of the total is the pin load. The trim stages are set by the step and range limits, which leave about 450 Ω of drive for a unit of 2.1 fF. The self-biased inverters draw static current at their trip point, and their gate area sets the input capacitance that the ring was tuned with.

## Attempts

| Attempt | Power at tt, 3.2 GHz | Other figures |
|---|---|---|
| Earlier single-ended buffer, trim on the CML nodes | 3.80 mW | duty cycle 40.9% at slow, code +31 |
| Four trim nodes of 16/7 µm behind the CML pair | 6.49 mW | duty cycle 49.2 to 50.5% at every corner and crossing without mismatch |
| CML pair removed, trim on two nodes (this design) | 4.79 mW | every figure of the design note kept |
| As this design, self-biased inverters at l 0.18 µm with the same gate area | 4.64 mW | at slow the pin toggled at 23 to 34% duty or not at all |
| As this design, trim units on n3 and p3 and no trim stages, second stages of 9/4 µm | 3.94 mW | range to code +31 of 9.9 ps at fast and 32.8% duty at slow, code +31 |

The rows with the CML pair come from `make bench-phbuf`. The last two rows are from static runs of codes -31, -1, 0 and +31 at slow and fast with the bench's drive and load (schematic, 3.2 GHz), and were not carried further.

Removing the CML pair saved its 0.5 mA tail (0.91 mW with its bias). Merging the four trim nodes into two saved two trim stages (about 1.1 mW). The self-biased inverters were enlarged from 3/1.5 µm to 5/2.5 µm to keep the input capacitance near its earlier value, which cost 0.23 mW.

## Open

The row is still missed at 4.79 mW. Reaching 3.5 mW needs about 1.3 mW more from the 2.6 mW that lies between the ring and the predriver. A trim unit smaller than the minimum cap_cmim would let the trim stages shrink in proportion, and a first stage with more gain per unit of current would let the self-biased inverters shrink.

## Status

The 4.79 mW buffer of the attempts above loaded the ring through its self-bias and was withdrawn (the note on the phase buffer's ring loading). The design is again the four-node buffer behind the CML pair, at 6.49 mW. With it the whole IP takes 39.52 mW at tt and 3.2 GHz (loop bench at 3.2 GHz, schematic), and power_top_rate stays on the pending list with these attempts.

## Drawn buffer

The drawn buffer takes 9.36 mW at tt and 3.2 GHz (`signoff run signoff/phbuf.toml` at commit fa93ef7, extracted, code 0) against 7.89 mW for its schematic and 6.49 mW for the schematic before the layout widened it. At 2.4 GHz it takes 7.37 mW (short deck below).

### Where it goes

The split below comes from a short deck run by hand on the extracted netlist of that run (commit fa93ef7, same cells as c29fa89). It gives each group of pmos and each rppd on vdd its own zero-volt source, holds code 0, and uses the bench's drive, sampler and 60 fF. Power is averaged over the four periods that end 5 ns after the start. Its total (9.35 mW at 3.2 GHz) equals the bench's figure.

| Group | Devices | 3.2 GHz (mW) | 2.4 GHz (mW) |
|---|---|---|---|
| CML pair and loads | M3, M4, R2, R3 | 0.83 | 0.83 |
| Bias | R1, M1 | 0.08 | 0.08 |
| Self-biased inverters | M7 to M10 | 0.56 | 0.56 |
| Second stages | M11 to M14 | 1.01 | 0.74 |
| Buffer and dummy | M25, M26, M38, M39 | 0.66 | 0.50 |
| Cross-coupled pair | M21 to M24 | 0.08 | 0.06 |
| Trim stages | M30 to M37 | 3.94 | 2.96 |
| Predriver | M19, M20 | 0.95 | 0.71 |
| Driver | M27, M28 | 1.22 | 0.91 |
| Total, both supplies | | 9.35 | 7.37 |

The trim stages take 42% of the total, and their current scales exactly with the rate, so it is charge moved each cycle (about 0.2 pC a stage, crowbar included) and not static current. Narrowing all four stages from 20/8.75 µm to 12/5.25 µm removes only 16% of it, so about 80 fF a node stays fixed: the t and d wiring, the eight units on at code 0, and about 1 fF for each unit that is off, whose bottom-plate wiring stays in series with it. The predriver and driver are set by the slew into the sampler and 60 fF, and the CML pair and self-biased inverters draw the same current at both rates.

### Attempts

Attempts 1, 5 and 6 were drawn and run through `signoff run signoff/phbuf.toml` (DRC and LVS passed). Attempts 2 to 4 change the extracted netlist of an earlier layout by hand (device widths with their junction areas scaled, units resized in place, wiring kept as drawn), so they are estimates for a layout that was not drawn. They were run with the short deck above, and at slow with a 15 ns run held at code +31, where the trim nodes carry the most load. A pin that does not toggle there fails the bench at those codes, so no full sweep was run for them.

| Attempt | Sizes | tt, 3.2 GHz (mW) | tt, 2.4 GHz (mW) | Range at fast (ps) | Step at slow (ps) | Duty cycle at code 0 (%) |
|---|---|---|---|---|---|---|
| Drawn buffer (fa93ef7) | as in the layout note | 9.36 | 7.37 | 16.1 | 1.095 | 50.20 tt, 50.62 slow, 50.09 fast |
| 1, drawn (a75f75e) | M11 to M14 6.3/2.9 µm, M25/M26/M38/M39 5.5/2.7 µm, M30 to M37 12/5.25 µm | 8.14 | 6.46 | 20.3 | none: 27 codes lack an edge | 50.39 tt, 22.3 slow, 50.62 fast |
| 2, netlist of attempt 1 | as 1, M30 to M37 16/7 µm, unit 1.14 µm square | 8.38 | not run | not run | pin at 19.6% duty at code +31 | not run |
| 3, netlist of attempt 1 | as 1, M30 to M37 20/8.75 µm, unit 1.14 µm square | 8.73 | 6.90 | not run | pin peaks at 0.78 V at code +31 | not run |
| 4, netlist of the drawn buffer | drawn sizes, M11 to M14 6.3/2.9 µm only | 9.20 | 7.27 | not run | pin does not toggle at code +31 | 49.72 tt (short deck) |
| 5, drawn (cf944e1) | drawn sizes, M30 to M37 15.2/6.65 µm, unit 1.145 µm by 1.14 µm | 8.68 | 6.92 | 13.8 | 1.035 | 50.86 tt, 50.21 slow, 50.68 fast |
| 6, drawn (fd071d7), the design | drawn sizes, M30 to M37 15.2/6.65 µm, unit 1.3 µm by 1.14 µm | 8.75 | 6.90 | 15.7 | 1.11 | 50.86 tt, 50.23 slow, 50.68 fast |

Further screening at tt, 3.2 GHz on the netlist of the drawn buffer gave 8.62 mW with the trim stages at 12/5.25 µm alone and 8.33 mW with the sizes of attempt 1. The power of attempt 5 at 2.4 GHz is from the short deck on the hand-edited netlist (1.14 µm square units), and the rest of its row is from the drawn layout. The power of attempt 6 at 2.4 GHz is from the short deck on its own extracted netlist.

Attempt 1 widens the fast range to 20.3 ps and would leave room to shrink the units, but at slow the chain loses its swing before the trim nodes. The short deck at slow shows n3 swinging only 0.31 to 1.09 V even on the drawn buffer, and every narrower stage between n3 and t4 (the second stages alone in attempt 4, or the buffer ahead of wider trim stages in attempt 3) takes t4 below the predriver's threshold. Attempt 5 keeps the swing at slow because the smaller units lighten the trim nodes as much as the narrower stages weaken them, and it brings the slow step down to 1.035 ps. It loses range in the same proportion, 13.8 ps at fast against 15 ps, since the range at fast and the step at slow move together (see the note on the phase buffer layout). Attempt 6 takes the units back up to 1.3 µm by 1.14 µm, which restores 15.7 ps at fast for a slow step of 1.11 ps (1.095 ps before) and saves 0.61 mW at 3.2 GHz and 0.47 mW at 2.4 GHz. It is the design. Every other reduction tried lost the pin at slow with the present wiring.

### Open

The power is missed at 8.75 mW at 3.2 GHz (6.90 mW at 2.4 GHz) against 6.49 mW. The remaining lever is the floorplan. The strip of about 214 µm by 53 µm puts 12 to 29 fF of wiring on each inner node, and the stages from the self-biased inverters to the trim stages were widened to drive it at slow. A compact floorplan with the trim bank beside the trim stages, and the inner nodes at a few fF each, is expected to let the stages return toward their earlier sizes, which took 6.49 mW on the schematic. That is a new layout and was not attempted here.

The buffer stage was then AC-coupled and a second stage added before the trim stages (C5, C6, R8, R9, M40 and M41), because the drawn buffer stopped toggling at slow under mismatch (the note on the drawn phase buffer stopping at slow). The block now takes 9.28 mW at tt and 3.2 GHz (`signoff run signoff/phbuf.toml` at ad87cd9, extracted, code 0), 0.53 mW more than attempt 6, with a range of 15.7 ps at fast and a slow step of 1.135 ps.
