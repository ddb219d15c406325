# Ring oscillator

The ring is two latched CML stages of npn13G2 on vdd. Each stage has an input pair (Q1, Q2 and Q5, Q6) on a tail mirrored from itune and a cross-coupled latch pair (Q3, Q4 and Q7, Q8) on a tail mirrored from ilatch. Both pairs share the rppd loads of about 407 ohm. Stage a is inverting (ip follows qn) and stage b is not (qp follows ip), so the loop has one inversion and qp lags ip by a quarter period. The frequency rises with itune against the fixed ilatch, roughly in proportion to (itune minus a fraction of ilatch) over the node capacitance, so the fractional tuning is close to equal in every band.

Each output carries a fixed cap_cmim of 10.6 um x 10.6 um and three switched cap_cmim of 4.9 um x 4.9 um in m = 1, 2 and 4. Each switched capacitor goes to vss through a kit NMOS of w 4u (m = 1, 2, 4) with about 150 ohm on and 3 fF off per unit. A set band bit removes its capacitors, so code 7 is the highest band. Three minimum inverters on vcore drive the switch gates, and this is the only use of vcore.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| itune | in | about 0.47 V | gate of the input-pair tails (32 units of w 4u l 0.5u per stage), from the v2i itune diode |
| ilatch | in | about 0.48 V | gate of the latch tails (14 units per stage), from the v2i ilatch diode |
| band0, band1, band2 | in | vcore CMOS | band code, band2 is the MSB |
| ip, in | out | about 1.1 V, 300 mV swing | 0 and 180 degrees |
| qp, qn | out | about 1.1 V, 300 mV swing | 90 and 270 degrees |
| vdd | supply | 1.5 V | |
| vcore | supply | 1.2 V | band decode only |
| vss | ground | | |

The tail current of one stage is 16 times the v2i itune diode current and 14 times the v2i ilatch diode current. The two nets are bias lines, so they must be routed short and shielded, because the mirror ratio multiplies any noise picked up on them.

## Results at typical

All figures are from the schematic, with each output loaded by 45 fF to vss in place of the divider input, its Q dummy and two phase buffers. The integrator's loop deck replaces these loads with the real cells. The operating point of the bench is balanced and metastable, so the bench starts ip 50 mV off it with `.ic`.

Band table from `make bench-ring_sweep` (benches/ring_sweep_tb.sp), vctrl at 0.36, 0.6 and 0.84 V:

| Band | f at 0.36 V (GHz) | f at 0.6 V (GHz) | f at 0.84 V (GHz) | Kvco (GHz/V) | Kvco / f (1/V) | Overlap with band below (%) |
|---|---|---|---|---|---|---|
| 0 | 1.776 | 1.946 | 2.139 | 0.76 | 0.39 | |
| 1 | 1.932 | 2.118 | 2.330 | 0.83 | 0.39 | 10.8 |
| 2 | 2.115 | 2.320 | 2.553 | 0.91 | 0.39 | 10.2 |
| 3 | 2.333 | 2.559 | 2.815 | 1.00 | 0.39 | 9.4 |
| 4 | 2.594 | 2.843 | 3.125 | 1.11 | 0.39 | 8.5 |
| 5 | 2.909 | 3.183 | 3.491 | 1.21 | 0.38 | 7.4 |
| 6 | 3.291 | 3.590 | 3.921 | 1.31 | 0.37 | 6.1 |
| 7 | 3.751 | 4.069 | 4.417 | 1.39 | 0.34 | 4.5 |

The chain is continuous from 1.776 to 4.417 GHz with at least 4.5% overlap. At vctrl = 0 V the ring still runs, at 1.667 GHz in band 0 and 3.544 GHz in band 7, below the lowest frequency of each band.

Kvco is 0.34 to 0.39 of f per volt, above the planned 0.3, because binary-weighted capacitors give unequal band steps (see the note on band steps). Kvco/N is therefore about 42 MHz/V at 2.4 GHz (band 3), 40 MHz/V at 2.8 GHz (band 4) and 38 MHz/V at 3.2 GHz (band 5), against the planned 30 MHz/V, and the filter values must be set from these figures.

One operating point from `make bench-ring` (benches/ring_tb.sp), band 4, vctrl 0.6 V, 12 cycles after 4 ns:

| Figure | Value |
|---|---|
| freq_ghz | 2.843 |
| swing_mv (single-ended, ip) | 304 |
| iq_deg (qp after ip) | 90.2 |
| ring_ma (vdd) | 4.27 |
| v2i_ua (vcore, v2i and band decode) | 265 |
| power_mw (both supplies) | 6.72 |

The ring takes 6.41 mW from vdd against its 7.5 mW budget. The vcore current includes the 50 uA that v2i sources into the pump reference.

## Other corners and temperature

The sweep deck was also run by hand with the slow and fast headers (schematic, same loads). Both cover 2.4 to 3.2 GHz.

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (%) | Kvco / f (1/V) | vctrl = 0, band 0 and 7 (GHz) |
|---|---|---|---|---|---|
| slow | 1.474 | 3.444 | 3.8 (bands 6 to 7) | 0.30 to 0.36 | 1.380, 2.809 |
| fast | 2.240 | 5.914 | 6.0 (bands 6 to 7) | 0.38 to 0.44 | 2.097, 4.639 |

With the typical process and supplies, band 4 held, the vctrl that gives the 27 °C frequency at 0.6 V (2.844 GHz) is about 0.596 V at -40 °C and 0.611 V at 105 °C (interpolated from runs at 0.36, 0.6 and 0.84 V). Temperature alone moves vctrl by less than 15 mV within a band.

The crossings (slow and cold, fast and hot at low supplies, passives against opposite MOS corners), mismatch and phase noise were not run.

## Known weaknesses

- The emitter node of the input pair sits at about 0.29 V on average and 0.23 V at its lowest at typical, and 0.18 V at -40 °C. The tail NMOS has a Vdsat of about 0.1 V, so the slow-and-cold crossing at 1.425 V is the case most likely to push the tails out of saturation. It must be run before the corners close.
- Collector-base junctions of the on devices see up to 0.3 V forward bias at the swing peaks.
- Kvco is about 30% above the plan, and the top overlap (bands 6 to 7) is the smallest at every corner.
- The rppd loads raise OSDI warnings that a terminal voltage exceeds the r3_cmc vmax parameter. The runs complete and the warnings were not investigated further.
- The 45 fF loads are stand-ins. The real divider and phase-buffer inputs will move the whole table.
