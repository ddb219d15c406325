# Charge pump

The pump is a current-steering charge pump of 56 MOS devices, two rppd and three cap_cmim on vcore. The 50 µA at iref is sunk by the diode Mref, and one NMOS mirror at 2.5 µA/µm (L = 2 µm) gives the 100 µA down source Mdn, a 25 µA replica Mrepn, the 10 µA fixed share of the up bias (Mfix), the 5 µA tail of the trim amplifier and the 25 µA tail of the dump buffer. The up source Mup (80/1 µm) and its 1/4 replica Mrepp share the gate pbias with the diode Mbias.

Each source is steered between vctrl and the dump node by a pair of switches (Msuo, Msud on the up side, Msdo, Msdd on the down side). The dump buffer (Mb1 to Mb4) is a unity-gain 5-transistor amplifier that holds dump at vctrl, with Cdump (1.9 pF) to carry the node while one switch is on alone. The switch gates come from one gate each: gupo = NAND(up, holdb), gupd = NOR(upb, hold), gdno = NOR(dnb, hold) and gdnd = NAND(dn, holdb). With hold high both sources are steered to dump and the sources stay biased, so the trim loop is settled when hold is released.

## Up and down matching

The NMOS of SG13G2 has a poor output resistance even at L = 2 µm, so the up and down currents are matched by a replica loop rather than by the mirrors alone. Mrepp and Mrepn run in series through always-on copies of the output switches (Mrsp, Mrsn, same finger width), and their midpoint rep is compared with vctrl by the pair Ma1, Ma2. Ma2 steers its share of the 5 µA tail into Mbias next to the fixed 10 µA of Mfix, so the loop moves the up current by at most ±20%. The replica up and down currents are then equal at the output voltage. Crep (1.9 pF) sets the dominant pole of the loop, which settles in about 150 ns.

The trim authority is limited on purpose. With the whole up bias under loop control, the vctrl ripple of a 1 ns up pulse (80 mV on C2) slewed the loop and the up current rose to 130 µA.

## Hold

With hold high, Mdt and Mdb connect the divider Rd1, Rd2 (about 40 kΩ each, 14 µA) across vcore to set vmid. A two-stage buffer then drives vctrl to vmid through the transmission gate Mhn, Mhp. The first stage (Mh1 to Mh4, 20 µA tail Mht) compares vmid with vctrl itself, so the gate's drop is inside the loop. The output stage is the PMOS Mh5 with the 100 µA sink Mh6, compensated by Cc (1.9 pF) from hn1 to vhold. Mh5 sources the plate current of a cold start, and Mh6 lets the buffer pull down from a start above vmid. With hold low the series switches Mhts and Mhks cut both stages, Mhoff pulls hn1 to vcore, and vhold floats between off devices, so the leakage of the transmission gate has no return path.

## Ports

| Port | Direction | Notes |
|---|---|---|
| up | in | 5.7 fF |
| upb | in | 5.6 fF |
| dn | in | 5.7 fF |
| dnb | in | 5.6 fF |
| hold | in | 33 fF |
| iref | in | 50 µA sunk to vss by Mref, 1.37 pF of mirror gates |
| vctrl | inout | 145 fF, part of the loop filter's C2 |
| vcore | supply | 1.2 V |
| vss | ground | |

Input capacitance is taken from an AC run at 100 MHz in the testbench, with both switches off, hold low and vctrl at vcore/2.

## Results

Figures from benches/pump_tb.sp on the schematic. The deck holds two copies of the pump. One has static inputs and vctrl forced by a source for the DC figures. The other is driven by the real pfd, whose ref and fb come through 200 Ω with 50 ps edges, and is loaded by the real filter cell plus 50 fF for the v2i input. The transient starts from a cold filter (vctrl and the C1 plate at 0 V) with hold high, releases hold at 3 µs, and then runs 20 cycles in phase and 12 cycles with fb 1 ns late. Charges are integrated from the current into the filter over cycles 10 to 19 and 25 to 29. The supply current includes the 50 µA of iref and its 1 MΩ, both fed from vcore in the testbench, and excludes the pfd, which has its own supply.

| Figure | tt | slow | fast |
|---|---|---|---|
| Up current at 0.3 / 0.5 / 0.7 vcore (µA) | 99.3 / 103.6 / 104.3 | 97.1 / 100.5 / 100.7 | 101.7 / 107.5 / 108.7 |
| Down current at 0.3 / 0.5 / 0.7 vcore (µA) | 99.2 / 103.8 / 104.6 | 97.4 / 100.6 / 101.3 | 101.2 / 107.7 / 109.0 |
| Worst mismatch over 0.3 to 0.7 vcore (%) | 0.35 | 0.55 | 0.42 |
| Leakage into vctrl with hold low, worst (nA) | 0.010 | 0.52 | 0.021 |
| Net charge per cycle, in phase (fC) | -0.49 | -1.08 | -0.84 |
| Net charge per cycle, fb 1 ns late (fC) | 102.6 | 101.7 | 104.1 |
| vctrl peak-to-peak in one locked cycle (mV) | 1.5 | 1.6 | 2.3 |
| dump to vctrl, worst, in phase / fb late (mV) | 2.7 / 106 | 4.1 / 109 | 6.4 / 109 |
| vmid (V) | 0.598 | 0.568 | 0.629 |
| vctrl minus vmid with hold settled (mV) | -1.0 | -1.2 | -0.7 |
| vctrl last within 10 mV of vmid after a cold start (ns) | 41 | 25 | 48 |
| vctrl error 300 ns after hold (mV) | 1.9 | 3.7 | 0.7 |
| C1 plate last within 10 mV of vmid (ns) | 908 | 1101 | 732 |
| C1 plate error 2 µs after hold (mV) | 1.0 | 1.5 | 0.7 |
| Supply current, pulse cycles, iref included (µA) | 234 | 229 | 241 |
| Power, pulse cycles (mW) | 0.28 | 0.26 | 0.30 |
| Power with hold high (mW) | 0.42 | 0.39 | 0.46 |
| CPU time of the run (s) | 165 | 170 | 111 |

The budget of 0.6 mW is met in both modes. The crossings were run once with the same deck and are listed in pump: hold too slow for the band search.

## Limits

- The current is 99 to 105 µA over the vctrl range at typical, not 100 µA. The 1 MΩ in parallel with iref adds 1.6%, and the down source rises with its drain voltage.
- The dump buffer cannot follow the steps that a long pulse puts on vctrl through C2, so dump lags by about 110 mV outside lock.
- vctrl settles to vmid within tens of nanoseconds of hold, but the C1 plate follows with the filter's own time constant and needs 0.9 to 1.1 µs from a cold start (see pump: hold too slow for the band search).
- The pump adds 145 fF to vctrl, about a tenth of C2.
