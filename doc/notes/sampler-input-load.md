# Sampler input load while clk is high

The first sense amplifier kept its tail on for the whole high half of clk. After the decision the input device on the d side sat in strong inversion with its source near ground, so the phase pin saw about 10 fF while clk was high and about 3 fF while it was low (charge on one d edge in each half, benches/sampler_tb.sp, tt, schematic). A load that steps with sclk would also move the phase edges that the die's own samplers receive.

The fix is a second precharge. Two long-channel inverters delay the local inverted clock to make ckdb, which falls about 1 ns after the clk edge. ckdb turns off a second tail device (MT2) in series with the clocked tail and turns on four extra precharge devices (MP22 to MP25), so the input pair returns to its precharged state for the rest of the high half while the set-reset latch holds the result. The aperture is not affected, because MT2 is fully on when clk rises.

The second precharge was later removed. The input window now closes about 65 ps after the clk edge through switches in the drains of the input pair, so the input devices no longer hold a channel to a low output node for the rest of the high half (see Sampler wrong words in the loop).
