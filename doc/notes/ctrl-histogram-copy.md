# ctrl: trim arithmetic read the live histogram

The first version computed the spacing errors, the code moves and the zone check combinationally from the pair counters of the sclk domain and from the running count of reference cycles. Both change on every clock, so the whole trim datapath was evaluated on every sclk and ref edge. In Icarus the cold start with trim at 2.4 GHz took 118 CPU seconds, and the datapath read counters of another clock domain without a register in between.

The finished pair counts and the decision's reference-cycle count are now copied into ref registers once, when the done toggle has passed its synchroniser, and the datapath works from the copies on the following cycle. The counters are held from done until the next request, so the copy is safe. The same case then took 37 CPU seconds.
