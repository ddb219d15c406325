# phbuf_next: duty cycle, step and node time constant at slow

At slow the duty cycle of the pin follows the code, and the step of a unit on the second stage is about twice that of a unit on the first. The second stage's load lowers the swing that reaches the conversion, and the conversion's delay and duty cycle depend on that swing at slow more than at tt or fast. The carries also leave the conversion's bias unsettled when the bench reads the code. The deck of this note read each code about 1 ns after the change, and the note on the steps at the carries gives the settled steps of the design.

The strength of the latch between za and zb sets much of the drift. All rows are `make bench-phbuf_next` at slow on the design of the note on the next phase buffer, changed only as the first column says.

| Latch between za and zb | Duty cycle at code -31 / +31 (%) | Duty cycle over all codes (%) | Largest step (ps) |
|---|---|---|---|
| half of the inverter that drives it | 50.38 / 47.41 | 47.41 to 51.50 | 2.15 |
| a quarter (the design) | 50.96 / 49.65 | 49.54 to 53.12 | 4.20 |

Two further changes were run at slow and fast with the same deck, on copies of the cell, and not kept:

| Change | Slow, duty cycle over all codes (%) | Slow, largest step (ps) | Fast, range to code -31 / +31 (ps) |
|---|---|---|---|
| Graded units: first stage two cap_cmim of 2.0 µm, second stage three of 1.4 µm in series | 48.46 to 52.90 | 3.89 | 16.41 / 13.17 |
| As above, and the feedback rhigh of 8 µm instead of 15 µm for a faster bias | pin lost an edge at one code (28.8% at worst) | not valid | 14.53 / 11.55 |

Units 11% wider (1.4 µm, with the latch at half) gave 17.43 / 14.47 ps at fast, still short of 15 ps on the + side, and the slow step grows in the same proportion.

The fast range to code +31 and the slow step cannot both be met while the second stage's units weigh twice the first's at slow. A conversion whose delay does not depend on the incoming swing, or a trimmed stage that does not feed the conversion directly, is the next thing to try. A limiting stage between the second trimmed stage and the conversion was tried next and is now in the design (note on the limiting stage ahead of the conversion).

## Node time constant at slow

za is the slowest node after the conversion at slow (46.4 ps against 30 ps), because the third self-biased inverter does not drive ka fully to the rails there. With that inverter and the one that drives za 1.5 and 1.6 times wider (latch scaled with them), za read 40.6 ps and zb 36.6 ps at slow, the power at tt rose to 4.98 mW, and the slow duty cycle over all codes read 49.22 to 52.82% (same deck, a copy of the cell). The change was not kept, since it left the time constant above 30 ps and no margin in power.
