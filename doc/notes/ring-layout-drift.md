# Band-4 temperature drift of the extracted ring at fast

With the drawn ring of commit 1dc3042, the oscillator bench missed band_temperature_drift at fast: +143.1 mV
against at most 60 mV (`signoff sim signoff/zz_ring.toml osc --corner fast --out /tmp/ring_osc_fast`, see
ring-layout-recentring.md). tt (+40.9 mV) and slow (-27.0 mV) hold. Band 4 chosen at -40 °C and heated to
105 °C runs about 4.9% slower at the same vctrl in the extracted ring, against about 1% in the schematic.
The cause was the wiring capacitance of the tail nodes. With the tails redrawn (below) the bench reads
+36.7 mV at fast.

## Runs

A reduced copy of the bench's drift measurement, at fast: band 4 at vcore/2 at -40 °C, and at vcore/2 -+ 80
mV at 105 °C, through `wimquad.osc.sweep` with the same header, neighbours and 1.4-times holds
(/tmp/drift/drift.py; about 3 CPU minutes each). Each run changes only the ring's netlist:

| Ring netlist | f at -40 °C (GHz) | f at 105 °C, 0.55 / 0.71 V (GHz) | Drift (mV) |
|---|---|---|---|
| schematic (build/cells/ring.spice) | 4.171 | 4.002 / 4.259 | +25.3 |
| extracted (signoff's, as the osc run used) | 4.128 | 3.815 / 4.039 | +143.0 |
| A: extracted devices, no wiring capacitors | 4.112 | 3.981 / 4.237 | +2.0 |
| B: schematic devices plus all 343 wiring capacitors of the extraction | 4.172 | 3.833 / 4.056 | +162.5 |
| B1: schematic plus the 128 capacitors on the units' bottom plates | 3.970 | 3.831 / 4.075 | +10.9 |
| B2: schematic plus the other 215 | 4.369 | 3.988 / 4.220 | +183.1 |
| B2a: schematic plus the 19 on itune and ilatch | 4.224 | 4.039 / 4.296 | +35.2 |
| B2b: schematic plus the other 196 | 4.323 | 3.963 / 4.194 | +168.6 |
| C1: schematic plus the 24 of B2b between the ring's own nets (outputs, tails) | 4.053 | 3.875 / 4.119 | +36.6 |
| C2: schematic plus the other 172 of B2b (to vss, enable and band lines, decoder, vdd) | 4.460 | 4.097 / 4.341 | +157.9 |
| D1: schematic plus the 4 of C2 on the tail nodes (taila, tailb 38.4 fF, latcha, latchb 18.6 fF to vss) | 5.045 | 4.560 / 4.833 | +204.5 |
| D2: schematic plus the other 168 of C2 | 3.732 | 3.611 / 3.835 | +6.3 |
| E50: as D1 with the four at half (19.2 and 9.3 fF) | 4.600 | 4.289 / 4.557 | +105.7 |
| E25: as D1 with the four at a quarter (9.6 and 4.7 fF) | 4.379 | 4.147 / 4.409 | +61.8 |

So the devices as drawn are not the cause (A), the wiring capacitance is (B). The bottom-plate capacitance
slows the ring by about 5% at every temperature, as expected, and leaves the drift small (B1). The
capacitors of B2 do the opposite of what added capacitance should: they make the ring faster at -40 °C
(4.37 against 4.17 GHz) and slower at 105 °C, so they change how the ring runs, not only its load.

The cause is the capacitance of the tail nodes, the emitters of the input pairs (taila, tailb) and of the
latch pairs (latcha, latchb), to vss. On the schematic's devices, 38 fF on each input tail and 19 fF on each
latch tail make band 4 21% faster at -40 °C (5.05 against 4.17 GHz) and the drift +204 mV; at a quarter of
that, +62 mV. The drift grows by roughly 4 mV for each fF on an input tail (with half as much on the latch
tail). A capacitor on the common emitter lets the tail current follow the switching at twice the ring's
frequency, which speeds the stages; how much depends on the npn's and the tails' temperature behaviour. The
other wiring (outputs, bottom plates, enable lines) slows the ring as expected and adds little drift.

In the drawing, each input tail carries 45.3 fF of wiring, 38.4 fF of it to vss: the track in the tails'
channel over the 64 fingers (about 57 um), 32 drain straps, the bridge to the npn channel, the track there and
the emitter straps. The schematic's own tails already put the drain junctions of 64 fingers on that node,
which the schematic's drift of +25 mV includes.

## Redrawn tails

Where an input tail's wiring sat, from Magic's extraction of the old drawing with parts of it left out: about
16 fF in the 64 fingers themselves (each drain stripe carried Metal1, Via1 and a full-height Metal2 strip
between two vss stripes drawn alike, about 0.5 fF a stripe), about 17 fF in the straps and tracks of the
tails' channel, where every drain strap ran between two vss straps and the tail's track lay beside the vss
track for 57 um, and 8.8 fF from the bridge to the npn row (emitter straps crossing five tracks, the emitter
track beside vss). The latch tails had 9.3 fF on the npn side alone, 3.5 fF of it to ip from an adjacent
track.

The tails were redrawn in three steps (cells/ring/layout.tcl). Each line gives the wiring capacitance of
taila and latcha from `signoff extract signoff/ring.toml ring` (tailb and latchb agree within 0.2 fF) and
the reduced drift check above (band 4 at fast, `wimquad.osc.sweep` with the 1.4-times holds, the extracted
ring from build/extracted/ring.spice):

| Drawing | taila total / to vss (fF) | latcha total / to vss (fF) | f at -40 °C (GHz) | f at 105 °C, 0.55 / 0.71 V (GHz) | Drift (mV) |
|---|---|---|---|---|---|
| before (commit 1dc3042) | 45.3 / 38.4 | 26.1 / 18.6 | 4.128 | 3.815 / 4.039 | +143.0 |
| 1: vias only at the top of the drain stripes, vss stripes joined by a Metal2 bar, tail track apart from vss (not committed) | 26.2 / 19.7 | 19.7 / 12.9 | 3.771 | 3.584 / 3.798 | +59.8 |
| 2: stripes contacted over their middle 30%, the tail's joined by a Metal3 bar over the device, vss by a Metal1 and Metal2 bar above the gate contacts; emitter tracks next to the npn rows (c8399c4) | 18.6 / 13.1 | 12.8 / 8.3 | 3.653 | 3.507 / 3.714 | +32.8 |
| 3: as 2, tail bridges on Metal5 and an empty slot beside each emitter track (50e3203, 77d739b) | 18.4 / 13.2 | 12.7 / 8.7 | | | not run, the full bench below |

In the last drawing, taila's 18.4 fF are about 9.3 fF in the 32 drain stripes (contacts, Via1, the Metal2
pad and Via2 of each), 2.0 fF in the Metal3 bar and 7.1 fF in the bridge, the emitter track and the emitter
straps, of which 2.6 fF couple to the outputs and 2.4 fF to itune. What remains in the device is set by its
64 fingers of w 2 um, which the schematic fixes: the bar cannot be shorter than the device, and a drain
stripe cannot carry less than its contacts and vias. Under about 8 fF on the input tail would need a tail
with fewer fingers, which is a schematic change and was not made.

Less tail capacitance also takes away the speed-up that it gave: band 4 at fast and -40 °C runs at 3.65 GHz,
12% under the schematic's 4.17 GHz, where the old drawing ran at 4.13 GHz.

## State

Met on the redrawn ring (layout of commit 77d739b). The oscillator bench with the drawn ring
(`signoff sim signoff/zz_ringfix.toml osc --corner X`, see ring-layout.md) reads band_temperature_drift
+36.7 mV at fast, +27.4 mV at slow and -0.7 mV at tt, with range, overlap and the stop at vctrl = 0 met at
every corner. The input tails carry 18.4 fF of wiring, over twice the 8 fF that was aimed at; the devices'
own 64 fingers set most of what is left. The ring's sensitivity to its tail capacitance stays a design
question: the schematic has no margin for it, and a bench row that bounds the tail capacitance would make
it visible before layout.
