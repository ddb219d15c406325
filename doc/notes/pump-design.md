# Charge pump

The pump is a current-steering charge pump of 44 MOS devices, two rppd and two cap_cmim on vcore. The 50 µA at iref is sunk by the diode Mref, and one NMOS mirror at 2.5 µA/µm (L = 2 µm) gives the 100 µA down source Mdn, a 25 µA replica Mrepn, the 10 µA fixed share of the up bias (Mfix), the 5 µA tail of the trim amplifier and the 25 µA tail of the dump buffer. The up source Mup (80/1 µm) and its 1/4 replica Mrepp share the gate pbias with the diode Mbias.

Each source is steered between vctrl and the dump node by a pair of switches (Msuo, Msud on the up side, Msdo, Msdd on the down side). The dump buffer (Mb1 to Mb4) is a unity-gain 5-transistor amplifier that holds dump at vctrl, with Cdump (1.9 pF) to carry the node while one switch is on alone. The switch gates come from one gate each: gupo = NAND(up, holdb), gupd = NOR(upb, hold), gdno = NOR(dnb, hold) and gdnd = NAND(dn, holdb). With hold high both sources are steered to dump and the sources stay biased, so the trim loop is settled when hold is released.

## Up and down matching

The NMOS of SG13G2 has a poor output resistance even at L = 2 µm, so the up and down currents are matched by a replica loop rather than by the mirrors alone. Mrepp and Mrepn run in series through always-on copies of the output switches (Mrsp, Mrsn, same finger width), and their midpoint rep is compared with vctrl by the pair Ma1, Ma2. Ma2 steers its share of the 5 µA tail into Mbias next to the fixed 10 µA of Mfix, so the loop moves the up current by at most ±20%. The replica up and down currents are then equal at the output voltage. Crep (1.9 pF) sets the dominant pole of the loop, which settles in about 150 ns.

The trim authority is limited on purpose. With the whole up bias under loop control, the vctrl ripple of a 1 ns up pulse (80 mV on C2) slewed the loop and the up current rose to 130 µA.

## Hold

With hold high, Mdt and Mdb connect the divider Rd1, Rd2 (about 5 kΩ each) across vcore, and the transmission gate Mhn, Mhp ties vctrl to vmid. The divider draws 120 µA, only while hold is high. With hold low vmid floats between two off devices, so the leakage of the transmission gate has no return path.

## Ports

| Port | Direction | Notes |
|---|---|---|
| up | in | 5.7 fF |
| upb | in | 5.6 fF |
| dn | in | 5.7 fF |
| dnb | in | 5.6 fF |
| hold | in | 23 fF |
| iref | in | 50 µA sunk to vss by Mref, 1.18 pF of mirror gates |
| vctrl | inout | 126 fF, part of the loop filter's C2 |
| vcore | supply | 1.2 V |
| vss | ground | |

Input capacitance is taken from an AC run at 100 MHz in the testbench, with both switches off, hold low and vctrl at vcore/2.

## Results

Figures from `make bench-pump` (schematic) at typical, and from the same deck run by hand with the slow and fast headers. The deck holds two copies of the pump: one with static inputs and vctrl forced by a source for the DC figures, and one driven through 200 Ω with 50 ps edges and loaded with the loop filter (rppd 6.3 kΩ, cap_cmim 34.7 pF and 1.18 pF, plus 50 fF for the v2i input). The transient starts with hold high and the filter at 0.3 V, releases hold at 3 µs, and then runs 20 cycles with up and dn both 200 ps wide and 10 cycles with up 1 ns longer. Charges are integrated from the current into the filter over cycles 10 to 19 and 25 to 29.

| Figure | tt | slow | fast |
|---|---|---|---|
| Up current at 0.3 / 0.5 / 0.7 vcore (µA) | 99.3 / 103.6 / 104.3 | 97.1 / 100.5 / 100.7 | 101.7 / 107.5 / 108.7 |
| Down current at 0.3 / 0.5 / 0.7 vcore (µA) | 99.2 / 103.8 / 104.6 | 97.4 / 100.6 / 101.3 | 101.2 / 107.7 / 109.0 |
| Worst mismatch over 0.3 to 0.7 vcore (%) | 0.35 | 0.55 | 0.42 |
| Leakage into vctrl, worst (nA) | 0.0067 | 0.34 | 0.012 |
| Net charge per cycle, equal pulses (fC) | -0.62 | -1.18 | -0.45 |
| Net charge per cycle, up 1 ns longer (fC) | 105.7 | 103.4 | 107.3 |
| vctrl peak-to-peak in one locked cycle (mV) | 2.0 | 2.2 | 2.3 |
| dump to vctrl, worst, equal pulses (mV) | 3.4 | 3.4 | 6.2 |
| dump to vctrl, worst, up 1 ns longer (mV) | 123 | 125 | 129 |
| vmid (V) | 0.597 | 0.567 | 0.629 |
| vctrl within 5 mV of vmid from 0.3 V (ns) | 1057 | 1353 | 829 |
| C1 within 5 mV of vmid from 0.3 V (ns) | 1398 | 1755 | 1111 |
| Supply current, pulse cycles, iref included (µA) | 235 | 230 | 242 |
| Power, pulse cycles (mW) | 0.28 | 0.26 | 0.30 |
| Power with hold high (mW) | 0.40 | 0.36 | 0.46 |

The supply current includes the 50 µA of iref and its 1 MΩ, both fed from vcore in the testbench. The budget of 0.6 mW is met in both modes.

The crossings (slow and cold, fast and hot at low supply, passives against transistors) and a mismatch run were not simulated.

## Limits

- The current is 99 to 105 µA over the vctrl range at typical, not 100 µA. The 1 MΩ in parallel with iref adds 1.6%, and the down source rises with its drain voltage.
- The dump buffer cannot follow the 80 mV steps that a long pulse puts on vctrl through C2, so dump lags by up to 130 mV outside lock. The charge sharing that follows adds about 2% to the charge of a 1 ns pulse (105.7 fC against 1 ns times 104 µA).
- Settling to vmid under hold takes about 1.1 µs for vctrl and 1.4 µs for C1 from 0.3 V at typical, which is set mostly by the filter resistor. The 200 ns wait before each band-search trial covers this only if hold is asserted well before the first trial.
- The pump adds 126 fF to vctrl, about a tenth of C2.
