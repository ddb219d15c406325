# Sampler aperture mismatch

The windowed sense amplifier gave 2.7 ps rms and 5.6 ps spread among four samplers at slow (see Phase sampler and sampling-clock driver, Aperture mismatch), against a plan of 0.2 ps rms between two samplers. This note records how the aperture was moved onto the shared clk edge and which devices still set the mismatch.

## Aperture offset

The aperture offset of a sampler is the time of the vdd/2 crossing of d at its own pin minus the time of the vcore/2 crossing of clk at its own pin, for the rising d edge at which the decision flips. A negative offset means that d crosses before the clk pin. The clk pins lag the sclk source by the driver's delay, about 304 ps at slow from the 50 % point of the source's edge. This delay is common to the four samplers and drops out of every difference between them, so a bench that reads offsets from the sclk source gets the same differences. The phase pins in these runs are driven through 200 Ω with 25 ps edges, which gives 51 mV/ps at the pin at slow. The offset depends on the shape of the d edge, so a bench that compares offsets must drive every sampler with the same edge.

## Where the old cell lost its matching

Offsets of 5 mV were placed in series with single gates of one sampler at a time, at slow with nominal models (benches/sampler_aperture_tb.sp in an early form with 1.5 ns of lead-in and a relative tolerance of 1e-4, schematic).

| Perturbation of the windowed cell | Aperture shift |
|---|---|
| threshold device MN2, gate 5 mV higher | -0.56 ps |
| d device MN1, gate 5 mV lower | -0.12 ps |
| 0.5 fF more on the window node ckdb | +0.37 ps |

The d side moves the aperture by the inverse of the d slew (0.025 ps/mV). The threshold side moves it about five times as much, because the threshold device conducts through the whole window while d only conducts after its edge. With 7.6 mV of threshold mismatch on MN2 alone this is about 0.8 ps, and the window inverters add their own delay mismatch.

The kit draws a length offset of 2 nm (one sigma) on every MOS instance, independent of its area (sg13g2_lv_nmos_dl_mm). At 0.13 µm this is 1.5 % of the drive current, so every delay inside a sampler that sits between the clk pin and the decision adds about 1.5 % of itself to the aperture spread. A 65 ps window therefore cannot match to 0.2 ps, whatever the widths.

## Present cell

d is tracked onto the gate of one input device (hd) by a PMOS switch (MSP, 12 µm by 0.13 µm) whose gate is the clk pin itself. The threshold is tracked onto the other input device (hr) by an equal switch (MRP), so that clk feedthrough and charge injection are common mode. Small NMOS switches (MSN, MRN) on the local inverted clock pull hd to ground while d is low, so the level that hd starts from does not depend on the previous cycles. The sampling instant is the moment at which the rising clk pin turns MSP off, and no delay inside the cell lies on that path.

The sense amplifier decides on the held levels. Its precharge devices release on the clk pin, and its tail (MT) starts on the local clock ck about 100 ps later at slow, when both held levels have settled. The timing of the amplifier therefore drops out of the aperture. The input pair (8 µm by 0.3 µm) and the cross-coupled NMOS pair (4 µm by 0.3 µm) are long for matching, and the PMOS pair (2 µm by 0.3 µm) is weak against them.

sclkdrv has six inverters with a taper of 2.3 so that the clk pins rise in 25 ps (20 to 80 %, benches/sampler_tb.sp) at slow with the eight track switches of four samplers on them. The switch turns off as clk rises past d minus its threshold, so its threshold mismatch enters over the clk slew (0.035 ps/mV).

## Attempts

Every figure in this table is from benches/sampler_aperture_tb.sp at slow on the schematic, with the attempt's netlist in place of the cell and the kit's mismatch sections with the seed given. The spread is the largest minus the smallest aperture of the four samplers.

| Attempt | Aperture | Spread, seed 1 | Spread, seed 2 |
|---|---|---|---|
| sense amplifier on d with its tail on the clk pin, no window | +47 ps | 5.29 ps | |
| sense amplifier with a mirrored tail current, so that the pair steers | beyond +60 ps | | |
| track switch on a clock sharpened by two local inverters | +70 ps | 1.56 ps | |
| track switch on the clk pin (8 µm), amplifier on local clocks, six-stage sclkdrv | -15 ps | 0.62 ps | 0.81 ps |
| the same with a larger input pair and 12 µm switches | -15 ps | 0.71 ps | 0.38 ps |
| the same with a longer PMOS pair and precharge | -15 ps | 0.25 ps | |
| the same with the amplifier on the clk pin | -16 ps | 0.58 ps | 0.52 ps |
| precharge on the clk pin, tail on ck, larger cross-coupled pair (present cell) | -15 ps | 0.48 ps | 0.34 ps |
| present cell with the input and cross-coupled pairs 0.5 µm long | -16 ps | 0.55 ps | 0.36 ps |

The local sharpening inverters took 98 ps from the clk pin to the switch gate at slow, and their delay mismatch set the spread. With the amplifier started on the clk pin or on the same local clock as its precharge, the release of the precharge raced the tail, and a 5 mV offset on a precharge device moved the aperture by 0.3 ps. Separating the two clocks removed that term and the term of the PMOS pair.

