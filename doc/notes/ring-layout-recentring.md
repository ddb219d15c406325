# Re-centring the band plan on the extracted ring (FL3)

Design review FL3 asked for a band plan with equal relative steps and enough span that both the schematic and
an extracted ring meet range (osc.low_ghz at most 2.4 GHz, osc.high_ghz at least 3.2 GHz) and a 3% overlap
at every corner. The graded thermometer plan (ring-band-steps.md) was sized for an extracted ring 15% slower
everywhere. This note records each plan tried on the drawn ring.

Runs: `signoff sim signoff/zz_ring.toml osc --corner X --out /tmp/ring_osc_X`, where signoff/zz_ring.toml
(not committed) is signoff/wimquad.toml with `layout = "build/layout/ring.gds"` and `schematic =
"build/cells/ring.spice"` on the ring's [[cell]], and every band held 1.4 times as long as wimquad/osc.py
holds it (ring-layout-osc-holds.md). Layout of commit 1dc3042 (cells/ring/layout.tcl unchanged since).

## Attempt 1: the plan as it stands (no change)

Fixed cap_cmim 9.45 um, units 5.67, 5.43, 5.20, 4.96, 4.72, 4.49, 4.28 um with switches of w 5.3 to 3.1 um.

| Corner | Chain, extracted (GHz) | Chain, schematic (GHz) | Least overlap, extracted / schematic (%) | Band-4 drift, extracted (mV) | Stopped at vctrl = 0 | osc CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.865 to 4.472 | 1.845 to 4.861 | 7.43 / 7.32 | +40.9 | 0 | 964 |
| slow | 1.549 to 3.456 | 1.555 to 3.809 | 4.80 / 4.88 | -27.0 | 0 | 886 |
| fast | 2.338 to 5.998 | 2.272 to 6.466 | 9.95 / 10.43 | +143.1 | 0 | 1157 |

Range and overlap hold at every corner: the slow top is 3.456 GHz (8.0% above 3.2 GHz), the fast bottom
2.338 GHz (2.6% below 2.4 GHz), the least overlap 4.80% at slow. The layout's capacitance, about 35 fF a node
and mostly fixed, slows the top band by 8 to 9% and leaves the bottom band where it was (1% faster at tt,
3% faster at fast than the schematic's figures, which came with older neighbouring cells), so the span
narrows from the top and the overlaps barely move. The band plan was therefore not changed.

The fast corner misses band_temperature_drift: +143 mV against at most 60 mV (the schematic gives +25 mV
in the same reduced run, see below). That is not a range or overlap question and a band plan does not move
it; it is open, see ring-layout-drift.md.

The fast bottom's margin of 2.6% is thin: the ring's bottom at fast moves up with the layout instead of
down. If more margin is wanted there, the fixed capacitor is the knob (a larger fixed capacitor lowers every band,
the bottom most), at the cost of the slow top's 8%.

## The plan on the redrawn tails

With the tails redrawn against the band-4 drift (ring-layout-drift.md, layout of commit 77d739b), the ring
loses the speed-up that its tail capacitance gave and the chain moves down at every corner (`signoff sim
signoff/zz_ringfix.toml osc --corner X`, slow with the 1.4-times holds; figures in ring-layout.md):

| Corner | Chain (GHz) | Least overlap (%) | Band-4 drift (mV) |
|---|---|---|---|
| tt | 1.739 to 4.117 | 7.98 | -0.7 |
| slow | 1.466 to 3.260 | 5.38 | +27.4 |
| fast | 2.138 to 5.382 | 11.19 | +36.7 |

Range and overlap still hold, and the plan was left as it is. The margins have swapped ends: the slow top
is now 1.9% above 3.2 GHz and the fast bottom 10.9% below 2.4 GHz. Shrinking the fixed capacitor (9.45 um)
would lift every band and even them out; that is a schematic change and needs every corner
rerun.
