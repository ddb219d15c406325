# Sampler wrong words in the loop

In the transistor loop at tt the four samplers read 19 words from c0 to c270 at 2.4 GHz, and 8 of them held a single high bit (1, 2, 4 or 8) where two adjacent phases must be high. The first sense amplifier kept its input pair connected to the regenerating nodes for about 1 ns after the clk edge, and it needed 200 to 500 ps to resolve near the threshold. A phase that toggles every 208 ps therefore took part in the decision with several of its edges, so the word was the outcome of a race and not of one sample.

The input pair is now connected to the amplifier only during a window of about 60 ps after the clk edge. Two series switches (MS1, MS2) between the input drains and the amplifier open when the window closes, and two hold devices (MB1, MB2) then tie the cross-coupled pair to the clocked tail, so the decision regenerates from the imbalance built during the window and no later d edge can reach it. The window is made by four skewed inverters from clk inside the cell.

A first version cut the window with a device in the common tail instead. A later rising d then pulled its output node down through the input device into the discharged tail node and turned an undecided latch over, so a phase that rose up to about 100 ps after the sampling instant still read 1. The switches in the drains remove that path.

The testbench drives the four samplers with four phases at 3.2 GHz and at 2.4 GHz for 40 sclk cycles each and counts the words that differ from the d levels at the measured aperture.
In the first run of that check at tt on the schematic, no word of 37 at 2.4 GHz and 1 of 36 at 3.2 GHz was wrong, the latter from a d crossing 3.5 ps after the falling aperture, so the aim of no wrong words is not yet shown met. The rising and falling apertures (46.3 ps and 21.2 ps) differ by 25 ps, so with a 50 % phase duty the loop will now read three adjacent phases high near each word boundary instead of single phases at random.

## Status

The first three recorded designs missed the aim of no wrong words. The best of them was the windowed amplifier with switches in the drains: 1 wrong word of 36 at 3.2 GHz and none of 37 at 2.4 GHz at tt, and 1 of 33 at 3.2 GHz at slow (benches/sampler_tb.sp, schematic). In both corners the wrong bit is a phase whose falling edge crossed 3.5 to 4 ps after the measured falling aperture.

| Design | Wrong words, tt | Where recorded |
|---|---|---|
| input pair on the regenerating nodes for about 1 ns | 8 of 19 in the transistor loop at 2.4 GHz | this note, first section |
| window cut by a device in the common tail | phases rising up to 100 ps after the instant still read 1 | this note, third paragraph |
| window by switches in the input drains (present cell) | 1 of 36 at 3.2 GHz, 0 of 37 at 2.4 GHz | Phase sampler and sampling-clock driver |
| PMOS track switch opened by clk | 5 of 35 at 3.2 GHz, 4 of 34 at 2.4 GHz | Sampler with a track switch on the clk edge |
| track switch with an NMOS half, amplifier on the held levels (present cell) | 0 of 35 at 3.2 GHz, 0 of 36 at 2.4 GHz; at slow 0 of 35 and 0 of 37 | Phase sampler and sampling-clock driver |

The remaining misses lie just outside the 3 ps that the word check leaves out, which suggests that the falling aperture moves by a few picoseconds with the activity of the other phases or with the history of the cycle, as the track switch showed more strongly. A single fixed aperture per polarity is therefore not a complete description of the cell.

The present cell reads every word of the bench correctly at tt and at slow, with the same 3 ps left out around each crossing. Its rising and falling apertures differ by 8 ps at slow, and the amplifier decides on levels that are held from the clk edge on, so no later phase edge takes part in the decision.
