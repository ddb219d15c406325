# pump: hold too slow for the band search

With hold high the first pump tied vctrl to the middle of an rppd divider of about 5 kΩ per leg through a transmission gate. The filter's integrating plate then settled through the filter resistor plus about 2.5 kΩ of divider and 0.4 kΩ of gate. From 0.3 V, vctrl came within 5 mV of vmid after 1057 ns and the plate after 1398 ns at tt, and after 1353 ns and 1755 ns at slow (benches/pump_tb.sp, schematic, with the earlier filter of 6.3 kΩ and 35 pF). A cold start from 0 V is longer still, and a band-search trial 200 ns after hold would see vctrl about 0.1 V off.

vctrl cannot settle faster than the plate if it is driven through a resistance, because the plate current flows through that resistance. The divider would need about 200 Ω of source resistance, which costs over 1 mW while hold is high.

The hold now uses a two-stage buffer. A 40 kΩ divider sets vmid, the first stage (Mh1 to Mh4, 20 µA) compares it with vctrl itself, and a PMOS output (Mh5) with a 100 µA sink (Mh6) drives vctrl through the transmission gate, with a 1.9 pF Miller capacitor. Because the loop senses vctrl, the gate's drop is inside the loop and the plate current no longer appears as an error on vctrl. The plate then settles with the filter's own time constant. With hold low every stage of the buffer is cut by a series switch, the first-stage output is pulled to vcore, and the buffer output floats between off devices, so the gate's leakage still has no return path.

| Figure, cold start from 0 V | tt | slow |
|---|---|---|
| vctrl last within 10 mV of vmid (ns) | 41 | 25 |
| vctrl error 300 ns after hold (mV) | 1.9 | 3.7 |
| plate last within 10 mV of vmid (ns) | 908 | 1101 |
| plate error 2 µs after hold (mV) | 1.0 | 1.5 |
| vctrl minus vmid, settled (mV) | -1.0 | -1.2 |
| power with hold high (mW) | 0.42 | 0.39 |
| leakage into vctrl with hold low (nA) | 0.010 | 0.52 |

The figures come from benches/pump_tb.sp on the schematic, with the real filter cell and the pump driven by the real pfd.

## Crossings

The same deck was run once at the crossings: slow process at -40 °C, fast process at 105 °C with vdd 1.425 V and vcore 1.14 V, and each passive corner against the opposite MOS corner at that MOS corner's supply and temperature.

| Figure | slow, -40 °C | fast, 105 °C, low supplies | slow MOS, bcs passives | fast MOS, wcs passives |
|---|---|---|---|---|
| vctrl last within 10 mV of vmid (ns) | 43 | 59 | 27 | 55 |
| vctrl error 300 ns after hold (mV) | 1.9 | 1.4 | 4.4 | 0.5 |
| plate last within 10 mV of vmid (ns) | 1055 | 733 | 726 | 1098 |
| plate error 2 µs after hold (mV) | 1.2 | 0.9 | 1.2 | 1.0 |
| worst up/down mismatch, 0.3 to 0.7 vcore (%) | 2.08 | 0.61 | 0.55 | 0.42 |
| leakage with hold low (nA) | 0.002 | 0.36 | 0.52 | 0.021 |
| net charge per cycle in phase (fC) | -4.6 | -2.2 | -1.1 | -0.9 |
| power with hold high (mW) | 0.38 | 0.41 | 0.39 | 0.45 |
| CPU time (s) | 131 | 132 | 111 | 109 |

The hold meets its aim in every case. The match misses 2% at slow and -40 °C, where the up current is 93.1 µA against 95.1 µA down at 0.3 vcore (0.34 V) and within 0.5% from 0.4 vcore up. The trim pair Ma1, Ma2 and its tail run out of headroom at the bottom of the vctrl range when cold thresholds are high. This case is listed and was not mended.
