# Block fits of the loop model

The loop model takes its parameters from block runs made at the same corner, every time it is run. `wimquad.fit.parameters(setting, bands, rates)` makes those runs and returns the parameter file without its noise and trim sections. By hand, `python3 -m wimquad.fit --corner slow --out FILE` runs it on the netlists in build/cells and prints every figure. The options `--bands` and `--rates` limit the run to the bands and rates a bench needs, and `--cells` points to another folder of cell netlists.

Every deck uses the kit's models at the corner and the project's cells. Clocks come through 200 ohm with 50 ps edges and logic inputs through 200 ohm, and each block is loaded by its real next stage with the top level's estimated route loads on the nets that the deck cuts out of the top. At most three decks run at once.

## Runs

| Section | Deck | What is read |
|---|---|---|
| bands | `wimquad_osc` with the pump on its ipump output, the second divider and 60 fF on every phase pin. vctrl is held by a source at 0.3, 0.4, 0.5, 0.6 and 0.7 vcore, one run each, and the band code steps from the top down. | Ring frequency from the rising zero crossings of ip - in in a 1.4 ns window of each band (2.8 ns in band 0). |
| pump | Pump with hold low, biased from the V-to-I converter's ipump output. A source on vctrl is swept from 0.2 to 0.8 vcore in 13 points (DC). | Current into the source with up on (up_a), with dn on (dn_a, sign turned) and with both off (leak_a, signed). |
| pfd | Detector with ref and fb edges together, loaded by the pump, filter and V-to-I converter. | Time with both up and dn above vcore/2 after the third reference edge. |
| divider | The ring in the rate's band at the vctrl that gives the rate, driving div2, div2 and divn at the rate's ndiv into the detector's fb input. | First fb rising edge, traced back stage by stage to the ring edge that caused it. |
| filter | Filter cell biased at vmid, AC from 1 kHz to 1 GHz. | R, C1 and C2 fitted to the admittance below 300 MHz. |
| hold | Pump with hold asserted, filter and V-to-I converter, both filter plates at 0 V at the start, 3 µs. | vctrl and the C1 plate, resampled every 10 ns. |
| charge | One lane of detector, pump, filter and V-to-I converter for each rate, vctrl preset on both plates at the rate's lock point, three reference periods at a 5 ps step. ref comes through 200 ohm with 50 ps edges and fb replays divn's edge at the pin from that rate's divider run. The pump's output current is read through a 0 V source. | Net charge, pin error of fb against ref and the current's complex amplitude at f_ref over the last whole period, vctrl's amplitude at f_ref, and the change of the net charge from the period before. |

The tuning deck and its settling times are explained in the note on the lean tuning deck. Every point inside the usable vctrl must oscillate and every curve must rise with vctrl, or the fit raises.

The switch inputs of the pump runs sit at the levels where the detector's outputs rest in the pfd run (within 10 µV of the rails at every corner). up_a and dn_a are the whole current with the switch on, so they include the leakage, which is five orders of magnitude smaller.

For the divider, each stage is taken to answer the last crossing of its input before its own edge. The CML stages and the counter's input stage answer crossings in either direction, which holds while each is faster than half of its input period. The counter's flip-flops change state on the rising edge of their clock (`xdivn.clk`), so that stage answers rising edges only and may take up to a whole input period. The fit reads that internal node and presets the counter's input stage and count with `.ic`, as the loop decks do. The first fb edge comes 3.2 to 4.6 ns into the run, while the ring is still settling, and the run stops at 6.5 ns. At tt and N = 24 on the cells of commit 73e86e3, the second edge (10 ns later) was 3.4 ps shorter than the first, which the run accepts for its cost. delay_s is the longest delay over the rates run, and `by_rate` holds each rate's band, vctrl, delay, stage delays and fb edge (`fb_edge_v`, every 10 ps from 200 ps before its mid-rail crossing to 400 ps after), from which the charge run takes its fb. The charge run therefore follows the divider runs.

CPU seconds are the user and system time of each ngspice process, taken in the worker process that waited for it. The budget is 8 CPU minutes for all eight bands and three rates, and 3 CPU minutes for one band and one rate.

## Results

