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

The oscillator and phases runs took the ten slots first, the model runs followed as the oscillator runs ended, and the loop runs started only 16 to 26 minutes in. The last of them ended the specification rows 45 minutes in, and in the last ten minutes only loop runs were left.

## Simulator slots

The sign-off starts bench runs in the order of the specification's rows, so the loop runs, the longest chains, came last. Every bench run of the main configuration now starts at once (`signoff run -j 32`), and every simulation in them (ngspice, and the logic's Verilator and Icarus runs) first takes one of as many slots as the machine has cores (`wimquad/slots.py`, a lock on one of N files in a folder that `.ci/run` makes). A waiting simulation queues by priority and then by age, and the loop bench's simulations come first. The simulators therefore never outnumber the cores, no bench runs at a lower priority, and the loop runs end early. The drawn blocks' configurations run beside it outside the slots, with two and one decks at a time. Every bench of the main configuration may take 90 minutes, against a wall time of at most 36 minutes from its start in the full run, waiting included.

The three faults now run on short benches. The histogram fault still runs the logic bench, which now takes 4 CPU minutes in Verilator. The filter fault reads C1 over C2 from the filter's own impedance bench (a project row, filter_capacitance_ratio, at every corner), and the band-unit fault reads the least band overlap of the ring alone with stand-in loads (sweep_band_overlap, at tt), in place of the model and oscillator benches at three corners. The filter fault has since moved to the margin bench, whose row reads the model's phase margin from the fitted filter at every corner (the note on the margin bench). The unit tests and the lint run beside the sign-off.

The slots change no figure: every figure of the run below that the other changes of the same commits do not touch (the reference spur, the phases runs under the new trim) printed as in the run of cdddaff.

## Sign-off runs within 45 minutes

The sign-off run of `.ci/run` in a clean clone of commit 25943a5 took 38.3 minutes of wall time and 249 CPU minutes on 8 cores: 36.3 minutes for the specification rows and 1.8 for the faults, with the build before them. For about the first ten minutes another job on the machine ran several processes of its own, so the figure is an upper bound. The CPU minutes of each bench run, and its wall minutes from the start of the sign-off, were these:

| Bench | CPU minutes | Wall minutes from the start |
|---|---|---|
| loop at 2.4 GHz, tt / slow / fast | 13.3 / 13.4 / 16.4 | 20.4 / 21.7 / 24.3 |
| loop at 3.2 GHz, tt / slow / fast | 14.9 / 15.4 / 18.5 | 21.7 / 22.5 / 25.6 |
| model, ngspice only, tt / slow / fast | 10.7 / 10.4 / 13.1 | 35.6 / 36.2 / 35.7 |
| osc, tt / slow / fast | 6.7 / 8.0 / 8.1 | 31.9 / 31.5 / 31.5 |
| phases, ngspice only, each of the nine runs | 5.8 to 6.9 | 33.7 to 35.9 |
| phases, ctrl's trim in Verilator, each run | about 0.7 | |
| logic (Verilator and Icarus) | 3.9 | 26.6 (its own run 26.6 minutes after it started, most of it waiting for slots) |
| ring_sweep at tt | 2.4 | 5.7 |
| filter, each corner | under 0.1 | 0.0 |
| phbuf configuration, its deck at three corners | about 27 (ngspice's own times of 5.0, 10.9 and 10.9 minutes) | 16.2 for its rows |
| ring configuration, its bench at three corners | 5.2 | 12.2 for its rows |

A later run on commit 04babcf, on an otherwise idle machine, found the loop bench choosing its form by the forced run's CPU time: at tt the whole run was predicted at 25.3 CPU minutes, under the 30 of the limit, and the bench ran the whole deck (the note on the run's form chosen by the load). That run was stopped. With the two-run form fixed, the run on commit b9b1243, with nothing else on the machine, took 22.9 minutes of wall time and 167 CPU minutes: 21.0 minutes for the specification rows and 1.6 for the faults. Every figure printed as in the run of 25943a5. The same benches took about a third less CPU time than under the other job's load:

| Bench | CPU minutes | Wall minutes from the start |
|---|---|---|
| loop at 2.4 GHz, tt / slow / fast | 8.7 / 9.2 / 11.2 | 11.4 / 12.0 / 12.9 |
| loop at 3.2 GHz, tt / slow / fast | 10.4 / 10.3 / 12.0 | 12.2 / 13.1 / 14.1 |
| model, ngspice only, tt / slow / fast | 7.8 / 7.0 / 9.0 | 20.8 / 20.9 / 20.8 |
| osc, tt / slow / fast | 4.0 / 5.1 / 5.3 | 17.4 / 18.0 / 18.0 |
| phases, ngspice only, each of the nine runs | 3.9 to 4.5 | 19.1 to 21.0 |
| logic (Verilator and Icarus) | 2.7 | 15.4 |
| ring_sweep at tt | 1.6 | 2.6 |
| phbuf configuration | | 7.9 for its rows |

