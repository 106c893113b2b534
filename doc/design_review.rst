Design review
=============

The plan was read against the requirements by reviewers who had no part in it. They worked concrete cases through it by
hand and with small network calculations, with no circuit simulation, and reported only faults they could show. A
second reading of the plan added row 11. A review of the first landing, which read every netlist, bench and
measurement and ran single benches on a copy, added rows 12 to 19, and a reading of the revised plan added rows 20 to
24. A review of the drawn core and the model, run again in CI from a clean clone, added rows 25 to 29, and a reading of
the plan for margins and the drawn LNTA added rows 30 to 37. Each row names the run or test that covers the case now.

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
   * - 25
     - The margins at ss_hot were thinner than the extraction still to come: the noise figure at code 0 kept 0.03 dB and
       S11 0.05 dB on a schematic LNTA, and at ff, 1.08 V and 125 C, inside the specified range, the noise figure was
       5.06 dB.
     - serious
     - About 2.5 mW more at tt for the LNTA's transconductance, less capacitance that the canceller shows at inj, margin
       budgets of 4.7 dB and -8.5 dB at the corners, and the crossed points held to every binding row.
     - ``noise`` and ``sparam`` benches at every corner on the extracted LNTA and core; ``make crossed`` on the
       extracted netlists (``doc/crossed_corners.rst``)
   * - 26
     - The -18 dBm row was limited by reach at both extreme corners: the C-DAC reached -17.50 dBm at ff_cold and the
       R-DAC -17.27 dBm at ss_hot, and the worst phase at ff_cold took c31 in every seed tried.
     - serious
     - Each DAC at -17 dBm or better at every corner and seed, paid by the capacitance cut at inj and the LNTA's
       transconductance.
     - ``cancel`` bench (``full_scale_r_dbm``, ``full_scale_c_dbm``) at every corner and seed; ``make mismatch`` at
       tt, ss_hot and ff_cold (``doc/mismatch.rst``)
   * - 27
     - The specification names a beta-multiplier bias, the design has a threshold-referenced core, and nothing said so.
     - serious
     - The threshold-referenced core stays (row 31), and the departure is written down.
     - ``signoff/pending`` row ``bias_beta_multiplier``; the datasheet's table of changes; design notes, Bias
   * - 28
     - No planted circuit fault moved a figure of the model: both start-up faults move none, and
       ``model_one_secondary`` is a slip in the model itself.
     - serious
     - A circuit slip that only the model's code map sees (row 32).
     - ``[[fault]]`` ``secondary_swapped``, ``fails = "spec:model_cdac_phase"``
   * - 29
     - CI took 1886 s on 8 cores, over its 30 minute aim, before the LNTA was drawn. The whole circuit's operating
       point needed gmin stepping at every corner, and the compression and function runs took 418 to 751 s each.
     - serious
     - Nodesets from the on-state reference run let Newton reach every operating point, the compression staircase
       keeps the steps that its figures read, and the model's own compression run is a bench of its own.
     - CI time printed by ``.ci/run`` and recorded in the README; design notes (Operating point by Newton,
       Compression staircase)
   * - 30
     - The margin budgets did not close with more current alone: 24 % more LNTA current gave about -8.29 dB and 4.66 dB
       at ss_hot, and Rf trades 0.4 dB of S11 for 0.2 dB of noise figure.
     - serious
     - The extra power goes to the noise figure, and at least 80 fF less capacitance at inj carries S11. S11 is
       budgeted at the crossed points too.
     - ``sparam`` bench (``canceller_pf``) and ``noise`` bench at every corner; ``make crossed``
   * - 31
     - A beta multiplier would spend the whole power budget at ss_hot: its current goes as 1/(mu Cox R^2), so the ss
       corners sit near 0.75 of tt and holding ss_hot needs about 18 mW at tt.
     - serious
     - The threshold-referenced core stays, with the departure recorded (row 27). The start-up and servo benches hold
       each corner's LNTA current against that corner's own kicked on-state reference instead of a fixed 6 mA floor.
     - ``startup`` and ``servo`` benches; their unit tests (a bias at half and at twice its current fails)
   * - 32
     - The circuit slip first suggested for the model, one level shifter's outputs crossed, stops every AC bench at
       its gate check before a model figure is printed, and a crash is no catch.
     - serious
     - sec_p and sec_n exchanged on the canceller's instance in the top cell: the gate checks pass, the search still
       cancels in the other quadrants, and every full-code gain turns by about 180 degrees against the model.
     - ``[[fault]]`` ``secondary_swapped`` (both phase rows fail by about 180 degrees on a patched copy)
   * - 33
     - The servo bench broke its loop at the device named xmnr, which an extraction renames, so servo_stability would
       fail at every corner on a drawn LNTA.
     - serious
     - The replica is found by its terminals (gate gr, body vss, channel between outr and vss), and the start-up
       bench's branch devices likewise.
     - ``servo`` and ``startup`` benches on the extracted LNTA; unit tests on ``tests/cases/renamed.sp``
   * - 34
     - A high-reach mode cannot meet the full-scale row without failing NF degradation: a -15 dBm reach needs about
       6 mS at inj and 1.25 to 1.45 dB, at every full code the pins can select.
     - serious
     - No such mode. The full-scale row stays out of reach with its record.
     - none; ``signoff/pending`` row ``microcanceller:spec:full_scale``
   * - 35
     - CI had no room for a third configuration and the extracted LNTA in every run.
     - minor
     - As row 29, and one run of each long bench timed on the extracted LNTA before it went into CI.
     - CI time in the README; design notes (Operating point by Newton, Compression staircase)
   * - 36
     - The estimate of inj could not see the largest parasitic of the drawn inverter: its inj to out coupling is
       multiplied by the gain, and 3.5 fF of it costs 0.05 dB of S11 at ss_hot.
     - minor
     - The LNTA's input capacitance at 2.2 GHz, extracted against schematic, is held at 20 fF or less, and out lies on
       the far side of the fingers from inj. The extraction writes pre_layout=0, which takes the kit's own layout
       estimate out of each MOS, so the wiring that the layout adds is printed beside it as well.
     - ``lnta`` bench (rows ``lnta_input_capacitance`` and ``lnta_wiring``)
   * - 37
     - The plan put Rf on inj, but fb and inj are separate ports so that the stability bench can break the loop, and
       drawn onto inj Rf would fail LVS.
     - minor
     - Rf runs from out to fb, and fb is a pin of its own beside inj that the top joins to inj.
     - LVS of ``signoff/lnta.toml``; ``stability`` bench
