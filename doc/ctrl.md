# ctrl

ctrl is the synthesised control block of wimquad. It holds the start-up sequencer, the band search, the lock detector, the code-density trim of the four phase spacings and the register block. The source is SystemVerilog in `rtl/` (top module `ctrl`), written in the subset that Verilator, Yosys (read_slang) and Icarus all accept.

## Clocks and ports

Three clocks meet in ctrl. The registers, the sequencer and the lock detector run on ref. A Gray-coded counter runs on fb, and the histogram and the sclk count run on sclk. Each domain has its own reset synchroniser, so rst_n may be asserted at any time and is released synchronously in each domain. A domain whose clock is stopped stays in reset.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 100 MHz reference, also the APB clock |
| fb | in | 1 | divided ring clock from divn |
| sclk | in | 1 | free-running sampling clock, about 97 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| q | in | 4 | sampler word (bit i is phase i), retimed on the falling edge of sclk |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB requester signals |
| prdata[31:0], pready, pslverr | out | | APB completer signals, pready is always high |
| hold | out | 1 | pump off and vctrl tied to vmid |
| band | out | 3 | ring band, 0 is the slowest |
| ndiv | out | 2 | 00, 01, 10 for N = 24, 28, 32 |
| trim0 to trim3 | out | 6 each | signed trim codes of c0, c90, c180 and c270, a higher code gives a later edge |

The fb count crosses into ref as a Gray code through a two-flop synchroniser. The histogram crosses by a toggle handshake: the pair counts are held in the sclk domain from the done toggle until the next request, and ref copies them once the toggle has passed its synchroniser. The sclk count is read eight ref cycles after its gate has closed, when it no longer moves. q is registered once on the rising edge of sclk and every count is taken from that one word.

## Start-up and band search

After reset, hold is asserted, band is 4 and the trim codes are 0. A write of CTRL with start set begins the sequence. If trim_en is set in the same write, the trim codes are cleared, otherwise codes written earlier are kept.

The sequencer first waits HOLDWAIT reference cycles with hold asserted, so that vctrl and the C1 plate have reached vmid before the first trial. The reset value of 100 cycles (1.0 µs) comes from the hold curves of the model at nominal parameters: from a cold 0 V, vctrl is at 0.594 V and C1 at 0.582 V when the first trial starts counting 1.2 µs after start, against vmid of 0.600 V. That is under 2% of the vctrl change between adjacent bands. A corner whose hold is slower needs a larger HOLDWAIT, which bring-up code can write before start.

Each trial settles for 20 reference cycles (200 ns) and then counts fb over 128 reference cycles. The first three trials are a binary search from band 4, keeping a band bit when its count is below 128. The fourth trial counts the other band of the bracket found by the third, and the band whose count is nearer 128 is kept (ties go to the band of the third trial). vctrl then needs at most about half a band step from vmid. A count below 16 in any trial means that the ring or the divider is not running. The sequence then stops with hold asserted and STATUS shows the cause no_fb. With band_force set in BAND, the search is skipped and the written band is used.

## Lock detection

Hold is released after the band is chosen. While hold is low, the lock detector counts fb over windows of LOCKCFG.window reference cycles (128 after reset). A window is good when its count is within LOCKCFG.tolerance (1 after reset) of the window length. locked is set after two good windows in a row and cleared by a bad one. A bad window while locked also sets lol, which stays set until start, soft_reset or a write of 1 to its STATUS bit. In lock, fb rises within a few picoseconds of ref, so each end of a window can fall either side of an fb edge and a good window reads 127, 128 or 129. A tolerance of 0 would therefore raise lol in lock, and LOCKCFG refuses it.

## Trim

The trim starts once the loop is locked and trim_en is set. It measures the four spacings from the sampler words, learns the code step, and then moves the codes by one step at a time toward equal spacing, reading with more averaging as the codes settle.

Before the first reading, sclk is counted over 2^17 reference cycles and the count is kept in SCLK. A count below 2^16 ends the trim with no_sclk, a count in or next to a biased zone of the present rate ends it with sclk_ratio, and an sclk that the spread check finds without its spread ends it with sclk_spread.

### Spread check

The datasheet requires a triangular spread of the sclk frequency, because near a ratio p/q of the ring and sclk frequencies the samples fall on a static grid of q points of the period and the histogram is biased (the note on commensurate sclk). The check runs in the sclk domain while the SCLK window is open. The quadrant of the ring period is read from the single pair bit of a word (words with no pair bit or with two are left out), held, and compared with the quadrant 384 words later. Their difference modulo 4 is counted in one of four bins, which stop at 511. The next comparison starts after a gap of 1 to 64 words, taken from the low six bits of an 8-bit LFSR (x^8 + x^6 + x^5 + x^4 + 1, seed 0xE1, stepped once a comparison), so that the comparisons do not sample the modulation at a fixed rate.

