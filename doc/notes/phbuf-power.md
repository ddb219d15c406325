# phbuf: power above the 3 mW budget

The block budget is 3 mW at tt and 3.2 GHz, so that four buffers stay within 12 mW of the loop's 35 mW, and at most 3.5 mW a buffer is accepted. The buffer takes 4.79 mW there (both supplies, code 0, schematic, `make bench-phbuf CORNER=tt`). This is down from 6.49 mW for the four-node buffer behind the CML pair, and still 1.3 mW above the accepted figure.

## Where it goes

The split below is from a separate deck that gives each group of devices its own vdd source, with the bench's drive and load and code 0 held static (schematic, tt, 3.2 GHz). Its total equals the bench's figure.

| Group | Devices | Power (mW) |
|---|---|---|
| Self-biased inverters | M7 to M10 | 0.60 |
| Second stages and pair | M11 to M14, M21 to M24 | 0.49 |
| Buffer and dummy | M25, M26, M38, M39 | 0.46 |
| Trim stages | M30 to M33 | 1.51 |
| Predriver | M19, M20 | 0.90 |
| Driver | M27, M28 | 0.82 |

The predriver and driver are set by the slew of 40 mV/ps into the sampler and 60 fF at slow (41.3 mV/ps), so 1.7 mW of the total is the pin load. The trim stages are set by the step and range limits, which leave about 450 Ω of drive for a unit of 2.1 fF. The self-biased inverters draw static current at their trip point, and their gate area sets the input capacitance that the ring was tuned with.

## Attempts

| Attempt | Power at tt, 3.2 GHz | Other figures |
|---|---|---|
| Earlier single-ended buffer, trim on the CML nodes | 3.80 mW | duty cycle 40.9% at slow, code +31 |
| Four trim nodes of 16/7 µm behind the CML pair | 6.49 mW | duty cycle 49.2 to 50.5% at every corner and crossing without mismatch |
| CML pair removed, trim on two nodes (this design) | 4.79 mW | every figure of the design note kept |
| As this design, self-biased inverters at l 0.18 µm with the same gate area | 4.64 mW | at slow the pin toggled at 23 to 34% duty or not at all |
| As this design, trim units on n3 and p3 and no trim stages, second stages of 9/4 µm | 3.94 mW | range to code +31 of 9.9 ps at fast and 32.8% duty at slow, code +31 |

The rows with the CML pair come from `make bench-phbuf`. The last two rows are from static runs of codes -31, -1, 0 and +31 at slow and fast with the bench's drive and load (schematic, 3.2 GHz), and were not carried further.

Removing the CML pair saved its 0.5 mA tail (0.91 mW with its bias). Merging the four trim nodes into two saved two trim stages (about 1.1 mW). The self-biased inverters were enlarged from 3/1.5 µm to 5/2.5 µm to keep the input capacitance near its earlier value, which cost 0.23 mW.

## Open

The row is still missed at 4.79 mW. Reaching 3.5 mW needs about 1.3 mW more from the 2.6 mW that lies between the ring and the predriver. A trim unit smaller than the minimum cap_cmim would let the trim stages shrink in proportion, and a first stage with more gain per unit of current would let the self-biased inverters shrink.

## Status

The 4.79 mW buffer of the attempts above loaded the ring through its self-bias and was withdrawn (the note on the phase buffer's ring loading). The design is again the four-node buffer behind the CML pair, at 6.49 mW. With it the whole IP takes 39.52 mW at tt and 3.2 GHz (loop bench at 3.2 GHz, schematic), and power_top_rate stays on the pending list with these attempts.
