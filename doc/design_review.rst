Design review
=============

The plan was read against the requirements by reviewers who had no part in it. They worked concrete cases through it by
hand and with small network calculations, with no circuit simulation, and reported only faults they could show. A
second reading of the plan added row 11. A review of the first landing, which read every netlist, bench and
measurement and ran single benches on a copy, added rows 12 to 19, and a reading of the revised plan added rows 20 to
24. Each row names the run or test that covers the case now.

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
     - ``model`` bench at tt: each DAC at 31 with the other at 0 in all four quadrants against the whole circuit
       (``rdac_`` and ``cdac_gain_error_db``, ``_phase_error_deg``); planted fault ``model_one_secondary``, which
       drives both halves from one voltage and must fail ``model_cdac_phase``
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
     - ``cancel`` bench, worst of eight phases; ``make model-records``: the model's 1 degree SI phase sweep over all
       codes at every corner (``doc/model_records.rst``)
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
     - ``signoff/canceller_core.toml``: DRC and LVS of the drawn core as one block; the models configuration
       lists ``canceller_core`` with its layout, so every whole-circuit bench runs its extracted netlist
   * - 12
     - The kit's cap_cmim has no plate-to-substrate capacitance. With the LNTA's 40 pF Cin counted, about 0.25 pF sits
       on rf_in, S11 at tt falls to -7.31 dB and inj carries 0.71 pF.
     - serious
     - Every MIM's bottom plate (the oxide term of the kit's cap_rfcmim) is counted in the wire estimate of its net
       while a cell is schematic. Cin is 20 pF with its bottom plates on rf_in, and Cout is turned round so that its
       bottom plate sits on sum. The drawn core takes its plates from extraction.
     - ``sparam`` bench at every corner
   * - 13
     - The LNTA drew 7.6 mA at tt and 4.6 mA at ss_cold. The constant-gm reference lost two thirds of it at cold and
       the short mirror the rest, and only the NMOS gm was referenced. This was the S11 miss at the slow corners.
     - serious
     - A 1:64 replica of the whole inverter is held by a servo at the bias current, which comes from a threshold-
       referenced source on an rppd (0.98 to 1.10 of its tt value over the corners).
     - ``sparam`` and ``noise`` benches at every corner; every AC bench prints the LNTA on-state current
   * - 14
     - The R-DAC reached -17.74 dBm at ss_hot in seed 2 and the C-DAC -17.6 dBm at ff_cold, so the -18 dBm row at
       ss_hot (21.8 dB) was limited by reach.
     - serious
     - Less capacitance on sum (C-DAC steering at 15 % of its plate, the sum net redrawn), which pays for a smaller
       dump, Cdc near resonance, wider R polarity switches and units of 2800 ohm and 26.3 fF. Each DAC now reaches
       -17 dBm or better at every corner and seed, the R-DAC -16.45 dBm at ss_hot and the C-DAC -16.86 dBm at
       ff_cold (extracted core). Recorded in the design notes.
     - ``cancel`` bench prints each DAC's reach at every corner and seed; ``make mismatch``
   * - 15
     - The whole-circuit transient fell 6 to 12 dB short of the AC search at the slow corners because the fabric was
       still tens of mV from its operating point when RF started. The compression bench held each step for 5 ns against
       0.13 to 0.8 us for the gate feed and the fabric.
     - serious
     - Fabric divider and feeds lowered to 60 and 20 kohm, so every rhigh-fed net is within 5 mV of its operating point
       2 us after the later supply ramp. A held +6 dBm CW run at each corner checks the 5 ns staircase.
     - project rows ``fabric_settling`` (``startup`` bench) and ``function_residual_gap`` (``function`` bench); ``make
       held-cw`` (``doc/held_cw.rst``)
   * - 16
     - The -18 dBm row had no time-domain check at its worst phase; the only transient ran at 135 degrees.
     - minor
     - The function bench also runs the SI phase that the AC search cancels least at each corner.
     - project row ``function_worst_phase``
   * - 17
     - The stability bench neither reset nor checked its codes, so a fallback operating point could leave full code
       untested.
     - minor
     - The stability bench resets before each code and checks the 24 switch gate-source voltages and the LNTA current
       after each operating point.
     - ``stability`` bench
   * - 18
     - Raising the transformer's inductance 1.5 and 2 times (Q, coupling and centre tap kept, Cdc re-resonated) raises
       the secondary terminals as the square root but leaves the DAC inputs at 0.35 to 0.38 V, lowers the reach by 0.3
       to 0.8 dB and widens the angle between the axes across halves from 114 to 128 degrees. At twice the inductance
       the -18 dBm row fails at tt (19.1 dB).
     - note
     - The transformer stays at the specification's values, and the full-scale row stays unmet with its best figure.
     - none; a case of this review, not a design attempt
   * - 19
     - NF degradation rises across the band: 0.83, 0.93 and 1.06 dB at 1.8, 2.0 and 2.2 GHz (tt, full code, Q2).
     - note
     - The row is held at 2 GHz, as the specification gives it. The curve against frequency belongs in the datasheet.
     - ``noise`` bench at 2 GHz; the curve from 1.8 to 2.2 GHz in the datasheet (``make datasheet-figures``)
   * - 20
     - A held compression run held to 0.3 dB of residual asks for 0.03 to 0.11 % of the leak, and the core bench could
       still be signed from a 5 ns staircase.
     - serious
     - The held run compares the canceller gain within 0.1 dB, and the core bench uses the step that it checks (5 ns).
     - ``make held-cw``; ``core`` bench
   * - 21
     - CI spent about 150 CPU minutes, and its tail was the lone nominal tt run of the full-scale row.
     - serious
     - The full-scale row takes its three tt samples from the cancellation row's runs, the two configurations run side
       by side, the layout fault is aimed at LVS, and the level shifter no longer needs a reset before each code.
     - CI time printed by ``.ci/run`` and recorded in the README
   * - 22
     - NF degradation would have been judged on the extracted core, which the specification holds on the schematic.
     - serious
     - The noise bench prints ``nf_degradation_db`` from a run with the core's schematic and
       ``nf_degradation_extracted_db`` beside it.
     - ``noise`` bench
   * - 23
     - A bias servo adds an off state that no AC bench sees, and a dead bias still gives a plausible null at inj.
     - serious
     - Every AC bench checks the LNTA current at each operating point against an on-state reference made in the same
       bench run; the start-up reference kicks the servo too; the servo has its own phase margin row.
     - all AC benches; ``startup`` bench; project row ``servo_stability``
   * - 24
     - The suggested layout fault, a swap of units between two plates, keeps every plate's count, so LVS matches and
       extraction barely moves.
     - serious
     - The planted layout fault is a wiring slip that LVS catches: the drains of the R-DAC's MSB steering pair go to
       each other's tracks.
     - ``[[fault]]`` ``layout_drains_swapped``, ``fails = "lvs"``
