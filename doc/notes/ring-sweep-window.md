# Sweep window and settling

At the slow corner the first sweep reported no oscillation in band 0 at vctrl = 0 V. A 14 ns run of the same point showed the ring running at 1.38 GHz. The 5.5 ns window, with 1.5 ns of start-up, held only five cycles above 1.5 GHz, so the sixth crossing fell outside it. The block sweep (benches/ring_sweep_tb.sp) now runs 7 ns, which measures down to 0.9 GHz.

## Oscillator bench

The oscillator bench first ran every band and vctrl as its own 7 ns transient from rest, 28 runs in all, which took 15 to 20 CPU minutes a corner. It now runs one transient for each vctrl and steps the band inside it through band[2:0], driven through 200 ohm with 100 ps edges. Bands 4 to 7 and bands 0 to 3 run separately, each from its highest band down, so that the lower bands can take a longer time step.

Stepping vctrl inside a run was tried first and failed. The itune node of the V-to-I converter carries the gates of 64 tail units and settles over several nanoseconds, so the frequency 0.6 ns after a vctrl step was still 1 to 2% away from its final value. A band step settles much faster. With the real loads the period after a band step moves by about 2%, then 0.3%, then 0.05% in the following periods. A step also takes effect about 0.15 ns after its edge, through the 200 ohm and the decoder. The band is therefore held for five periods of the slowest case it can reach, and the frequency is taken from the last period of the hold. The bench fails, and does not report a frequency, when the last two periods differ by more than 0.3%.

A slow creep remains after the fast part. In a ring and V-to-I converter run alone at slow, the itune node rose by 0.5 mV over 8 ns after start and the frequency by 0.15% with it. The same creep was present in the old runs from rest.

The first run holds the highest band at the highest vctrl and uses a step of 3.5 ps. Its highest frequency sets the time step of every later run (at least 42 steps a cycle at the highest frequency that run can reach, never above 8 ps) and scales every hold and start time down from their slow-corner values at a faster corner, with 15% to spare. The runs at vctrl = 0 and at the other temperature run up to 20% slower than the band sweep, so their times are scaled 20% less, never beyond the slow-corner times. The ring starts from rest in the first band of every run, 3.0 ns before the first hold at band 0 and 0.1 ns less for each band above it.

## Run time

| Corner | Runs | Timepoints | CPU (s) |
|---|---|---|---|
| tt | 9 | 14,360 | 563 |
| slow | 9 | 13,094 | 551 |
| fast | 9 | 13,319 | 694 |
| fast, final bench and new cells | 9 | 14,706 | 481 |
| slow and cold (crossing) | 9 | 13,708 | 814 |
| fast and hot (crossing) | 9 | 14,336 | 648 |

The first fast run used the bench one revision earlier (holds of four and a half periods, settled to 0.2%, and the vctrl = 0 and temperature points at the slow-corner times). The old bench took about 49,000 timepoints a corner (28 runs of 7 ns at steps of up to 4 ps). These CPU figures were taken on a shared machine with about twice as many runs as cores, where one timepoint cost 35 to 65 ms against about 20 ms on an idle machine.

## Time step

Band 7 at the fast corner and 0.7 vcore, the highest frequency of any run, was run alone with the bench's schedule at its own step (3.5 ps, 44 steps a cycle) and at a quarter of it. It gave 6.4493 and 6.4459 GHz, 0.05% apart (985 and 3,917 timepoints, 32.7 and 78.3 CPU seconds, schematic, with the V-to-I converter of commit 4a938d2). The lower bands run at least 42 steps a cycle of their own highest frequency, so the same error applies to them.

In that run the frequency still rose by 0.04% a period at the end of the hold, 3.3 ns after the start, and had risen by 3% from 0.8 ns on. The same point with the earlier V-to-I converter (commit e5df517) was flat within 0.02% from 0.8 ns on. The settling check passes on such a slow rise, so the bench reads the frequency at the end of the hold and not the final one.