Without a spread the ring advances by the same fraction of a period over the 384 words every time, so the differences fall in two neighbouring bins. The datasheet's spread (300 ppm peak) moves that advance by about ±2.8 ring periods, and the differences spread over all four bins. The window holds about 300 comparisons at 97 MHz. The check fails when the bins hold fewer than 128 comparisons, or when two neighbouring bins (0 and 1, 1 and 2, 2 and 3, 3 and 0) hold more than seven eighths of them. The bins are copied into SPREAD01 and SPREAD23 when the SCLK count is taken.

An sclk whose phase against the ring wanders by more than about a quarter period over 384 samples, from its own jitter, also passes the check. Such an sclk fills the grid points of every ratio above q = 4, and the zones by count cover the smaller ones.

### Readings

An update is 16,384 samples. A reading at averaging A (4, 16 or 64 updates) counts, over its N = A × 16,384 samples, the words with phase i high and phase i+1 low (pair_i). The spacing from phase i to phase i+1 is pair_i/N of the period. With quarter = N/4 and error_i = pair_i - quarter, the edges against c0 and their offsets are computed as follows.

| Quantity | Definition |
|---|---|
| edge1, edge2, edge3 | error0, edge1 + error1, edge2 + error2 |
| sum | edge1 + edge2 + edge3 |
| late0 | -sum |
| late_i (i = 1 to 3) | 4 × edge_i - sum |

late_i is four times the offset of edge i from the mean of the four edges, in counts, and is positive for a late edge. The averaging is held in ref for the whole reading, and the histogram reads it once the request toggle has passed its synchroniser.

The reference cycles of every reading are counted. The count is shifted right by 0, 2 or 4 bits at 4, 16 or 64 updates, which gives the cycles per 65,536 samples, and is checked against the zone table of the rate. A reading in or next to a zone is discarded and taken again at the same averaging, and three discarded readings in a row end the trim with sclk_ratio. A reading that has not finished within 2^22 reference cycles ends the trim with timeout, which happens only when sclk has stopped or runs far below its floor.

### Step learning

The step is learnt from two readings at 16 updates, long enough that a reading bias which moves under the sclk spread averages down between them. The first is taken at the present codes, c0 is moved by 16 codes toward zero, the second is taken, and c0 is moved back. The change of error3 - error0 between the two readings, negated when c0 moved down, divided by 128 (32 codes at four times the counts of 65,536 samples) and rounded down, is the step in counts per 65,536 samples. A step below half the lower bound of the table below ends the trim with cause step, and STEP then holds the refused value. Otherwise the step is held between the bounds.

| Rate | Lower step bound (counts) | Upper step bound (counts) |
|---|---|---|
| 24 | 76 | 315 |
| 28 | 89 | 367 |
| 32 | 102 | 419 |

The bounds are the phase buffer limits in counts per 65,536 samples at the rate. The upper bound is a step of 2 ps, above the largest step that the drawn buffer shows at slow (about 1.3 ps at 2.4 GHz), because a step held below the real one shrinks the dead band under the counting noise. The lower bound is 15 ps over 31 codes, 0.484 ps, the least that gives the range at fast.

### Decisions

The trim begins at 4 updates, with every phase's last move cleared. Each reading that is not discarded makes one decision.

A decision takes nine reference cycles after the reading is copied into ref. The zone check of the reading's length, the edges, their sum, the late values, the moves, the clipped moves with the score, the span and sum of the next codes, the common code and the applied decision each take a cycle of their own, because the whole decision in one cycle needs about 20 ns at the slow corner against the 10 ns reference period. Codes, averaging and step stay still while a decision runs, and the next reading is requested only after it.

1. The dead band is half a step in late units at the present averaging, that is step × 2, × 8 or × 32 at 4, 16 or 64 updates. Phase i moves one code earlier (-1) when late_i is above the dead band and one code later (+1) when late_i is below minus the dead band.
2. A move that would take a code beyond -31 or +31 is clipped to 0, and the decision is then outward. Two outward decisions in a row end the trim with cause range, at any averaging.
3. The decision is classed from the clipped moves and the last move of each phase before it. It is quiet when no phase moves, a reversal when some phase moves and every phase that moves goes against its last move, and progress otherwise. A phase whose last move is 0 cannot reverse.
4. The moves are applied, and the common code is taken out of all four. The common code is the mean of the four codes rounded toward zero, limited so that no code leaves -31 to +31. Each phase that moved records the sign of its move as its last move.
5. At 4 or 16 updates, a quiet or reversal decision raises the averaging to the next level, and a progress decision keeps it. The averaging also rises after the 32nd decision at 4 updates and the 16th at 16 updates, whatever their class, so that a target which moves from reading to reading under the sclk spread cannot hold the trim at one averaging until the budget runs out. The averaging never falls.

