# wimquad datasheet

wimquad is a quadrature clock PLL on IHP SG13G2. It multiplies a 100 MHz reference by 24, 28 or 32 and delivers four phases (c0, c90, c180, c270) at 2.4, 2.8 or 3.2 GHz, each with a six-bit signed delay trim and a sampler for code-density measurement of its spacing.

## Operating conditions

| Item | Value |
|---|---|
| vdd (ring, CML dividers, divn's input stage, phase buffers) | 1.5 V ±5% |
| vcore (detector, pump, filter, V-to-I, divn's counter, samplers, logic) | 1.2 V ±5% |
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

Each figure names its source. The ring and the phase buffer are drawn: the loop's benches simulate them as their schematic devices with the wiring capacitance of their extraction, and their own configurations simulate Magic's extraction. Every other block comes from its schematic. Unless a row says otherwise, the figures come from the sign-off run of `.ci/run` on commit 25943a5, and the runs on commits b9b1243 and ef9f86a printed them equal. Model figures come from the loop model fitted to block runs at the same corner, and jitter is an estimate from simulated impulse sensitivity and device noise. Rows that are missed or not measured are marked open; the pending list of the sign-off configuration carries the same items.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| Frequency range, low end of the band chain | at most 2.4 GHz | 1.750 GHz | 1.471 GHz | 2.160 GHz | oscillator bench, drawn ring | met |
| Frequency range, high end of the band chain | at least 3.2 GHz | 4.188 GHz | 3.280 GHz | 5.557 GHz | oscillator bench, drawn ring | met |
| Overlap of adjacent bands | at least 3% | 8.54% | 5.74% | 12.05% | oscillator bench, drawn ring | met |
| Spacing error after trim, slow, mismatch, extracted | at most 2 ps (stretch 1 ps) | | 1.34, 0.61 and 2.08 ps at 2.4 GHz, 0.82, 1.69 and 1.86 ps at 2.8 GHz, 3.04 ps at 3.2 GHz (one sample; sign-off run of 2cc69d3); two 3.2 GHz runs without a figure (trim range, and offsets still settling after five windows, both set by the buffer) | | phases bench, drawn ring and buffer | open |
| Duty cycle without trim, slow, mismatch, extracted | 50 ± 3% | | 45.6 to 54.0% on the seven runs that finished (sign-off run of 2cc69d3) | | phases bench, drawn ring and buffer | open |
| Phase margin | at least 55° | 60.9° | 62.5° | 59.4° | model | met |
| Phase margin with the fitted filter and pump, nominal tuning (own row) | at least 55° | 61.9° | 64.2° | 58.2° | model with the filter and pump fitted from their schematics (margin bench, run of 8a997d6) | met |
| Lock from cold start, band search included | at most 15 µs | 9.5 µs | 9.5 µs | 9.5 µs | model with ctrl in Icarus | met |
| Integrated jitter, 10 kHz to 50 MHz | at most 8 ps rms (stretch 6 ps) | 6.15 ps | 6.43 ps | 5.98 ps | model, estimate | met (stretch missed at tt and slow) |
| Reference spur | at most -35 dBc | -64.0 dBc | -63.5 dBc | -64.8 dBc | model (run of c8f43a2), with the net charge and pump current of a transistor run of detector, pump and filter at each lock point | met |
| Power at typical, 2.4 GHz | at most 35 mW | 46.23 mW | | | loop bench, whole transistor deck in lock | open (phase buffers) |
| Power at typical, 3.2 GHz | at most 35 mW | 54.23 mW | | | loop bench at 3.2 GHz | open (phase buffers) |
| Lock on transistors, 2.4 GHz | locked | locked | locked | locked | loop bench, two-run form | met |
| Lock on transistors, 3.2 GHz | locked | locked | locked | locked | loop bench at 3.2 GHz | met |
| Model against transistors, 2.4 GHz | within 20% | 1.9% | 4.0% | 2.9% | loop bench, C1 plate, worse of the two runs (run of 7ea6cd8) | met |
| Ring quadrature, drawn ring alone | at most 3 ps | 0.23 ps | 0.24 ps | 0.22 ps | ring configuration, Magic's extraction | met |
| Phase buffer trim range, drawn buffer alone | at least 15 ps | 21.6 ps | 21.6 ps | 15.7 ps | phase buffer configuration, Magic's extraction | met |
| Phase buffer trim step, drawn buffer alone (own row) | at most 1 ps | 0.92 ps | 1.135 ps | 0.695 ps | phase buffer configuration, Magic's extraction | open at slow |
| Logic bench and reset test | no failure, no unknown output | 0 and 0 | | | logic bench, Verilator and Icarus | met |
| Bring-up through the registers, 2.4, 2.8 and 3.2 GHz and an exhausted trim range | no failure | 0 failures | | | bring-up bench, C library against ctrl in Icarus around the model (sign-off run of ef9f86a) | met |
| ctrl routed, violations | none | 0 (13 density markers left to the chip's fill) | | | stock OpenROAD flow, routed layout (sign-off run of ef9f86a) | met |
| ctrl routed, setup slack | at least 0 | | 0.853 ns | 2.578 ns | stock OpenROAD flow, extracted parasitics, 5% derate (sign-off run of ef9f86a) | met |
| ctrl routed, hold slack | at least 0 | | 0.215 ns | 0.114 ns | stock OpenROAD flow, extracted parasitics, 5% derate (sign-off run of ef9f86a) | met |

## Status

The drawn phase buffer decides most of what is still open. The transistor loop locks at 2.4 and 3.2 GHz at every corner, and the comparison of model and transistors is met at every corner (1.9 to 4.0% on the C1 plate, 1.6 to 7.6% on the phase error, since the model carries the static offset of the charge run). The trim now averages 4, then 16, then 64 updates and always ends, on a quiet reading, on the better of a reversed pair, or on the best set within a budget of 1,024 updates (the note on the trim ending), so seven of the nine phases runs now end their trim where four did before. The phases bench now reads the untrimmed offsets only once two successive code-0 windows agree within 0.3 ps. Their residual spacing is 0.61 to 2.08 ps at 2.4 and 2.8 GHz, and 3.04 ps on the one 3.2 GHz run that ended. The other two 3.2 GHz runs stop on the buffer itself: on one sample c270's buffer moves only 3.2 ps over its whole code range, and on the other the offsets were still settling after five windows. The duty cycle spreads from 45.6 to 54.0% under mismatch. A next buffer with two trimmed CML stages is designed as a schematic (the note on the next phase buffer) and meets its power, its slew and, read settled, its step at slow, but not yet its range at fast or its delay spread under mismatch. The buffer takes 9.28 mW at tt and 3.2 GHz, so the IP takes 46.2 mW at tt and 2.4 GHz against 35 mW. The drawn ring misses its own drift row at fast by 14 mV. sclk must carry a triangular spread of 300 ppm peak at 31.5 kHz and lie outside the refused windows of the rate in use (the datasheet's section on the sampling clock), and ctrl refuses an sclk without the spread or inside a window. The windows cover the spread's swing about every ratio of small q, where the model found trims ending silently wrong, and they take 28 to 42% of the sclk range at each rate. With them the model's trims at every exact ratio up to q = 64 and at every tooth of the spread up to q = 7 end within 2 ps or are refused, with no margin on the 2 ps row. Every row that is not met, and every part of the specification that is not built yet, is on the pending list of the sign-off configuration.

## Plots

The tuning curves are drawn from the model bench's fits at tt in the sign-off run of e1e8e85 (drawn ring with its extracted wiring). The phase noise and the lock transient come from `make model CORNER=tt` and `make loop CORNER=tt` on the code of commit 096afc6 (schematic) and were not remade for the drawn blocks. The layout pictures are drawn by `scripts/layout_png.py` from the GDS that `make layouts` and `make flow` write.

![Tuning curves of the eight bands at tt, from the model bench's fits](plots/tuning_tt.png)

![Phase noise by source at 3.2 GHz and tt, a model estimate](plots/phase_noise_tt.png)

![Lock from a 1 ns phase error at 2.4 GHz and tt, settling run of the loop bench](plots/lock_tt.png)

![Layout of the ring with its band capacitor banks and decoder, 191 by 163 µm](plots/ring_layout.png)

![Layout of the phase buffer with its trim bank](plots/phbuf_layout.png)

![Routed layout of ctrl, 580.8 by 582.12 µm, 12,191 cells (stock OpenROAD flow, run of 665010e)](plots/ctrl_layout.png)

## Operating notes

- The V-to-I converter's fixed current is filtered with a time constant of about 11 µs, so itune takes 64 to 84 µs after vcore and iref are applied to come within 1% of its final value. `start` must follow power-up by at least 100 µs.
- The V-to-I converter presents about 151 fF on vctrl, which adds to C2 of the filter.
- The sequencer waits HOLDWAIT reference cycles (1 µs at reset) with hold asserted before the first band trial. The pump's hold brings vctrl within 10 mV of vmid in 25 to 48 ns and the C1 plate in 0.73 to 1.1 µs (pump bench, every corner).

## Sampling clock

sclk clocks the four phase samplers, and the spacing of the phases is read from the words it samples. The reading is biased when the sampling instants fall on a fixed set of points of the ring period, as they do when the ring frequency is exactly p/q times the sclk frequency. sclk must therefore meet the conditions below at every rate that is trimmed.

| Item | Value |
|---|---|
| Mean frequency | 95.5 to 98.5 MHz, CMOS at vcore, outside the windows below at the rate in use |
| Spread | 300 ppm peak about the mean (270 to 330 ppm), triangular, modulated at 31.5 kHz (30 to 33 kHz) |
| Source | free-running, not synthesised from the reference |

Before each trim ctrl counts sclk over 2^17 reference cycles (register SCLK). If the count lies in one of the windows below, the trim ends with trim_fail and fail cause sclk_ratio. Every reading of the trim is checked again against the same windows from its own reference-cycle count, and a reading in a window is discarded and taken again. Three discarded readings in a row also end the trim with sclk_ratio.

The windows come from two sources. Under the spread the samples dwell on the grid of a ratio p/q twice a modulation period, where the instantaneous frequency passes the ratio, and where the ring phase drifts by a multiple of 1/q of a period over one modulation period these dwells land on the same grid points every time. In the model such points inside the swing of a ratio with q of 1, 2, 3, 5, 6 or 7 ended trims with trim_done and errors of up to 51 ps (the note on commensurate sclk). The windows therefore cover the whole swing about each such ratio, 430 ppm each way for q = 1 and 380 ppm for the others. Narrow windows around ratios with q up to 7, where the model reads a bias above 0.5 ps without spread, are kept as well. The windows are printed by `python3 -m logic.zones --windows` and are the same in `rtl/ctrl_zones.svh`.

| Rate | Share of 95.5 to 98.5 MHz refused | Refused sclk windows (MHz) |
|---|---|---|
| 2.4 GHz | 28.2% | 95.958 to 96.043, 96.514 to 96.590, 96.606 to 96.682, 96.736 to 96.812, 97.072 to 97.148, 97.260 to 97.335, 97.523 to 97.599, 97.636 to 97.713, 97.921 to 97.997, 98.207 to 98.284, 98.322 to 98.399 |
| 2.8 GHz | 34.9% | 95.572 to 95.647, 95.853 to 95.928, 95.963 to 96.037, 96.041 to 96.116, 96.509 to 96.594, 96.992 to 97.068, 97.072 to 97.148, 97.184 to 97.260, 97.474 to 97.551, 97.636 to 97.713, 97.864 to 97.941, 97.961 to 98.038, 98.207 to 98.284, 98.454 to 98.500 |
| 3.2 GHz | 42.4% | 95.500 to 95.560, 95.689 to 95.764, 95.771 to 95.846, 95.963 to 96.037, 96.100 to 96.175, 96.348 to 96.423, 96.445 to 96.590, 96.927 to 97.012, 97.353 to 97.500, 97.523 to 97.599, 97.778 to 97.855, 97.921 to 97.997, 98.121 to 98.198, 98.207 to 98.284, 98.423 to 98.500 |

About 26% of the range is allowed at all three rates, for example 96.18 to 96.34 MHz. An sclk whose frequency over process, supply and temperature cannot be held inside an allowed window at the rate in use will sometimes be refused, and the phases are then left untrimmed.

During the same SCLK count ctrl checks that sclk carries a spread. The quadrant of the ring period that one sample reads is compared with the quadrant 384 samples later, and the differences are counted in four bins (registers SPREAD01 and SPREAD23). Without a spread the ring advances by the same fraction of a period every time and the differences fall in two neighbouring bins. When those two bins hold more than seven eighths of the comparisons, the trim ends with trim_fail and fail cause sclk_spread. An sclk synthesised from the reference, or a free-running sclk whose spread is switched off, is refused in this way.

ctrl cannot measure the depth, shape or modulation frequency of the spread, so the following cases pass its checks and can end the trim with trim_done and a spacing error above 2 ps:

- a spread outside the tolerances above. A narrower spread leaves the samples dwelling on the grid of an exact ratio, and a wider one reaches ratios of small q beyond the windows,
- a modulation other than a triangle, which the model has not swept,
- an sclk without spread whose own phase wander against the ring is large enough to pass the spread check but too small to fill the grid of a ratio of small q outside the windows.

The model sweeps of the sampling clock at commits 8bf2bc3 and e87f171, whose model and zones are the same, give the following, all with unequal spacings and the nominal trim table. Every exact ratio with q up to 64 in the range at the three rates and the points 0.1 and 1 ppm beside each (`python3 -m model.sweep sclk`) ended with trim_done within 2.000 ps or was refused (5,418 of 16,795 refused). Every tooth and half-tooth of every ratio with q up to 7, out to the spread plus 100 ppm, at 270, 300 and 330 ppm (`python3 -m model.sweep teeth --largest 7 --every 7`), ended within 2.000 ps or was refused. A sample of 250 teeth for each q from 3 to 24 (`python3 -m model.sweep teeth`) gave the figures in the note on commensurate sclk. No trim ended with trim_done beyond 2 ps in any of them, and the worst residuals are exactly two codes, so the spread carries no margin on the 2 ps row in the model.

## Conditions and limits of use

The sampling clock must be free-running, never derived from the reference, and must carry the spread that the section on the sampling clock sets. The jitter figures assume a reference at -150 dBc/Hz flat.
