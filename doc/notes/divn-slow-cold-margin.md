# divn: input stage too slow at ss and -40 °C

With its real driver, the second div2, divn stopped at the slow-and-cold crossing (ss, wcs, -40 °C, vdd 1.425 V, vcore 1.14 V). In the chain testbench (benches/divchain_tb.sp, schematic) the ring-level source at 4.73 GHz, 10% above the top of the slow ring, gave divn 209 mV peak to peak on each side at 1.18 GHz, and fb gave no edge at all in divide by 6. The earlier block testbench with 300 mV sines had read an fmax of 1.4 GHz at this crossing, which hid the loss.

The cause is the supply of the input stage. Each AC-coupled first inverter biases itself at its trip point, and at ss, -40 °C and 1.14 V both of its devices sit below threshold there. A 1u/2u inverter then carries 3.6 µA, so its gain-bandwidth into the second inverter is too small for a 1.2 GHz input of about 100 mV amplitude.

The first inverters, the second inverters and the weak cross-coupled pair now run from vdd, which was already a port of the cell and connected at the top level. The same inverter on 1.425 V carries 28.6 µA at its trip point at ss and -40 °C. The clock drivers and the counter stay on vcore. Their gates take the vdd swing, which is within the 1.575 V gate limit of the low-voltage devices, and the PMOS of each clock driver is simply held further off. The currents above come from an operating-point run of the inverter alone with the slow-cold models.

| Case, chain testbench, schematic, slow and cold | Before | After |
|---|---|---|
| 4.73 GHz ring input, divide by 6 | no fb edge | exact |
| 4.73 GHz ring input, divide by 7 and 8 | not run | exact |
| divn input from the second div2 at 4.73 GHz | 216 mV | 209 mV |

The cost is supply current from vdd. At tt the block takes 0.34 mW from vdd and 0.07 mW from vcore with a 5.94 GHz ring input and divide by 8, against its 1 mW budget.
