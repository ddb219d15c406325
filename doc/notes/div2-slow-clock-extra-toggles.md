# div2: extra output toggles on slow clock edges

The first schematic had four equal clock devices (8 µm each) and divided correctly at 4.3 and 4.73 GHz, but at 1.85 GHz the first stage gave 48 output periods for 32 input periods, and at 3.2 GHz the second stage (clocked at 1.6 GHz) failed in the same way.

The clock devices have no tail and the gate swing (about ±115 mV around a 0.18 V overdrive) never turns either device off. Around each crossing of a sinusoidal clock both latches carry track and hold current at once, and the loop of the two track pairs runs as a two-stage ring near its free-running frequency (about 12 GHz at the output). A slow crossing lasts long enough for one or more of those cycles.

The hold devices (M2, M4) are now three times as wide as the track devices (M1, M3). At the crossing the cross-coupled pairs carry three times the track current and hold their state, so tracking is confined to the part of the cycle where the track device clearly dominates. Each gate node still carries one track and one hold device, so both clock inputs load the ring equally. With this change the cell divides down to the bottom of the sweep in the testbench, at the cost of a larger swing at low clock frequencies (up to about 475 mV single-ended on the second stage at 0.3 GHz input).
