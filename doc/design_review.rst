Design review
=============

The plan was reviewed before design against the specification alone. Each finding
below was worked through as a concrete failing case and the plan was changed to
remove it. The last column names the run in this project that covers the case, or
says plainly that the run belongs to later work.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Eight bands of 5.5% each could not chain from 2.4 to 3.2 GHz, and the
       passive and temperature spread (x0.82 slow, x1.25 fast) moves the span.
     - high
     - Eight bands of about 15% tuning, 10.5% apart, span about 1.85 to 4.3 GHz
       at typical, Kvco about 0.3 f per volt.
     - Oscillator bench ``osc`` at tt, slow and fast in CI, printing Kvco per
       band. The slow-cold and passive crossings and the extracted ring are
       later work.
   * - DR2
     - A one-sided binary band search leaves vctrl up to a whole band step from
       vmid, beyond the usable range at 3.2 GHz slow.
     - high
     - A fourth trial counts the neighbouring band and keeps the nearer count.
     - Later work: the logic bench and the model. The loop bench presets the
       band whose vmid frequency is nearest the rate, as the search would.
   * - DR3
     - The histogram is blind when sclk is commensurate with the VCO (96.97 MHz).
     - high
     - ctrl counts sclk against ref and refuses to trim inside the biased zones.
     - Later work: the model sweep and the logic bench.
   * - DR4
     - A plain switched-load trim step spreads from 0.6 ps (fast) to 1.44 ps
       (slow), so step and range limits cannot both hold.
     - high
     - Six-bit signed trim, at most 1 ps a step at slow and at least 15 ps of
       range at fast.
     - Phase-buffer block bench (code sweep at tt, slow and fast). The trim
       loop is later work.
   * - DR5
     - Sampler bits taken from different samples bias the spacing.
     - medium
     - All four samplers retime on the falling edge of one sclk driver.
     - Sampler block bench (four samplers on one driver). The flow's slack on q
       is later work.
   * - DR6
     - Phase margin with C1/C2 = 16 stays below 55 degrees.
     - high
     - C1/C2 = 30 with the zero near 0.72 MHz, R and C1 re-set from the
       measured Kvco.
     - Filter block bench (R, C1, C2, zero and ratio). The phase-margin row
       belongs to the model, which is later work.
   * - DR7
     - Real phase loads and the Q dummy were missing from the power budget.
     - medium
     - 60 fF plus the sampler on every phase, the dummy and both dividers
       budgeted.
     - Loop bench ``power_mw`` at tt with every load and the dummy biased;
       phase-buffer bench slew and current.
   * - DR8
     - A 1.5 us transistor run is too short to show that lock holds.
     - medium
     - Run length from the settling time plus 20 held reference cycles, a
       20 ns run timed first.
     - Loop bench prints the timing run, settle time, held cycles, CPU minutes
       and time steps.
   * - DR9
     - An npn clock pair under npn latches saturates at fast and cold.
     - medium
     - AC-coupled NMOS clock pair under npn latches, the same network in the
       Q dummy.
     - Divider block bench with its real loads, division up to 10% above the
       ring's highest frequency, clock-pair Vds.

Cases from a second review
--------------------------

