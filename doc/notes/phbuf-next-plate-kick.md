# phbuf_next: plate kick of the trim switches

Each trim unit is two cap_cmim in series from a drain to its bottom plate, with an NMOS switch from the plate to vss. When the unit is off, the plate is held only by its own switch and that switch's junction, and the node between the capacitors by a keeper of the same kind. A switch that turns off pulls the plate negative with its channel charge and overlap capacitance, and the plate can only leak back through those off devices.

## Kick and recovery

Working decks (not kept) changed the code from -1 to 0 with the bench's edges (50 ps behind 200 ohm), which turns off 31 units on each drain, and followed the plate of a bit-0 unit with the inputs at rest up to 1 ms.

| Time after the change | Plate at slow (V) | Plate at slow and -40 °C (V) |
|---|---|---|
| 1 ns | -0.140 | -0.149 |
| 1 µs | -0.063 | -0.149 |
| 10 µs | -0.006 | -0.146 |
| 100 µs | 0.000 | -0.132 |
| 300 µs | 0.000 | -0.116 |
| 1 ms | 0.000 | -0.092 |

The change from code 0 to -1, which turns off the 32 units of bit 5 through the sign inverter, kicked their plates to -0.126 V at slow and -40 °C. With the inputs running at 3.2 GHz the kick is smaller on the first stage and larger on the second. At slow and -40 °C, 4 to 13 ns after the change from -1 to 0, the mean plate of an off unit on the n side sat at -0.10 to -0.12 V on the first stage and -0.16 to -0.17 V on the second.

At 105 °C the off switch and its junction restore a plate in about 10 µs, well within the hundreds of microseconds that a code is held, so the bench's reading from the operating point is what the trim sees at slow. At -40 °C their currents are far smaller, and a plate still holds 78% of its kick after 300 µs and 62% after 1 ms.

## Held codes at slow and -40 °C

`make bench-phbuf_next CORNER=slow_cold` at commit 9c347e0 gives settled steps of 0.743 to 0.963 ps, with 0.876 ps into code 0. A code reached by a change carries its own kicked plates, so the step into code 0 from a settled code -1 was also read with the plates kicked (working decks, schematic):

| Reading at slow and -40 °C | Step into code 0 (ps) |
|---|---|
| both codes from their own operating points (the bench) | 0.876 |
| code -1 held, changed to 0 in one transient, read 4 to 8 ns after the change | 1.25 |
| code 0 from an operating point with the off plates and middle nodes held at the kick read 4 to 13 ns after the change | 1.21 |
| as above, with 78% of that kick, as left after 300 µs at rest | 1.13 |
| as above, with 62% of that kick, as left after 1 ms at rest | 1.07 |

The last two rows assume that the plates recover with the inputs running as they do at rest. At slow and -40 °C the step into a code therefore depends on the codes before it, and the carry into code 0 reads about 0.25 ps more than settled after a hold of hundreds of microseconds. That is above the 1 ps that the step must meet at slow. A code before that carries kicked plates of its own is slower, which makes the step smaller.

## Charge-compensating dummy

A copy of the cell gave every unit an NMOS dummy with source and drain on the plate. Its gate is driven by the inverse of the unit's control through one inverter on vcore for each bit. The inverter delays the dummy's turn-on until the switch is off, so the dummy takes its channel charge from the floating plate and not through the switch from vss. The kick 1 ns after the change, with the inputs at rest at slow and -40 °C, was:

| Dummy width (µm) | Bit-0 plate, code -1 to 0 (V) | Bit-5 plate, code 0 to -1 (V) |
|---|---|---|
| none | -0.149 | -0.126 |
| 0.15 | -0.014 | +0.035 |
| 0.30 | +0.078 | +0.126 |
| 0.45 | +0.148 | |
| 0.60 | +0.202 | |
| 0.15, with the switch halved to 0.3 µm | +0.046 | +0.128 |

The smallest dummy, 0.15 µm at 0.13 µm length, cuts the kick by a factor of 4 to 10. With the dummy on, its gate leakage moves the plate slowly positive at -40 °C (bit 0 from -0.014 V to +0.002 V over 300 µs). The dummy is on while its unit is off, though, and its channel loads the off plate, so an off unit keeps more of its capacitance and every step shrinks. The bench of commit 9c347e0 was run on three copies with the 0.15 µm dummy:

| Copy | Corner | Range to -31 / +31 (ps) | Largest step (ps) | Duty cycle over all codes (%) | Largest node time constant (ps) |
|---|---|---|---|---|---|
| the design, for reference | fast | 15.63 / 13.13 | 0.554 | 50.62 to 50.68 | 19.0 (za) |
| dummy | fast | 11.83 / 10.26 | 0.417 | 50.63 to 50.68 | 19.0 (za) |
| dummy, capacitors of 1.72 µm (28% wider) | fast | 15.85 / 12.92 | 0.577 | 50.63 to 50.72 | 19.2 (za) |
| dummy, capacitors of 1.72 µm (28% wider) | slow | 30.33 / 29.76 | 1.172 (from the code list, since one unsettled code voided the figure) | 46.61 to 50.86 | 59.3 (za) |
| dummy, switch halved to 0.3 µm | fast | 13.76 / 11.66 | 0.488 | 50.62 to 50.68 | 19.0 (za) |

The dummy alone costs 22% of the fast range, which already misses 15 ps. Wider capacitors restore the range at fast, but the larger fixed load at slow slows the conversion, so the duty cycle falls to 46.6% at code +31, steps grow to 1.17 ps at the top codes, and code +31 still drifted by 0.053 ps over its last four periods. Halving the switch takes back part of the load but not all of it (11% of the fast range is lost), and the smallest dummy then overcompensates, most of all on bit 5, most likely because its switches turn off through the slower edge of the sign inverter. None of the copies was kept.

Slower edges on the switch gates help less. With the inputs at rest at slow and -40 °C, the bit-0 plate read -0.149 V 60 ns after a change with 50 ps edges, -0.100 V with 0.5 ns edges, -0.089 V with 2 ns and -0.094 V with 5 ns, so a slow driver for each bit would leave about 60% of the kick.

The design keeps the switch without a dummy. The held step at slow and -40 °C (up to 1.21 ps into code 0) is listed as open. A fix must return the switch's charge without loading the off plate, or give the plate a leak that still works at -40 °C while staying above about 0.5 Mohm. Neither was tried.
