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
