# phbuf: trim step too large at the slow corner

In the earlier single-ended buffer, with loads of about 520 Ω (including contacts) on the trim nodes the 2.4 GHz sweep gave a step of 1.10 ps between codes -31 and -24 at slow, against at most 1 ps, while the fast corner gave 0.69 ps there (schematic, prototype deck with codes -31, -24, -16, -8, -1, 0, 1, 8, 16, 24, 31).

The delay of the loaded node itself moves only by the rppd and MIM corners (37 ps over the code range at slow against 30 ps at fast, a ratio of 1.24). The rest of the trim comes from the inverter chain, which is slower when the loaded node's swing drops, and that part follows the MOS corner (17 ps at slow against 9 ps at fast). The step also shrinks toward the top of the code range because the loaded time constant grows to about a quarter of the period.

The loads were reduced to about 430 Ω including contacts and the tail current raised to keep the swing. The slow step at the bottom of the range fell to about 0.92 ps, and the fast range stayed above 15 ps on both sides at 2.4 and 3.2 GHz.
