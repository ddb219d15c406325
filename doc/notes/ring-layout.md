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

191 um x 158 um (ring.area_um2 = 30,288). From the bottom up:

| Rows | Content |
|---|---|
| band decoder | 17 NMOS in a row and 17 PMOS in a row above it (one continuous NWell tied to vcore), each with the band inputs below and the drains and sources above. Drawn once, at the left. |
| capacitor row 0 | the banks of in (left) and qn (right): per output the fixed cap_cmim and the seven units side by side, each unit's switch under its bottom plate with its own substrate tap. The enable lines en1..en7 and vss run below the switches across both halves. |
| capacitor row 1 | the banks of ip (left) and qp (right), drawn as row 0 |
| tails | M1 (64 fingers, itune) and M2 (28 fingers, ilatch) per stage, gates down to itune and ilatch, stripes up to the tail and vss |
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
outputs, on top of the devices that the schematic already has:

| Node | Total (fF) | to vss (fF) | largest couplings (fF) |
|---|---|---|---|
| ip | 35.4 | 21.5 | latcha 3.6, in 3.3, tailb 1.1 |
| in | 35.1 | 22.6 | ip 3.3, latcha 1.4, qp 1.1 |
| qp | 34.2 | 19.7 | latchb 3.6, qn 3.4, in 1.1 |
| qn | 34.9 | 23.6 | qp 3.4, latchb 1.4, taila 0.8 |

The largest spread between the outputs is 1.2 fF (ip against qp). The first drawing had the output tracks on
adjacent slots and the two bridges 1.6 um apart: 66 to 71 fF a node, with 8.4 fF between ip and in, and a
spread of 4.7 fF; the empty slots and the wider bridge spacing halved it. Other nodes: itune 62.5 fF
(128 gate straps and its track), ilatch 28.0 fF, taila 45.3 fF, tailb 45.8 fF, latcha and latchb 25.5 fF.
All of Magic's wiring capacitance in the cell: ring.wiring_fF = 886.

## Extracted against schematic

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

`signoff run signoff/ring.toml --out /tmp/ring_so` at commit 1a8386a: SIGNOFF PASS (DRC zero in the kit's
KLayout deck, LVS matched, the fault caught), 483 CPU s in all, 4 min 36 s of wall time.

| Corner | Period (ps) | quadrature_error_ps | CPU of the bench (s) |
|---|---|---|---|
| tt | 316.6 | 0.195 | 142 |
| slow | 395.3 | 0.202 | 136 |
| fast | 242.3 | 0.187 | 157 |

The four spacings run long, short, long, short (tt: 79.29, 78.95, 79.27, 79.08 ps): ip to qp and in to qn
are about 0.3 ps longer than qp to in and qn to ip. The schematic ring in the same bench gave 0.094 ps at tt
(a by-hand run, 1.6 ps steps). What adds the other 0.1 ps on the drawn ring (the I/Q spread of 1.2 fF in the
drawing, the layout's slower edges) was not separated.

## Not done

- band_temperature_drift at fast misses on the drawn ring (+143 mV); the cause is the tail nodes' wiring
  capacitance (ring-layout-drift.md), and the layout was not redrawn for it.

- No resistance extraction (the configuration keeps "c"), no mismatch, no phase noise of the drawn ring.
- The top-level routes from the ring's ports to v2i, the dividers and the phase buffers are not drawn; the
  estimated loads cw_* in cells/wimquad.spice stand for them.
