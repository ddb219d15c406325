# logic bench: trim failures it could not see

The logic bench passed every trim case while the model's own trim timed out under counting noise and toggled forever on an uneven step (DB6 and DB8 in the review of the drawn blocks). Its words came from a fixed sclk with 2 ps rms of jitter, whose instants fall almost evenly over the ring period, so the pair counts carried far less noise than a free-running sclk gives. Its trim cases gave up after a fixed 40 ms while ctrl could take longer to report a timeout, and no case drove the timeout cause at all.

The trim cases that judge a spacing now run on words whose ring phase is drawn independently for each sample. Each trim case waits for the longest time ctrl can take to end the trim, computed from the budget and wall limit in `rtl/ctrl.sv`, and the bench stops if it cannot read them. New cases stop sclk during a trim reading (cause timeout), trim an uneven step, feed a commensurate sclk of denominator 8, and compare every decision of ctrl with the model's trim logic on the same pair counts.

The averaged trim reads at least 84 updates before it can end, and Icarus takes about 0.8 CPU seconds an update in this testbench, so the bench would have grown past half an hour. Icarus was slow in the simulator itself, at 1.6 CPU seconds per millisecond of an idle ctrl with no cocotb attached, against 0.12 in Verilator. The cases now run in Verilator on two processes, and only the reset test stays in Icarus for its x and z.

With the cases split over two processes, commensurate_231_8 once ran after trim_timeout in the same simulator and found sclk still stopped, so it ended with no_sclk. Every case now starts sclk again when it sets its frequency.
