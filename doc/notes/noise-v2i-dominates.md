# V-to-I converter noise above the ring's own

The noise of the V-to-I converter, referred to vctrl, sets the oscillator's phase noise, and the ring's own devices come second. At tt the converter gives 0.49 uV/sqrt(Hz) on vctrl at 1 MHz, with flicker rising to 11.5 uV/sqrt(Hz) at 1 kHz. Through the Kvco of the bands in use this is the L(f) below, against the ring's own L(1 MHz) of -84 to -82 dBc/Hz. All figures come from the runs of `python3 -m wimquad.noise` listed in the note on the noise sources (schematic), and L here is Kvco² S_v / (2 f²), with Kvco from the same module's frequency run between 0.35 and 0.65 vcore.

V_TABLE

## Cause

The gain from vctrl to the itune line is only 0.031 V/V. The tuning current is 0.43 mA/V a stage at the ring's tails, and the mirror of 16 between the itune diode and the tails leaves about 27 uA/V at the diode. The current noise of the diode, of the fixed 81 uA source that keeps the ring running at vctrl = 0 and of the tuning mirror is therefore referred to vctrl through that small transconductance, and the same mirror of 16 carries it into the tails. The ring's own tail devices are copies of the diode at 16 times its area, so their noise in the tail current is about 12 dB below the diode's.

## Effect on jitter

With a loop bandwidth of 3 MHz taken as a brick wall, the VCO-side noise above it integrates to about 0.3 rad rms from 3 to 50 MHz, which is roughly 20 ps rms at 2.4 GHz, against the specification's 8 ps. This is a hand estimate. The model's jitter figure, which takes these sources with the loop's real response, is the one to judge by.

## Status

Open. The converter is the place to act, for example with more tuning transconductance ahead of the mirror, a smaller mirror ratio, or a filter on the gate of the fixed source, which carries no tuning signal. A filter on the itune line itself would add a pole inside the loop.
