# phbuf_next: power above 5 mW at tt

The output stages are set by the slew into the sampler and 60 fF at slow, so the power was brought under 5 mW at tt in the stages ahead of them. The steps, all from the phbuf_next bench's power reading at code 0 (or the same reading in a static deck of eleven codes), were:

| Change | Power at tt (mW) |
|---|---|
| three output stages at fanout 2.5 with P/N 2.5, tails 0.3 mA, three small inverters a side | 5.22 |
| tails 0.25 mA with loads 19% longer, same swing | 5.06 |
| latch at a third of the inverter that drives it, units 10% wider for the range | 5.16 |
| small inverters 20% narrower, output stages 10% narrower (driver 54/21.6 µm) at the same fanout | 4.80 |

A split with one zero-volt source for each group of devices, at tt and code 0 before the last step, gave 0.81 mW for the two CML stages and their loads, 0.08 mW for the bias, 0.74 mW for the three small inverters of both sides, 0.44 mW for the inverters that drive za and zb, 0.61 mW for the first output stage, 1.14 mW for the second and 1.42 mW for the driver. The driver then slewed 44.2 mV/ps at slow, and 42.0 mV/ps after the last step.
