# Ring layout

The ring (cells/ring/ring.sch) is drawn by one Magic Tcl script, cells/ring/layout.tcl, which `make layouts`
(or `make build/layout/ring.gds`) runs in `magic -dnull` to write build/layout/ring.gds. The script places
kit devices only: Magic's own generators of the kit for the MOS (`sg13_lv_nmos`, `sg13_lv_pmos`), the rppd
loads and the cap_cmim units, and the kit's fixed npn13G2 cell from sg13g2_pr.gds, read after
`gds readonly true`. It draws every wire itself. Picture: doc/plots/ring_layout.png
(`$PYTHON_EXE scripts/layout_png.py ring`, which ran as it was).

The schematic did not change: each npn13G2 of Nx=2 is drawn as two npn13G2 cells of one emitter, which LVS
takes as Nx=2, and each tail source (m = 32 or 14 of w 4u ng 2) as one generated device of 64 or 28 fingers
of w 2 um, l 0.5 um, which is the same total width in fingers of the same width.

## Floorplan

191 um x 163 um (ring.area_um2 = 31,207). From the bottom up:

| Rows | Content |
|---|---|
| band decoder | 17 NMOS in a row and 17 PMOS in a row above it (one continuous NWell tied to vcore), each with the band inputs below and the drains and sources above. Drawn once, at the left. |
| capacitor row 0 | the banks of in (left) and qn (right): per output the fixed cap_cmim and the seven units side by side, each unit's switch under its bottom plate with its own substrate tap. The enable lines en1..en7 and vss run below the switches across both halves. |
| capacitor row 1 | the banks of ip (left) and qp (right), drawn as row 0 |
| tails | M1 (64 fingers, itune) and M2 (28 fingers, ilatch) per stage, gates down to itune and ilatch. Each stripe is contacted over its middle 30% only: the tail's stripes meet a Metal3 bar over the device, and the vss stripes reach down on Metal1 to a Metal1 and Metal2 bar above the gate contacts. A substrate tap at each end of each device, and a third above the middle of M1, strapped up to the vss track of the tails' channel, keep every part of the tails within 20 um of a tie (the kit's latch-up rule LU.b) |
| npn row 1 | the input pairs, Q1 Q2 Q2 Q1 per stage (common centroid) |
| npn row 2 | the latches, Q3 Q4 Q4 Q3 per stage |
| loads | the four rppd (w 4, l 6) |

The npn rows and the loads sit next to the axis, so that the bases' tracks, which cross from one stage to the
other, stay short (about 55 um). The top plates of a bank are joined on TopMetal1 in a bus above the caps, and
one via stack at the bus's inner end takes the output down to Metal3.

Wiring follows one pattern: every pin has a vertical Metal2 strap to its net's horizontal Metal3 track in a
channel beside its row, and the tracks of one net in different channels are joined by vertical Metal4
bridges. The output tracks have empty slots between them, and the two outputs' bridges from the banks to the
npn channels run 5 um apart.

The tail nodes (taila, tailb, latcha, latchb) are the exception, because every fF on the pairs' common
emitters raises the ring's band-4 drift over temperature (ring-layout-drift.md). Their device bars rise to
the tails' channel only at the end nearest the bridge, the bridges run on Metal5, and the emitter tracks lie
at the top of the npn channels, next to the npn rows, with an empty slot below them. No vss strap or track
runs beside a tail: the input tail's middle tap and its strap sit 0.5 um above the tail's poly ends, 1.5 um
or more above its Metal3 bar.

## Substrate ties

The kit's latch-up rule LU.b allows at most 20 um from any part of N+ active outside the N-well to a
substrate tie. The kit's KLayout deck, as the sign-off runs it, flags only an N+ active with no tie within
20 um at all, so `make layouts` measures every part with scripts/substrate_ties.py and fails a layout that
breaks the rule. On the layout as now drawn the farthest part is 17.4 um from a tie, in the decoder's NMOS
row (make layouts on commit a664e1c; the phase buffer's farthest is 7.7 um). The middle
tap of M1 is what keeps its 56.6 um of fingers within the rule (the note on the ring's substrate ties).

## Symmetry

The left half (stage a: Q1 to Q4, M1, M2, the loads of in and ip, and the banks of in and ip) is drawn once.
The right half is its mirror image about the vertical axis, with the nets renamed in -> qn, ip -> qp,
qn -> ip, qp -> in, taila -> tailb and latcha -> latchb. That renaming takes each device of stage a onto
its twin of stage b (Q1 (in, qn) to Q5 (qn, ip), Q2 to Q6, Q3 to Q7, Q4 to Q8), so I and Q get the same
devices, the same straps and the same bridges, mirrored. Every device used is symmetric in x, so the mirrored
half places the same generated cells. The four banks are identical; only the two banks of a row are mirrored.

What is not mirrored: the four output tracks that cross between the stages lie at different heights in their
channels, and the decoder and the enable lines sit at the left. The extraction shows what that leaves.

## What the extraction adds

`signoff extract signoff/ring.toml ring` (Magic, capacitance only) gives these wiring capacitances on the
outputs, on top of the devices that the schematic already has (layout of commit 77d739b):

| Node | Total (fF) | to vss (fF) | largest couplings (fF) |
|---|---|---|---|
| ip | 34.5 | 23.2 | in 3.4, latcha 1.3, itune 0.8 |
| in | 35.9 | 23.6 | ip 3.4, latcha 1.4, qp 1.1 |
| qp | 33.5 | 21.4 | qn 3.5, latchb 1.3, in 1.1 |
| qn | 35.7 | 24.0 | qp 3.5, latchb 1.4, taila 1.1 |

The largest spread between the outputs is 2.4 fF (in against qp), and 1.0 fF between mirrored twins (ip
against qp). It was 1.2 fF before the tails were redrawn, when the emitter tracks lay at the bottom of the
npn channels. The first drawing had the output tracks on adjacent slots and the two bridges 1.6 um apart: 66
to 71 fF a node, with 8.4 fF between ip and in, and a spread of 4.7 fF; the empty slots and the wider bridge
spacing halved it.

Other nodes:

| Node | Total (fF) | Before the tails were redrawn (fF) |
|---|---|---|
| taila, tailb | 18.4, 18.3 (13.2 to vss) | 45.3, 45.8 (38.4 to vss) |
| latcha, latchb | 12.7 (8.7 to vss) | 25.5 (18.6 to vss) |
| itune | 74.5 | 62.5 |
| ilatch | 33.4 | 28.0 |

itune and ilatch gained because the tails' vss bar runs just above their gate contacts; both are bias nodes
with several hundred fF of gate capacitance of their own. All of Magic's wiring capacitance in the cell:
ring.wiring_fF = 831 (886 before the tails were redrawn).

## Oscillator bench on the redrawn ring

The oscillator bench (`osc`) on the ring as now drawn (layout of commit 77d739b), through an uncommitted copy
of signoff/wimquad.toml whose ring [[cell]] has `layout = "build/layout/ring.gds"` and `schematic =
"build/cells/ring.spice"` (signoff/zz_ringfix.toml):
`signoff sim signoff/zz_ringfix.toml osc --corner X --out /tmp/ringfix_X`. tt and fast ran the bench as
committed. At slow its first run does not settle (ring-layout-osc-holds.md), so slow ran with every hold 1.4
times longer (signoff/zz_ringfixh.toml, `--out /tmp/ringfix_slow2`).

| Corner | Chain (GHz) | Least overlap (%) | Band-4 drift (mV) | Stopped at vctrl = 0 | CPU (s) |
|---|---|---|---|---|---|
| tt | 1.739 to 4.117 | 7.98 | -0.7 (to 105 °C) | 0 (1.632, 3.293 GHz) | 827 |
| slow | 1.466 to 3.260 | 5.38 | +27.4 (to -40 °C) | 0 (1.382, 2.709 GHz) | 1257 |
| fast | 2.138 to 5.382 | 11.19 | +36.7 (to 105 °C) | 0 (1.980, 4.079 GHz) | 1026 |

Every row of the bench is met at every corner, except that signoff did not judge the drift at tt: it takes
a figure under 1 mV against a limit of 60 mV for one printed in the wrong unit and asks for `as_printed =
["drift_vctrl_abs_mv"]` on the bench. The bench's figure is drift_vctrl_mv = -0.691.

The fault tests/faults/ring_unit_doubled.patch, applied to a copy of the tree with the drawn ring rebuilt,
is still caught at tt: band_overlap reads 2.29% against at least 3%.

Less capacitance on the tails also removes the speed-up that it gave the ring, so the chain moved down: the
slow top from 3.456 to 3.260 GHz, 1.9% above the 3.2 GHz it must reach, and the fast bottom from 2.338 to
2.138 GHz, 10.9% below 2.4 GHz. The band plan was not changed. A smaller fixed capacitor would lift every
band and even out the two margins (ring-layout-recentring.md).

Band by band at tt (GHz at vctrl 0.36, 0.6, 0.84 V):

| Band | Low | Mid | High | Kvco / f (1/V) | Overlap (%) |
|---|---|---|---|---|---|
| 0 | 1.739 | 1.906 | 2.096 | 0.389 | |
| 1 | 1.928 | 2.115 | 2.328 | 0.394 | 7.98 |
| 2 | 2.139 | 2.348 | 2.581 | 0.392 | 8.10 |
| 3 | 2.374 | 2.601 | 2.862 | 0.391 | 8.01 |
| 4 | 2.626 | 2.877 | 3.160 | 0.387 | 8.27 |
| 5 | 2.897 | 3.170 | 3.476 | 0.380 | 8.32 |
| 6 | 3.184 | 3.477 | 3.799 | 0.368 | 8.38 |
| 7 | 3.480 | 3.786 | 4.117 | 0.351 | 8.39 |

## Extracted against schematic (before the tails were redrawn)

The oscillator bench (`osc`) on the drawn ring, through an uncommitted copy of signoff/wimquad.toml
(signoff/zz_ring.toml) whose ring [[cell]] has the layout, holding every band 1.4 times longer than
wimquad/osc.py does (see ring-layout-osc-holds.md):
`signoff sim signoff/zz_ring.toml osc --corner X --out /tmp/ring_osc_X` at commit 1dc3042's layout.
The schematic figures are those of the design before the layout (the ring's schematic is unchanged).

| Corner | Chain, extracted (GHz) | Chain, schematic (GHz) | Least overlap, extracted / schematic (%) | Drift, extracted (mV) | Stopped at vctrl = 0 | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.865 to 4.472 | 1.845 to 4.861 | 7.43 / 7.32 | 40.9 (to 105 °C) | 0 (1.748, 3.628 GHz) | 964 |
| slow | 1.549 to 3.456 | 1.555 to 3.809 | 4.80 / 4.88 | -27.0 (to -40 °C) | 0 (1.459, 2.918 GHz) | 886 |
| fast | 2.338 to 5.998 | 2.272 to 6.466 | 9.95 / 10.43 | +143.1 (to 105 °C), over 60 | 0 (2.160, 4.661 GHz) | 1157 |

Band by band at tt, extracted (GHz at vctrl 0.36, 0.6, 0.84 V) and the ratio of the high end to the
schematic's:

| Band | Low | Mid | High | Kvco / f (1/V) | Overlap (%) | High / schematic high |
|---|---|---|---|---|---|---|
| 0 | 1.865 | 2.047 | 2.252 | 0.394 | | 1.014 |
| 1 | 2.079 | 2.284 | 2.514 | 0.396 | 7.69 | 1.006 |
| 2 | 2.322 | 2.548 | 2.797 | 0.388 | 7.62 | 0.995 |
| 3 | 2.588 | 2.834 | 3.118 | 0.389 | 7.47 | 0.982 |
| 4 | 2.876 | 3.147 | 3.446 | 0.377 | 7.75 | 0.970 |
| 5 | 3.184 | 3.474 | 3.790 | 0.364 | 7.60 | 0.954 |
| 6 | 3.505 | 3.810 | 4.137 | 0.345 | 7.51 | 0.938 |
| 7 | 3.830 | 4.142 | 4.472 | 0.323 | 7.43 | 0.921 |

(schematic high ends from ring-design.md's tt table.) The layout's capacitance is mostly fixed per node, so
it slows band 7 by about 8% and band 0 not at all; the bottom even reads about 1% faster than the
schematic's figure, which was measured with older neighbouring cells. Because the top bands slow most, their
steps shrink and the overlaps stay where they were (slow: 4.80 to 4.98% band by band, against 4.9 to 5.5% on
the schematic). The slow top of 3.456 GHz keeps 8% above 3.2 GHz.

## Quadrature

ring.quadrature_error_ps (signoff/ring.toml, bench `ring`: `python3 -m wimquad.ring_quad`, band 4 at
vcore/2, one transient of the oscillator deck with v2i, div2 on I, div2dummy on Q and the four phase buffers
each with its sampler and 60 fF; the drawn ring extracted, its neighbours from their schematics):

`signoff run signoff/ring.toml --out /tmp/ringfix_so` on the layout of commit 77d739b: SIGNOFF PASS (DRC zero
in the kit's KLayout deck, LVS matched, the fault caught), about 6 min of wall time.

| Corner | Period (ps) | quadrature_error_ps | CPU of the bench (s) | Before the tails were redrawn (ps) |
|---|---|---|---|---|
| tt | 347.4 | 0.234 | 161 | 0.195 |
| slow | 423.2 | 0.237 | 150 | 0.202 |
| fast | 274.4 | 0.224 | 177 | 0.187 |

The four spacings run long, short, long, short (tt: ip 86.98, qp 86.63, in 87.04, qn 86.80 ps): ip to qp
and in to qn are about 0.3 ps longer than qp to in and qn to ip, as before the redraw. The schematic ring in
the same bench gave 0.094 ps at tt (a by-hand run, 1.6 ps steps). What adds the rest on the drawn ring (the
spread of 1.0 to 2.4 fF between the outputs, the layout's slower edges) was not separated.

## Not done

- The tails' vss bar (Metal1 and Metal2, 0.33 um wide and up to 57 um long) carries the tail current to the
  taps at the ends of each device; its resistance is not extracted and was not simulated.
- The slow top has 1.9% of margin over 3.2 GHz on the redrawn ring; the band plan was not re-centred.
- No resistance extraction (the configuration keeps "c"), no mismatch, no phase noise of the drawn ring.
- The top-level routes from the ring's ports to v2i, the dividers and the phase buffers are not drawn; the
  estimated loads cw_* in cells/wimquad.spice stand for them.