A second reading of the plan raised four more cases. Each was checked with the
shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - R1
     - A band chosen at one temperature end runs out of tuning range at the
       other, because the V-to-I threshold moves about 0.1 V over temperature.
     - high
     - Did not hold for this design: the ring's delay follows the ratio of
       itune to ilatch, which come from the same V-to-I converter, so the
       threshold shift cancels to first order. Band 4 taken to the other temperature
       end needs 1.6 mV (tt), 21.6 mV (slow) and 25.1 mV (fast) of vctrl
       (oscillator bench, schematic).
     - Oscillator bench at every corner: band 4 is kept, the die is taken to
       the other temperature end, and the vctrl needed for the same frequency
       is printed (``drift_vctrl_abs_mv``), held by the row ``band_temperature_drift`` of at
       most 60 mV.
   * - R2
     - With vctrl collapsed to 0 V the ring stops, and the self-oscillating
       first divider (3.15 GHz equivalent at tt, 5.64 GHz at slow) holds the
       loop down.
     - high
     - Fixed: a fixed part of itune keeps the ring running at vctrl = 0 V,
       below the band's lowest frequency, so fb falls below the reference and
       the pump drives vctrl back up.
     - Oscillator bench at every corner: bands 0 and 7 at vctrl = 0 V
       (``stopped_at_vctrl0``), held by the row ``ring_stopped_at_vctrl0``. Releasing hold once with
       dn saturated is later work with the logic.
   * - R3
     - A trim step learnt from one or two moves is no larger than the counting
       noise, so the dead band can be wrong by 100%.
     - medium
     - Not built yet: the rule (measure the step from a 16-code move of one
       phase, averaged, and bound it by the phase buffer's simulated step)
       is part of the logic's description on the pending list.
     - Later work: logic bench and model.
   * - R4
     - The free-running sclk drifts into a forbidden ratio zone during a trim
       that takes 10 to 20 ms.
     - medium
     - Not built yet: the rule (count reference cycles in every decision and
       discard any decision whose sclk ratio lies in or next to a forbidden
       zone) is part of the logic's description on the pending list.
     - Later work: logic bench and model with a drifting sclk.

Review of the first loop
------------------------

The first transistor loop was reviewed by reading its netlists, benches and notes
and by recomputing its figures from the raw waveforms. Each finding below names
the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL1
     - The phase buffer converted from one side of the CML pair, so the duty
       cycle at slow and 3.2 GHz was 40.9 to 46.0% before any mismatch.
     - high
     - Both drains are AC-coupled into equal self-biased inverters tied by a
       weak cross-coupled pair, and the trim loads four full-swing nodes.
       Without mismatch the duty is 49.2 to 50.5% at every corner, crossing,
       rate and code.
     - ``make bench-phbuf CORNER=slow`` and ``CORNER=fast`` (every code at
       3.2 GHz, five codes at 2.4 and 2.8 GHz) and
       ``make bench-phbuf_mismatch CORNER=slow`` (three seeds). The duty under
       mismatch is still outside 50 ± 3% and stays on the pending list.
   * - FL2
     - Each sampler makes its own input window, so the aperture mismatch is
       about 1 ps rms against a 0.2 ps budget.
     - high
     - Open. A track switch opened by the shared clock edge was tried and
       withdrawn, because the sampling instant then depended on earlier cycles.
     - ``benches/sampler_mismatch_tb.sp`` at slow prints each aperture
       (2.7 ps rms, 5.6 ps spread on the present cell). Listed as pending
       with the phases bench.
   * - FL3
     - The band plan left 3% above 3.2 GHz at slow and 3.5% overlap, so an
       extracted ring would not reach the range.
     - high
     - Seven graded units, each about 8.5% smaller than the one below,
       thermometer-decoded from band[2:0]. The schematic covers 1.54 to
       3.80 GHz at slow with 4.9% least overlap, and still covers 2.4 to
       3.2 GHz with every frequency taken 15% lower.
     - Oscillator bench ``osc`` at tt, slow and fast in CI. The extracted ring
       belongs to the layout work.
   * - FL4
     - The in-lock transistor cycles took their preset vctrl from the
       oscillator bench's curve, which differs from the loop deck's ring by
       about 0.2%, so the loop drifted at slow. The in-lock check tested count
       and sign only.
     - high
     - A forced-vctrl run of the whole deck measures the ring after its
       start-up, and one Newton step sets the preset. The model predicts both
       the settling run and the in-lock cycles from their own starting states,
       and ``model_error_pct`` is the worse of the two.
     - Loop bench ``loop`` at every corner (``lock_corners``,
       ``model_agreement``). The unit test of the comparison shows that a
       halved Icp or a doubled Kvco reads beyond 20%.
   * - FL5
     - The loop had never run at 3.2 GHz on transistors.
     - medium
     - The loop bench takes its rate from the row.
     - Rows ``lock_top_rate`` at every corner and ``power_top_rate`` at tt.
   * - FL6
     - Hold settled more slowly than the band search assumed.
     - medium
     - A two-stage hold buffer drives vctrl to vmid in under 50 ns and the C1
       plate within 10 mV in 0.73 to 1.1 us. The logic waits a programmable
       time (1 us at reset) before the first trial.
     - ``make bench-pump`` at every corner and crossing, the block fit's hold
       run in the model bench, and the logic bench's cold starts from 0 V.
   * - FL7
     - divn had little margin at slow and cold behind the real second div2.
     - medium
     - divn's input inverters and latch run from vdd.
     - ``make bench-divchain`` at every corner and crossing (ring-level source
       through div2, div2 and divn), and ``make bench-divn`` driven by the real
       second div2.
   * - FL8
     - The static phase offset of the whole loop was larger than the pump's
       charge mismatch explains.
     - low
     - The model takes mismatch, leakage and reset width from the pump and
       detector fits.
     - Loop bench prints ``vctrl_ripple_mv`` and ``ripple_spur_dbc`` of the
       in-lock cycles beside the model's ``spur_dbc``.
   * - FL9
     - Block benches drove their blocks from ideal stand-ins of the neighbour.
     - low
     - The pump is driven by the real detector into the real filter, the
       detector is loaded by the real pump, the phase buffer is driven at the
       ring's measured level through copies of the ring's load, and divn by
       the real second div2. Supplies stay ideal sources at each block.
     - The block benches at tt, slow and fast.

Cases found while closing the corners
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - C1
     - The V-to-I converter reached its itune diode through a mirror of 16,
       so its noise referred to vctrl (0.49 uV/sqrt(Hz) at 1 MHz, tt) stood
       14 to 16 dB above the ring's own and the model estimated 21 ps of
       jitter.
     - high
     - Fixed: a mirror of 4/3 with the tuning and fixed currents scaled up and
       the fixed source filtered lowers the noise by 12.5 to 15.5 dB at every
       corner, for 1.47 mW more at tt.
     - Model bench ``model`` (``jitter_ps``) at every corner, from the noise
       runs of the same bench.
   * - C2
     - The tuning curves of the first block fits stopped at 0.3 and 0.7 vcore,
       while the pump's proportional kick takes vctrl far beyond them, so the
       model extrapolated the ring where the settling run's table held it.
     - medium
     - Fixed: the fits also measure 0.05 and 0.95 vcore.
     - Loop bench ``settling_model_error_pct``.

Review of the drawn blocks and the phases bench
-----------------------------------------------

The layouts of the ring and the phase buffer and the phases bench were reviewed against
the specification and the plan alone, by reading the layout scripts, the schematics, the
phases bench, the logic's trim and the sign-off configurations, and by short runs of the
extracted buffer, the model's trim and the extractions. No full phases bench and no
sign-off run were part of the review. The last column names the run that covers each
case, or says that it is open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LP1
     - The trim ends in timeout when the step is small and the counts carry
       binomial noise: with ``model.trim.run_trim`` at 2.4 GHz, 50 of 200 runs
       at a 0.66 ps step and 54 of 100 at 0.5 ps, and with the extracted
       buffer's rising-edge curve 112 of 300 at slow and 103 of 200 at fast.
       The dead band of half a step (0.26 to 0.33 ps) lies under the 0.70 ps
       rms of one decision's counting noise.
     - high
     - Fixed with DB6 below: readings of 4, then 16, then 64 updates, each
       phase's last move kept, and an ending on a quiet reading, on the
       better of a reversed pair, or on the best set within a budget of
       1,024 updates (the note on the trim ending).
     - Model sweep ``make model-sweeps`` (seeds run): no timeout in 3,600
       trims.
   * - LP2
     - The words that the logic bench and the phases bench feed to ctrl come
       from the model's phase sampler at a fixed sclk with 2 ps rms jitter,
       which gives about 0.12 ps rms on a spacing against 0.69 to 0.75 ps
       for independent samples at 2.4 GHz, so neither bench sees LP1.
     - high
     - Fixed with DB8 below: the logic bench's trim cases that judge a
       spacing run on a feed of independent samples, and the phases bench's
       trim runs on it too.
     - Logic bench ``logic`` (logic_bench).
   * - LP3
     - The sweep of the phases bench read each code window from 1.5 periods
       after the change, while the extracted buffer needs about three periods
       to settle at slow (198.1, 208.5 and 221.6 ps at 1.08, 2.08 and 3.08
       periods after 0 to +16, 222.3 ps settled), so c0's step-learning ends
       read up to 10 ps short.
     - high
     - Fixed: windows of six periods read from four periods after the change
       (the note on code settling in the phases bench).
     - Phases bench ``phases`` at slow, three samples, each rate.
   * - LP4
     - The phase buffer's bench judges the mean of rising and falling delays,
       while the histogram and the spacing rows use rising edges only. On the
       extracted buffer at slow the rising-edge step runs from 0.20 to
       1.21 ps with a period-4 pattern, and its range is -24.7 / +17.8 ps;
       at fast -17.2 / +16.5 ps.
     - medium
     - Open. The buffer's bench should judge the rising-edge step and range;
       the range row still holds on rising edges at fast.
     - Open, on the pending list (``phbuf_rising``).
   * - LP5
     - The ring's I and Q outputs carry unequal wiring: ip 34.50, in 35.90,
       qp 33.53 and qn 35.71 fF, and in couples to qp by 1.13 fF against
       0.24 to 0.33 fF for the other pairs, because the mirrored half renames
       the nets in a cycle and the cross-stage base tracks differ in length
       (37.6, 35.4, 30.4 and 42.6 um).
     - low
     - Open. The estimated effect is 0.3 ps or less against the 3 ps of
       ring_quadrature, which reads 0.22 to 0.24 ps at the three corners.
     - ``signoff run signoff/ring.toml`` (ring_quadrature).

Second review of the drawn blocks
---------------------------------

The drawn ring and phase buffer, the phases bench, the trim logic and its model, and the
loop bench's comparison with the model were reviewed again once the layouts had landed,
by reading the sources, a clean-clone sign-off run, short decks of the buffer's netlists
and the model's trim over many seeds. The findings on the phase buffer's power, mismatch,
bias settling, trim step and pin slew (DB1 to DB5) are left to the buffer's redesign and
stand on the pending list as the buffer's rows, except the phases bench's part of DB3; the
others are below, closed or open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DB3
     - The buffer's bias settles with a time constant of about 2 ns after
       start, and the phases bench read the untrimmed offsets 4 to 6 ns after
       it, inside that transient.
     - high
     - In part. The phases bench opens its sweep with five code-0 windows and
       reads the offsets, duty and ring spacings in the first that agrees
       with the one before within 0.3 ps, reads the trimmed pins in the same
       window of the final run, stops without a figure when no pair agrees,
       and prints the untrimmed and aperture spreads (the note on the phases
       bench). The buffer's own settling is left to its redesign.
     - ``signoff sim signoff/wimquad.toml phases --corner slow --samples 2
       --at rate_ghz=3.2`` at 448e491: sample 2 still moved 0.33 ps between
       its last two windows and gave no figure, sample 1 settled in the
       fifth window and read an untrimmed spread of 24.4 ps against 35.8 ps
       in the first.
   * - DB6
     - The trim does not end under counting noise or an uneven step: the
       model's own trim at 2.4 GHz with binomial counts timed out in 83 of
       300 seeds at a 0.66 ps step, and a repeating step of 1.21, 0.20, 0.70
       and 0.65 ps made the codes toggle forever in 8 of 100 seeds.
     - high
     - Fixed: readings of 4, then 16, then 64 updates; each phase keeps the
       sign of its last move, and a reading that moves nothing or only
       reverses raises the averaging; at 64 updates a quiet reading ends the
       trim, a reading of reversals only is applied and read again and the
       better of the two sets is kept (RP2), and a budget of 1,024 updates
       ends on the best set read at 64. STATUS shows the ending. For an sclk
       under the spread the step is learnt from readings of 16 updates, and
       the averaging rises after 32 decisions at 4 updates and 16 at 16
       updates. ctrl and ``model.trim.TrimLogic`` follow the same rule (the
       note on the trim ending, the ctrl reference).
     - Model sweep ``make model-sweeps`` (seeds run at 7202f1c, 300 seeds at
       each rate and at steps of 0.5, 0.66 and 1 ps and the uneven step,
       sclk at 96.28 MHz under the spread): no timeout, 95th percentile 0.87
       to 1.31 ps, worst 1.74 ps. Logic bench cases uneven_step, model_match (ctrl equal
       to the model after every reading) and trim_timeout. Directed tests of
       the endings and of the decision bounds (level_bounds) in
       ``tests/test_ctrl_trim.py``.
   * - DB7
     - The sclk zones by count judge each ratio at equal spacings and stop at
       denominator 7. At 2.8 GHz, sclk at 100 MHz x 32/33 reads 8.7 ps with
       c90 3 ps late and ctrl ends with trim_done and a 3 ps error; 100 MHz x
       34/35 reads 9.3 ps even at equal spacings. Each such zone is 0.1 to
       1 ppm wide, below the SCLK count's resolution.
     - high
     - In part. The datasheet requires sclk to carry a triangular spread of
       300 ppm peak at 31.5 kHz and states plainly what ctrl cannot detect.
       ctrl keeps its zones by count for q up to 7, and a spread check
       refuses an sclk without the spread with cause sclk_spread (SC2). The
       trim learns its step from readings of 16 updates and raises its
       averaging after 32 decisions at 4 and 16 at 16, so a bias that moves
       under the spread cannot hold it until the budget ends (the note on
       commensurate sclk, the datasheet's section on the sampling clock).
       No triangular spread keeps the reading bias under 0.5 ps at every
       exact ratio up to q = 64, so the spread carries no margin of 2 over
       the least one, and the teeth of SC1 remain.
     - Model sweep ``make model-sweeps`` (sclk run at 8427b45): 16,795
       trims under the spread at every exact ratio up to q = 64 and 0.1 and
       1 ppm beside each, no silent wrong trim, no trim_fail, 210 refused by
       the zones, worst residual of a done trim 2.000 ps; without spread
       every case with q up to 7 refused. Logic bench cases
       commensurate_231_8 (no spread, refused with sclk_spread), no_spread
       and commensurate_231_8_spread, all met. Open for the teeth, on the
       pending list (``sclk_spread_teeth``).
   * - DB8
     - The logic bench feeds ctrl from a fixed sclk with 2 ps rms jitter, and
       its cases are shorter than ctrl's own timeout, so it cannot show DB6
       or the timeout cause.
     - medium
     - Fixed: the cases that judge a spacing run on a feed of independent
       samples, every trim case waits ctrl's own longest trim (read from
       the RTL's constants), and new cases drive the timeout (sclk stopped
       mid-trim), a commensurate sclk of denominator 8 with and without the
       spread, and the uneven step. The bench runs in Verilator on two
       processes, with the reset test in Icarus.
     - Logic bench ``logic`` (logic_bench, logic_reset).
   * - DB9
     - The comparison of model and transistors was ill-conditioned. The model
       ran one cycle more than the deck's trace, started from the preset
       instead of the deck's own state after its first reference pulse, and
       both traces were taken from their own final values, so a perfect model
       read 12.5% and a drift of 0.04 mV in the deck moved the figure to 21%.
       At fast it read 25.9%.
     - medium
     - Fixed: the model runs over the trace's own reference edges from the
       deck's vctrl, C1 plate and phase error at the first edge, both traces
       are taken from their common first sample, and the difference is
       divided by the deck's RMS deviation. The in-lock cycles start about
       100 ps off. The settling run's oscillator follows the model's own
       tuning curve on a fine grid, because straight segments between the
       fitted points put the two 300 ppm apart (the note on the settling
       run's oscillator).
     - Unit tests in the ten-cycle geometry (half the pump current and twice
       the oscillator gain read beyond 20% in both orders, 0.04 mV of drift
       below 5%); model_agreement in the loop bench at every corner, and the
       same figure at 3.2 GHz.
   * - DB11
     - CI took 84 minutes and 550 CPU minutes on 8 cores, the oscillator,
       model and logic benches ran at nice 5, and on a machine with more load
       the oscillator bench gave no figure within its 60 minutes.
     - high
     - Fixed: no bench at a lower priority; every simulation of the main
       configuration takes one of as many slots as the machine has cores,
       the loop's first, and every bench run starts at once; the loop's two
       timing runs folded into its forced run; the oscillator bench's later
       runs three at a time; the logic bench in Verilator; the faults on
       short benches; the unit tests beside the sign-off; every bench given
       90 minutes, more than twice its wall time in the full run; the loop
       bench's two-run form fixed instead of chosen by its CPU time (the
       note on bench cost).
     - Clean-clone CI of commit b9b1243: 22.9 minutes of wall time and 167
       CPU minutes on 8 cores (25943a5, under another job's load: 38.3 and
       249), each bench's CPU and wall minutes in the note on bench cost.
       The loop bench's form no longer follows the measured CPU time (the
       note on the run's form chosen by the load).
   * - DB14
     - ``make loop`` on a fresh clone ran the drawn blocks as schematics
       without their wiring, because the benches took an annotated netlist
       only where one existed.
     - medium
     - Fixed: ``make loop``, ``make osc`` and ``make model`` build the
       annotated netlists first, and a bench run by hand stops with an error
       that names ``make annotated`` when a drawn block's netlist is missing.
     - Unit test of the cell netlist choice (``tests/test_spice_cells.py``).
   * - DB10
     - The annotated netlists differ from Magic's extraction where rows sit
       at their margins: band-4 drift at fast 73.8 against 36.7 mV, buffer
       power at tt and 3.2 GHz 10.23 against 9.28 mW, buffer duty at slow
       48.4 against 50.05%.
     - medium
     - Open. Find the cause, or simulate Magic's extraction where the deck's
       time allows.
     - Open, on the pending list (``annotated_netlist``,
       band_temperature_drift).
   * - DB12
     - The model's reference spur comes from the pump bench's static currents
       (about -110 dBc), while the held cycles of the transistor loop read
       about -60 dBc from their static phase error of about -11 ps.
     - medium
     - Fixed: the model takes the net charge and the pump current of a
       locked period from a transistor run of detector, pump, filter and
       V-to-I converter at each rate's lock point, with fb replaying the
       divider's own edge, and computes the static error and the spur from
       it (the note on the model's reference spur). The held cycles of the
       loop bench read 10 to 12 dB above the model (run of c8f43a2), because they are still
       settling from the 100 ps start when the ripple is read; the model
       driven by the deck's own phase errors reads within 2.1 dB of the deck.
     - reference_spur at every corner (model bench); the loop bench prints
       ripple_spur_dbc, the model's spur and the model over the deck's own
       errors side by side.
   * - DB13
     - The sampler bench drives the samplers with edges about twice as steep
       as the buffer gives at slow, so it reads an aperture spread of 0.29 to
       0.47 ps where the phases bench finds 1.25 to 2.11 ps behind the
       buffers.
     - medium
     - Open, with the buffer's redesign.
     - Open, on the pending list (``sampler_bench_slew``).

Cases from the review of the revised plan
-----------------------------------------

The plan's changes after the review of the drawn blocks were reviewed against the
specification and the plan alone, by hand calculation and small numeric models. The
cases on the trim ending and the sampling clock are below; RP1, one CML stage that cannot
give the buffer's positive range at fast, comes with the buffer's redesign and stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RP2
     - A reading of reversals only at 64 updates ended on the only set read
       there, which can be a step off: in a model of one edge 23% of trims
       ended this way, 22% of those beyond 0.75 ps.
     - medium
     - Fixed: the reversal is applied, that set is read at 64 updates too,
       and the trim ends on the better of the two (ending pair); the budget
       ending compares only sets read at 64 updates.
     - Directed tests of the pair ending in both orders and on a tie
       (``tests/test_model_trim.py``, ``tests/test_ctrl_trim.py``); model
       sweep (seeds run): 73 to 208 of 300 trims a condition end on a pair,
       none beyond 1.84 ps.
   * - RP3
     - A static sampling grid cannot be told from a good asynchronous sclk by
       the words of one reading, and a detector of repeating words would
       cost about 1,350 flip-flops.
     - high
     - No word detector. The datasheet sets a condition on sclk (its spread)
       that the model sweeps, and states what ctrl cannot detect (DB7).
     - Model sweep (sclk run) under the datasheet's spread: no silent wrong
       trim in 16,795 trims.
   * - RP4
     - A stepped dither of the sampling instant over one ring period is
       itself a grid, and with a q-point grid gives only lcm(q, M) points.
     - medium
     - Not taken: a dither over a whole ring period in steps of at most 5 ps
       needs a new delay line in sclkdrv, so the spread of DB7 was chosen.
     - None; the choice is recorded in the note on commensurate sclk.

Review of the sampling clock's spread
-------------------------------------

The choice for the commensurate sclk (DB7, RP3, RP4), a triangular spread of 300 ppm
peak at 31.5 kHz required by the datasheet with ctrl's zones by count kept for q up to 7,
was given to one fresh reviewer with the specification, the plan and a statement of the
choice and its model figures. The reviewer worked with a small model of the sampling of
its own (four ideal windows, 2 ps rms of white sclk jitter) and no circuit simulation;
several of its sweeps stopped part way, and the figures below come from the runs that
finished. SC2 and SC6 have since been built; the others are open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix proposed
     - Status
   * - SC1
     - The spread moves the commensurate points rather than removing them.
       The bias returns where the drift over one modulation period is a
       whole or half multiple of 1/q of a ring period ("teeth", spaced
       f_m / (q f_vco) apart), including teeth some 300 ppm from a ratio of
       q = 1 (11.9 ps at 305 ppm in the reviewer's model). Zones sized to the
       swing would refuse a quarter to over a third of the sclk range at each
       rate.
     - high
     - Allowed sclk windows for each rate and an sclk accuracy over process,
       supply and temperature in the datasheet; zones sized to the largest
       spread; the q = 4 zones dropped under spread.
     - Fixed as proposed: zones by count over the whole swing about every
       ratio of q 1, 2, 3, 5, 6 and 7 (430 ppm each way for q = 1, 380 ppm
       for the others, from the largest peak of 330 ppm), none for q = 4,
       whose teeth trim within 1 ps; the datasheet lists the refused windows
       of each rate (28.2, 34.9 and 42.4% of the range) and asks for an sclk
       held inside an allowed window. Model sweep of every tooth of q up to 7
       before the zones (at e846d4c: 2,222 silent wrong trims up to 51 ps)
       and after them (``python3 -m model.sweep teeth --largest 7 --every 7``
       at 8bf2bc3, 270, 300 and 330 ppm: none). The usable share of the
       range stays on the pending list (``sclk_spread_teeth``).
   * - SC2
     - With the spread off, the trim can end silently wrong: an sclk
       synthesised as the reference times 32/33 is q = 4 at 2.4 GHz and q = 8
       at 2.8 GHz, and those grids read true at equal spacings, so the zones
       judged at equal spacings miss them.
     - high
     - A spread check in ctrl (about 40 flip-flops: one quadrant code
       compared with the code 512 samples later, histogrammed) with a fail
       cause of its own; zones judged at unequal spacings.
     - Fixed: during the SCLK window the quadrant of a word is compared with
       the one 384 words later, at gaps of 1 to 64 words from an LFSR so
       that the comparisons do not sample the modulation at a fixed rate;
       more than seven eighths of the comparisons in two neighbouring bins
       ends the trim with cause sclk_spread, and SPREAD01 and SPREAD23 hold
       the bins. 57 flip-flops in the sclk domain and 36 for the copy.
       Model unit tests, directed tests no_spread and the shuffled feed of
       ``tests/test_ctrl_trim.py``, logic bench cases no_spread and
       commensurate_231_8, and the sclk sweep at 8427b45 (no refusal under
       the spread, all 25 unrefused cases without it refused). The zones
       are still judged at equal spacings.
   * - SC3
     - The evidence covers exact ratios only; off-centre teeth read 2.08 ps
       for q = 9 at 2.4 GHz 112 ppm off the ratio, and 3.0 ps for q = 5. The
       cut at q = 7 does not follow the bias, and the full trims ended within
       2.00 ps with no margin.
     - medium
     - Sweep teeth and half-teeth over the spread plus 100 ppm for every p/q
       up to 24, refuse by measured bias, and budget the sclk bias.
     - In part. ``python3 -m model.sweep teeth`` lists every tooth and
       half-tooth; all those of q up to 7 and 250 for each q from 3 to 24
       were trimmed (at e87f171: no silent wrong trim, worst residual of a
       done trim 2.000 ps at q of 9 and 10). Refusal is by the swing zones,
       not by measured bias, and the trims of q above 7 still end at exactly
       two codes, with no margin (``sclk_spread_teeth``).
   * - SC4
     - The condition has no tolerances: 330 ppm in place of 300 read 16.5 ps
       near q = 1, a staircase modulator of 75 ppm steps 1.59 ps, and
       modulation at 30, 31.5 and 33 kHz 1.23, 2.08 and 2.05 ps.
     - medium
     - State the spread and the modulation frequency with minimum and
       maximum, linearity and largest step, and prove both ends.
     - In part. The datasheet gives 270 to 330 ppm and 30 to 33 kHz, and
       every tooth of q up to 7 was trimmed at 270 and 330 ppm (8bf2bc3) and
       at 30 and 33 kHz (7202f1c) with no silent wrong trim. Teeth above
       q = 7 were sampled at 300 ppm and 31.5 kHz only, and no staircase or
       other profile was swept (``sclk_spread_teeth``).
   * - SC5
     - The phase of the triangle against a reading matters little (1.83 to
       2.11 ps over four start phases at the worst tooth).
     - low
     - Randomise the start phase in the sweeps; the model sampler draws it
       from the seed.
     - The model sweep draws the start phase from each seed.
   * - SC6
     - Of the rejected alternatives, the question under the spread is only
       whether the spread is on, which SC2 answers with far fewer
       flip-flops than a word detector; the dither's cost holds. An
       integrator cannot check 300 ppm at 31.5 kHz on an internal clock.
     - low
     - Adopt SC2 and give its histogram a register for bring-up.
     - Fixed with SC2 (SPREAD01 and SPREAD23).

Fourth review, after the trim's repair
--------------------------------------

The work after the review of the drawn blocks (the trim's ending, the spread check and
swing zones, the model comparison, the short faults and the next phase buffer's
schematic) was reviewed at commit fdffb14. The review ran a clean-clone CI, recomputed
the in-lock waveforms, ran the loop bench on a copy with the pump's current halved, and
gave three fresh reviewers one part each: the next phase buffer as a circuit, the trim and
sclk on cases that no sweep of the project names, and a trial of ctrl through the stock
OpenROAD flow. The last column names the run that covers each case, or says that it is
open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix proposed
     - Status
   * - FR6
     - ctrl missed setup by 7.67 ns at slow in the stock flow. The trim
       decision, from the averaged pair counts to the next trim codes, was
       about 60 gate levels in one 10 ns reference cycle and needed 17.67 ns
       at the finish; the flow's repair moved it only from -7.89 to -6.93 ns.
       Synthesis at the typical Liberty hid the miss until placement.
     - high
     - Spread the decision over registered steps with the logic bench's
       figures unchanged, and no multicycle exception.
     - Fixed: the decision takes nine reference cycles, each step into a
       register (note on ctrl's decision timing). The logic bench printed
       every case figure as before (665010e), and the flow bench on the same
       RTL gives 0.853 ns of setup slack at slow and 2.578 ns at fast, hold
       0.215 and 0.114 ns, with the 5% derate and no multicycle path
       (``python3 -m flow.run``, section Physical design of the ctrl
       reference).
   * - FR7
     - ctrl is large (11,022 logic cells and 851 flip-flops after
       synthesis), and the route stage took 22.9 minutes of wall time and
       80 CPU minutes on four cores from 5,296 violations.
     - medium
     - Fewer cells and a core sized for them; the flow's minutes in the
       bench-cost note.
     - In part. The routed block has no violation (0 routing DRC, 0 antenna,
       0 local KLayout markers; flow bench on 665010e). Routing capacity set
       by layer sends the long wires to Metal4 and Metal5, and the route stage
       took 8.5 minutes of wall time and 28.0 CPU minutes on four threads (the
       whole flow 14.0 and 36.8). The cell count did not fall: 12,191 cells and
       943 flip-flops on a core of 544 µm square, 55% used, because the
       registered decision adds registers and no datapath was made serial.
   * - FR1
     - No circuit fault moved a row of the model. The copied C2 failed
       filter_capacitance_ratio and the doubled band unit failed
       sweep_band_overlap, both deck figures, and the copied-C2 patch said
       that the model bench catches it.
     - medium
     - A short bench whose figure comes from the model with a block fit, and
       one circuit fault aimed at it; each patch's first lines say truly what
       catches it.
     - Fixed: the margin bench (``python3 -m wimquad.margin``, under two CPU
       seconds a corner) gives the loop model's least phase margin with the
       filter and pump fitted at the corner and the nominal tuning curves,
       row filter_phase_margin at every corner (61.9°, 64.2° and 58.2° at
       tt, slow and fast on 8a997d6). The copied-C2 fault is aimed at it and
       reads 48.2°, 47.2° and 47.1°. The first lines of the copied-C2 and
       band-unit patches were corrected; the band unit opens no gap and is
       caught by the ring sweep bench, not the oscillator bench.
   * - FR10
     - The next buffer's bench read each code about 1 ns after the change, so
       it gave 1.835 ps into code 0 at slow where the settled step is
       0.890 ps. A switched-off unit kicks its plate, which recovers slowly at
       slow and cold.
     - medium
     - Read each code settled; consider a charge-compensating dummy on each
       switch for the cold corner.
     - Fixed in the bench, open in the circuit. Every code now runs from its
       own operating point and is read from 6.25 ns with a drift check of
       0.05 ps (``make bench-phbuf_next`` at 9c347e0): steps at slow 0.778 to
       0.974 ps, range at fast 15.63 ps to -31 and 13.13 ps to +31, no
       unsettled code at tt, slow, fast or slow and cold. A held code at slow
       and cold still reads up to 1.21 ps into code 0 against 0.876 ps
       settled, because the plate keeps its kick for milliseconds. Three
       dummy trials each cost range at fast or duty and steps at slow, so
       none was kept (note on the plate kick of the trim switches;
       ``phbuf_next`` on the pending list).
   * - FR8
     - The model's trajectory left out the static offset that its charge run
       gives (-18.4 ps at slow and 2.4 GHz), so over the in-lock cycles the
       deck and the model parted from the third cycle on and differed by
       about 21% on the phase error at slow, where the plate figure read
       13.0%.
     - medium
     - Carry the charge run's static offset in the trajectory; print the
       phase-error figure beside the plate figure at every corner, and
       explain what remains.
     - Fixed: during each detector reset the plant adds what the charge run
       delivered beyond the ideal pulses, in place of the leakage, so it
       settles at the model's static error. The loop bench prints
       model_phase_error_pct beside model_error_pct. On 7ea6cd8 the plate
       figure of the in-lock cycles reads 1.92, 3.96 and 2.89% at tt, slow
       and fast and 2.4 GHz, and the phase figure 2.90, 7.61 and 3.74%
       (loop bench at each corner, both rates in the note on the model's
       static offset). The rest at slow fits a ring 100 to 150 ppm faster
       than the model's in lock, not measured in ten cycles.
   * - FR14
     - The settling run had a fixed 60 reference cycles, so with the pump's
       current halved the model agreed with the deck but the bench read
       locked = 0 at tt (held error 53.4 ps after 60 cycles).
     - medium
     - The model's own settling time at the corner and rate plus 20 held
       cycles, within a stated maximum that fails plainly; a unit test with
       a slower model gets a longer run.
     - Fixed: the run lasts the model's time to come within 25 ps, half the
       lock window, plus 20 held cycles, at most 200, and the bench stops
       with a message beyond that or with a static error beyond 25 ps
       (``wimquad.loop.run_cycles``; unit tests give 81 cycles at nominal
       values, 102 with the pump halved and 65 with it doubled). The loop
       bench printed settling_cycles of 82, 108 and 67 at tt, slow and fast
       and 2.4 GHz, and 84, 107 and 68 at 3.2 GHz (7ea6cd8). A scratch copy
       with the pump halved locked at tt at both rates, with 94 and 96
       cycles (note on the settling run's length).
   * - FR9
     - A clean-clone CI of fdffb14 took 53 minutes on an idle machine of 8
       cores, with bench CPU about twice what the bench-cost note gave, and
       the flow was still to come.
     - medium
     - Cut bench CPU where no figure changes, measured on the machine that
       runs CI; CI within 45 minutes with the flow included.
     - Measured, with no cut. The clean-clone ``.ci/run`` of ef9f86a, flow
       included, took 29.5 minutes of wall time and 215 CPU minutes on a
       machine of 8 cores with nothing else running (loop 8.2 to 11.8 CPU
       minutes a run, phases 5.2 to 6.0, model fits 5.6 to 7.2, osc 4.0 to
       5.1, flow 42.6 on four threads; note on bench cost). The CI of 518d0fe
       on another machine of 8 cores took 43.2 minutes, so the margin to 45
       minutes depends on the machine and no bench CPU was cut.