The table gives the figures of `python3 -m wimquad.fit` run by hand at each corner on netlists made from the schematics of commit aeafc67 (`--cells`). Every figure comes from the schematic, since no layout is drawn yet. The tuning figures are read at 0.3 and 0.7 vcore, and Kvco over f is the slope between those points divided by the frequency at vmid.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band 0 at 0.3 and 0.7 vcore (GHz) | 1.731 to 2.092 | 1.446 to 1.700 | 2.166 to 2.710 |
| Band 1 at 0.3 and 0.7 vcore (GHz) | 1.877 to 2.272 | 1.565 to 1.842 | 2.354 to 2.959 |
| Band 2 at 0.3 and 0.7 vcore (GHz) | 2.048 to 2.482 | 1.704 to 2.007 | 2.575 to 3.245 |
| Band 3 at 0.3 and 0.7 vcore (GHz) | 2.250 to 2.728 | 1.866 to 2.197 | 2.842 to 3.583 |
| Band 4 at 0.3 and 0.7 vcore (GHz) | 2.491 to 3.018 | 2.055 to 2.413 | 3.165 to 3.980 |
| Band 5 at 0.3 and 0.7 vcore (GHz) | 2.782 to 3.359 | 2.279 to 2.667 | 3.553 to 4.473 |
| Band 6 at 0.3 and 0.7 vcore (GHz) | 3.132 to 3.759 | 2.545 to 2.959 | 4.023 to 5.029 |
| Band 7 at 0.3 and 0.7 vcore (GHz) | 3.556 to 4.220 | 2.860 to 3.293 | 4.617 to 5.651 |
| Kvco over f, least to most (1/V) | 0.357 to 0.403 | 0.310 to 0.360 | 0.400 to 0.460 |
| up_a and dn_a at vmid (uA) | 106.3, 106.4 | 98.8, 98.9 | 116.4, 116.5 |
| up_a and dn_a over 0.2 to 0.8 vcore (uA) | 97.2 to 107.6 | 89.7 to 99.8 | 104.6 to 118.2 |
| Worst up and dn mismatch, usable vctrl (%) | 0.35 | 0.54 | 0.37 |
| Largest leak_a, usable vctrl (nA) | 0.012 | 0.522 | 0.025 |
| Reset overlap (ps) | 214.7 | 300.8 | 154.8 |
| Divider delay, N = 24 (ps, band) | 500.9 (3) | 753.4 (5) | 348.6 (0) |
| Divider delay, N = 28 (ps, band) | 510.7 (4) | 768.4 (6) | 355.4 (2) |
| Divider delay, N = 32 (ps, band) | 526.0 (5) | 774.8 (7) | 364.8 (3) |
| R (kohm) | 4.694 | 5.232 | 4.197 |
| C1 (pF) | 47.05 | 51.77 | 42.34 |
| C2 (pF) | 1.562 | 1.718 | 1.406 |
| vctrl within 1% of vmid under hold (ns) | 50 | 30 | 50 |
| C1 plate within 1% of vmid under hold (ns) | 1160 | 1490 | 860 |
| vctrl at 3 us under hold, against vmid (mV) | -3.1 | -3.7 | -1.7 |
| CPU, kvco (s) | 258.2 | 262.9 | 399.5 |
| CPU, pfd (s) | 15.1 | 9.3 | 10.9 |
| CPU, pump (s) | 0.7 | 0.9 | 1.5 |
| CPU, filter (s) | 0.4 | 0.4 | 0.2 |
| CPU, hold (s) | 2.9 | 3.0 | 3.3 |
| CPU, divider (s) | 52.0 | 53.0 | 104.1 |
| CPU, all runs (s) | 329 | 329 | 520 |
| Wall time (s) | 206 | 181 | 417 |

CPU seconds vary with the load of the shared machine. Runs of the same decks took 258 to 309 CPU seconds for the tuning runs at tt and 325 to 400 at fast, and the fast corner needs about 40% more Newton iterations than tt at the same time step (24,595 against 17,534 in one tuning run). The whole fit therefore stays within 8 CPU minutes at tt and slow (329 seconds each), but the fast run above took 520 seconds while the machine carried a load of about 12 on 8 cores, and a second fast run took 524 seconds (412 for the tuning runs). The note on the fit's CPU budget at fast gives the cause and what remains open. The fit of band 3 and N = 24 alone at tt took 134 CPU seconds (88 for the tuning runs and 25 for the divider), against the 3 minutes allowed for one band.

The charge run came later than the table above. With one lane it took 13.0, 13.7 and 12.2 CPU seconds at tt, slow and fast in the loop bench at 2.4 GHz, and with the three lanes of the whole fit it took 46 to 51 s in runs by hand, which brings the fast corner further over the 8 minutes. It starts after the divider runs, because it replays their fb edges, so it also adds its own wall time to the fit.

The detector's reset overlap is 300.8 ps at the slow corner, above the 150 to 250 ps that the detector is designed for. The fit passes it to the model as measured.
