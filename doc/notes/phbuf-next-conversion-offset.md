# phbuf_next: offsets after the self-biased inverter

The first conversion that toggled at every corner had one self-biased inverter on each side, followed by two inverters coupled directly (the first equal to the self-biased one, so that its trip point matched the level the bias holds). In the mismatch bench at slow, five of the twelve buffers did not toggle and the rest read 42.7 to 89.5% duty (`make bench-phbuf_next_mismatch CORNER=slow`). With the second inverter also AC-coupled and self-biased, every buffer toggled, but the duty cycle still spread with a sigma of 4.2% (44.8 to 60.0%).

The spread was located by turning the kit's mismatch off (mm_ok=0) on every device except one group, in copies of the cell run with the same deck and seed:

| Devices with mismatch | Duty sigma (%) | Rising-edge sigma (ps) |
|---|---|---|
| bias, CML stages and trim units | 0.25 | 2.54 |
| first self-biased inverter and its coupling | 0.06 | 1.05 |
| second self-biased inverter and the directly coupled third | 2.82 | 4.87 |
| fourth inverter, latch and output stages | 0.51 | 1.20 |

The self-biased inverter cancels its own offset, but the directly coupled inverter behind it slices a signal of about 0.4 V peak to peak at slow, so the trip-point difference between two minimum-length devices (several mV, with the kit's length and width mismatch) moves its edges by picoseconds. The third inverter is now AC-coupled and self-biased too, so each of the three small-signal stages holds its own input at its own trip point. The same bench then read a duty sigma of 0.88% (48.1 to 50.6%), and 0.76% (48.8 to 51.2%) with the weaker latch of the final design.
