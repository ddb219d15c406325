# V-to-I converter noise

The converter's noise referred to vctrl set the oscillator's phase noise, 14 to 16 dB above the ring's own L(f) at every corner and rate (note "V-to-I converter noise above the ring's own"). With it the loop model gave 21 ps rms of integrated jitter at tt against the specification's 8 ps.

## Cause

The previous converter multiplied the itune diode's current into the tails by 16, so the gain from vctrl to the diode was only about 27 uA/V. Every current noise on the diode line was referred to vctrl through that gain. A per-device breakdown of the .noise run at tt gave these shares of the noise on vctrl:

| Source | 1 kHz (%) | 1 MHz (%) |
|---|---|---|
| itune diode M10 | 41 | 29 |
| reference chain M1, M2, M3 | 47 | 53 |
| fixed source M6 | 11 | 13 |
| tuning mirror M8, M9 | 1 | 4 |

Flicker was still half of the total at 1 MHz.

## Fix

The converter was redesigned as described in the note on its design. The itune diode is 24 units against 32 in each stage's tails, and every source feeding it carries 12 times its previous current, which lowers the referred noise of each scaled device by 10.8 dB. The fixed part is a degenerated PMOS mirror with its own reference and an RC filter on its gate, so the reference chain is filtered above 14 kHz and its flicker below that is set by the long devices M1 and M12. The transfer and ilatch stay within 1.5% of the previous design at tt, slow and fast.

## Results

Noise on vctrl from the V-to-I deck of the noise-sources module (converter at vmid with the ring as its load, input-referred output of .noise), run by hand at each corner on the schematic netlists of the previous and the present converter. Each run took 0.36 to 0.50 CPU seconds.

| Corner | Frequency | Previous (uV/sqrt(Hz)) | Present (uV/sqrt(Hz)) | Change (dB) |
|---|---|---|---|---|
| tt | 1 kHz | 11.52 | 2.71 | -12.6 |
| tt | 100 kHz | 1.196 | 0.242 | -13.9 |
| tt | 1 MHz | 0.487 | 0.0877 | -14.9 |
| tt | 10 MHz | 0.343 | 0.0574 | -15.5 |
| slow | 1 kHz | 12.88 | 3.01 | -12.6 |
| slow | 100 kHz | 1.343 | 0.266 | -14.1 |
| slow | 1 MHz | 0.559 | 0.0997 | -15.0 |
| slow | 10 MHz | 0.405 | 0.0679 | -15.5 |
| fast | 1 kHz | 10.14 | 2.39 | -12.5 |
| fast | 100 kHz | 1.049 | 0.216 | -13.7 |
| fast | 1 MHz | 0.420 | 0.0760 | -14.9 |
| fast | 10 MHz | 0.289 | 0.0483 | -15.5 |

The loop model was run with the parameter sets of each corner (block fits and the noise sources of the note on the noise sources), once with the previous spectrum and once with only vctrl_v2_per_hz replaced by the present one. These are model estimates. The ring's own phase noise now sets the larger share (4.4 to 5.2 ps).

| Corner | Previous jitter, worst rate (ps) | Present jitter, worst rate (ps) | Present V-to-I share (ps) |
|---|---|---|---|
| tt | 21.2 | 5.9 | 3.6 |
| slow | 22.9 | 6.5 | 3.9 |
| fast | 19.3 | 5.4 | 3.3 |

The whole noise-sources run (lock points, stand-in fit, kicks, frozen points, pump and converter) was also made at each corner on the schematic cells with the present converter. Every check passed, with double-kick departures of 0.001 to 0.078. Its noise section, used in the model with the block fits of the same corner, gives the jitter below. The CPU column holds the analysis time of the run including its lock points.

| Corner | Jitter, worst rate (ps) | V-to-I share (ps) | Ring share (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 6.3 | 3.6 | 5.1 | 287 |
| slow | 6.9 | 3.9 | 5.7 | 302 |
| fast | 5.5 | 3.2 | 4.5 | 333 |

## Status

Fixed. The noise is at least 12.5 dB lower at every corner and at all four frequencies, and the model's jitter is within the specification's 8 ps at every corner. The reduction reaches 15 dB only from 1 MHz up. At tt the itune diode M10 is now 62% of the noise at 1 kHz, 80% at 100 kHz and 75% at 1 MHz, and the rest of the converter cannot remove it. A ratio of 1 would lower it by only 1.2 dB for about 0.5 mW more than the present converter. A ratio of 2 was not simulated, because the diode's share alone, scaled by 1/8, leaves only 12.9 dB at 1 kHz. Longer tail devices in the ring, with the diode to match, would lower M10's flicker.
