# model: reference spur from the static pump currents

The model's reference spur read -110.8 dBc at tt, -103.6 dBc at slow and -115.1 dBc at fast in the sign-off run of cdddaff. It built the up and dn pulses of a locked period from the pump bench's static currents, whose mismatch (0.35% at tt) and leakage balance at a static phase error under 1 ps. The detector and pump deliver more than that. With ref and fb crossing mid-rail together at the detector's pins, a transistor run of detector, pump and filter leaves +0.92 fC in the filter every period at tt. The loop cancels it by holding fb 11.2 ps ahead of ref, and the charge moved by that lead and the shape of the pulses set the ripple at f_ref, about 43 dB above the static-current figure at tt.

The block fit now runs that transient at every corner (`wimquad.fit.charge`), one lane for each rate's lock point, and the model takes the static error and the spur from it (the model design note, Reference spur). The run adds one short transient a corner to the fit. Its one lane in the loop bench took 13.0 CPU seconds at tt, 13.7 s at slow and 12.2 s at fast, and three lanes, one for each rate as in the model bench, took 46 to 51 s in runs by hand at the three corners.

## Slew of fb

The detector's offset moves with the slew of fb. The first form of the run drove fb like ref, through 200 Ω with 50 ps edges, which gives a 30 ps edge (20 to 80%) at the pin. The feedback divider's own edge at the pin is 70 ps at tt, so the run now replays divn's edge from the divider run of the same corner and rate. Runs at tt on the schematic cells, with vctrl preset near 0.62 V, gave the figures below. The first two were run by hand, the third is the loop bench's own charge run, and the static error uses the fitted currents at 0.62 V.

| fb edge at the pin (20 to 80%) | Pin error (ps) | Net charge (fC) | Static error (ps) |
|---|---|---|---|
| 30 ps, 200 Ω and 50 ps | +2.0 | -0.92 | +10.6 |
| 57 ps, 200 Ω and 95 ps | +24.5 | +2.74 | -1.2 |
| 70 ps, divn's own edge | -2.6 | +0.92 | -11.2 |

The run lasts three reference periods and reads the last whole one. In a run by hand of 16 periods at slow, the net charge moved from 1.537 fC in that period to 1.521 fC, which shifts the static error by 0.2 ps.

## Figures

The model's figures at every rate combine the model bench's parameters from the sign-off run of cdddaff (tuning curves, pump currents, filter and divider runs) with the charge run made by hand on this code from that run's own divider edges. The cells have not changed since that commit. The charge run is on the schematic cells, because pfd, pump, filter and v2i are not drawn.

| Corner | Net charge, 2.4 / 2.8 / 3.2 GHz (fC) | Static error (ps) | Spur, 2.4 / 2.8 / 3.2 GHz (dBc) | Spur before, worst rate (dBc) |
|---|---|---|---|---|
| tt | +0.92 / +0.89 / +0.98 | -11.2 / -11.1 / -11.9 | -68.0 / -67.6 / -65.8 | -110.8 |
| slow | +1.54 / +1.55 / +1.38 | -18.0 / -18.2 / -16.4 | -66.6 / -66.3 / -64.8 | -103.6 |
| fast | +0.34 / +0.42 / +0.42 | -5.6 / -6.3 / -6.3 | -70.5 / -68.3 / -67.6 | -115.1 |

reference_spur (at most -35 dBc) stays met, worst at -64.8 dBc.

## Loop bench

The loop bench at 2.4 GHz (`signoff sim ... loop`, one run a corner on this code) prints the model's static error and spur from its own fit beside the ripple of the deck's in-lock cycles. Those cycles start about 100 ps off and are still settling when the ripple is read, so their net charge swings by several femtocoulombs a period and sets the ripple, not the static charge. The bench therefore also drives the model's filter with the deck's own phase errors over the same cycles (`in_lock_model_ripple_spur_dbc`).

| Corner | Model static error (ps) | Model spur (dBc) | In-lock errors (ps) | Deck ripple spur (dBc) | Model over the deck's errors (dBc) |
|---|---|---|---|---|---|
| tt | -11.2 | -68.0 | +96.9 to -23.9 | -54.8 | -53.2 |
| slow | -18.0 | -66.7 | +101.8 to -32.2 | -55.1 | -54.0 |
| fast | -5.6 | -70.5 | +91.0 to -25.4 | -56.5 | -54.4 |

The deck's ripple lies 11 to 14 dB above the model's spur, and the model driven by the same cycles reads 1.2 to 2.1 dB above the deck. Part of that is the capacitance that the pump, the V-to-I converter and the routes add to C2, which the filter fit leaves out. In the charge runs of the loop bench, vctrl's own ripple at f_ref reads 0.7 to 0.9 dB below |Z| I1 with the fitted filter. The tt figures of the model over the deck's errors were computed by hand from that run's own in-lock file with the bench's functions, because the run started before the bench printed them.

The settling run's held cycles do not show the static spur either. At tt their errors still rise from -16.6 to -7.7 ps, by 0.2 to 0.8 ps a period, and the net charge into the filter is -1.45 to -0.43 fC a period (C1 and C2 from the fit, read just before each reference edge). Extrapolated, that charge reaches zero near -4 ps, close to the 57 ps row of the table above, because the settling run's behavioural fb rises in 56 ps.

## fb through 200 ohm

The charge run first replayed divn's edge from an ideal source at the detector's pin, so the detector's kickback did not reach its input. fb now comes through 200 ohm like ref (commit c8f43a2). In the sign-off run of that commit (model, from the transistor charge run at each lock point, schematic cells) the static error at 2.4, 2.8 and 3.2 GHz is -11.7 / -11.6 / -12.4 ps at tt, -18.5 / -18.6 / -16.8 ps at slow and -6.2 / -6.8 / -7.0 ps at fast, and the spur -66.2 / -65.7 / -64.0, -65.3 / -65.0 / -63.5 and -67.6 / -65.6 / -64.8 dBc. reference_spur stays met, worst at -63.5 dBc. The loop bench's held cycles at 2.4 GHz read -54.8, -55.1 and -56.5 dBc, 10 to 12 dB above the model for the same reason as above, and the model driven by the deck's own errors reads -53.2, -54.0 and -54.4 dBc. The tables above come from the first form of the run.
