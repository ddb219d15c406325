# divn: standard-cell flip-flops too heavy for the loop deck

The first complete counter used four sg13g2_dfrbp_1 flip-flops with their resets tied high, sg13g2_o21ai_1 and sg13g2_nand2_1 for the feedback and a sg13g2_buf_1 for fb. In a hand-written prototype netlist it divided by 8 at 1.5 GHz at tt, but it held about 180 MOS devices, and the same 120 ns transient at 10 ps steps took 68 s against 32 s for the C2MOS version.

Because the whole loop is simulated on transistors, the flip-flops were replaced by hand-made C2MOS flip-flops, each a clocked inverter master, a clocked inverter slave and a static output inverter, clocked by the complementary clk and clkb that the input stage gives anyway. Flip-flop 1 merges the final AND into its master as a clocked NAND. The block now holds 78 MOS devices (16 of them inside three kit cells), two rppd and two cap_cmim.

The C2MOS master and slave nodes are dynamic. At the lowest input frequency, 0.46 GHz, they hold for about 1.1 ns, which leakage does not disturb. With the input stopped the state can decay, and the counter then restarts within a few cycles once the input returns.
