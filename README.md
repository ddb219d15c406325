# wimquad

wimquad is a quadrature clock PLL IP on IHP SG13G2. It multiplies a 100 MHz reference by 24, 28 or 32 and hands four phases, c0, c90, c180 and c270, at 2.4, 2.8 or 3.2 GHz to the strobe and data samplers of a stacked-memory base die. Each phase drives its own sense-amplifier sampler, clocked by a free-running sampling clock of about 97 MHz, so that the code-density histogram of the four sampled bits measures every phase spacing on its own. A six-bit signed delay trim in each phase buffer then corrects it.

```
          +-----+ up/dn +------+  vctrl  +-----+ itune  +------+ ip,in  +-----------+
 ref ---->| pfd |------>| pump |----+--->| v2i |------->| ring |-qp,qn->| phbuf x4  |--> c0 c90 c180 c270
          +-----+       +------+    |    +-----+ ilatch +------+        +-----------+         |
             ^                  [filter]                band[2:0] |         trim[5:0] x4       v
             | fb  +------+  +------+  +------+                   |                     +-----------+
             +-----| divn |<-| div2 |<-| div2 |<------------------+ (dummy div2 on Q)   | sampler x4|<-- sclk
                   +------+  +------+  +------+                                         +-----------+
                   ndiv[1:0]                                                                  | q[3:0]
```

The loop is an integer-N charge-pump PLL. A tri-state detector drives a current-steering pump of 100 uA with a replica-held dump node and a two-stage hold buffer that ties vctrl to vmid. The second-order filter of rppd and cap_cmim feeds a degenerated NMOS V-to-I converter, whose current tunes a two-stage latched-CML npn13G2 ring with eight bands of graded, thermometer-decoded cap_cmim units. Two CML divide-by-2 stages with AC-coupled NMOS clock pairs and a static CMOS divide-by-6, 7 or 8 close the loop. The ring, the CML dividers, the phase buffers and divn's input stage run from vdd (1.5 V), the rest from vcore (1.2 V).

The control logic `ctrl` (SystemVerilog in `rtl/`, described in the reference manual "ctrl") holds the start-up sequencer, the band search by frequency count, lock and loss-of-lock detection, the code-density trim and an APB register block. The loop model in `model/` is a sampled z-domain loop in Python whose parameters come from block runs at the same corner, made inside each sign-off run.

## Results

