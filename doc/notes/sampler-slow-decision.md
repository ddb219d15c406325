# Sampler decision is slow and favours d

The sense amplifier compares a full-swing d (0 to vdd) with a fixed threshold of 0.625 vcore. Once d is high its input device has twice the gate drive of the threshold device, so the circuit behaves as a race between the two sides rather than as a comparator of the d level at one instant. The rising-edge aperture lies 73.5 ps after the clk edge, and the decision takes 193 ps at 10 ps from the aperture and 513 ps at 0.01 ps (benches/sampler_tb.sp, tt, schematic).

With the evaluation first cut at 300 ps, decisions near the aperture were still running when the second precharge started. A sweep of the d edge in 2 ps steps showed decision times above 300 ps within a few ps of the aperture, and with 25 ps edges two bisections from different brackets converged 1.6 ps apart. The evaluation now ends about 1 ns after the edge, after the slowest decision seen.

With the first bracket for the falling edge, from 30 ps before to 110 ps after the clk edge, q0 read 1 at both ends and the bench stopped. A d that was high during precharge leaves the tail charged, and when d falls the d-side node floats, so the latch resolves slowly toward the threshold side and the next rising edge of the 3.2 GHz d can still win. In a sweep of single falling edges on an earlier sizing (4 µm by 0.13 µm input devices) every edge up to 84 ps after the clk edge read 0. The falling bracket now runs from 20 to 150 ps after the clk edge, and the falling aperture is 64.3 ps.

The fix that remains open is a faster amplifier: a tail that does not start from a node charged by d, smaller loads on the output nodes, and an aperture close to the clk edge.