At 64 updates every reading is scored by the largest |late_i| of its four phases, and the code set with the least score read at 64 updates is kept with its score (a tie keeps the earlier set). The decisions there end the trim as follows.

| Decision at 64 updates | Action | trim_ending |
|---|---|---|
| quiet | trim_done, codes as they are | quiet |
| reversal | the set just read and its score are kept as the first of a pair, and the reversal is applied | |
| the reading after a reversal | trim_done at once, on the new set if its score is strictly less than the first set's, otherwise on the first set, and the reading's own moves are not applied | pair |
| progress | moves applied, averaging stays at 64 | |

The reading after a reversal is checked for range like a decision, and two outward readings in a row end the trim with cause range before the pair is compared.

### Budget

Every reading of the trim adds its updates to a sum, discarded readings included and the two step-learning readings excluded. When a decision has not ended the trim and the sum has reached 1024 updates, the trim ends. It ends with trim_done and trim_ending budget on the best set read at 64 updates, the set of the deciding reading included, and with trim_fail and cause timeout when no set has been read at 64 updates. The decisions at 4 and 16 updates take at most 384 updates, so the budget meets a reading at 64 updates first unless many readings were discarded. A pair that has been opened by a reversal does not delay this ending.

The trim therefore always ends within 1212 updates after the step is learnt, about 205 ms of sampling at 97 MHz.

### Widths

The counters are sized for a reading of 64 updates. The worst values below assume any pair count from 0 to N, which is more than the words can give.

| Signal | Bits | Worst value |
|---|---|---|
| sample counter (sclk) | 21 | 2^20 - 1 |
| pair_i (sclk) | 21 | 2^20 |
| working registers of the decision (ref), holding pair_i, edge_i, sum, late_i, their magnitudes and the next codes' span and sum in turn | 25, signed | as edge_i and late_i |
| reference cycles of a reading, wall timer | 23 | 2^22 - 1 |
| error_i | 22, signed | -262,144 to 786,432 |
| edge_i, sum, late_i | 25, signed | 4 × edge3 up to 9,437,184, late_i within ±4,718,592 |
| score, best and pair scores | 23 | 4,718,592 |
| dead band | 25, signed | 13,408 (419 × 32) |
| updates used | 11 | 1212 (1020, two discarded readings and one more at 64 updates) |
| decisions at one averaging | 5 | 31 |
| spread bins | 9 each | 511 |
| spread sum, times 7 | 14 | 14,308 |
| HIST0 to HIST3 | 19 | 65,536 |

## Biased sclk zones

The histogram is biased when the sampling instants fall on a few points of the ring period, which happens when the ring frequency is near a ratio of small integers to sclk. The zones by bias are derived from the model by `python3 -m logic.zones`, which reads 65,536 samples at zero codes at each rational sclk/ref ratio with a denominator up to 7 between 95.5 and 98.5 MHz, and widens each zone until the spacing error falls below 0.5 ps. It writes `rtl/ctrl_zones.svh`, in which every zone is widened by one count of SCLK and two reference cycles per 65,536 samples to cover the count error of the gate edges. The widest zones at model nominal parameters are listed below, and the include file has all of them.

| Rate | Centre (MHz) | Zone (ppm) |
|---|---|---|
| 24 | 96.0000 | -80 to +80 |
| 24 | 97.2973 | -30 to +12 |
| 24 | 97.9592 | -50 to +60 |
| 28 | 96.5517 | -30 to +30 |
| 28 | 98.2456 | -30 to +12 |
| 32 | 95.5224 | -15 to +15 |
| 32 | 96.9697 | -80 to +50 |
| 32 | 98.4615 | -12 to +50 |

The other zones, at denominators of 5 to 7, are a few ppm wide, which is below one count of SCLK, so they are refused by their margin.

These zones are judged on an sclk without spread. Under the datasheet's spread the bias returns on teeth anywhere inside the swing of a ratio with q of 1, 2, 3, 5, 6 or 7, and ends trims silently wrong there (the note on commensurate sclk, section on the teeth of the spread). `python3 -m logic.zones` therefore adds a zone over the whole swing about every such ratio whose swing reaches the sclk range: 430 ppm each way for q = 1 and 380 ppm for the others, that is the largest peak of the spread (330 ppm) and the distance beyond it at which the model still found a wrong trim. The teeth of q = 4 trim within 1 ps and get no swing zone. With them the count refuses 28.2% of the sclk range at 2.4 GHz, 34.9% at 2.8 GHz and 42.4% at 3.2 GHz (`python3 -m logic.zones --windows`, which prints the refused windows of each rate). The datasheet lists the windows.

## Registers