The ring (with its band switches) and the phase buffer are drawn in Magic (`cells/ring/layout.tcl`, `cells/phbuf/layout.tcl`). Each is signed off alone in a configuration of kind analog (`signoff/ring.toml`, `signoff/phbuf.toml`) on Magic's extraction, and the loop's benches simulate them as their schematic devices with the wiring capacitance of that extraction (`make annotated`, the note on the loop deck's speed on the extracted blocks). Every other block is simulated from its schematic. The figures below were printed by the sign-off run of `.ci/run` in a clean clone of commit 25943a5, and equal again by those of commits b9b1243, c8f43a2, eced6b4 and 2cc69d3, except the reference spur, which c8f43a2 took from the charge run with fb through 200 ohm (see Status below), and the spacing and duty cycle, which 2cc69d3 read with the benches' sclk at 96.28 MHz and once the untrimmed offsets had settled. The clean-clone run of commit ef9f86a printed every one of them equal except the model's agreement with the transistor loop, which it read with the model's static offset carried, and it added the rows of the flow, the bring-up and the margin bench. Model figures come from the loop model fitted to block runs made inside that run at the same corner. Jitter is an estimate from simulated impulse sensitivity and device noise (.noise), not a periodic noise analysis.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Ring span, continuous band chain (GHz) | 1.750 to 4.188 | 1.471 to 3.280 | 2.160 to 5.557 | 2.4 to 3.2 covered | oscillator bench `osc`, drawn ring |
| Least overlap of adjacent bands | 8.54% | 5.74% | 12.05% | at least 3% | `osc`, drawn ring |
| Band 4 taken to the other temperature end | 14.9 mV | 8.4 mV | 73.8 mV (missed) | at most 60 mV (own row) | `osc`, drawn ring |
| Ring quadrature error, band 4 at vmid | 0.23 ps | 0.24 ps | 0.22 ps | at most 3 ps | `signoff/ring.toml`, Magic's extraction |
| Phase margin, least over rates, bands and vctrl | 60.9° | 62.5° | 59.4° | at least 55° | model bench `model` |
| The same with the fitted filter and pump and the nominal tuning curves (own row) | 61.9° | 64.2° | 58.2° | at least 55° | margin bench `margin`, model (run of 8a997d6) |
| Cold start to lock, worst rate | 9.5 us | 9.5 us | 9.5 us | at most 15 us | `model`, ctrl in Icarus against the model |
| Integrated jitter 10 kHz to 50 MHz, worst rate | 6.15 ps | 6.43 ps | 5.98 ps | at most 8 ps (stretch 6 ps) | `model`, estimate |
| Reference spur, worst rate | -64.0 dBc | -63.5 dBc | -64.8 dBc | at most -35 dBc | `model`, from a transistor run of detector, pump and filter at each lock point (run of c8f43a2) |
| Transistor loop at 2.4 GHz | locked | locked | locked | locked | loop bench `loop`, two-run form |
| Transistor loop at 3.2 GHz | locked | locked | locked | locked | `loop` at 3.2 GHz |
| Model against transistors (C1 plate), worse of the two runs, 2.4 GHz | 1.9% | 4.0% | 2.9% | at most 20% | `loop` (run of 7ea6cd8) |
| The same at 3.2 GHz (no row) | 2.1% | 2.5% | 2.3% | | `loop` at 3.2 GHz (run of 7ea6cd8) |
| The same on the phase error, in-lock cycles, 2.4 and 3.2 GHz (no row) | 2.9%, 3.5% | 7.6%, 6.8% | 3.7%, 1.6% | | `loop` (run of 7ea6cd8) |
| Power in lock, 2.4 GHz | 46.23 mW (missed) | 38.35 mW | 55.52 mW | at most 35 mW at tt | `loop`, whole transistor deck |
| Power in lock, 3.2 GHz | 54.23 mW (missed) | 43.05 mW | 65.84 mW | at most 35 mW at tt | `loop` at 3.2 GHz |
| Sampler aperture spread, three samples at slow | | 0.29 to 0.47 ps | | at most 0.6 ps (own row) | sampler bench, schematic |
| Spacing error after trim, slow, three samples a rate | | 1.34, 0.61 and 2.08 ps at 2.4 GHz, 0.82, 1.69 and 1.86 ps at 2.8 GHz, 3.04 ps on one 3.2 GHz sample (run of 2cc69d3); two 3.2 GHz runs without a figure (missed) | | at most 2 ps | phases bench, drawn blocks |
| Duty cycle untrimmed, slow | | 45.6 to 54.0% on those seven runs (missed) | | 47 to 53% | phases bench, drawn blocks |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | 0 | logic bench `logic`, Verilator and Icarus, model at the design's values |
| Bring-up failures at 2.4, 2.8 and 3.2 GHz and with the trim range exhausted | 0 | | | 0 | bring-up bench `bringup`, the C library against ctrl in Icarus around the model (sign-off run of ef9f86a) |
| ctrl routed: violations, setup and hold slack | 0 violations | setup 0.853 ns, hold 0.215 ns | setup 2.578 ns, hold 0.114 ns | none, at least 0 | flow bench `flow`, stock OpenROAD flow with extracted parasitics (sign-off run of ef9f86a) |

## Status

What is open, and why, is in the datasheet's section Status. Every row that is not met, and every part of the specification that is not built yet, is listed in `signoff/pending`, which CI prints.

## Benches

The loop bench fits the model to the blocks it uses, presets the band that the search keeps, and measures the whole deck's own ring with vctrl forced by a source. One Newton step then sets the preset of the in-lock cycles, and the forced run's fb edges time their reference. The whole transistor run takes 25 to 30 CPU minutes or more a corner, so the bench uses the specification's two-run form, whatever the machine's load (the note on the run's form chosen by the load): a settling run with transistor detector, pump, filter and V-to-I converter and a behavioural oscillator and dividers that follow the model's tuning curve of the band, then ten reference cycles of the whole transistor deck started in lock about 100 ps off. The settling run lasts as long as the model needs to come within 25 ps of the reference, plus the 20 held cycles that the lock decision reads, and at most 200 cycles (`settling_cycles`, 67 to 108 over the corners and rates). The model predicts both runs from the deck's own state at their first reference edge, and the comparison is made on the C1 plate, from the common first sample and over the deck's RMS deviation (the note on the loop model, section "Comparison with transistors"). The model's trajectory carries the static phase offset of the charge run, and the same comparison on the phase error is printed beside it (`model_phase_error_pct`).

The phases bench measures one fixed-seed mismatch sample at slow a run: each buffer's delay against its code and each sampler's aperture on transistors, the codes that ctrl in Verilator settles on against the model fed with them on a feed of independent samples, and the spacings on transistors with those codes (the note on the phases bench).

The noise runs give the ring's impulse sensitivity from charge kicks with a stand-in capacitor in place of the four phase buffers, fitted at each corner to a run with the real loads (the note on the stand-in's bracket).

Four planted faults are applied to copies of the project by the sign-off runs, and each was caught in the run of ef9f86a. With the histogram pairing each phase with the one before it, the logic bench reports 12 failures. With C2 drawn at C1's multiplier, C1 over C2 falls to 7.53 and the loop model's phase margin with the fitted filter and pump to 48.2° at tt, 47.2° at slow and 47.1° at fast, against at least 55° (margin bench). With the fourth band unit of the ring at twice its capacitance in the schematic and the drawing, the least band overlap of the ring alone falls to 2.34% at tt. With the ring's band switches hooked to the enable lines in reverse order in the drawing only, LVS of `signoff/ring.toml` fails. The faults run on the short benches, so they take under two minutes.

## Tools

The project needs ngspice 45 with OSDI, xschem, Magic 8.3, Netgen and KLayout (with its Python module for the layout pictures), GNU make, gcc, Icarus Verilog, Verilator, Yosys with read_slang, the OpenROAD flow scripts for ihp-sg13g2 under `/opt/orfs` with their `openroad`, Python 3.11 with numpy, matplotlib, pytest and cocotb, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. Only a verdict of SIGNOFF PASS from `signoff run` on each configuration in `signoff/` counts as signed off: `wimquad.toml` (kind models, every row of the specification) and `ring.toml` and `phbuf.toml` (kind analog, the drawn blocks alone). SIGNOFF OPEN means that every failing item is on the pending list.

## Use

| Command | What it does |
|---|---|
| `make test` | Installs the Python packages and runs the unit tests of the measurements, the model and the logic bench's helpers. |
| `make lint` | Lints ctrl in Verilator, reads it with Yosys (read_slang) and compiles it in Icarus. |
| `make logic` | Runs the logic bench: ctrl in Verilator around the model, with its reset test in Icarus. |
| `make sw` | Builds the C bring-up library `build/sw/libwimquad.so` with gcc. |
| `python3 -m logic.bringup` | Runs the bring-up bench: the C library through ctypes against ctrl in Icarus around the model. |
| `make flow` | Places and routes ctrl with the stock OpenROAD flow into `build/flow` and prints its violations, slack at slow and fast, cells and power (`python3 -m flow.run`); `make flow-png` draws the routed layout. |
| `make model CORNER=tt` | Runs every block fit and the noise runs at a corner, then the model, and plots the tuning curves and the phase noise by source. |
| `make loop CORNER=tt RATE=2.4` | Runs the oscillator bench and the transistor loop at a corner and rate, and plots the lock transient. |
| `make model-sweeps` | Sweeps the model's trim over 300 mismatch seeds at every rate and four trim step tables, and over every sclk ratio up to q = 64 in the sclk range under the datasheet's spread. |
| `make bench-NAME CORNER=slow` | Runs the block bench `benches/NAME_tb.sp` at a corner, or at a crossing (`slow_cold`, `fast_hot`, `ss_bcs`, `ff_wcs`). |
| `make layouts` | Runs the Magic script of each drawn block (`cells/ring/layout.tcl`, `cells/phbuf/layout.tcl`), which writes `build/layout/BLOCK.gds` from kit devices, then holds each to the kit's latch-up rule LU.b on every part of its N+ active (`scripts/substrate_ties.py`: a substrate tie within 20 µm, which the kit's deck checks only for an N+ active with no tie that near at all) and fails a layout that breaks it. |
| `make annotated` | Extracts the drawn blocks with `signoff extract` and adds the wiring capacitance of the extraction to their schematic devices (`scripts/annotate.py`), the netlists that the loop's benches simulate. `make loop`, `make osc` and `make model` build them first, and a bench run by hand without them stops with an error that names this target. |
| `python3 -m wimquad.phases --corner slow --rate 3.2` | Runs the phases bench by hand on the nominal models (the sign-off run gives it its mismatch samples). |
| `$PYTHON_EXE scripts/layout_png.py BLOCK` | Draws the picture of a layout in `doc/plots` with KLayout. |

