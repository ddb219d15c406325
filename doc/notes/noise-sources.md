# Noise sources of the loop model

The loop model takes three noise sources from transistor runs at its own corner: the free-running phase noise of the ring at the lock point of each rate, the output current noise of the pump with both sources on, and the noise of the V-to-I converter referred to vctrl. The filter resistor is the model's own 4kTR and is not measured here. `wimquad.noise.sources(setting, operating)` returns the "noise" section of the parameter file, and `python3 -m wimquad.noise --corner CORNER --out FILE` runs it by hand in build/work/noise/CORNER, or in the folder given with `--folder`.

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise is an estimate. It is built from the ring's impulse sensitivity function (ISF), measured with charge kicks in one transient, and from the device noise at frozen points of its cycle, measured with .noise, after Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, IEEE Journal of Solid-State Circuits, 1998). Every figure in this note is such an estimate on the schematic netlists.

## Impulse sensitivity

The kick deck places wimquad_osc flat, so that the kicks can reach the ring's output nodes. The V-to-I converter, the ring, the first divider and its Q dummy and the route loads are transistors and kit parts as in the top level. The four phase buffers and what lies behind them cost several times the ring's own simulation time, so each ring output carries a capacitor in place of its two buffer inputs, each half-rate output carries 20 fF for the second divider, and the pump is replaced by its reference diode on ipump. The stand-in capacitor is fitted at every corner. The ring is run once at the n = 28 lock point with the oscillator bench's loads (phase buffers, samplers on a held clock driver, 60 fF pins, second divider, pump) and twice with stand-ins of 20 fF and 35 fF, the value that matches the real loads is taken from a line of period against capacitance, and a fourth run must then be within 0.5% of the real loads, or the run fails. The note on the stand-in's bracket compares it with kick runs on the real loads.

The transient (trap, 3.5 ps steps) lets the ring run freely for 10 ns, because its period is still settling at 3 ns at tt and at 5 ns at slow, and then gives 20 kicks of 2 fC, each a 3 ps trapezoid of current into one output, 6 cycles apart. The kicks turn through ip, qp, in and qn. The ring is symmetric under the rotation ip, qp, in, qn, so a kick into qp at phase x acts as a kick into ip at x - 90°, and likewise for in (180°) and qn (270°). The kick times are chosen so that these phases, referred to ip, step through the cycle by the golden ratio and cover it evenly, on the ring's period as a run of the same deck without kicks gives it from 8 ns to 8 cycles after 10 ns, since the lock point leaves the ring up to about 0.4% off the rate. Phase 0 is the rising zero crossing of ip - in.

The phase step of each kick is read from the zero crossings of ip - in. One period, a slow frequency drift, an offset of the falling crossings and one offset before and one after the kick are fitted to the quiet crossings around it. The crossings of the first 3 cycles after the kick are left out, because the amplitude error has then decayed to about 2% of the step. A step that advances the crossings is positive. The ISF of ip (rad/C) is a Fourier series of order 5 fitted to the steps per charge of the 21 single kicks.

A double kick repeats the twentieth, 6 cycles later, with 4 fC, and a last single kick repeats it again 6 cycles after that, so that a single kick of the same node lies close to the double kick on each side in phase. Its step per charge must lie within 10% of the ISF's rms from the single kicks' ISF at its phase, or the run fails. That value is the fitted series plus the departures from it of the two single kicks on either side, interpolated in phase, because the series cannot follow the steep edge of the ISF to that accuracy. The single kicks must also lie within 10% of the ISF's rms (as the rms of their departures) from the fitted series, or the run fails. The note "Double-kick check of the ring's ISF" gives the failures behind these rules.

## Device noise at frozen points

The ring alone is held at 12 equally spaced points of one quiet cycle of the kick run. Sources hold its four outputs and its two bias lines (itune and ilatch) at the voltages of that instant, and .noise reads the current in each output's source from 1 kHz to 1 GHz. Holding the bias lines keeps the V-to-I converter's noise out of the ring's figure, because the model adds it on vctrl. The value at 1 GHz is the white level, and the rest is taken as flicker. KLU is not used for .noise.

## Phase noise

Each node's ISF at each frozen point follows from the fitted ISF of ip and the node's lag. With the ISF h in rad/C, the white level W and the flicker part F of the current into each node (A²/Hz), averaged over the frozen points and summed over the four nodes:

```
S_phi(f) = sum over nodes of [ mean(h^2 W) + mean(h sqrt(F(f)))^2 ] / (2 pi f)^2
L(f)     = S_phi(f) / 2
```

The white part uses the rms of the effective ISF and the flicker part its DC value. For a sinusoidal ISF of amplitude H and a constant white noise S on every node this gives L(f) = H² S / (2 pi f)², which the tests check.

