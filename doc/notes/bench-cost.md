# Bench cost in the sign-off run

The sign-off run of commit 163212e took 84 minutes of wall time and 550 CPU minutes on 8 cores, 67 minutes for the specification rows and 16 for the faults. About 30 ngspice processes shared the cores at the start, and the oscillator, model and logic benches ran at nice 5 so that the loop runs took the cores first. Under more load from outside, a bench at the lower priority can run past its minutes and give no figure, so the verdict depended on the machine's load.

## Changes

| Change | Checked on | Before | After |
|---|---|---|---|
| The loop bench's two timing runs (20 ns and about 15 ns of the whole deck) are left out. The forced run gives the first fb edge, and the second follows it by the forced run's interval scaled to the rate. The whole run's CPU estimate scales from the forced run. | `signoff sim signoff/wimquad.toml loop --corner fast`, 2.4 GHz | 22.6 CPU minutes, the timing runs 3.43 of them | 19.3 CPU minutes |
| The oscillator bench runs its first run alone, because it sets the timing of the others, and the other eight three at a time. | `signoff sim signoff/wimquad.toml osc --corner tt` | about 10 minutes of wall time (sequential, sign-off run of 163212e) | 4.2 minutes, 8.0 CPU minutes; every figure printed equal |
| No bench runs at a lower priority. The main configuration runs ten jobs and the drawn blocks' configurations three beside it, which gives each of the main run's three faults three cores, one a corner. The phases bench may take 90 minutes. | | | |

The loop bench without its timing runs keeps every figure of the forced run and the settling run. In the in-lock cycles the power (55.50 against 55.51 mW), the counts, the lock decision and the duty cycles stay equal. Their first phase error falls from 51.4 to 43.9 ps at the pin, because the second fb edge is now predicted without the pulse that the detector gives at the first reference edge, which moves it about 8 ps earlier. The in-lock cycles now start about 100 ps off at the pin (135 ps at the source), as the model comparison wants a step well above the deck's residual drift.

## Sign-off run with these changes

The sign-off run of `.ci/run` in a clean clone of commit cdddaff took 55.6 minutes of wall time and 356 CPU minutes on 8 cores: 45.5 minutes for the specification rows of the main configuration and 8.9 for its faults, against 67 and 16 before. Every figure that the changes above do not touch printed as before. The CPU and wall minutes of each bench run were these:

| Bench | CPU minutes | Wall minutes |
|---|---|---|
| osc, tt / slow / fast | 7.2 / 9.4 / 9.6 | 8.2 / 9.9 / 10.6 |
| model, block fits only, tt / slow / fast | 9.8 / 9.0 / 12.8 | 11.0 / 10.6 / 13.6 (the whole bench) |
| loop at 2.4 GHz, tt / slow / fast | 15.3 / 15.5 / 20.4 | 18.4 / 18.8 / 22.6 |
| loop at 3.2 GHz, tt / slow / fast | 18.6 / 18.2 / 22.2 | 19.0 / 18.6 / 19.7 |
| phases, each of the four runs that printed its CPU | 7.6 to 8.1 | 15.9 to 27.4 for all nine |
| logic | 5.4 | 7.4 |

The oscillator and phases runs took the ten slots first, the model runs followed as the oscillator runs ended, and the loop runs started only 16 to 26 minutes in. The last of them ended the specification rows 45 minutes in, and in the last ten minutes only loop runs were left. Starting the loop runs first, or splitting their fits from their transistor runs, is the next step toward 45 minutes.