`bash .ci/run` is the continuous-integration job: it installs what is missing, builds the netlists, the bring-up library, the layouts and the annotated netlists, runs `make test` and `make lint`, then `signoff run` on every configuration in `signoff/`, the drawn blocks' beside the main one, and prints `signoff/pending`. Every simulation of the main configuration takes one of as many slots as the machine has cores, the loop bench's first, and the flow runs on four threads beside them. The clean-clone run of commit ef9f86a on a machine of 8 cores with nothing else running took 29.5 minutes of wall time and 215 CPU minutes: 27.8 minutes for the specification rows of the main configuration and 1.6 for its faults. Its longest benches were the flow (42.6 CPU minutes on four threads, 24.4 minutes of wall time beside the simulations), the loop bench (8.2 to 11.8 CPU minutes a corner and rate), the model bench's block fits (5.6 to 7.2) and the phases bench (5.2 to 6.0 a run). The run of commit d5182dd on the same machine printed the same figures in 35.4 minutes and 266 CPU minutes, the flow alone taking 53.8 CPU minutes, and the CI of commit 518d0fe on another machine of 8 cores took 43.2 minutes, so the 45 minutes that CI is held to leave little room there (the note on bench cost).

| Folder | Contents |
|---|---|
| `cells/NAME/` | xschem schematic and symbol of each leaf block, the block's source, and for the ring and the phase buffer the Magic script of its layout |
| `cells/wimquad.spice` | hand-written top level with the estimated route loads |
| `benches/` | block testbenches |
| `rtl/` | ctrl in SystemVerilog |
| `sw/` | bring-up code in C and the register header |
| `flow/` | ctrl's configuration and constraints for the stock OpenROAD flow, and the script that runs it and reads its reports |
| `logic/` | the logic and bring-up benches (cocotb on Verilator and Icarus) and the sclk zone generator |
| `model/` | the sampled loop model, its noise, spur and trim path |
| `wimquad/` | bench scripts (oscillator, block fits, noise runs, model and loop benches, plots) and the waveform measurements |
| `signoff/` | sign-off configurations, the copies of the locked limits and the pending list |
| `tests/` | unit tests, and in `tests/faults/` the planted faults that the sign-off run applies to a copy |
| `doc/` | datasheet, the ctrl reference, design review, design notes and plots |

Every schematic under `cells/` is its block's source and is edited in xschem. `rtl/ctrl_zones.svh` is generated by `python3 -m logic.zones` from the model and says so in its first line.
