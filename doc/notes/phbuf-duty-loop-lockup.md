# phbuf: global duty loop locked up

A duty-cycle loop was tried in place of the local self-bias. The rppd feedback of each first inverter was replaced by a 200 kohm rhigh from a late node of the chain (out into n1, the node before the driver into p1), so that the mean of the output set the bias of both first stages and any threshold of the first stages cancelled.

At slow and 3.2 GHz it gave 50.2% at code -31, but at codes 0 and +31 the pin toggled only about once every seven input cycles (first-cut sizes, 10 ns from the operating point). The loop starts from the balanced operating point, the first cycles have a large duty error, and the narrow pulses were swallowed by the loaded trim nodes. The output mean then stayed near vdd/2, so the loop saw no error and did not recover.

The global loop was removed. Each first inverter is again biased by a local 20 kohm rppd (R4, R5), and the duty cycle is held by the symmetry of the two paths and the cross-coupled pair.
