# The oscillator bench's holds are too short for the extracted ring

With the drawn ring in the oscillator bench (signoff/wimquad.toml copied to an uncommitted
signoff/zz_ring.toml whose ring [[cell]] has `layout = "build/layout/ring.gds"`), `signoff sim
signoff/zz_ring.toml osc --corner slow` stopped in its second run:

    v0p5700_upper, band 6: not settled, periods of 342.95 and 344.37 ps before 7.07e-09 s

wimquad/osc.py holds each band for a fixed time (HOLDS, sized for the schematic's slow-corner top of 3.9
GHz) and only ever shortens the holds for a faster ring (`timing` clips its scale at 1). The extracted ring
runs about 9% slower at the top at slow, and a band step takes about three periods to settle within 0.3%
(for example 340.5, 347.8, 349.1, 349.3 ps after band 6 to 5), so the last two periods of a hold did not yet
agree. An attempt to lengthen the holds by setting `osc.HOLDS` from the command line changed nothing, because
`schedule` binds HOLDS as a default argument when the module loads, and failed the same way at band 5.

The runs of the drawn ring in doc/notes/ring-layout.md therefore use, in zz_ring.toml only,

    command = "python3 -c 'import sys, wimquad.osc as o; o.schedule.__defaults__ = (1.0, o.SETTLE, tuple(1.4 * h for h in o.HOLDS)); sys.exit(o.main())'"

which holds every band 1.4 times as long, at about 1.4 times the CPU. wimquad/osc.py is not the ring's file:
its holds (or a `timing` that may also lengthen them for a slower ring) need that change before
signoff/wimquad.toml simulates the drawn ring.

## The first run is still held at the schematic's times

wimquad/osc.py now stretches the holds of a ring slower than the slow corner's top, but only for the runs
after the first, because the first run is the one that measures the ring's speed. With the redrawn tails
(ring-layout-drift.md), whose ring runs about 6% slower at the slow corner's top than the drawing before,
the first run at slow stops in the same way:

    v0p7980_upper, band 6: not settled, periods of 328.83 and 329.92 ps before 7.07e-09 s

(`signoff sim signoff/zz_ringfix.toml osc --corner slow --out /tmp/ringfix_slow`, where zz_ringfix.toml is
signoff/wimquad.toml with the drawn ring and no change to the bench; layout of commit 77d739b). Band 7 of that
run had settled at 3.257 GHz. The slow-corner runs of the redrawn ring therefore again use the 1.4-times
command above, in an uncommitted signoff/zz_ringfixh.toml; tt and fast run the bench unchanged. The first
run's holds (or the slow top that sizes them, SLOW_TOP = 3.9 GHz) need the same allowance before
signoff/wimquad.toml simulates the drawn ring at slow.