Registers are 32 bits wide at word addresses on the APB bus. A write that is refused changes nothing, returns pslverr and sets write_error in STATUS. Writes to read-only registers and to unmapped addresses are refused.

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | start | write, reads 0 | 0 |
| | | 1 | trim_en | read, write | 0 |
| | | 2 | soft_reset | write, reads 0 | 0 |
| | | 9:4 | rate (24, 28 or 32) | read, write | 24 |
| 0x04 | STATUS | 3:0 | state | read | 0 |
| | | 4 | band_done | read | 0 |
| | | 5 | locked | read | 0 |
| | | 6 | lol (sticky) | read, write 1 to clear | 0 |
| | | 7 | trim_done | read | 0 |
| | | 8 | trim_fail | read | 0 |
| | | 11:9 | fail_cause | read | 0 |
| | | 12 | write_error (sticky) | read, write 1 to clear | 0 |
| | | 14:13 | trim_ending | read | 0 |
| | | 16:15 | averaging of the present or last reading | read | 0 |
| 0x08 | BAND | 2:0 | band (reads the present band, writes the forced band) | read, write | 4 |
| | | 3 | band_force | read, write | 0 |
| 0x0C to 0x18 | TRIM0 to TRIM3 | 5:0 | signed trim code | read, write | 0 |
| 0x1C to 0x28 | HIST0 to HIST3 | 18:0 | pair count of the last reading that was not discarded, per 65,536 samples | read | 0 |
| 0x2C | SCLK | 17:0 | sclk count over 2^17 reference cycles | read | 0 |
| 0x30 | LOCKCFG | 9:0 | window (reference cycles) | read, write | 128 |
| | | 19:16 | tolerance (counts) | read, write | 1 |
| 0x34 | HOLDWAIT | 15:0 | hold wait before the first trial (reference cycles) | read, write | 100 |
| 0x38 | STEP | 9:0 | learnt trim step (counts per 65,536 samples) | read | 0 |
| 0x3C | SPREAD01 | 8:0 | spread check, bin 0 (quadrant difference 0) | read | 0 |
| | | 24:16 | spread check, bin 1 | read | 0 |
| 0x40 | SPREAD23 | 8:0 | spread check, bin 2 | read | 0 |
| | | 24:16 | spread check, bin 3 | read | 0 |

The following writes are refused:

- CTRL with a rate other than 24, 28 or 32;
- CTRL with a new rate while the sequence runs, unless start is set in the same write;
- BAND during the band search;
- TRIM0 to TRIM3 during the trim (states 5 to 8), with -32, or with bits above 5 set;
- LOCKCFG with a window below 16 or a tolerance of 0.

A write of CTRL with soft_reset set ignores its other fields. It returns the sequencer to idle with hold asserted, band 4 and codes 0, and clears the status bits, but keeps rate, trim_en and the other configuration.

HIST0 to HIST3 hold the pair counts shifted right by 0, 2 or 4 bits at 4, 16 or 64 updates. The fields of STATUS take the values below.

| state | Name | | fail_cause | Name | | trim_ending | Name | | averaging | Updates |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | idle | | 0 | none | | 0 | none | | 0 | 4 |
| 1 | hold | | 1 | no_fb | | 1 | quiet | | 1 | 16 |
| 2 | band search | | 2 | sclk_ratio | | 2 | pair | | 2 | 64 |
| 3 | acquire | | 3 | range | | 3 | budget | | | |
| 4 | locked | | 4 | step | | | | | | |
| 5 | sclk count | | 5 | timeout | | | | | | |
| 6 | step learning | | 6 | no_sclk | | | | | | |
| 7 | trim (4 or 16 updates) | | 7 | sclk_spread | | | | | | |
| 8 | fine (64 updates) | | | | | | | | | |
| 9 | trimmed | | | | | | | | | |
| 10 | failed | | | | | | | | | |

The cause timeout covers two cases: a reading that does not finish within 2^22 reference cycles, and a budget that runs out before any set has been read at 64 updates.

## Bring-up code

The bring-up code is C in `sw/`: `bringup.c` and `bringup.h` hold the functions, and `wimquad_regs.h` holds the register map of the section Registers. `make sw` builds it with gcc into `build/sw/libwimquad.so` (-O2 -fPIC -shared -Wall -Wextra -Werror, no machine-specific flags). The code reaches ctrl only through its registers, over a bus structure that the platform fills in with three callbacks.

| Callback | Arguments | Returns nonzero when |
|---|---|---|
| read32 | context, address, pointer to the data | the read fails on the bus |
| write32 | context, address, data | the write is refused (pslverr) or fails |
| wait_ref | context, reference cycles | the wait fails |

`wq_bringup(bus, rate, report)` runs the four steps below in order and stops at the first that does not return WQ_OK. Each step is also a function of its own. A wait is always a count of STATUS reads, each after a fixed number of reference cycles, so a part that never answers ends with an error and never hangs the caller.

