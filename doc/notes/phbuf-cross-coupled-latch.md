# phbuf: cross-coupled inverters latched the two paths

In the earlier single-ended buffer, weak cross-coupled inverters were placed between the a and b paths, once after the first stage and once after the second, to pull the two paths' edges together.

After the first stage they formed a latch that the 0.2 V input could not flip, and the output took 4 ns to start toggling. After the second stage, at the slow corner, the latch held a3 and b3 at unequal levels (0.11 to 0.99 V against 0.45 to 1.32 V) and the output duty cycle fell to 30%.

Both pairs were removed from that buffer.

The redrawn buffer has one cross-coupled pair again, after the second stage (M21 to M24 between n3 and p3). It is about a seventh of the second stage (0.6/0.3 µm against 4.3/2 µm), and the second stage is driven from first stages that swing most of the rail, so the pair aligns the two paths without holding them. With a pair of a third of the second stage and the first cut of the trim chain, n3 and p3 did toggle at slow but p3 made narrow pulses that the loaded trim nodes swallowed.

The duty cycle at slow is sensitive to the P/N ratio around the pair. Widening the second-stage PMOS (M11, M13) from 4 to 4.3 µm moved the slow duty cycle at 3.2 GHz from 48.2 to 51.1%, and 5.2 µm with a 1.3 µm pair PMOS moved it to 71% with pulses lost at code +31 (schematic, slow, prototype sizes). The buffer after the pair (M25, M26) is the duty trim of the design. 5.0/2.8 µm gave 46.5 to 48.2% at slow and 49.5% at fast, 6.0/2.6 µm gave 52.5 to 53.2% and 51.4%, and 5.5/2.7 µm was kept. Once the CML stage was removed, the slow duty cycle with 5.5/2.7 µm fell to 47.8 to 48.8% (static runs of codes -31, -1, 0 and +31 at 3.2 GHz), and 5.8/2.6 µm brought it back to 49.6 to 50.3% over every code and rate in the bench.
