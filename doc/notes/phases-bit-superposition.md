# Phases bench: trim curve from single-bit weights

The first form of the phases bench measured each buffer at code 0, at the five codes that switch one bit of the offset-binary word alone (1, 2, 4, 8 and 16) and at code -31, and built the other 57 codes by adding the bit weights. On the slow corner at 3.2 GHz, with mismatch (three samples, `signoff sim signoff/wimquad.toml phases --corner slow --at rate_ghz=3.2`, schematic), the sum predicted code +31 between 6.8 and 7.8 ps later than the run measured it, against a range of about 28 ps. The trimmed spacings on transistors then missed those that the curves predicted by up to 2.5 ps.

## Cause

The delay is sublinear in the switched load. Each bit's weight was measured on top of code 0, where the trimmed nodes carry 32 units, so the five small bits together overstate the step near the top of the range, where the same nodes carry up to 63 units. The phase buffer's own bench shows the same shape at slow, with steps of 0.98 ps at the bottom of the range and 0.75 ps at the top (the note on the phase buffer's design).

## Fix

The bench now measures each buffer where the trim will use it. A coarse run at the tuned band and vctrl and the sampler apertures predict each buffer's code. The sweep then takes every buffer through the five codes around its own prediction in one run, together with code 0, and takes the ends of the range (c0 at ±16, the move by which ctrl learns the step, the others at ±31). The table is linear between the measured codes. The bench prints how many of the codes that ctrl settles on lie outside the measured ones (`codes_interpolated`).