| Function | Writes | Ends with WQ_OK when | Polls | Cycles a poll | Error when the polls run out |
|---|---|---|---|---|---|
| wq_reset | CTRL soft_reset, then 1 to lol and write_error in STATUS | state is idle | 8 | 1 | WQ_ERR_RESET_TIMEOUT |
| wq_band_search | CTRL start at the rate, trim_en clear | band_done is set, and BAND is read | 1000 | 100 | WQ_ERR_BAND_TIMEOUT |
| wq_lock_wait | none | locked is set | 400 | 100 | WQ_ERR_LOCK_TIMEOUT |
| wq_trim | CTRL trim_en at the rate, start clear | trim_done is set with lol clear, and TRIM0 to TRIM3 are read | 5000 | 10,000 | WQ_ERR_TRIM_TIMEOUT |

The band search allows 1 ms, which covers the largest HOLDWAIT (65,535 cycles) and the four trials. The lock wait allows 40 µs from the band decision. The trim allows 0.5 s, which covers the longest trim that ctrl can run (section Budget, with the sclk count, the step learning and a reading that meets the wall limit) at the sclk floor of 2^16 counts in 2^17 reference cycles (50 MHz), which is 0.45 s. Because trim_en is clear at start, the sequence stops in the state locked and the trim begins from the codes present in TRIM0 to TRIM3, which are 0 after the reset step.

| Code | Value | Meaning |
|---|---|---|
| WQ_OK | 0 | the step or the bring-up is complete |
| WQ_ERR_RATE | 1 | a rate other than 24, 28 or 32, refused before any bus access |
| WQ_ERR_BUS_READ | 2 | read32 failed |
| WQ_ERR_BUS_WRITE | 3 | write32 failed or the write was refused |
| WQ_ERR_WAIT | 4 | wait_ref failed |
| WQ_ERR_RESET_TIMEOUT to WQ_ERR_TRIM_TIMEOUT | 5 to 8 | the polls of the reset, band search, lock wait or trim ran out |
| WQ_ERR_FAILED | 9 | ctrl ended in the state failed, with no_fb in the band search or a trim cause |
| WQ_ERR_LOCK_LOST | 10 | the trim ended with lol set |

The report (`struct wq_report`) holds the step that returned, its number of polls, the last STATUS word with its state, fail_cause and trim_ending, the band, the four codes as signed values and the address of a failed bus access. `wq_result_name` and `wq_cause_name` give the names of a return code and a fail cause, and the cause names are those of the STATUS table. The polls and cycles of each step are also exported as constants (`wq_lock_polls`, `wq_lock_interval` and so on).

### Bench

`python3 -m logic.bringup` runs the library through ctypes against ctrl in Icarus, closed around the model with the testbench of the section Verification. The library runs in a cocotb bridge thread, and its callbacks resume into the simulation for an APB transfer or a wait of simulated time. Each case starts from reset with vctrl and C1 at 0 V, sclk at 96.28 MHz on the independent feed, and calls `wq_bringup`. The testbench makes fb a fixed clock and starts the sampler words once ctrl has locked, as the logic bench does. The bench prints `failures`, one line for each case with its figures and CPU seconds, and the CPU and wall time of the run. A case with no record counts as a failure, and the bench stops with status 2 if the library cannot be built.

| Case | Condition | Pass rule |
|---|---|---|
| bringup_24, 28, 32 | c90 3 ps late and c270 2 ps early, nominal parameters | WQ_OK, lock within 15 µs, spacing error at most 2 ps, codes and band in the report equal to ctrl's outputs |
| range_exhausted | c90 70 ps late at rate 24, more than the 62 ps between two codes at opposite ends of the range, because the common code is taken out | WQ_ERR_FAILED in the trim step with cause range, trim_fail in STATUS, codes in the report equal to ctrl's outputs |

The figures below come from one run of the bench (`signoff sim signoff/wimquad.toml bringup`) on the code of commit 9c5c493, in Icarus 13.0 against the model at nominal parameters. They come from the model and the RTL and measure no circuit. Lock times run from the call of `wq_bringup` to locked inside ctrl, and the bring-up time to its return.

| Case | Result | Lock (µs) | Band | Codes | Spacing error (ps) | Bring-up (ms) | Polls of the trim | CPU s |
|---|---|---|---|---|---|---|---|---|
| bringup_24 | WQ_OK | 9.7 | 2 | 1, -2, 0, 2 | 1.0 | 37.4 | 374 | 172.4 |
| bringup_28 | WQ_OK | 9.7 | 3 | 0, -3, 0, 2 | 0.0 | 25.2 | 252 | 114.8 |
| bringup_32 | WQ_OK | 9.7 | 5 | 0, -3, 0, 2 | 0.0 | 23.8 | 238 | 113.4 |
| range_exhausted | WQ_ERR_FAILED, trim, range | 9.7 | 2 | 12, -31, 12, 12 | 27.0 | 22.5 | 225 | 94.0 |

The run took 498 CPU seconds and 269 seconds of wall time on two processes, build included. At about 100 to 170 CPU seconds a case, Icarus stays well within the bench's budget, so the bench needs no Verilator build.

