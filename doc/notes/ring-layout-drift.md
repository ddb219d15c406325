# Band-4 temperature drift of the extracted ring at fast (open)

With the drawn ring, the oscillator bench misses band_temperature_drift at fast: +143.1 mV against at most
60 mV (`signoff sim signoff/zz_ring.toml osc --corner fast --out /tmp/ring_osc_fast`, see
ring-layout-recentring.md). tt (+40.9 mV) and slow (-27.0 mV) hold. Band 4 chosen at -40 °C and heated to
105 °C runs about 4.9% slower at the same vctrl in the extracted ring, against about 1% in the schematic.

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

## State

Open: band_temperature_drift at fast, +143 mV on the drawn ring. The band plan cannot move it. To meet 60
mV the tail nodes' wiring would have to fall to about a quarter (under about 10 fF on taila and 5 fF on
latcha), for example with the tails drawn under the npn rows so that the drains meet the emitters directly
instead of through a 57 um track and a bridge; that was not tried. The ring's sensitivity to its tail
capacitance is a design question too (the schematic has no margin for it): a tail with less drain area, or a
bench row that bounds the tail capacitance, would make it visible before layout.
