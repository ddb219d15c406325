# Noise sources of the loop model

The loop model takes three noise sources from transistor runs at its own corner: the free-running phase noise of the ring at the lock point of each rate, the output current noise of the pump with both sources on, and the noise of the V-to-I converter referred to vctrl. The filter resistor is the model's own 4kTR and is not measured here. `wimquad.noise.sources(setting, operating)` returns the "noise" section of the parameter file, and `python3 -m wimquad.noise --corner CORNER --out FILE` runs it by hand.

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is an estimate. It is built from the ring's impulse sensitivity function (ISF), measured with charge kicks in one transient, and from the device noise at frozen points of its cycle, measured with .noise, after Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, IEEE Journal of Solid-State Circuits, 1998). Every figure in this note is such an estimate on the schematic netlists.

## Impulse sensitivity

The kick deck places wimquad_osc flat, so that the kicks can reach the ring's output nodes. The V-to-I converter, the ring, the first divider and its Q dummy and the route loads are transistors and kit parts as in the top level. The four phase buffers cost three times the ring's own simulation time, so each ring output carries a capacitor in place of its two buffer inputs, each half-rate output carries 20 fF for the second divider, and the pump is replaced by its reference diode on ipump. The stand-in capacitor is fitted at every corner. The ring is run once at the n = 28 lock point with the oscillator bench's loads (phase buffers, samplers, 60 fF pins, second divider, pump) and twice with stand-ins of 15 fF and 27 fF, the value that matches the real loads is taken from a line of period against capacitance, and a fourth run must then be within 0.5% of the real loads, or the run fails.

The transient (trap, 3.5 ps steps) lets the ring start for 3 ns and then gives 20 kicks of 2 fC, each a 3 ps trapezoid of current into one output, 6 cycles apart. The kicks turn through ip, qp, in and qn. The ring is symmetric under the rotation ip, qp, in, qn, so a kick into qp at phase x acts as a kick into ip at x - 90°, and likewise for in (180°) and qn (270°). The kick times are chosen so that these phases, referred to ip, step through the cycle by the golden ratio and cover it evenly. Phase 0 is the rising zero crossing of ip - in.

The phase step of each kick is read from the zero crossings of ip - in. One period, a slow frequency drift, an offset of the falling crossings and one offset before and one after the kick are fitted to the quiet crossings around it. The crossings of the first 3 cycles after the kick are left out, because the amplitude error has then decayed to about 2% of the step. A step that advances the crossings is positive. The ISF of ip (rad/C) is a Fourier series of order 5 fitted to the 20 steps per charge.

A last kick repeats the twentieth, 6 cycles later, with 4 fC. Its step per charge must lie within 10% of the ISF's rms from that of the kick before it, or the run fails. The two land slightly apart in phase when the ring's period differs from the rate's, and the fitted ISF corrects for that gap.

## Device noise at frozen points

The ring alone is held at 12 equally spaced points of one quiet cycle of the kick run. Sources hold its four outputs and its two bias lines (itune and ilatch) at the voltages of that instant, and .noise reads the current in each output's source from 1 kHz to 1 GHz. Holding the bias lines keeps the V-to-I converter's noise out of the ring's figure, because the model adds it on vctrl. The value at 1 GHz is the white level, and the rest is taken as flicker. KLU is not used for .noise.

## Phase noise

Each node's ISF at each frozen point follows from the fitted ISF of ip and the node's lag. With the ISF h in rad/C, the white level W and the flicker part F of the current into each node (A²/Hz), averaged over the frozen points and summed over the four nodes:

```
S_phi(f) = sum over nodes of [ mean(h^2 W) + mean(h sqrt(F(f)))^2 ] / (2 pi f)^2
L(f)     = S_phi(f) / 2
```

The white part uses the rms of the effective ISF and the flicker part its DC value. For a sinusoidal ISF of amplitude H and a constant white noise S on every node this gives L(f) = H² S / (2 pi f)², which the tests check.

The nodes are taken as independent sources, and the currents of different devices into one node are summed before the square root. The flicker of the tail devices reaches the frequency through the pairs' switching, with the input-pair and latch tails on windows a quarter cycle apart, and this form of the DC value largely cancels it, so it is under-counted. The input-pair tails are copies of the V-to-I converter's itune diode at 16 times its area, so their own flicker referred to the itune line is a sixteenth of the diode's alone, and the model already adds the whole line's noise through Kvco. The DC value of the ISF is a small difference of large steps and is the least certain figure. On the ring before its band redesign (tt, n = 28) it moved from -0.0002 to -0.0013 rad/fC between 3 ps and 4 ps steps, while L(1 MHz) moved by 0.15 dB. Between 3 ps and 3.5 ps steps on the present ring (tt, all three rates) L(1 MHz) moved by less than 0.03 dB.

