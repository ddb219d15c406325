# V-to-I converter noise above the ring's own

The noise of the V-to-I converter, referred to vctrl, sets the oscillator's phase noise, and the ring's own devices come second. At tt the converter gives 0.49 uV/sqrt(Hz) on vctrl at 1 MHz, with flicker rising to 11.5 uV/sqrt(Hz) at 1 kHz. Through the Kvco of the bands in use this is 14 to 16 dB above the ring's own L(f) at every corner and rate. All figures come from the runs of `python3 -m wimquad.noise` listed in the note on the noise sources (schematic), and L here is Kvco² S_v / (2 f²), with Kvco from the same module's frequency run between 0.35 and 0.65 vcore.

| Corner | n | Band | Kvco (GHz/V) | V-to-I L(1 MHz) (dBc/Hz) | Ring L(1 MHz) (dBc/Hz) | Difference (dB) |
|---|---|---|---|---|---|---|
| tt | 24 | 1 | 0.94 | -69.8 | -83.9 | 14.1 |
| tt | 28 | 3 | 1.19 | -67.7 | -82.9 | 15.1 |
| tt | 32 | 4 | 1.32 | -66.9 | -82.0 | 15.1 |
| slow | 24 | 3 | 0.87 | -69.3 | -83.5 | 14.2 |
| slow | 28 | 4 | 0.95 | -68.5 | -82.6 | 14.1 |
| slow | 32 | 6 | 1.06 | -67.6 | -82.5 | 15.0 |
| fast | 24 | 0 | 1.19 | -69.1 | -84.9 | 15.8 |
| fast | 28 | 0 | 1.19 | -69.1 | -83.0 | 14.0 |
| fast | 32 | 1 | 1.36 | -67.9 | -81.9 | 14.0 |

The converter's noise on vctrl at 1 MHz is 0.49 uV/sqrt(Hz) at tt, 0.56 at slow and 0.42 at fast.

## Cause

The gain from vctrl to the itune line is only 0.031 V/V. The tuning current is 0.43 mA/V a stage at the ring's tails, and the mirror of 16 between the itune diode and the tails leaves about 27 uA/V at the diode. The current noise of the diode, of the fixed 81 uA source that keeps the ring running at vctrl = 0 and of the tuning mirror is therefore referred to vctrl through that small transconductance, and the same mirror of 16 carries it into the tails. The ring's own tail devices are copies of the diode at 16 times its area, so their noise in the tail current is about 12 dB below the diode's.

## Effect on jitter

With a loop bandwidth of 3 MHz taken as a brick wall, the converter's term alone gives 16 to 19 ps rms from 3 to 50 MHz over the nine cases above, against the specification's 8 ps. This is a hand estimate. The model's jitter figure, which takes these sources with the loop's real response, is the one to judge by.

## Present converter

The converter was redesigned as the note "V-to-I converter noise" describes. The same comparison on the netlists of the cells as committed at 110c872, from the runs listed in the note on the noise sources (schematic), gives:

| Corner | n | Band | Kvco (GHz/V) | V-to-I L(1 MHz) (dBc/Hz) | Ring L(1 MHz) (dBc/Hz) | Difference (dB) |
|---|---|---|---|---|---|---|
| tt | 24 | 1 | 0.92 | -84.9 | -83.4 | -1.5 |
| tt | 28 | 3 | 1.16 | -82.8 | -82.6 | -0.2 |
| tt | 32 | 4 | 1.28 | -82.0 | -81.5 | -0.5 |
| slow | 24 | 3 | 0.85 | -84.4 | -83.0 | -1.4 |
| slow | 28 | 5 | 0.99 | -83.1 | -82.6 | -0.5 |
| slow | 32 | 6 | 1.03 | -82.8 | -82.1 | -0.7 |
| fast | 24 | 0 | 1.16 | -84.1 | -84.3 | 0.2 |
| fast | 28 | 1 | 1.32 | -83.0 | -82.8 | -0.1 |
| fast | 32 | 2 | 1.51 | -81.8 | -81.6 | -0.3 |

## Status

Closed. The converter no longer dominates, and its noise on vctrl at 1 MHz fell from 0.49 to 0.088 uV/sqrt(Hz) at tt.
