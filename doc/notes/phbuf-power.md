# phbuf: power above the 3 mW budget

The block budget is 3 mW at tt and 3.2 GHz, so that four buffers stay within 12 mW of the loop's 35 mW. The redrawn buffer takes 6.49 mW there (both supplies, code 0, schematic, `make bench-phbuf CORNER=tt`), so the four buffers add about 14 mW to the loop against their budget.

Most of it is switched capacitance on vdd. The four trim stages each drive a trim node of 15 or 16 unit positions plus the next 23 µm gate, and the output driver and predriver are sized for 40 mV/ps into the sampler and 60 fF at slow. The 0.5 mA tail and the two self-biased inverters add about 1 mW of static current.

| Attempt | Power at tt, 3.2 GHz | Other rows |
|---|---|---|
| Earlier single-ended buffer, trim on the CML nodes | 3.80 mW | duty cycle 40.9% at slow, code +31 |
| Two trim nodes after the pair, 6/3 µm drivers, no series rppd (first cut) | 4.07 mW (vdd only) | duty cycle 38% at slow, code 0, and a step of about 1 ps at tt |
| Four trim nodes, 16/7 µm drivers (this design) | 6.49 mW | duty cycle 49.2 to 50.5% at every corner and crossing without mismatch |

The step limit at slow and the range limit at fast leave about 450 Ω of drive per unit of 2.1 fF, and the minimum cap_cmim sets the unit, so the trim stages cannot be made weaker without a smaller unit. The power row stays open at 6.49 mW.