The run on commit eced6b4 took 31.5 minutes of wall time from the start of `.ci/run` to its end, 29.6 minutes of it for the specification rows and 1.7 for the faults. Two other simulator processes ran on the machine through the whole run, so its wall times are upper bounds. Every figure printed as in the run of c8f43a2 except the spacing after trim, which the benches' new sclk of 96.28 MHz moved.

| Bench | CPU minutes | Wall minutes from the start |
|---|---|---|
| loop at 2.4 GHz, tt / slow / fast | 10.3 / 10.6 / 13.3 | 15.5 / 15.7 / 18.4 |
| loop at 3.2 GHz, tt / slow / fast | 12.0 / 12.0 / 14.4 | 16.9 / 18.2 / 19.9 |
| model, ngspice only, tt / slow / fast | 8.7 / 8.2 / 10.9 | 29.2 / 29.6 / 29.3 |
| osc, tt / slow / fast | 5.0 / 6.6 / 6.4 | 25.9 / 25.5 / 25.5 |
| phases, ngspice only, each of the nine runs | 4.6 to 5.3 | 27.4 to 29.2 |
| logic (Verilator and Icarus) | 3.2 | 23.9 |
| ring_sweep at tt | 1.9 | 3.2 |
| filter, each corner | under 0.1 | 0.0 |
| phbuf configuration | | 11.0 for its whole run |
| ring configuration | | 7.8 for its whole run |

The run on commit 2cc69d3, whose phases bench reads up to five code-0 windows, took 38.5 minutes of wall time, 36.5 for the specification rows and 1.8 for the faults, with four simulator processes of other work on the machine through most of it. The phases runs took 5.6 to 7.4 CPU minutes each against 4.6 to 5.3 in the run of eced6b4:

| Bench | CPU minutes | Wall minutes from the start |
|---|---|---|
| loop at 2.4 GHz, tt / slow / fast | 9.2 / 9.5 / 12.2 | 16.4 / 16.8 / 19.9 |
| loop at 3.2 GHz, tt / slow / fast | 10.8 / 11.3 / 13.3 | 17.1 / 18.1 / 22.6 |
| model, ngspice only, tt / slow / fast | 8.9 / 8.4 / 10.5 | 34.8 / 35.3 / 35.5 |
| osc, tt / slow / fast | 5.0 / 6.3 / 6.2 | 29.0 / 29.7 / 30.2 |
| phases, ngspice only, each of the nine runs | 5.6 to 7.4 | 31.3 to 36.5 |
| logic (Verilator and Icarus) | 2.9 | 26.9 |
| ring_sweep at tt | 1.8 | 3.2 |
| phbuf configuration | | 11.3 for its rows |

The run on commit 2b90426, with the same benches and nothing else on the machine until its last two minutes, took 28.2 minutes of wall time, 26.3 for the specification rows and 1.7 for the faults, and printed the figures of the run of 2cc69d3.

| Bench | CPU minutes | Wall minutes from the start |
|---|---|---|
| loop at 2.4 GHz, tt / slow / fast | 9.3 / 9.2 / 12.1 | 12.4 / 11.8 / 14.2 |
| loop at 3.2 GHz, tt / slow / fast | 10.6 / 10.6 / 13.7 | 12.9 / 13.7 / 16.1 |
| model, ngspice only, tt / slow / fast | 8.3 / 8.3 / 10.8 | 25.0 / 24.7 / 24.5 |
| osc, tt / slow / fast | 4.5 / 6.2 / 6.2 | 20.2 / 20.3 / 20.7 |
| phases, ngspice only, each of the nine runs | 5.5 to 7.2 | 22.8 to 26.3 |
| logic (Verilator and Icarus) | 3.2 | 17.0 |
| ring_sweep at tt | 1.9 | 3.1 |
| phbuf configuration | | 8.7 for its rows |
| ring configuration | | 6.5 for its whole run |


## Sign-off run with the flow

