# Lean tuning deck for the loop model

The oscillator bench measures each point in its own 7 ns run at a 4 ps step, with the ring in `wimquad_osc` loaded by the idle pump, the second divider, the four samplers with their clock driver held and 60 fF on every phase pin. A point costs about 40 CPU seconds at tt, so the 40 points that the loop model needs (eight bands, five vctrl values) would take 27 CPU minutes against the fit's budget of 8 minutes for a whole corner.

## Slow settling after the start

The ring does not reach its final frequency within the bench's 7 ns. After the ring starts from its operating point, the frequency falls by 0.13 to 0.21% over about 8 ns, with a time constant near 2 ns. The V-to-I converter's itune node (its diode and the gates of the ring's tail sources, about 1 pF estimated from their sizes) and the tail node of the ring move together with it. The 2.5 to 7 ns window of the bench therefore reads high against the last 5 ns of a 14 ns run of the same deck.

A step of vctrl inside a run settles more slowly still, because the same itune node has to follow it. A run that stepped vctrl with 0.6 ns of settling read up to 16% off. A band step at fixed vctrl settles within about 1 ns, but a jump of three codes with 0.4 ns of settling read up to 9.5% off.

## Deck of the fit

Each tuning run of the fit therefore holds vctrl from a DC source and steps the band code one code at a time from band 7 down to band 0, through 200 ohm with 100 ps edges. The ring gets 6 ns to start and settle in band 7. A step that flips one band bit then gets 1 ns to settle, and every further bit flipped adds 0.5 ns, because the ring passes through other codes while the bits switch. The step from band 4 to band 3 flips all three bits and briefly ran the ring near band 7. With 1 ns after every step, band 3 read up to 0.7% high. Each band is then measured in a 1.4 ns window, which holds two rising edges down to about 1.4 GHz. Band 0 comes near 1.4 GHz at the slow corner, so its window is 2.8 ns. The time step is 6 ps.

The loads are those of the bench without the samplers and their clock driver, so the phase pins keep their 60 fF, the first divider keeps the second divider (without divn), and the V-to-I converter's pump bias output keeps the pump. Five runs at 0.3, 0.4, 0.5, 0.6 and 0.7 vcore cover the eight bands.

The table compares the fit's deck with the bench's deck at tt on the schematic netlists of commit 73e86e3. The two right-hand columns give the fit's frequency against each reference.

| Band | vctrl | Bench deck, 7 ns (GHz) | Bench deck, 14 ns, last 5 ns (GHz) | Fit deck (GHz) | Against 7 ns | Against 14 ns |
|---|---|---|---|---|---|---|
| 0 | 0.36 V | 1.73369 | 1.73050 | 1.73149 | -0.126% | +0.058% |
| 0 | 0.84 V | 2.09379 | 2.09117 | 2.09190 | -0.090% | +0.035% |
| 1 | 0.36 V | 1.88005 | 1.87626 | 1.87675 | -0.176% | +0.026% |
| 3 | 0.36 V | 2.25385 | 2.24904 | 2.25024 | -0.160% | +0.053% |
| 3 | 0.84 V | 2.73135 | 2.72737 | 2.72864 | -0.099% | +0.047% |
| 4 | 0.36 V | 2.49554 | 2.49027 | 2.49156 | -0.160% | +0.052% |
| 4 | 0.84 V | 3.02160 | 3.01699 | 3.01796 | -0.121% | +0.032% |
| 5 | 0.36 V | 2.78633 | 2.78040 | 2.78159 | -0.170% | +0.043% |
| 7 | 0.36 V | 3.55921 | 3.55180 | 3.55573 | -0.098% | +0.111% |
| 7 | 0.84 V | 4.22339 | 4.21695 | 4.21989 | -0.083% | +0.070% |

Every point lies within 0.18% of the bench's deck and within 0.12% of the longer run. The bench's deck took 37 to 43 CPU seconds a point and the 14 ns run 72 to 86 seconds. The fit's deck took 102 CPU seconds for two runs of eight bands, about 3.2 seconds a point. These CPU times were measured while other jobs shared the machine.

The same deck at an 8 ps step (with 1 ns after every band step and a 1.2 ns window) read 0.35% high in band 7 at 0.36 V against the 14 ns run and 0.24% low in band 7 at 0.84 V against the 7 ns run, so the step stays at 6 ps.
