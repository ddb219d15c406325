# div2 and div2dummy

div2 is a master-slave CML divide-by-2 on vdd. Each latch is a pair of minimum npn13G2 track transistors and a cross-coupled npn13G2 pair, with rppd collector loads of about 510 Ω. The slave output is fed back inverted to the master input, and the slave outputs are the cell outputs.

The emitters of each pair are switched by an sg13_lv_nmos clock device with its source on vss. There is no tail device, because the emitter nodes sit only one Vbe below vdd (about 0.6 V) and a tail would leave the clock devices near the edge of saturation. The clock inputs are AC-coupled through cap_cmim (8 µm × 8 µm, about 96 fF) onto the gate nodes, which are biased through rppd (about 10 kΩ) from a diode-connected reference device M5. The reference current of about 48 µA is set by an rppd of about 18.5 kΩ from vdd, so the cell needs no bias port. The MIM bottom plate faces the clock input, so its substrate capacitance loads the ring and not the gate node.

The hold devices (M2, M4, 12 µm) are three times as wide as the track devices (M1, M3, 4 µm). Each gate node drives one track and one hold device, so both inputs present the same load. The reason for the ratio is given in the note on extra output toggles on slow clock edges.

div2dummy contains the same input network, bias and clock devices. Each clock device drain goes to the emitter of its own npn13G2 with base and collector on vdd, which holds the drain one Vbe below vdd at the device's own current, as the latch emitters do in div2.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| div2 | clkp, clkn | in | CML clock, AC-coupled |
| div2 | outp, outn | out | CML output at half the clock frequency, about 0.3 V single-ended swing below vdd |
| div2 | vdd, vss | supply | 1.5 V rail and ground |
| div2dummy | clkp, clkn | in | same input network and clock devices as div2 |
| div2dummy | vdd, vss | supply | 1.5 V rail and ground |

div2 contains 22 devices (8 npn13G2, 5 sg13_lv_nmos, 7 rppd, 2 cap_cmim). div2dummy contains 14 (4 npn13G2, 5 sg13_lv_nmos, 3 rppd, 2 cap_cmim).

## Testbench

benches/div2_tb.sp drives the first div2 from two sine sources through 200 Ω each, at the ring's output level (common mode vdd - 0.4 V, 1.1 V at tt, with 0.15 V amplitude, 300 mV peak to peak on each side). Its outputs clock a second div2, which drives divn at divide by 8 with the route estimates of the top level. A div2dummy sits on a second, equal source pair in quadrature. Every cell has its own ideal vdd source.

The named points are 0.9 and 1 times the bottom of the ring's range and 1 and 1.1 times its top, taken for the passive corner of the run (1.4 to 4.3 GHz for wcs, 1.6 to 5.4 GHz for typ, 1.9 to 7.0 GHz for bcs). Each run settles for at least 3 ns and four input cycles, then counts interpolated rising zero crossings of the differential input and of both stages' outputs over the next 32 input cycles. Division is correct when the counts are exactly 32, 16 and 8, each stage swings more than 100 mV, and the run reached its stop time. The maximum step is period/50, capped at 5 ps (see the note on the transient step limit). The sweep up starts at the top point in 15% steps and the sweep down starts at the bottom point in steps of 1.5 and ends below 0.6 GHz. Each stops at its first failure. The input admittance of every clock port is taken from the fundamental of the pin voltage and of the current through its 200 Ω resistor over the same window.

The free-running case holds both clock sources at their DC level, injects a 100 µA, 100 ps kick into the first stage's output, and measures the first stage's output frequency from 20 to 40 ns.

The whole chain with its real loads is covered by its own testbench, described in the note on the divider chain.

## Results

All figures come from the schematics, each from one run of benches/div2_tb.sp at the corner named (tt at 1.5 V and 27 °C, slow at 1.425 V and 105 °C, fast at 1.575 V and -40 °C). Ranges span the four named points. Powers are averaged over the counting window.

| Figure | tt | slow | fast |
|---|---|---|---|
| Named points divide (0.9 and 1 times the bottom, 1 and 1.1 times the top) | yes | yes | yes |
| Highest input frequency that divides (GHz) | 15.8 | 14.5 | 17.8 |
| Lowest input frequency that divides (GHz) | 0.43 or less (end of the sweep) | 0.56 or less (end of the sweep) | 0.51 or less (end of the sweep) |
| Output swing, first / second stage (mV) | 305 to 349 / 263 to 304 | 271 to 307 / 214 to 238 | 327 to 383 / 310 to 367 |
| Power, first / second div2 / dummy (mW) | 1.49 to 1.50 / 1.46 to 1.52 / 1.51 | 1.16 / 1.10 to 1.14 / 1.17 | 1.90 / 1.91 to 2.00 / 1.91 to 1.92 |
| Least Vds of the clock devices, both stages (V) | 0.588 | 0.583 | 0.597 |
| Least Vds - Vdsat of the clock devices (V) | 0.346 | 0.334 | 0.357 |
| Input capacitance, div2 clkp / div2dummy clkp (fF) | 18.9 to 20.4 / 19.5 to 20.1 | 18.9 to 20.2 / 19.2 to 19.8 | 18.8 to 20.6 / 19.8 to 20.3 |
| Input capacitance, div2 clkn / div2dummy clkn (fF) | 19.3 to 20.5 / 19.5 to 20.1 | 19.1 to 20.3 / 19.3 to 19.8 | 19.4 to 20.8 / 19.8 to 20.3 |
| Input conductance, div2 / div2dummy (µS) | 67 to 80 / 62 to 75 | 61 to 72 / 59 to 70 | 72 to 87 / 65 to 81 |
| Free-running output, clock held | 2.71 GHz as an input frequency, 171 mV | 5.13 GHz as an input frequency, 123 mV | none, the kick decays |
| CPU time of the testbench (s) | 332 | 308 | 371 |

The input capacitance is the large-signal value at the clock frequency and includes the Miller part of the clock devices. The substrate capacitance of the MIM bottom plate is not part of the kit model and must be added from layout. The second div2 presents the same load to the first.

The cell draws about 1.0 mA at tt wherever it is placed, so the first stage is under its 2.3 mW, the second is at its 1.5 mW and the dummy is about 0.4 mW over its 1.1 mW. The dummy carries the full current to keep its load equal to that of div2 (see the note on the dummy's power).

The crossings were run in the chain testbench, which gives the clock devices' Vds and the division window of each stage at every corner and crossing (see the note on the divider chain). Mismatch was not run.

## Known weaknesses

- Without a tail, the current follows the clock amplitude and the rppd reference against vdd. It rises by about 25% from tt to the fast corner.
- With the clock held, the first div2 can run freely inside the ring's range with about half the normal swing (see the free-running row). divn may count these cycles while the ring is stopped. The ring keeps running at vctrl = 0 V, and the chain divides exactly at 0.9 times the ring's bottom with half the ring's swing at every corner and crossing, so this free-running mode does not hold the loop at the bottom of its range.
- The hold-to-track width ratio raises the swing at low clock frequencies. In operation the second stage is clocked at 0.63 to 3.85 GHz over the corners.
- The testbench clock is a sine from an ideal source behind 200 Ω at the ring's level, not the ring itself.
- div2dummy takes 1.49 mW at tt against 1.1 mW in the plan (see the note on the dummy's power).