The run of `.ci/run` in a clean clone of commit ef9f86a, with the flow and bring-up benches, the margin bench, the settling run of the model's own length and the next buffer's settled bench test, took 29.5 minutes of wall time and 215 CPU minutes (user and system, from `/usr/bin/time` around the whole job) on the machine of 8 cores (AMD EPYC, one thread a core) with nothing else running but one unit-test process at the lowest priority. The specification rows took 27.8 minutes and the faults 1.6. Every figure printed as in the run of 518d0fe except those the changes meant to move: the model's agreement and the settling run's length (the notes on the model's static offset and on the settling run's length), and the new rows of the flow, the bring-up and the margin bench. The benches' CPU minutes, and their wall minutes from the start of the sign-off, were these:

| Bench | CPU minutes | Wall minutes from the start |
|---|---|---|
| loop at 2.4 GHz, tt / slow / fast | 8.2 / 8.2 / 10.5 | 13.1 / 12.4 / 15.2 |
| loop at 3.2 GHz, tt / slow / fast | 9.3 / 9.7 / 11.8 | 13.9 / 15.0 / 17.9 |
| model, block fits only, tt / slow / fast | 5.8 / 5.6 / 7.2 | 26.3 / 26.7 / 26.5 |
| osc, tt / slow / fast | 4.0 / 5.1 / 5.0 | 23.0 / 22.6 / 22.8 |
| phases, ngspice only, each of the seven runs that printed its CPU | 5.2 to 6.0 | 24.5 to 27.7 for all nine |
| flow, four threads outside the slots | 42.6, of it 31.1 in detailed routing | 24.4 |
| bringup (Icarus) | 4.8 | 4.8 |
| logic (Verilator and Icarus) | 2.6 | 18.5 (most of it waiting for slots) |
| ring_sweep at tt | | 2.9 |
| filter and margin, each corner | under 0.1 | 0.0 |
| phbuf configuration | | 8.7 for its rows |
| ring configuration | | 5.5 for its rows |
| unit tests | | 4.1 |

The flow ran on four threads beside the eight simulator slots for its first 24 minutes, so its detailed routing took 14.1 minutes of wall time where it takes 8.5 on an otherwise idle machine. The review of commit fdffb14 measured 53 minutes for a clean clone on a machine of 8 cores, with loop runs of 18.7 to 26.3 CPU minutes against 8.2 to 11.8 here, and the CI of commit 518d0fe took 43.2 minutes, so the same job runs up to twice as long on other machines of the same size. No bench was cut for this run. The clean-clone run of commit d5182dd on the same machine, whose changes touch only tests and documents, printed the same figures in 35.4 minutes of wall time and 266 CPU minutes, with the flow at 53.8 CPU minutes and 29.9 minutes of wall time, so the same code varies by a fifth between runs here too.

## Sign-off runs of the ring's tie and the noise kicks

Three clean-clone `.ci/run`s on the same machine of 8 cores (AMD EPYC, nothing else running): a664e1c failed in 39.5 minutes and 298 CPU minutes (the model bench at slow stopped on the double-kick check, the note on the ISF's double-kick check), c8a6658 passed in 42.5 minutes and 314 CPU minutes, and 44f6bbb passed in 35.9 minutes and 269 CPU minutes. The block fits of the model bench, which no change touched, took 8.4 to 11.1 CPU minutes in the run of c8a6658 against 5.6 to 7.2 in that of ef9f86a, so the same work took about 1.5 times the CPU time that day as in the table above. The run of 44f6bbb took 33.9 minutes for the main configuration's rows and 1.7 for its faults, from the same start:

| Bench | CPU minutes | Wall minutes from the start |
|---|---|---|
| loop at 2.4 GHz, tt / slow / fast, ngspice | 10.3 / 10.4 / 12.7 | 18.5 / 16.8 / 20.2 |
| loop at 3.2 GHz, tt / slow / fast, ngspice | 12.1 / 12.0 / 13.9 | 20.1 / 21.1 / 22.4 |
| model, ngspice (block fits and noise), tt / slow / fast | 9.5 / 8.8 / 11.6 | 33.0 / 33.0 / 33.6 |
| osc, tt / slow / fast | 4.8 / 6.4 / 6.2 | 28.7 / 29.9 / 29.1 |
| phases, each of the seven runs that printed its CPU | 5.8 to 7.2 | 30.8 to 34.0 for all nine |
| flow, four threads outside the slots | 50.7 | 29.7 |
| bringup | 6.8 | 6.8 |
| logic | 3.2 | 24.8 |
| ring_sweep at tt, ngspice | 2.1 | 4.3 |
| phbuf configuration | | 12.1 for its rows |
| ring configuration | | 7.9 for its rows |
| unit tests | | 5.5 |

The noise kicks now add a kick-free run of the deck and one kick to each rate: 7 to 10 CPU seconds and about 5 CPU seconds more, about 0.7 CPU minutes a corner.