## Pump and V-to-I converter

The pump is simulated with up and dn at vcore and upb and dnb at 0 V, as the detector holds them during its reset, hold low, and vctrl held at vmid by a source. Its iref comes from the V-to-I converter, fed with 50 uA through 1 MOhm. pump_a2_per_hz is the noise of the current in the vctrl source with both sources on. Both sources are on only for the detector's reset time in every reference period, so the model must weight this figure by that share.

The V-to-I converter is simulated at vmid with the ring's tails as its load. vctrl_v2_per_hz is the noise of the itune line divided by the squared gain from vctrl to itune at each frequency, which is the input-referred output of .noise. The noise of the ilatch line is not included. It moves the frequency against itune, and part of it (the reference mirror that feeds both lines) is common to the two.

## Results

Runs of `python3 -m wimquad.noise --corner CORNER --netlists DIR`, with DIR holding the netlists of the cells as committed at 50b8aeb, so schematic and no layout. At tt and slow the lock points were given with `--operating` from an earlier frequency run of the same module on the same netlists; at fast the module chose them. The frequency run picks the band whose vmid frequency is nearest the rate and interpolates vctrl on three points of its curve. It uses a stand-in of 21 fF, so at fast, where the fitted stand-in is 24 fF, the kick runs went 1.2 to 1.4% below the rate, and elsewhere within 0.7% of it. L(1 MHz) moves by about 0.1 dB for 1% of frequency.

| Corner | n | Band | vctrl (V) | Ring (GHz) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | Double-kick departure |
|---|---|---|---|---|---|---|---|
| tt | 24 | 1 | 0.674 | 2.386 | -83.9 | -103.9 | -0.064 |
| tt | 28 | 3 | 0.461 | 2.781 | -82.9 | -102.9 | 0.040 |
| tt | 32 | 4 | 0.498 | 3.177 | -82.0 | -102.0 | -0.008 |
| slow | 24 | 3 | 0.568 | 2.401 | -83.5 | -103.5 | 0.014 |
| slow | 28 | 4 | 0.687 | 2.802 | -82.6 | -102.6 | 0.010 |
| slow | 32 | 6 | 0.481 | 3.202 | -82.5 | -102.5 | 0.013 |
| fast | 24 | 0 | 0.441 | 2.410 | -84.9 | -104.9 | 0.052 |
| fast | 28 | 0 | 0.748 | 2.765 | -83.0 | -103.0 | -0.011 |
| fast | 32 | 1 | 0.769 | 3.156 | -81.9 | -101.9 | 0.014 |

L(f) falls at 20 dB a decade from 100 MHz down to the low kHz in every case, because the DC value of the ISF is below 3% of its rms. The flicker part lifts L(1 kHz) by at most 4.3 dB above that line (slow, n = 32).

| Corner | Pump at 1 MHz (pA/sqrt(Hz)) | V-to-I at 1 MHz (uV/sqrt(Hz) on vctrl) | Stand-in (fF) | Stand-in error (%) | CPU (s) |
|---|---|---|---|---|---|
| tt | 15.8 | 0.487 | 22.0 | -0.01 | 186 |
| slow | 16.0 | 0.559 | 20.1 | -0.01 | 225 |
| fast | 15.5 | 0.420 | 24.0 | -0.00 | 246 |

The CPU column is the sum of the ngspice analysis times of one corner's runs: the stand-in fit, three kick transients, three frozen-point decks, pump and V-to-I. The runs went one at a time on a machine shared with other simulations (load average 11 to 13 on 8 cores), where a kick transient step cost 3.6 to 5.6 ms against about 3 ms on a quieter machine. The budget of 4 CPU minutes a corner was met at tt and slow and missed by 6 s at fast. A repeat at tt, with the module choosing its own lock points on the same netlists, gave L(1 MHz) within 0.05 dB of the table and took 269 s, while other simulations loaded the machine more, so the budget holds only on a machine that is not oversubscribed. The frequency run for the lock points is not included and took 59 to 112 s a corner.

## V-to-I noise against the ring

Referred through Kvco, the V-to-I converter's noise is 14 to 16 dB above the ring's own L(f) at every corner and rate, so it sets the oscillator's noise. The note "V-to-I converter noise above the ring's own" gives the figures and the cause. It is open.
