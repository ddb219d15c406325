# Band steps of binary capacitors

With binary-weighted capacitors the node capacitance falls in equal steps from band 0 to band 7, so the period falls in nearly equal steps and the frequency ratio between adjacent bands grows toward the top. For a span of about 2 between the band centres, the step is 8.7% at the bottom and 13% at the top. A first cut tuned each band by 16.4% at the top and left only 3.6% overlap between bands 6 and 7 at typical. Non-binary weights were checked by calculation and lower the worst step by only about 1.3 points, so the weights stay binary. The degeneration resistor was lowered from 29 to 26 kohm, which raises the tuning to 18% in band 7 and 21% in band 0 and gives 4.5% overlap at the top. The cost is a Kvco of 0.34 to 0.39 of f per volt instead of 0.3.
