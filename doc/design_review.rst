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
