# wimquad datasheet

wimquad is a quadrature clock PLL on IHP SG13G2. It multiplies a 100 MHz reference by 24, 28 or 32 and delivers four phases (c0, c90, c180, c270) at 2.4, 2.8 or 3.2 GHz, each with a six-bit signed delay trim and a sampler for code-density measurement of its spacing.

## Operating conditions

| Item | Value |
|---|---|
| vdd (ring, CML dividers, phase buffers) | 1.5 V ±5% |
| vcore (detector, pump, filter, V-to-I, divn, samplers, logic) | 1.2 V ±5% |
| Temperature | -40 to 105 °C |
| Reference | 100 MHz CMOS at vcore; the jitter budget assumes -150 dBc/Hz flat |
| iref | 50 µA sunk by the IP |
| sclk | about 97 MHz, free-running, not derived from the reference |
| Phase load | the IP's own sampler plus 60 fF |

## Pins

| Pin | Direction | Description |
|---|---|---|
| ref | in | reference clock |
| sclk | in | sampling clock for the phase samplers |
| iref | in | bias current |
| hold | in | pump off and vctrl tied to vcore/2 while high |
| band[2:0] | in | oscillator band, 0 lowest, 7 highest |
| ndiv[1:0] | in | 00 divides by 24, 01 by 28, 10 by 32 |
| trim0_[5:0] to trim3_[5:0] | in | signed delay trim of c0, c90, c180 and c270, -31 to +31 |
| c0, c90, c180, c270 | out | output phases, CMOS at vdd |
| q0 to q3 | out | sampled phases, one word per sclk cycle, updated on the falling sclk edge |
| vctrl | analog | control voltage, for test only |
| vdd, vcore, vss | supply | |

## Specification rows

Each figure names its source. No block is drawn yet, so every transistor figure comes from the schematic netlists. Rows that no built part measures yet are marked open; the pending list of the sign-off configuration carries the same items.

| Row | Limit | Figure | Source | Status |
|---|---|---|---|---|
| Frequency range, low end of the band chain | at most 2.4 GHz | 1.73 (tt), 1.45 (slow), 2.17 (fast) GHz | oscillator bench, schematic | met |
| Frequency range, high end of the band chain | at least 3.2 GHz | 4.22 (tt), 3.30 (slow), 5.66 (fast) GHz | oscillator bench, schematic | met |
| Overlap of adjacent bands | at least 3% | 5.4 (tt), 3.5 (slow), 8.2 (fast) % | oscillator bench, schematic | met |
| Spacing error after trim, slow, mismatch, extracted | at most 2 ps (stretch 1 ps) | not measured | phases bench, not built | open |
| Duty cycle without trim, slow, mismatch, extracted | 50 ± 3% | 50.18% at tt without mismatch | loop bench, schematic | open (phases bench not built) |
| Phase margin | at least 55° | not measured | model, not built | open |
| Lock from cold start | at most 15 µs | not measured | model and logic, not built | open |
| Integrated jitter, 10 kHz to 50 MHz | at most 8 ps rms (stretch 6 ps) | not estimated | model, not built | open |
| Reference spur | at most -35 dBc | not estimated | model, not built | open |
| Power at typical | at most 35 mW | 24.4 mW | loop bench, tt, whole transistor deck in lock, schematic | met |
| Lock on transistors, typical | locked | locked | loop bench, tt, two-run form | met |
| Lock on transistors, every corner | locked | tt and fast locked, slow not | loop bench, two-run form, schematic | open (slow) |
| Model against transistors | within 20% | not measured | model, not built | open |
| Logic bench, reset test, bring-up, flow | no failure, no negative slack | not measured | logic and C bring-up, not built | open |


## Conditions and limits of use

The sampling clock must not be commensurate with the output clock. The logic that refuses to trim inside the biased sclk zones, and the datasheet's list of those zones, come with the model and the logic.