Sensitivities of the present cell (5 mV on one gate, or 2 nm more length, nominal models at slow):

| Perturbation | Aperture shift |
|---|---|
| track switch MSP, gate 5 mV higher | -0.17 ps |
| track switch MSP, 2 nm longer | -0.04 ps |
| input device MN1, gate 5 mV higher | +0.07 ps |
| input device MN1, 2 nm longer | -0.04 ps |
| cross-coupled MN3, gate 5 mV higher | +0.05 ps |
| PMOS pair MP1, precharge MP3, tail MT, switches MRP, MSN, MRN, gate 5 mV higher | below 0.01 ps |

A perturbation of 2.7 mV on the threshold (1 % more resistance in R1) moved the aperture by 0.03 ps, so the rppd divider, with about 0.4 % resistance mismatch for each resistor, adds about 0.02 ps.

## Mismatch of the present cell

Seeds 1 to 10 were run at slow on the schematic with benches/sampler_aperture_tb.sp as of commit 71029cf, started by hand with a header that carries mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch and hbt_wcs_mismatch and `.option seed=N`. Every run bisects the four apertures to 0.012 ps and takes 83 to 110 CPU seconds.

| Seed | Sampler 0 (ps) | Sampler 1 (ps) | Sampler 2 (ps) | Sampler 3 (ps) | Spread (ps) |
|---|---|---|---|---|---|
| 1 | -15.838 | -15.361 | -15.404 | -15.622 | 0.477 |
| 2 | -15.651 | -15.350 | -15.314 | -15.451 | 0.337 |
| 3 | -15.571 | -15.205 | -15.421 | -15.204 | 0.367 |
| 4 | -15.749 | -15.779 | -15.710 | -15.810 | 0.100 |
| 5 | -15.547 | -14.999 | -15.376 | -15.278 | 0.548 |
| 6 | -15.591 | -15.726 | -15.682 | -15.606 | 0.135 |
| 7 | -15.368 | -15.505 | -15.646 | -15.092 | 0.554 |
| 8 | -15.999 | -15.524 | -15.455 | -15.369 | 0.630 |
| 9 | -15.280 | -15.373 | -15.469 | -15.423 | 0.189 |
| 10 | -15.762 | -15.979 | -15.314 | -15.858 | 0.665 |

Over the 60 pairs (six in each seed) the rms difference between two samplers is 0.28 ps, and the standard deviation of one sampler about the mean of its seed is 0.20 ps. The mean spread of four is 0.40 ps. The plan's 0.2 ps rms between two samplers is therefore not met, and two of the ten spreads exceed the specification's 0.6 ps. Against the windowed cell (2.7 ps rms among four, 5.6 ps spread, seed 20261220) the mismatch is about ten times smaller.

Seed 1 was repeated with a relative tolerance of 1e-4 and steps of at most 0.25 ps (575 CPU seconds). The four apertures moved by 0.033 to 0.034 ps together, and the spread changed by 0.001 ps, so the bench's coarser settings do not add to the spread.

The single-device sensitivities above, with the kit's sigmas (threshold 3.9 mV·µm for NMOS and 2.2 mV·µm for PMOS over the root of the area, 2 nm of length), account for about 0.11 ps of the 0.20 ps. The largest terms are the threshold of MSP over the clk slew (0.06 ps), its length (0.04 ps), and the thresholds and lengths of the input and cross-coupled pairs (about 0.035 ps each). A run of seed 1 with mismatch only on the devices outside the switches and the amplifier (set-reset latch, local clocks, flip-flop and divider) still spread by 0.36 ps, although a 5 mV offset on any single gate of the latch or the local clocks moved the aperture by less than 0.01 ps. It was not checked whether the kit draws the same numbers for the remaining devices when others are left out (mm_ok=0), so that run may be another draw rather than a part of seed 1. The remainder has not been traced.

## Cost

The track switch loads each phase pin with 29 fF while clk is low and 8 fF while it is high (18.6 fF time-weighted) at tt, against 1.8 fF, 2.9 fF and 2.4 fF for the windowed cell. A sampler draws 0.036 mW and sclkdrv 0.140 mW at 97 MHz at tt, against 0.030 mW and 0.040 mW before. These figures are from the four-cycle run of benches/sampler_tb.sp (see Phase sampler and sampling-clock driver).

## Sign-off bench

benches/sampler_aperture_tb.sp is a plain deck for the models configuration. It takes rate_ghz from the row's `at`, and it prints the four apertures and `aperture_spread_ps`. It fails if any sampler does not read 1 for a d edge 40 ps before its clk pin and 0 for one 60 ps after it, if an edge is not found, and if the four apertures agree within 0.001 ps, which is what nominal models give.

`signoff sim` on a copy of signoff/wimquad.toml with the sampler bench and the sampler_aperture row (slow, three samples, 3.2 GHz) gave 0.472, 0.287 and 0.430 ps on the schematic at commit 95a9328, against a limit of 0.6 ps. The three runs took 321 CPU seconds together, 107 seconds a sample.