The nodes are taken as independent sources, and the currents of different devices into one node are summed before the square root. The flicker of the tail devices reaches the frequency through the pairs' switching, with the input-pair and latch tails on windows a quarter cycle apart, and this form of the DC value largely cancels it, so it is under-counted. The input-pair tails are copies of the V-to-I converter's itune diode at 16 times its area, so their own flicker referred to the itune line is a sixteenth of the diode's alone, and the model already adds the whole line's noise through Kvco. The DC value of the ISF is a small difference of large steps and is the least certain figure. On the ring before its band redesign (tt, n = 28) it moved from -0.0002 to -0.0013 rad/fC between 3 ps and 4 ps steps, while L(1 MHz) moved by 0.15 dB. On the present cells (tt, n = 32, band 4, vctrl 0.584 V, stand-in 28.8 fF) it moved from -0.00185 to -0.00187 rad/fC between 3.5 ps and 3 ps steps, the ISF's rms by 0.1% and L(1 MHz) and L(10 MHz) by less than 0.01 dB.

## Pump and V-to-I converter

The pump is simulated with up and dn at vcore and upb and dnb at 0 V, as the detector holds them during its reset, hold low, and vctrl held at vmid by a source. Its iref comes from the V-to-I converter, fed with 50 uA through 1 MOhm. pump_a2_per_hz is the noise of the current in the vctrl source with both sources on. Both sources are on only for the detector's reset time in every reference period, so the model must weight this figure by that share.

The V-to-I converter is simulated at vmid with the ring's tails as its load. vctrl_v2_per_hz is the noise of the itune line divided by the squared gain from vctrl to itune at each frequency, which is the input-referred output of .noise. The noise of the ilatch line is not included. It moves the frequency against itune, and part of it (the reference mirror that feeds both lines) is common to the two.

## Results

Runs of `python3 -m wimquad.noise --corner CORNER --netlists DIR`, with DIR holding the netlists of the cells as committed at 110c872, so schematic and no layout. The module chose the lock points. The frequency run picks the band whose vmid frequency is nearest the rate and interpolates vctrl on three points of its curve. It uses a stand-in of 27.5 fF, so at fast, where the fitted stand-in is 31.3 fF, the kick runs went 0.9 to 1.3% below the rate, and elsewhere within 1.2% of it. L(1 MHz) moves by about 0.1 dB for 1% of frequency.

| Corner | n | Band | vctrl (V) | Ring (GHz) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) | Double-kick departure | Fit residual |
|---|---|---|---|---|---|---|---|---|
| tt | 24 | 1 | 0.729 | 2.399 | -83.4 | -103.4 | 0.000 | 0.029 |
| tt | 28 | 3 | 0.526 | 2.794 | -82.6 | -102.6 | -0.003 | 0.021 |
| tt | 32 | 4 | 0.573 | 3.192 | -81.5 | -101.5 | 0.008 | 0.008 |
| slow | 24 | 3 | 0.624 | 2.426 | -83.0 | -103.0 | -0.006 | 0.031 |
| slow | 28 | 5 | 0.453 | 2.832 | -82.6 | -102.6 | -0.002 | 0.020 |
| slow | 32 | 6 | 0.562 | 3.238 | -82.1 | -102.1 | 0.019 | 0.019 |
| fast | 24 | 0 | 0.477 | 2.378 | -84.3 | -104.3 | 0.028 | 0.035 |
| fast | 28 | 1 | 0.552 | 2.768 | -82.8 | -102.9 | 0.029 | 0.054 |
| fast | 32 | 2 | 0.577 | 3.158 | -81.6 | -101.6 | 0.016 | 0.055 |

L(f) falls at 20 dB a decade from 100 MHz down to about 100 kHz in every case. The DC value of the ISF is 4.7 to 8.3% of its rms, and the flicker part lifts L(1 kHz) by 4.0 to 9.9 dB above that line, the most at slow, n = 32.

| Corner | Pump at 1 MHz (pA/sqrt(Hz)) | V-to-I at 1 MHz (uV/sqrt(Hz) on vctrl) | Stand-in (fF) | Stand-in error (%) | CPU (s) | Lock-point CPU (s) |
|---|---|---|---|---|---|---|
| tt | 15.8 | 0.088 | 28.9 | -0.06 | 216 to 278 | 46 to 52 |
| slow | 16.0 | 0.100 | 25.8 | 0.05 | 232 to 294 | 51 to 57 |
| fast | 15.5 | 0.076 | 31.3 | -0.03 | 257 to 275 | 59 to 62 |

The CPU column is the child processes' CPU time for one corner's runs: the stand-in fit, three kick transients, three frozen-point decks, pump and V-to-I. The lock-point frequency run is not included. Each corner was run twice with the same netlists and lock points, two runs at a time on a machine shared with other simulations (load average 3 to 9 on 8 cores). L(f), the ISF and the sources agreed exactly, while the CPU time moved by up to a quarter. The departures in the table come from the second runs, which used the present form of the double-kick check. The budget of 4 CPU minutes a corner was met only on the less loaded runs at tt and slow and missed at fast by 17 s or more. The 6 ns start lengthens each kick transient by 5 to 7%.

## V-to-I noise against the ring

Referred through Kvco, the present V-to-I converter's noise at 1 MHz lies between 1.5 dB below and 0.2 dB above the ring's own L(f) at every corner and rate, so the two now share the oscillator's noise. The note "V-to-I converter noise above the ring's own" gives the figures.
