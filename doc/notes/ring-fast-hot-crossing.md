# Fast and hot crossing: low end and band drift

At the fast-and-hot crossing (ff MOS, bcs passives and HBT, 105 °C, vdd 1.425 V, vcore 1.14 V) the oscillator bench on the schematic gave a chain of 2.431 to 5.832 GHz with a least overlap of 7.9%. The low end misses 2.4 GHz by 1.3%, so a 2.4 GHz lock at this crossing would need vctrl below 0.3 vcore in band 0. The band-4 vctrl shift from 105 °C to -40 °C was -65.1 mV, above the 60 mV that the corner row allows. Slow MOS with fast passives at 105 °C and the low supplies gave -67.3 mV, and covered the range (2.338 to 5.473 GHz).

At this crossing the ring is faster at the bottom than at the fast corner itself (2.291 GHz at -40 °C and the high supplies), although the low vcore moves the usable vctrl range down by 36 mV. The cause was not separated further. The temperature behaviour of the V-to-I converter, whose transconductor runs in weak inversion, is the likely one, since the same converter also sets the band drift.

## Status

Open. The crossing is not one of the sign-off corners, and the extracted ring, expected to run up to 15% slower, would start near 2.07 GHz. A fix that stays inside the ring is to make all seven units about 4% larger, which moves the bottom of the chain down by about 4% at every corner. From the slow-corner band table this would lower the least overlap at slow from 4.9% to about 4.3%, and the slow top would fall by less than 0.5% from the wider switches. This was estimated from the band tables and not simulated. The drift of 65 to 67 mV with fast passives is most likely set by the V-to-I converter's temperature behaviour too, and was not addressed.
