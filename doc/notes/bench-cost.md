# Bench cost in the sign-off run

The sign-off run of commit 163212e took 84 minutes of wall time and 550 CPU minutes on 8 cores, 67 minutes for the specification rows and 16 for the faults. About 30 ngspice processes shared the cores at the start, and the oscillator, model and logic benches ran at nice 5 so that the loop runs took the cores first. Under more load from outside, a bench at the lower priority can run past its minutes and give no figure, so the verdict depended on the machine's load.

## Changes

| Change | Checked on | Before | After |
|---|---|---|---|
| The loop bench's two timing runs (20 ns and about 15 ns of the whole deck) are left out. The forced run gives the first fb edge, and the second follows it by the forced run's interval scaled to the rate. The whole run's CPU estimate scales from the forced run. | `signoff sim signoff/wimquad.toml loop --corner fast`, 2.4 GHz | 22.6 CPU minutes, the timing runs 3.43 of them | 19.3 CPU minutes |
| The oscillator bench runs its first run alone, because it sets the timing of the others, and the other eight three at a time. | `signoff sim signoff/wimquad.toml osc --corner tt` | about 10 minutes of wall time (sequential, sign-off run of 163212e) | 4.2 minutes, 8.0 CPU minutes; every figure printed equal |
| No bench runs at a lower priority. The main configuration runs ten jobs and the drawn blocks' configurations three beside it, which gives each of the main run's three faults three cores, one a corner. The phases bench may take 90 minutes. | | | |

The loop bench without its timing runs keeps every figure of the forced run and the settling run. In the in-lock cycles the power (55.50 against 55.51 mW), the counts, the lock decision and the duty cycles stay equal. Their first phase error falls from 51.4 to 43.9 ps at the pin, because the second fb edge is now predicted without the pulse that the detector gives at the first reference edge, which moves it about 8 ps earlier. The in-lock cycles now start about 100 ps off at the pin (135 ps at the source), as the model comparison wants a step well above the deck's residual drift.
