# Block fits of the loop model

The loop model takes its parameters from block runs made at the same corner, every time it is run. `wimquad.fit.parameters(setting, bands, rates)` makes those runs and returns the parameter file without its noise and trim sections. By hand, `python3 -m wimquad.fit --corner slow --out FILE` runs it on the netlists in build/cells and prints every figure. The options `--bands` and `--rates` limit the run to the bands and rates a bench needs, and `--cells` points to another folder of cell netlists.

Every deck uses the kit's models at the corner and the project's cells. Clocks and logic inputs come through 200 ohm with 50 ps edges, and each block is loaded by its real next stage with the top level's estimated route loads on the nets that the deck cuts out of the top. At most three decks run at once.

## Runs

| Section | Deck | What is read |
|---|---|---|
| bands | `wimquad_osc` with the pump on its ipump output, the second divider and 60 fF on every phase pin. vctrl is held by a source at 0.3, 0.4, 0.5, 0.6 and 0.7 vcore, one run each, and the band code steps from the top down. | Ring frequency from the rising zero crossings of ip - in in a 1.4 ns window of each band (2.8 ns in band 0). |
| pump | Pump with hold low, biased from the V-to-I converter's ipump output. A source on vctrl is swept from 0.2 to 0.8 vcore in 13 points (DC). | Current into the source with up on (up_a), with dn on (dn_a, sign turned) and with both off (leak_a, signed). |
| pfd | Detector with ref and fb edges together, loaded by the pump, filter and V-to-I converter. | Time with both up and dn above vcore/2, after the second and third reference edges. |
| divider | The ring in the rate's band at the vctrl that gives the rate, driving div2, div2 and divn at the rate's ndiv into the detector's fb input. | First fb rising edge, traced back stage by stage to the ring edge that caused it. |
| filter | Filter cell biased at vmid, AC from 1 kHz to 1 GHz. | R, C1 and C2 fitted to the admittance below 300 MHz. |
| hold | Pump with hold asserted, filter and V-to-I converter, both filter plates at 0 V at the start, 3 µs. | vctrl and the C1 plate, resampled every 10 ns. |

The tuning deck and its settling times are explained in the note on the lean tuning deck. Every point inside the usable vctrl must oscillate and every curve must rise with vctrl, or the fit raises.

The switch inputs of the pump runs sit at the levels where the detector's outputs rest in the pfd run (both rails within a few µV at every corner). up_a and dn_a are the whole current with the switch on, so they include the leakage, which is four orders of magnitude smaller.

For the divider, each stage is taken to answer the last crossing of its input before its own edge. The CML stages and the counter's input stage answer crossings in either direction, which holds while each is faster than half of its input period. The counter's flip-flops change state on the rising edge of their clock (`xdivn.clk`), so that stage answers rising edges only and may take up to a whole input period. The fit reads that internal node and presets the counter's input stage and count with `.ic`, as the loop decks do. The first fb edge comes about 4 ns into the run, while the ring is still settling. At tt and N = 24 on the cells of commit 73e86e3, the second edge (10 ns later) was 3.4 ps shorter than the first, which the run accepts for its cost. delay_s is the longest delay over the rates run, and `by_rate` holds each rate's band, vctrl, delay and stage delays.

CPU seconds are the user and system time of each ngspice process, taken in the worker process that waited for it. The budget is 8 CPU minutes for all eight bands and three rates, and 3 CPU minutes for one band and one rate.

## Results

RESULTS
