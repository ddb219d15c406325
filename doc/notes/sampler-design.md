# Phase sampler and sampling-clock driver

## Design

Each of the four samplers takes one phase pin on the rising edge of clk and hands the bit to the logic on the falling edge of the same clk, so the word q[3:0] comes from one sample. One sclkdrv drives the clk pins of all four.

The sampler is a StrongARM sense amplifier followed by a set-reset latch of two NAND gates and a falling-edge master-slave flip-flop. d drives one NMOS input device directly, which is safe because a 1.5 V gate drive is within the kit's limit. The other input device sees a threshold of 0.625 vcore (0.75 V at tt, near half of the vdd swing on d) from an rppd divider of 30 kΩ and 50 kΩ, held by 150 fF of cap_cmim against kickback. The tail is two NMOS devices in series. The lower one (MT) is driven by clk and sets the sampling instant. The upper one (MT2) is driven by ckdb, which two long-channel inverters derive from clk about 1 ns after its rising edge. When ckdb falls, MT2 opens the tail and four extra PMOS devices precharge the amplifier again, so d sees its small precharged load for most of the high half of clk. The set-reset latch holds the decision through both precharges. The flip-flop is clocked by two local inverters, so each clk pin sees one small inverter besides the amplifier.

sclkdrv is four inverters at vcore with a taper of about 2.5. The last stage is 12 µm NMOS and 28 µm PMOS.

| Port | Cell | Direction | Description |
|---|---|---|---|
| d | sampler | input | phase pin, 0 to vdd |
| clk | sampler | input | shared sampling clock from sclkdrv |
| q | sampler | output | sampled bit, changes after the falling edge of clk |
| vcore | sampler | supply | 1.2 V at tt |
| vss | sampler | supply | ground |
| sclk | sclkdrv | input | about 97 MHz CMOS at vcore from the die |
| clk | sclkdrv | output | non-inverted copy of sclk to the four clk pins |
| vcore | sclkdrv | supply | 1.2 V at tt |
| vss | sclkdrv | supply | ground |

The sampler contains 50 MOS devices, two rppd and one cap_cmim. sclkdrv contains eight MOS devices.

## Testbench

benches/sampler_tb.sp clocks four samplers from one sclkdrv. sclk is 97.0123 MHz through 200 Ω with 50 ps edges. The clk route is a star of four 50 µm branches (26 Ω and 10 fF each), and every q is loaded by 5 fF. Each d is driven through 200 Ω with 25 ps edges. d1 to d3 carry 3.2 GHz clocks at 90°, 180° and 270°, and d0 carries a 3.2 GHz clock whose edge near the clk edge is moved by bisection to within 0.05 ps, first for a rising and then for a falling edge. The aperture runs read the set-reset latch 1.5 ns after the edge. A four-cycle run with d0 alternating every sclk cycle checks that q0 reads 1, 0, 1, 0 and that q1 to q3 copy their latches while d keeps toggling, and it gives clk to q, the supply power, the clk pin skew and the charge drawn by d1 edges.

The aperture is the time of the vdd/2 crossing at the d pin minus the vcore/2 crossing at the sampler's clk pin. The window is extrapolated from the decision times at 0.01 ps and 0.1 ps from the aperture as the band of d edge times that are still undecided when the evaluation ends.

## Results

All figures come from one run of benches/sampler_tb.sp at tt on the schematic.

| Figure | Value |
|---|---|
| aperture, rising d | 73.5 ps |
| aperture, falling d | 64.3 ps |
| d slew at the pin, 20 to 80 % | 58 mV/ps rising, 61 mV/ps falling |
| decision time at 10, 1, 0.1 and 0.01 ps from the aperture | 193, 300, 446 and 513 ps |
| regeneration time constant from the last two | 29 ps |
| end of evaluation after the clk edge | 968 ps |
| metastable window (extrapolated) | 3e-9 ps |
| clk to q from the falling clk edge | 219 ps rising q, 256 ps falling q |
| d input capacitance during evaluation | 5.3 fF |
| d input capacitance later while clk is high, and while clk is low | 2.3 fF, 2.3 fF |
| d input capacitance, time-weighted over one sclk period | 2.6 fF |
| sampler power at 97 MHz, worst of four | 0.029 mW (24 µA), budget 0.1 mW |
| sclkdrv power at 97 MHz | 0.038 mW (32 µA) |
| skew of the four clk pins | 0.01 ps |
| clk 20 to 80 % at the pin | 26.6 ps rising, 22.6 ps falling |

The divider takes 15 µA of the sampler's 24 µA. The clk pin of a sampler and the sclk pin of the driver were not measured. By hand from gate area and overlap, a clk pin is about 10 fF and sclk about 5 fF.

The skew is that of an ideal star with equal branches and only shows the data-dependent part. A length difference in the drawn route adds directly to the aperture mismatch.

## Not run

The aperture mismatch under the kit's mismatch models was not measured on the final sizing, so the specification's 0.2 ps rms for the sampler is neither shown met nor missed. Neither the slow and fast corners nor the crossings were run. No noise estimate of the window was made.

## Known weaknesses

The amplifier is slow and favours the d side. The aperture lies about 70 ps after the clk edge and decisions near it take up to 0.5 ns. A d that was high during precharge must stay high until about 64 ps after the clk edge to read 1. The bisection finds one flip point in each bracket, but a fine sweep of an earlier sizing showed a second flip point inside a slow decision, so the monotonic behaviour of the final sizing is shown only over the bisection brackets.

The threshold comes from d's full swing racing a fixed reference, so the aperture depends on the shape of the d edge and not only on its vdd/2 crossing. Slew differences between the four phase buffers therefore appear as spacing error in the histogram.

During the first nanosecond after each clk edge the phase pin sees about twice its load, so the phase buffers see a load that steps at the sclk rate.