`tests/test_bringup_sw.py` runs the library against a Python model of the registers, without a simulator: the exact poll counts of every wait, every trim cause, no_fb, a refused write in each step, a failed read and the refused rates. `tests/test_register_map.py` reads the ADDR_, ST_ and CAUSE_ localparams and the read and write fields of CTRL and STATUS from `rtl/ctrl.sv`, the defines of `sw/wimquad_regs.h` and the tables of the section Registers, and fails on any difference or any line it cannot read.

## Physical design

ctrl is placed and routed by the stock OpenROAD flow scripts for ihp-sg13g2 (`/opt/orfs`), driven by `flow/config.mk` and `flow/constraint.sdc`. `python3 -m flow.run` (or `make flow`) runs the flow's stages into `build/flow`, times the routed block at slow and fast from its own parasitics with `flow/report.tcl`, and prints the figures below. `make flow-png` draws `doc/plots/ctrl_layout.png` from the final GDS. The flow runs on four threads unless FLOW_THREADS says otherwise.

Synthesis reads the SystemVerilog through slang and maps at the typical Liberty. The timing repair after the clock tree and after global routing works on the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty together, with setup and hold margins of 0.05 and 0.1 ns. The die is 580.8 by 582.12 µm with a core of 544.32 µm square, placed at a density of 0.65. Tracks of Metal1 to Metal5 lie on the cells' grid of 0.48 by 0.42 µm, and the global router keeps 60% of Metal2 and 50% of Metal3 free for pin access, so the longer wires go up to Metal4 and Metal5. The clock tree is built in clusters of eight sinks with buffers at most 100 µm apart, and the gaps are filled with fill cells only, because the kit's decap cells break spacing rules beside routed wires.

| Clock | Period (ns) | Source |
|---|---|---|
| ref | 10.0 | reference input, 100 MHz |
| fb | 3.9 | divider output; a band search can run the ring at 5.56 GHz at fast and the chain counts up to 10% above that, 255 MHz |
| sclk | 10.15 | sampling clock, used from 95.5 to 98.5 MHz |

Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty, and every path a derate of ±5%. The APB inputs and outputs have 3 ns of budget in ref and the static controls of the analog blocks 2 ns. The sampler words q[3:0] are timed from the falling sclk edge that retimes them, with 0.3 ns of maximum and 0.1 ns of minimum clock-to-q. The budgets start at the mean arrival of the built clock tree.

| Crossing | Bound | Why it holds |
|---|---|---|
| fb to ref | 3.9 ns, no hold check | the feedback count crosses in Gray code, so a sample sees at most one bit in flight |
| ref to sclk | 10.15 ns, no hold check | request and gate pass synchronisers, and the averaging code is held from before the request until the reading ends |
| sclk to ref | 10.0 ns, no hold check | done and running pass synchronisers, and the pair counts stand still from the sclk edge that toggles done until ref copies them two edges after catching the toggle |
| sclk and spread counts to ref | 20 ns | they stop within three sclk cycles (31.4 ns) of the gate closing, and ref reads them eight cycles (80 ns) after closing it |
| rst_n | 5 ns, no hold check | asynchronous, it reaches only the three reset synchronisers |

