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

benches/div2_tb.sp drives the first div2 from two sine sources through 200 Ω each, at common mode vdd − 0.15 V with 0.15 V amplitude (300 mV peak to peak on each side). Its outputs clock a second div2, which drives a stand-in for the divn input stage (an NMOS pair of w = 4 µm with a tail and rppd loads on vcore). A div2dummy sits on a second, equal source pair in quadrature. Every cell has its own vdd source.

Each run settles for at least 3 ns and four input cycles, then counts interpolated rising zero crossings of the differential input and of both stages' outputs over the next 32 input cycles. Division is correct when the counts are exactly 32, 16 and 8, each stage swings more than 100 mV, and the run reached its stop time. The maximum step is period/50, capped at 5 ps (see the note on the transient step limit). The sweep up starts at 4.73 GHz in 5% steps and the sweep down starts at 1.85 GHz in 15% steps, and each stops at its first failure. The input admittance of every clock port is taken from the fundamental of the pin voltage and of the current through its 200 Ω resistor over the same window.

The free-running case holds both clock sources at vdd − 0.15 V, injects a 100 µA, 100 ps kick into the first stage's output, and measures the first stage's output frequency from 20 to 40 ns.

## Results at tt

All figures come from the schematics, from one run of `make bench-div2` (benches/div2_tb.sp at tt, 1.5 V, 27 °C). Currents and powers are averaged over the counting window and are equal within 2% at all four frequencies. The figures at 3.2 GHz are given where one value stands for all.

| Figure | Value |
|---|---|
| Division at 1.85, 3.2, 4.3, 4.73 GHz | correct at all four (div_ok = 1) |
| Highest input frequency that divides | 22.5 GHz (23.7 GHz fails) |
| Lowest input frequency that divides | 0.26 GHz or less (end of the sweep) |
| Output swing, first stage | 323 to 348 mV single-ended peak to peak (4.73 to 1.85 GHz) |
| Output swing, second stage | 286 to 311 mV |
| Supply current, first div2 | 1.00 mA (1.50 mW) |
| Supply current, second div2 | 1.00 to 1.01 mA (1.49 to 1.52 mW) |
| Supply current, div2dummy | 1.01 mA (1.51 mW) |
| Minimum Vds of the clock devices, both stages | 0.589 V |
| Minimum Vds − Vdsat of the clock devices | 0.343 V |
| Input capacitance, div2 clkp / clkn | 19.1 to 20.1 fF / 19.5 to 20.3 fF |
| Input capacitance, div2dummy clkp / clkn | 19.5 to 19.9 fF / 19.6 to 19.9 fF |
| Input parallel conductance, div2 / div2dummy | 82 to 85 µS / 65 to 70 µS |
| Free-running output, clock held | 1.58 GHz (3.15 GHz as an input frequency), 174 mV swing |

The plan gave 2.3 mW for the first div2, 1.5 mW for the second and 1.1 mW for the dummy. The cell draws about 1.0 mA wherever it is placed, so the first stage is under its figure, the second meets it and the dummy is 0.4 mW over. The three together take 4.5 mW against 4.9 mW planned. The dummy carries the full current because the gate capacitance of the clock devices depends on their bias, and a dummy at lower current would no longer present the same load to the ring.

The input capacitance above is the large-signal value at the clock frequency and includes the Miller part of the clock devices. The substrate capacitance of the MIM bottom plate is not part of the kit model and must be added from layout. The second div2 presents the same load to the first.

## Other corners

The same testbench was run once by hand at the fast and slow corners (header from scripts/header.py, ngspice in build/bench/div2). All four named points divided at both, and no run stopped short.

| Figure | slow (ss, wcs, 1.425 V, 105 °C) | fast (ff, bcs, 1.575 V, −40 °C) |
|---|---|---|
| Highest input frequency that divides | 16.0 GHz | 23.7 GHz |
| Lowest input frequency that divides | 0.36 GHz | 0.26 GHz or less (end of the sweep) |
| Output swing, first / second stage | 277 to 304 / 232 to 242 mV | 363 to 384 / 345 to 385 mV |
| Supply current, first / second div2 / dummy | 0.82 / 0.78 to 0.80 / 0.82 mA | 1.21 / 1.26 to 1.28 / 1.22 mA |
| Minimum Vds, and Vds − Vdsat, of the clock devices | 0.587 V, 0.333 V | 0.598 V, 0.359 V |
| Input capacitance, div2 / div2dummy | 18.9 to 19.8 / 19.2 to 19.5 fF | 19.5 / 19.8 fF at 4.73 GHz |
| Free-running output, clock held | 5.64 GHz as an input frequency, 126 mV | none, the kick decays |

The fast-corner target of 5.9 GHz and the slow-corner low end of 1.5 GHz are both inside the range that divides. The crossings of the corners, mismatch, other clock amplitudes and the ring itself as the driver were not run.

## Known weaknesses

- Without a tail, the current follows the clock amplitude and the rppd reference against vdd. It rises by about 20% at the fast corner.
- With the clock stopped, the first div2 runs freely at an equivalent input frequency of 3.15 GHz, inside the ring's range, with about half the normal swing. divn may count these cycles while the ring is stopped.
- The hold-to-track width ratio raises the swing at low clock frequencies, up to about 475 mV single-ended on the second stage at 0.3 GHz input. In operation the second stage is clocked at 0.93 to 2.4 GHz at tt, where its swing stays near 300 mV.
- The testbench clock is a sine from an ideal source behind 200 Ω, not the ring itself. The estimated wire loads of the top level are not included.
