# Settling run's length

The settling run of the loop bench lasted a fixed 60 reference cycles and then the 20 held cycles that the lock decision reads. The 60 came from the behavioural loop at the gain measured once, so a change to the pump or the filter that slows the loop read as a loop that does not lock. On a scratch copy of commit 518d0fe with the pump's sources at half width (Mup 40/1 µm and Mdn 20/2 µm, the fit reading 49 to 55 µA), the model refitted and agreed with the settling run within 1.2%, but the bench read locked = 0 at tt at both rates. After 60 cycles the held error still reached 53.4 ps at 2.4 GHz (mean -24.1 ps) and 62.8 ps at 3.2 GHz, against the lock window of 50 ps.

The run now lasts the model's own settling time at the corner and rate plus the 20 held cycles (`wimquad.loop.run_cycles`). The model starts from the run's preset and its 1 ns phase error, with the fits that the bench has just made, and its settling time is the time after which its error stays within 25 ps of the reference, half the lock window. The deck can thus trail the model by 25 ps when the held cycles start. The run is limited to 200 cycles in all, about 2.5 times the run at tt. A model that needs more, or whose static error lies beyond 25 ps, stops the bench with a message that gives its static error. The bench prints the length as `settling_cycles`, and the whole transistor run of the one-run form takes the same length.

Because the model's trajectory carries the charge run's static offset (the note on the model's static offset), a corner with a large offset settles longer. At slow and 2.4 GHz the model is within 50 ps after 57 cycles but within 25 ps only after 88.

## Run lengths

Settling and held cycles together, as the model computes them from the loop bench's fits at each corner and rate. They were printed by the loop bench on commit 7ea6cd8 (`signoff sim signoff/wimquad.toml loop --corner tt`, then `slow` and `fast`).

| Rate | tt | slow | fast |
|---|---|---|---|
| 2.4 GHz | 82 | 108 | 67 |
| 3.2 GHz | 84 | 107 | 68 |

At tt the settling run grew from 80 to 82 and 84 cycles and took 0.74 and 0.76 CPU minutes. It runs beside the forced and in-lock transistor runs, which take longer. At slow the largest held error fell from 21.0 to 3.0 ps at 2.4 GHz and from 25.3 to 3.0 ps at 3.2 GHz. At fast the run became shorter than before, and the largest held error rose from 11.3 to 20.1 ps at 2.4 GHz and from 12.4 to 22.7 ps at 3.2 GHz. The loop bench locked at every corner and both rates.

## Pump at half current

The same scratch copy, on commit 7ea6cd8, locks at tt at both rates:

| Figure | 2.4 GHz | 3.2 GHz |
|---|---|---|
| settling_cycles | 94 | 96 |
| Settling run: settled within 50 ps after | 620 ns | 640 ns |
| Settling run: held error, largest and mean | 11.8 and -2.5 ps | 10.2 and -0.4 ps |
| Model against the settling run (plate, phase) | 1.13%, 0.87% | 1.12%, 0.94% |
| Model against the in-lock cycles (plate, phase) | 1.16%, 1.81% | 1.54%, 4.15% |
| locked | 1 | 1 |

The fixed run's held cycles began 610 ns into the run, where the deck's error was -53.4 ps at 2.4 GHz. It stays within 50 ps from 620 ns at 2.4 GHz and from 640 ns at 3.2 GHz, and the model's 25 ps falls 740 and 760 ns into the run.