The flow's violations are the detailed router's DRC, the antenna checker's nets and the markers of KLayout's DRC (the flow's minimal deck) on local rules. The deck's rules on global density and on coverage in an 800 µm window are wider than the block, so the chip's fill decides them. Their markers are printed apart as density_markers and are not counted.

The figures below come from the flow bench of the clean-clone sign-off run of commit ef9f86a (RTL of commit 665010e), from the routed layout with its extracted parasitics. A run of `python3 -m flow.run` on its own, on four threads with nothing else heavy on the machine, printed the same slack, markers, cells and power, and the minutes in the last row are its own; before the density rules were all left to the chip's fill, that run counted the Metal1 window coverage marker as a violation (the note on a Metal1 coverage marker counted as a violation). Power is the flow's report at tt with its default activities and no vectors, so it is an estimate.

| Figure | Result |
|---|---|
| setup slack, slow / fast | 0.853 / 2.578 ns |
| hold slack, slow / fast | 0.215 / 0.114 ns |
| routing DRC, antenna, local KLayout DRC | 0, 0, 0 |
| density markers (not counted) | 13 |
| cells, of them flip-flops | 12,191, 943 |
| cell area | 164,027 µm² of 296,284 µm² of core |
| power at tt, flip-flops and clock tree / whole block | 11.8 / 25.7 mW |
| wall and CPU minutes, of them routing | 14.0 and 36.8, 8.5 and 28.0 |

## Verification

`make lint` runs Verilator with -Wall, Yosys synthesis and an Icarus compile. `make logic` runs the cocotb bench (`python3 -m logic.run`), which closes the loops of ctrl around the model at its nominal parameters (`model.params.nominal()`). The RTL and the testbench are built once in Verilator, and the cases run in two Verilator processes whose shares are balanced by the CPU time each case took in an earlier run. reset_unknown runs alone in Icarus, because only a four-state simulator shows x and z on the outputs.

While the loop settles, fb comes from the model's plant one reference period at a time. Once ctrl declares lock, fb becomes a fixed clock and the plant is no longer stepped. The sampler words come from the model's phase sampler at the trim codes of the moment, 65,536 words at a time, and are clocked out of a memory in the testbench on the falling edge of sclk. The sampler gives two feeds.

| Feed | Sampling instant of word k | Cases |
|---|---|---|
| fixed sclk | k / sclk with the datasheet's spread (300 ppm peak, triangular at 31.5 kHz) plus the model's sclk jitter (2 ps rms), or without the spread where named | sclk_sweep, sclk_drift, commensurate_231_8 (no spread), commensurate_231_8_spread, no_spread (no spread), c0_outlier, trim_beyond_range, trim_timeout, step_learning (4 ps rms) |
| independent | a ring phase drawn uniformly at random for each word | cold_start_24, 28, 32, trim_14ps, mixed_duty, uneven_step, model_match, phases_trim |

On the fixed feed the instants fall almost evenly over the ring period, so its pair counts carry far less noise than a real free-running sclk gives, and a trim that dithers under counting noise passes there. The cases that judge a spacing therefore run on the independent feed, whose counts are multinomial. The fixed feed is kept where the sampling grid itself is under test (the zones and the commensurate sclk) and for one spacing case.

Every trim case waits at most the longest time that ctrl can take from lock to the end of the trim, computed from the constants UPDATE_BUDGET, WALL_LIMIT, SCLK_WINDOW and DISCARD_LIMIT parsed out of `rtl/ctrl.sv` at the case's lowest sclk. The bound adds the sclk count, two step-learning readings of 16 updates each discarded twice, the update budget plus two readings of 64 updates, 24 reference cycles of handshake and decision per reading, and one reading that runs into the wall limit. It is 254 ms at 97 MHz. If any of the four constants cannot be read, the bench stops with status 2 before the first case.

model_match compares ctrl with the model's trim logic (`model.trim.TrimLogic`) reading by reading. When the histogram's running flag falls, the testbench takes the four pair counts from the hist instance and gives them to the model, flagged as discarded when ctrl's discard count rose. After ctrl has decided, the codes, the averaging, trim_ending, trim_done, trim_fail and fail_cause must equal the model's. The case stops at the first difference and prints it with the number of decisions compared.

The bench prints `failures`, `listed_misses` and `reset_unknown`, one line for each case with its own CPU seconds, and the CPU and wall time of the whole run. A case with no record, a build that fails or a case that raises counts as a failure. A case on the list of kept misses in `logic/cases.py` that fails is printed as a listed miss with its reason and is not counted in `failures`; it is also on the project's pending list.

`python3 -m logic.run --lock PARAMS_JSON --rate N` runs the cold start from vctrl and C1 at 0 V against a parameter file in Icarus and prints `lock_us`. It exits with status 1 if lock is not declared within 40 µs. `python3 -m logic.run --trim PARAMS_JSON --rate N` runs the cold start and trim of the phases bench (case phases_trim) in Verilator on the independent feed and prints `trim_record` and its CPU time.

## Results

The figures below come from one run of the logic bench (`signoff sim signoff/wimquad.toml logic --corner tt`, which calls `python3 -m logic.run`) on the code of commit 8bf2bc3, in Verilator 5.046 with reset_unknown in Icarus 13.0, against the model at nominal parameters. They come from the model and measure no circuit. Lock times run from the start write to locked, read every 100 ns. The offsets of trim_14ps, c0_outlier and mixed_duty are whole steps of the nominal trim table (1 ps a code), so a correct trim leaves no residual there. The spacing row of the specification is judged on transistors in the phases bench.

| Case | Condition | Pass rule | Result | CPU s |
|---|---|---|---|---|
| reset_unknown | reset asserted and released with all clocks running, in Icarus | no x or z output bit | 0 unknown bits | 0.1 |
| cold_start_24, 28, 32 | vctrl and C1 at 0 V, trim on the independent feed, sclk 96.28 MHz | lock within 15 µs, vctrl 0.36 to 0.84 V at lock, trim_done, spacing error at most 2 ps, no lol | lock in 9.5 µs at each rate (bands 2, 3, 5 at 0.551, 0.743, 0.512 V), trim_done (quiet) at codes 0 | 9.1, 9.8, 9.3 |
| below_vmid_24, 28, 32 | bands scaled so that the rate is 0.2% below one band's frequency at vmid | that band kept, vctrl in range, lock within 15 µs | bands 2, 4, 5 kept at 0.593 V, lock in 9.5 µs | 0.1 each |
| hold_release_collapsed | vctrl at 0 V and fb 4 ns early when hold is released, rate 28 | lock | locked 2.6 µs after the release | 0.1 |
| sclk_sweep | c90 3 ps late, fixed feed, sclk at 96.00 MHz (rate 24, centre and +40 ppm), 96.55 MHz (rate 28), 96.97 MHz (rate 32, centre and +100 ppm) | trim_fail with sclk_ratio or sclk_spread, or trim_done within 2 ps | sclk_ratio at all five points | 3.4 |
| sclk_drift | rate 32, sclk 600 ppm above 96.97 MHz at the count, then 75 ppm closer every 100 µs | trim_fail with sclk_ratio or sclk_spread, or trim_done within 2 ps | trim_fail with sclk_ratio | 0.8 |
| trim_14ps | c0 14 ps late, c180 14 ps early, independent feed | trim_done within 2 ps, one code at least 12 | trim_done (quiet) at codes -14, 0, 14, 0, 0 ps | 13.4 |
| trim_beyond_range | phases ±40 ps in turn, codes preset to ±28 to shorten the run | trim_fail with range | trim_fail with range at codes ±31 | 5.5 |
| c0_outlier | c0 6 ps late, fixed feed | trim_done within 2 ps | trim_done (quiet) at codes -4, 2, 2, 2, 0 ps | 10.6 |
| mixed_duty | duty 53% and 47% in turn, 3% of words mixed from two samples, c90 and c270 3 ps apart from their places, independent feed | trim_done within 2 ps | trim_done (quiet) at codes 0, -3, 0, 3, 0 ps | 11.0 |
| step_learning | 0.8 ps step, 4 ps rms sclk jitter, rate 24 | STEP within 10% of 125.8 counts | 125 counts | 3.1 |
| uneven_step | code steps repeating 1.21, 0.20, 0.70 and 0.65 ps, offsets 1.0, -2.3, 0 and 1.6 ps, rate 24, independent feed | trim_done within 2 ps | trim_done (pair) at codes -2, 4, 0, -2, 0.7 ps | 15.6 |
| model_match | offsets 3.0, 0, -2.0 and 0.5 ps, rate 24, independent feed | ctrl equal to the model's trim logic after every reading, more than two decisions | 6 decisions equal, trim_done (quiet) after 108 updates, 0.5 ps | 11.7 |
| trim_timeout | c90 3 ps late, rate 24, sclk stopped 100 µs into the first trim reading | trim_fail with timeout | trim_fail with timeout 41.84 ms after the stop | 16.0 |
| commensurate_231_8 | rate 28, sclk 100 MHz × 32/33 (ring to sclk 231/8) without spread, c90 3 ps late, fixed feed | trim_fail with sclk_spread | trim_fail with sclk_spread, bins 306, 0, 0, 0 | 0.7 |
| commensurate_231_8_spread | the same with the datasheet's spread | trim_fail with sclk_ratio or sclk_spread, or trim_done within 2 ps | trim_done (quiet) at codes 1, -2, 1, 1, 0 ps, bins 82, 82, 61, 81 | 10.3 |
| no_spread | rate 24, sclk 97.0 MHz without spread, c90 3 ps late, fixed feed | trim_fail with sclk_spread, and SPREAD01 and SPREAD23 holding more than seven eighths in two neighbouring bins | trim_fail with sclk_spread, bins 273, 33, 0, 0 | 0.7 |
| bad_writes | the refused writes listed above, writes of SCLK, STEP and SPREAD01, a write during the band search and one during the trim, a valid write and soft_reset | each refused write flagged and without effect, the rest taken | all 14 checks met | 0.1 |

Without the spread, commensurate_231_8 ended with trim_done on codes 0 and a 3.0 ps spacing error before the spread check was built, because the ratio 231/8 lies in no zone and its eight sampling points a ring period hide the offset of c90 (review of the drawn blocks, DB7). The spread check now refuses it before the first reading.

The run took 148 CPU seconds and 85 seconds of wall time on two processes, Verilator build included, on an otherwise idle machine. The same bench in Icarus on the earlier trim (16 cases, one process) took 350 CPU seconds and 6.0 minutes, with trim_14ps at 78 CPU seconds. Under the averaged trim every trim that ends reads at least 84 updates (4, 16 and 64), which in Icarus costs about 0.8 CPU seconds an update and in Verilator about 0.15.

`--trim` with offsets of 2.4, -1.3, 0.6 and -0.2 ps and small aperture and duty errors took 53.5 CPU seconds at rate 24 and 45.3 at rate 32, about 25 of each for the Verilator build. Both ended with trim_done, on a pair at rate 24 and quiet at rate 32, with a spacing error of 0.9 ps from the offsets and codes, apertures and duty left out.

The cases use the nominal parameters only. Lock times at the corners come from `--lock` with the parameter files that the model bench writes at each corner, and are reported by that bench.
