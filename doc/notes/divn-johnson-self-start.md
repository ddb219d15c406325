# divn: Johnson counter that did not start by itself

The first counter was a four-stage Johnson ring whose first flip-flop took the inverse of q4 for 8, of q3 for 6, and of q3 AND q4 for 7. An exhaustive check of all 16 states showed that only the divide-by-7 feedback was self-starting. For 8, the other eight states form a second 8-cycle (0101, 1010, ...), and for 6 the pair 010/101 circulates for ever, so a power-up in either set would never give the right fb count.

The cause is that a pure twisted ring maps states one to one, so every state lies on some cycle. The fix adds terms to the feedback that merge the unused states into the main cycle. A search over sums of up to four two-literal products found the feedback used now:

next q1 = NOT( q4 AND (q2 OR ndiv1) OR q3 AND (NOT q1 OR div6) )

with div6 = NOR(ndiv1, ndiv0). It keeps the three main cycles unchanged and brings every one of the 16 states into the main cycle within five input cycles, in all three codes. The testbench starts each run from state 0100, one of the slowest, and checks 1001, 0101 and a start from rest separately.
