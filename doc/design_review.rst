Design review
=============

The plan was read against the requirements by reviewers who had no part in it. They worked concrete cases through it by
hand and with small network calculations, with no circuit simulation, and reported only faults they could show. A
second reading of the plan added the last row. Each row names the run or test that covers the case now.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - NF degradation at tt, full code, Q1 and Q3: the canceller shows 5.6 to 6.1 mS at inj and the signal lost at inj
       refers the LNTA noise up by 1.55 times, 1.1 to 1.3 dB against the 1.0 dB limit.
     - serious
     - DACs sized for -15.3 dBm per DAC, Cdc_p and Cdc_n series-resonate each secondary half, both noise terms
       budgeted, DAC size taken from one sweep of degradation, full scale and S11.
     - ``noise`` bench at tt, full code in all four quadrants (``nf_degradation_db``, ``canceller_ms_q1`` to
       ``_q4``); ``make sweep-dac``
   * - 2
     - S11 at full code in Q2 and Q4 at 2.2 GHz with 1.0 pF at inj reaches -7.1 to -7.6 dB. Through the half's
       +j47 ohm the C-DAC looks like 0.47 pF, and small sum-side switches already add 0.45 pF.
     - serious
     - Net capacitance at inj at code 0 at most 0.7 pF with the feedback's inductive part counted; steering switches
       at 10 to 15 % of their rung with body effect in their width.
     - ``sparam`` bench at every corner, code 0 and all four quadrants at full code; ``inj_pf``
   * - 3
     - The full scale was unread and unheld: 0.35 pF is 4.40 mS, so a DAC reaches only -14.8 dBm at tt, -15.5 at
       ss_hot and -16.2 at ff_cold, and no row would catch the miss.
     - serious
     - Full scale read as a -15 dBm leak cancelled by 20 dB at every 45 degree phase at tt, held by the project row
       ``full_scale``; per-DAC full scale printed at every corner.
     - ``cancel`` bench: ``full_scale_cancellation_db`` at tt, ``full_scale_r_dbm`` and ``full_scale_c_dbm`` at
       every corner
   * - 4
     - At ff_cold any CMOS stage on vddh puts 3.6 V across an sg13_hv gate, and the on-switch gates reach vddh before
       the fabric has charged to vb.
     - serious
     - Stacked level shifter with a mid-rail bias, hv devices at rated lengths, fabric charged before the gates.
     - ``startup`` bench in both rail orders and ``compression`` bench; project rows ``hv_vgs_startup``,
       ``hv_vds_startup``, ``hv_vgs_compression``, ``hv_vds_compression`` at 3.3 V
   * - 5
     - A model fitted in one quadrant misses the others by 0.5 to 0.8 dB and 3 to 9 degrees.
     - serious
     - Each model row is the worst of the four quadrants; the model solves the three-winding transformer with both
       halves loaded.
     - model bench (not built yet, listed in ``signoff/pending``)
   * - 6
     - A 1.0 mA floor passes a bias stuck halfway, nothing shows that the start-up branch lets go, and the rails only
       ramp together.
     - serious
     - ``current_ratio`` against the on-state operating point within 5 %, ``branch_ua`` at most 1 uA, ramps of 1 us
       and 1 ms with vddh 5 us before or after vdd.
     - ``startup`` bench; planted faults ``startup_stuck`` and ``startup_cut``
   * - 7
     - The C axis sits at 114.7 degrees in Q1 and 120.7 in Q2, leaving a 6 to 9 degree gap that no code reaches.
     - minor
     - Cdc resonance closes the gap.
     - ``cancel`` bench, worst of eight phases; the 1 degree sweep waits for the model
   * - 8
     - At +6 dBm the half swings 1.13 to 1.30 V. With vb at 1.2 V the junctions reach 0.1 V forward at ss_hot, and
       with vb at 1.5 V the on switch keeps 0.14 V of overdrive at ss_cold.
     - minor
     - Swing budget 1.3 V; vb between 0.42 and 0.5 of vddh from both slow corners; polarity switches sized for the
       peak.
     - ``compression`` bench at ss_cold and ss_hot prints the lowest fabric voltage and the on-switch overdrive
   * - 9
     - With the antenna open the loop crosses at 2.4 GHz at code 0 and at 1.6 GHz at full code, so full code alone is
       not the worst case.
     - minor
     - The stability figure takes the worst of code 0 and full code.
     - ``stability`` bench at every corner
   * - 10
     - CI time holds only if transients do not wait microseconds for nodes fed through rhigh.
     - minor
     - Bias nets settle within 2 us and RF starts at 3 us.
     - CI time printed by ``.ci/run`` and recorded in the README
   * - 11
     - The nets that join the R-DAC, C-DAC and switch array (rdac_in, cdac_in, rung4 to rung0, plate4 to plate0) lie
       only in a schematic cell that also holds the level shifters, so no LVS sees them. Swapped plate4 and plate3
       would pass three block LVS runs and a schematic cancellation row while C code 16 switches 8 units on silicon.
     - serious
     - The cell ``canceller_core`` holds only rdac, cdac, switches and their wiring. It is the cell to draw, check and
       extract as one block, and its extracted netlist stands inside ``canceller`` for every extracted row.
     - not drawn yet, listed in ``signoff/pending``
