Design notes
============

Every failure met while designing, with its cause and the fix. Figures are from the schematic unless a note says
otherwise, and each names the bench and corner that gave it.

LNTA
----

Input capacitance too high
   The first LNTA (gm/ID 8 and 9, 6.4 mA, Rf 200 ohm, Cin 6 pF) put 1.2 pF at inj and gave an S11 of -5.8 dB at tt.
   In PSP the overlap capacitance (about 0.6 fF/um a side) sits outside the reported gate capacitance and dominates.
   We lowered the PMOS gm/ID, raised the current to 7.6 mA, added a 2 pF output pole so that the input turns partly
   inductive, and enlarged Cin.

Antenna resistor temperature
   A 1 kohm resistor with ``temp=16.85`` read 317 K in ``.noise`` under ngspice 45. ``dtemp`` set to 290 K less the
   corner temperature gives 290 K, and the noise bench checks the antenna resistor's noise at every run.

S11 at the slow corners
   With the canceller at full code in Q2 and Q4 (4.4 mS and 0.97 pF at inj) S11 reached -7.09 dB at ss_cold and
   -7.37 dB at ss_hot (sparam bench), against -8 dB, while tt met it at -8.10 dB. The first LNTA above was the first
   attempt. The second was a sweep of the LNTA with the real canceller at tt, which found nothing better than
   -9.9 dB, and that point raised the noise figure at code 0 to 3.9 dB at tt. The third was the canceller sizing of
   attempt 4 below, which lowered the canceller's load at inj and gave -7.53 dB at ss_cold and -7.65 dB at ss_hot.
   The slow corners lost LNTA current (4.6 mA at ss_cold against 7.6 mA at tt), because the constant-gm reference
   fell at cold and the mirror diode sat at 0.77 V against 0.33 V at out, and the input conductance at code 0 fell
   from 18 to 14 mS. The replica servo and the bias below, with the sizing in the next notes, now meet the row at
   every corner (-9.08, -8.58, -8.17 and -9.01 dB at tt, ss_cold, ss_hot and ff_cold, sparam bench).

   With the extracted canceller core the row misses again at full code in Q2 and Q4: -7.92 dB at ss_cold and -7.49 dB
   at ss_hot, while tt and ff_cold meet it at -8.48 and -8.66 dB (sparam bench, extracted core, schematic LNTA). Q1
   and Q3 give about 0.5 dB better. At ss_hot the canceller alone shows 4.1 mS and 1.00 pF at inj, and the LNTA alone
   18.0 mS and 0.31 pF. We tried three changes, each on a copy of the finished ss_hot or ss_cold deck with the LNTA
   swapped, and then on the benches. Rf 100 ohm gave -8.58 dB at ss_cold and -8.24 dB at ss_hot but raised the noise
   figure at code 0 at ss_hot from 4.80 to 5.29 dB (noise bench). Rf 110 ohm with a 2 pF output pole gave -7.89 dB at
   ss_hot and 5.03 dB. Cout alone (1.5, 2 and 3 pF) moved ss_hot between -7.26 and -7.57 dB, Rf 130 ohm lost 0.35 dB
   at ss_cold, and the gate coupling (2 and 4.5 pF) moved it by 0.04 dB. Along Rf and Cout the match and the noise
   figure trade about 0.4 dB of S11 for 0.2 dB of noise figure, so the LNTA alone cannot hold both limits at ss_hot. A
   smaller canceller output coupling capacitor does help (a 33 um and a 30 um square in the extracted netlist gave
   -7.79 and -8.18 dB at ss_hot). In series with the full C-DAC (0.75 pF) it should cost about 0.4 and 1 dB of C-DAC
   reach, by the series reactance alone (no cancel bench was run), which is more than we may lose. The LNTA stays at
   Rf 120 ohm and Cout 2.5 pF, and the row remains unmet at ss_cold and ss_hot. Lowering the junction capacitance on
   sum (about 1 pF) would lower the canceller's load at inj and raise its reach at once, and is the next step.

   After the layout was trimmed the row still missed at ss_hot only: -7.67 dB at full code in Q2 and Q4, with
   ss_cold at -8.10 dB and nf_off at 4.80 dB at ss_hot (sparam and noise benches, extracted core). Two levers were
   left, the LNTA current at ss_hot and Rf, and we tried them in this order.

   1. More current alone. A bias sink of 155 uA instead of 140 uA (about 11 % more LNTA current at every corner, in a
      trial copy) gave -7.78 dB and 4.66 dB at ss_hot. S11 gains only about 0.1 dB for each 10 % of current, and the
      power at tt (11.86 mW, power bench) leaves no room for it at tt. Not kept.
   2. A bias current that rises toward ss_hot (Bias, "Threshold-referenced core at gm/ID 7"). The LNTA went from
      8.16 to 8.51 mA at ss_hot and from 8.38 to 7.81 mA at ss_cold (servo bench). On its own it is worth about
      0.05 dB of S11 at ss_hot, so it is used to pay for a lower Rf.
   3. That bias with Rf 110 ohm gave -8.09 dB at ss_hot and -8.38 dB at ss_cold, but 4.96 dB of noise figure at
      code 0 at ss_hot, above the 4.95 dB that we hold as our own margin under the 5 dB limit.
   4. That bias with Rf 111 ohm gave -8.05 dB and 4.93 dB at ss_hot. This is kept.

   With Rf 111 ohm and the new bias, S11 is -8.87, -8.35, -8.05 and -8.78 dB at tt, ss_cold, ss_hot and ff_cold, and
   the noise figure at code 0 is 3.88, 3.18, 4.93 and 3.21 dB (sparam and noise benches, extracted core, schematic
   LNTA and bias). The degradation at full code at tt is 0.88 dB on the schematic core, and the power at tt is
   11.80 mW (power bench). The margins at ss_hot are 0.05 dB on S11 and 0.07 dB on the noise figure.
   The phase margin with the antenna open is 78.4 and 80.6 degrees at tt and ss_hot (stability bench). The
   startup bench stops on the extracted core because it finds no switch array nets in the flattened netlist, so its
   rows were run on the schematic core at tt and ss_hot, where they are met (settling 0.43 and 0.32 us, current
   ratio 1.00, start-up branch 0.047 and 0.011 uA).

MIM bottom plates and Cin
   The kit's cap_cmim has no plate-to-substrate capacitance, so every MIM's bottom plate is now counted in the wire
   estimate of the net it sits on (the cap_rfcmim oxide term, 32 fF for a 57.7 um square). On the 40 pF Cin they put
   0.26 pF on rf_in and S11 at tt fell to -7.31 dB. With the servo and an ideal 119 uA reference in a throwaway copy,
   S11 at tt was -7.01, -7.47 and -7.23 dB for 40, 20 and 10 pF, because a smaller Cin trades bottom plate for series
   reactance. Cin is now 20 pF (four 5 pF squares, 0.13 pF on rf_in). The bottom plates sit on rf_in, where they are
   a shunt at the port, and not on inj, which is the canceller's sum node and already carries the gate capacitance.
   The coupling capacitor to the NMOS gate turned round so that its plate (21 fF) sits on gn, and the mixer model's
   four plates (75 fF) sit on its 50 ohm side. The sparam bench's capacitance at inj now includes the plates on
   rf_in, because it takes the current through Cin from the port current.

Match against noise at ss_hot
   Once the current held, ss_hot was the worst corner for both S11 and the noise figure at code 0, and the two pull
   Rf and the gm/ID apart (sparam and noise benches, ss_hot, bias of the next section). Rf 150 ohm and Cout 2 pF gave
   -7.34 dB with an ideal 133 uA reference. gm/ID 7 and 6 at Rf 120 ohm gave -8.48 dB but 5.39 dB of noise figure, 9 and 8 gave
   4.59 dB but -7.29 dB, and 7 and 6 at Rf 140 ohm gave -7.72 dB and 5.00 dB. We keep gm/ID 8 and 7 with Rf 120 ohm,
   Cout 2.5 pF and widths for 8.5 mA: -8.17 dB and 4.81 dB at ss_hot, margins of 0.17 and 0.19 dB. The noise figure
   at code 0 at tt rose from 3.11 to 3.71 dB with the lower Rf, while the degradation at full code fell from 0.93 to
   0.86 dB. A larger coupling capacitor (6 pF) gained only 0.05 dB of noise figure and was not kept.
   Rf went to 111 ohm, paid for by more bias current at ss_hot (S11 at the slow corners), and is now 103 ohm
   (Current for the noise figure at ss_hot).

Servo offset
   The servo amplifier first had a 2/0.5 um mirror load, whose two sides sat at 0.4 and 0.67 V. The replica then ran
   12 to 16 mV above the reference diode and the LNTA about 8 % under its ratio (operating points at every corner,
   ideal reference). A 1/2 um load brings its diode close to the output level: 3.1 mV at tt and 7.6 mV at ss_cold
   (servo bench), where the loop gain is lowest (19.6 dB).

Current for the noise figure at ss_hot
   The power row left 2.7 mW for the LNTA at tt (14.5 mW for both rails), and with it the noise figure at code 0
   was to fall from 4.97 to 4.7 dB at ss_hot without S11 getting worse at any corner than -8.80, -8.30, -8.05 and
   -8.70 dB at tt, ss_cold, ss_hot and ff_cold. Every trial below ran the sparam and noise benches on the extracted
   core, with the trial's LNTA and bias netlists, in the order given.

   1. More current alone. A bias sink of 171 uA instead of 140 uA, with the sizes kept, took the LNTA from 9.45 to
      11.63 mA at tt but only from 8.51 to 9.97 mA at ss_hot, where the servo came near the end of its range
      (loop gain 9 dB, replica 13 mV off). ss_hot gave 4.80 dB and -8.15 dB, but S11 at ff_cold fell from -8.70 to
      -8.39 dB. The cause is the conductance at inj. For a susceptance B there, S11 is best at a conductance of
      sqrt(400 + B^2) mS. At full code that is about 27 mS at ss_hot, where the LNTA and canceller show 24 mS, but
      24 mS at ff_cold, where they already show 35 mS. More gm helps S11 at ss_hot only.
   2. Widths with the current. Widths for 10.3 mA gave 4.55 dB but -7.68 dB at ss_hot. Widths for 9.5 mA lost S11 at
      every corner (-8.34, -8.06, -7.90 and -7.90 dB), because the gate capacitance costs more than the
      conductance gains.
   3. Wider NMOS, lower Rf, larger Cout. The NMOS alone at gm/ID 9 gave 0.24 dB of noise figure for 0.25 dB of S11 at
      ss_hot, while Rf from 111 to 120 ohm gave 0.19 dB for 0.30 dB, so a wider NMOS and a lower Rf together gain
      noise figure at equal S11. S11 bought back with a narrower PMOS (gm/ID 6) cost more noise figure than with Rf
      (0.25 dB for 0.31 dB). Cout leaves the noise figure alone. From 2.5 to 3 pF it took the LNTA's conductance at
      inj at ff_cold from 34.3 to 31.7 mS and S11 there from -8.39 to -9.00 dB, while ss_hot moved by 0.08 dB. With
      gm/ID 9, Rf 105 ohm and Cout 3.4 pF, ss_hot gave 4.70 dB and -8.05 dB and every other corner kept its S11.
   4. Gate coupling and a bias that leans toward hot. The coupling capacitor from inj to the NMOS gate forms a
      divider with the wider gate, and 6 pF instead of 3 pF gave 0.07 dB of noise figure at ss_hot at equal S11
      (9 pF lost 0.05 dB of S11). A 12 % rhigh share in the bias resistor moves a few per cent of the current from
      the cold to the hot corners (Bias, "Bias leaning toward hot"). Rf 103 ohm and Cout 3.5 pF then spend part of
      the margin on S11.

   We keep the fourth. The figures below are single ``signoff sim`` runs on commit 4a4eeb7 (servo bench on the
   bench of commit 061c0fd), extracted core, schematic LNTA and bias:

   ======== ======== ============ ========== ================ ==================
   corner   LNTA mA  nf_off (dB)  S11 (dB)   LNTA loop (deg)  servo (deg)
   ======== ======== ============ ========== ================ ==================
   tt       11.57    3.70         -9.07      74.9             107.3
   ss_cold  9.14     3.06         -8.38      74.3             108.1
   ss_hot   10.64    4.67         -8.11      77.3             121.2
   ff_cold  12.94    3.08         -8.83      74.5             104.9
   ======== ======== ============ ========== ================ ==================

   The LNTA current comes from the servo bench, and the loop margin is the worst of code 0 and full code
   (stability bench). At tt the degradation at full code is 0.81 dB on the schematic core (noise bench) and the
   power is 14.33 mW (power bench). At the crossed points the noise figure at code 0 is 4.72, 4.01, 3.59 and
   3.05 dB at ff_hot_low, ss_bcs, ff_wcs and ss_cold_high (``python3 benches/noise.py`` with
   ``MICROCANCELLER_CORNER`` set, schematic core, schematic LNTA), and 4.73 dB at ff_hot_low with the extracted core
   in the same netlist. S11 at those points on the extracted core is -8.70, -8.96, -8.44 and -8.35 dB. The startup
   bench (commit 061c0fd, extracted core, 1 us and 1 ms ramps, vddh 5 us before and after vdd) settles within
   0.16, 1.46, 1.21 and 0.89 us at tt, ss_cold, ss_hot and ff_cold, with current ratios of 0.9998 to 1.0000 and
   start-up branches of 0.047, 0.007, 0.011 and 0.172 uA.

Bias
----

The bias is a threshold-referenced source: a follower copies the VGS of M1 onto a resistor (an rppd with a short
rhigh in series), and a PMOS mirror feeds that current back to M1. Its output goes through a long NMOS mirror
(l = 1 um) that sinks 171 uA from the LNTA's reference diode. In the LNTA a 1:64 replica of the inverter and a
PMOS-input amplifier hold the replica's PMOS diode at the voltage of that reference diode, so the inverter carries
64 times the bias current at the VDS of its own output. The LNTA current is 11.57, 9.14, 10.64 and 12.94 mA at tt,
ss_cold, ss_hot and ff_cold, and the servo's phase margin there is 105 to 121 degrees (servo bench, operating
point).

The specification names a beta-multiplier bias, and this is a departure from it. A beta multiplier sets the gm of
its own device, so its current goes as 1/(mu Cox R^2). The rppd is 10 % high at wcs, which alone takes 17 % off
the current at both ss corners, and the mobility rise at cold takes more off at ss_cold. Measured, the beta
multiplier gave 0.65, 0.87 and 1.24 of its tt current at ss_cold, ss_hot and ff_cold, against 0.93, 0.95 and 1.07
for the threshold-referenced core, whose VGS rises at ss about as much as its resistor (the notes "Constant-gm
reference with a servo" and "Threshold-referenced core at gm/ID 7" below). By those ratios, holding the LNTA's
10.64 mA at ss_hot would take 12.2 mA at tt, about 15.1 mW for both rails, and would give 7.9 mA at ss_cold and
15.2 mA at ff_cold, where S11 already suffers from too much conductance at inj (an estimate, not simulated). The
three attempts at a beta multiplier are the first three notes below. The departure stands in ``signoff/pending``
as ``bias_beta_multiplier``.

Constant-gm reference with a servo
   The beta multiplier with a long output mirror and the servo held the LNTA at 8.68 mA at tt but 5.24 mA at
   ss_cold, and S11 missed at -7.84 dB (ss_cold) and -7.97 dB (ss_hot). Into a fixed 0.45 V load the core gave 0.65,
   0.87 and 1.24 of its tt current at ss_cold, ss_hot and ff_cold, and at gm/ID 5 and 12 or a ratio of 2 it still
   gave 0.57 to 0.59 at ss_cold, because it holds the gm of its own device against a colder, faster mobility.

Weak-inversion beta multiplier
   With M1 at gm/ID 18 and l = 0.5 um the narrow start-up pull-down no longer pulled the sense node low, the kick
   stayed on and the LNTA drew 14 to 25 mA. With a wider pull-down the core gave 0.55 of its tt current at ss_cold.
   Dropped.

Resistor across the diode of the beta multiplier
   An rppd across M1 to add a VGS-over-R share gave the core a second state at a few uA at three corners. Dropped.

Threshold-referenced core
   VGS over an rppd gave 0.98, 0.90 and 1.10 of its tt current at ss_cold, ss_hot and ff_cold, because the VGS of M1
   rises about as fast as the rppd toward the slow and cold corners. An rppd and rhigh in series would lift ss_hot
   to 0.97 but drop ss_cold to 0.83 (rhigh rises 45 % at ss_cold), which is a worse trade for the S11 margins.

Threshold-referenced core at gm/ID 7
   With M1 at gm/ID 10 the core gave 0.98, 0.90 and 1.10 of its tt current at ss_cold, ss_hot and ff_cold, and the
   LNTA 0.86 of its tt current at ss_hot, where S11 and the noise figure at code 0 are both tightest. Near its
   zero-TC point the VGS of M1 falls less with temperature, so the current holds better at ss_hot, but it also
   rises less at ss_cold. These are operating points of the bias alone into a fixed 0.45 V at ibias, with the rppd
   set each time for 144 uA at tt. With the old follower (10/0.5 um) and PMOS mirror (gm/ID 14) gm/ID 8 gave 0.92 at
   both ss corners, while gm/ID 6 and 4 gave 0.82 and 0.71 at ss_cold and 0.88 and 0.78 at ss_hot, because M4
   leaves saturation under b at 1.08 V. A wider follower (30/0.5 um) at gm/ID 7 and 7.5 gave 0.90 and 0.92 at
   ss_cold and 0.94 at ss_hot. A 40/0.3 um follower with the mirror at gm/ID 18 gives the most headroom: gm/ID 6
   gave 0.89 and 0.95, and gm/ID 7 gives 0.93, 0.95 and 1.07 at ss_cold, ss_hot and ff_cold. We keep gm/ID 7 with
   that follower and mirror. The sum of the two ss figures stays about 1.87 whatever the gm/ID, so this core can
   only shift current between the cold and the hot corner. The ss_cold corner has the S11 margin to give it
   (-8.38 dB at Rf 110 ohm, sparam bench). A PTAT share (kT/q ln N over an rppd) would be needed for more, but by
   hand it gives about 0.68 of its tt current at ss_cold against 1.16 at ss_hot, so a share that lifts ss_hot by
   another 5 % costs ss_cold about 6 % (an estimate, not simulated).
   Both planted start-up faults still apply to the new sizing and are still caught on a patched copy (startup
   bench, tt, schematic core): the cut kick leaves a current ratio of 0.0008 after the 1 us ramp, and the stuck
   sense node leaves the start-up branch at 216 uA.

Bias leaning toward hot
   With the LNTA's noise figure tightest at the hot corners and S11 at ff_cold already short of conductance margin
   (LNTA, "Current for the noise figure at ss_hot"), a 1/0.5 um rhigh now sits in series with the rppd, 12 % of the
   resistor at tt. Its -2300 ppm/K lowers the resistor at hot and raises it at cold. Into a fixed 0.45 V at ibias the
   bias now gives 0.87, 0.97 and 1.07 of its tt current (175 uA) at ss_cold, ss_hot and ff_cold, and 0.93, 1.17,
   0.80 and 0.87 at ff_hot_low, ss_bcs, ff_wcs and ss_cold_high. The previous sizing gives 0.91, 0.95, 1.07, 0.89,
   1.14, 0.82 and 0.91 in the same run (transients of the bias alone, 1 us ramp, nominal models). The share costs
   ss_cold S11 about 0.03 dB and buys ss_hot 0.02 dB of noise figure and 0.02 dB of S11 (sparam and noise benches,
   extracted core, shares 0 and 0.1 at equal current at tt). With the LNTA the ratios are 0.79, 0.92 and 1.12,
   because the sink mirror loses a few per cent at ss, where ibias sits lower. A 4 um sink mirror gained only 2 %
   back at ss_cold, and a self-cascoded one left its lower devices in triode, so the 1 um mirror stays.
   Both planted start-up faults still apply and are caught on a patched copy (startup bench, schematic LNTA and
   bias, extracted core): the cut kick leaves current ratios of 0.0009 at tt after the 1 us ramps, and at most
   0.0003 at ss_cold and ff_cold after every ramp, and the core starts by leakage at ss_hot, as before. The stuck sense node leaves the
   start-up branch at 216 uA at tt and 167 uA at ss_cold.

Keeper on the follower gate
   With the keeper on n, as in the beta multiplier, the core started by itself at tt after a 1 us ramp with the kick
   cut (startup bench on a patched copy), which would hide a broken start-up. Holding n low turns the follower fully
   on once its gate rises with vdd. The keeper now holds the follower gate b, and the cut kick leaves the LNTA at
   3.7 uA (current ratio 0.0004 at tt). With the sense pull-down gate on vss the start-up branch draws 199 uA.

Start-up sense current
   With the sense pull-up gate on vss the sense branch drew 0.3 to 1.06 uA after start-up. Its gate now sits on the
   core node, which brings it to between 0.02 and 66 nA over the corners. The threshold-referenced core holds that
   node lower (about 0.4 V), and the branch draws 0.017 uA at ss_cold to 0.22 uA at ff_cold (startup bench).

Core creeping up halfway at ss_cold
   During the supply ramp the core node of the beta multiplier followed vdd through a PMOS drain junction, so the
   kick never fired and the core took 2.6 us to rise. A 150 fF capacitor on that node, a narrow copy of M1 as the
   sense pull-down and a keeper fixed it. The threshold-referenced core keeps the capacitor and the keeper on its
   follower gate.

Core starting without its kick
   Leakage and ramp coupling started the core at tt, ss_hot and ff_cold, which would hide a broken start-up. With
   the keeper a 1 us ramp left the beta multiplier off at every corner unless the kick fired. With the kick cut, the
   threshold-referenced core stays off after both ramps at ss_cold and ff_cold and after the 1 us ramp at tt, and
   starts by itself at ss_hot through leakage (startup bench on a patched copy), so the cut kick is caught at three
   corners.

Whole-circuit operating point at ss_cold
   gmin and source stepping fail on the whole circuit at ss_cold, and ngspice then falls back to the off state. The
   startup bench takes its on-state reference from the LNTA and bias alone, which have no DC path to the canceller,
   and the stability bench checks the supply current of each operating point.

Start-up reference in an operating point
   The startup bench first took its on-state reference from an operating point with the bias nodes set by
   ``.nodeset``. With the start-up branch cut, that operating point fell to the off state at ss_cold, so the bench
   stopped with an error instead of reporting the dead bias. The reference is now a short transient in which a
   20 uA pulse into the bias mirror gate starts the core and a 5 uA pulse into the servo output lifts the replica
   gate, and both then hold their own on state to the end of the run. The bench first failed a reference under
   6 mA of LNTA current (see the next note).

Floors relative to the corner
   With 12.94 mA at ff_cold, a bias stuck at half its current would have passed the fixed 6 mA floors of the
   startup and servo benches. Each bench now holds its own on-state figure to a second one that reaches the on
   state another way, at the same corner. The startup bench runs an operating point of the LNTA and bias alone
   with their nodes hinted at the on state, and fails a kicked reference under 0.95 of its LNTA or bias current, or
   over 1/0.95 of it while that operating point is on. The upper side is dropped when the operating point lands off,
   which it may with the start-up cut, because the bench must then still print the dead bias as a figure. The servo
   bench runs the same kicked reference and fails an operating point outside 0.95 to 1.05 of it. The two agree
   within 0.02 % at every corner (startup and servo benches), and a dead bias is still failed outright when the
   kicked reference draws under 10 uA of bias current.

Canceller
---------

Latching level shifter
   A cross-coupled stacked level shifter made the whole-circuit operating point fail when codes changed through
   ``alter``: gmin and source stepping failed and the transient fallback stopped with "timestep too small" in the
   cancel bench. The shifter is now a mirror pull-up over a stacked NMOS pull-down with no positive feedback.

Long thin-oxide current setter
   An L = 100 um device in the level shifter kicked small stack nodes to 15 V at input edges and to 3.7 V during the
   vdd ramp, through channel-charge partition in the quasi-static model. The reference is now an hv NMOS gated by
   vdd over a 1.8 Mohm rhigh.

Level shifter at ss_cold
   With the PMOS cascode on a 0.45 vddh rail the latch PMOS was below threshold and the output stuck at 1.43 V. A
   0.30 vddh rail fixed that version, which the mirror design then replaced.

Polarity switches at 5 %
   Their junction capacitance on the coupling nodes cost the current that the DACs deliver at inj. At 10 % of the
   DAC resistance the full scale rose by 8 %.

Output coupling at 3 pF
   Reaching -15.3 dBm per DAC took 4.95 mS at inj. With 2 pF, Cout and the sum-node capacitance transform the real
   part down to 4.27 mS at the same full scale, but the DAC axes rotate.

Fabric level at 0.42 vddh
   The junctions went 0.056 V forward at a 1.3 V swing at ss_cold, so the fabric first sat at 0.47 vddh. It is
   back at 0.42 vddh for the reach at ss_hot (below). With the faster fabric feed the compression bench at ss_cold
   keeps the lowest junction at +0.62 V at +6 dBm and -0.018 V at +12 dBm, with at least 0.66 V of overdrive.

Full scale at ss_hot
   The R-DAC reached only -17.13 dBm at ss_hot with a 3200 ohm unit, so the unit went to 3050 ohm.

Level shifter that needed gmin stepping
   The mirror level shifter took 79 Newton iterations alone at tt, because the off half left seven nodes
   (reference, mirror gate, stack nodes) defined only by leakage. In the whole circuit every operating point took
   212 to 233 iterations with dynamic gmin stepping (13 altered codes at tt and ff_cold). The new shifter has no
   mirror. Each output is a PMOS pair over an NMOS pair, the inner devices gated by mid, and an off pair parks its
   middle node on mid through a 2 Mohm rhigh. The pull-up gate is a resistive divider from vddh that a stacked NMOS
   taps. Alone it converges by plain Newton in 23 to 43 iterations at every corner and both input levels. In the
   whole circuit, over 13 altered codes from scratch, plain Newton converged at 10 codes at tt and 8 at ss_hot, but
   only at 1 at ss_cold and none at ff_cold, where dynamic gmin stepping still runs (174 to 596 iterations). The
   remaining iterations are in the PSP models themselves, which have no step limiting under OSDI: a lone lv
   inverter takes up to 11 iterations and one conducting hv stack 25 to 34. Without the reset the 24 gate checks
   passed at every code of the cancel bench at all four corners and three mismatch seeds, and the cancel bench at
   tt (nominal run) took 70 CPU s against 193 CPU s before.

Level shifter lag in a 1 us vddh ramp
   The first version of the new shifter had 6 to 16 Mohm resistors. Their body capacitance (tens of fF) made mid
   and the pull-up gates lag vddh by about a volt, so every pull-up turned on during the ramp. The gate lines rose to
   3.2 V, and in a lone shifter at ff_cold the pull-down cascode saw a VDS of 3.5 V. At ss_cold the ties loaded mid
   so much that it took 4 us to settle, and the gate lines were 303 mV short 2 us after the ramp. The resistors are
   now 2 to 4 Mohm, with 100 fF capacitors from vddh to mid, from mid to vss and from vddh to each pull-up gate.
   The divider ratio is set so that the tie currents leave mid at 0.5 vddh. The largest hv VGS and VDS on the
   startup bench are now 2.18 V and 2.39 V (ff_cold, both rail orders). The twelve shifters draw about 0.1 mW from
   vddh at tt.

Fabric settling
   The dump node at tt was 43 mV and the coupling node 69 mV short of their operating point at 3 us. The cause is
   the fabric's time constant of about 1 us: a 200 kohm divider on a 4.2 pF dump, and 100 kohm feeds into Cdc, Cout
   and the switch junctions. With a 100 kohm divider and 33 kohm feeds the worst net was 2.3 mV at tt but 17 mV at
   ss_cold, where rhigh is 45 % higher. The divider is now 60 kohm and the feeds 20 kohm, and every rhigh-fed net
   (dump, fp, fn, sum and the 24 switch gates) is within 0.66 mV of its final value 2 us after the later ramp at tt,
   ss_cold and ff_cold, in both rail orders (startup bench, fabric_settle_mv). The feeds shunt sum and the coupling
   nodes with 20 kohm, far above their impedance at 2 GHz. The divider draws 0.18 mW from vddh at tt, and vddh
   now takes 0.28 mW in all (power bench, tt). The small-signal residual of the compression bench at ss_cold fell
   from 3 to 5 % to 0.33 %. The slow fabric was the likely cause of the 6 to 12 dB gap between the transient and AC
   cancellation at ss_cold and ss_hot, and the function bench has not been rerun since.

Reach at every corner
   The R-DAC reached -15.8 dBm at tt but -17.8 dBm at ss_hot, and the C-DAC -16.5 dBm at tt but -17.6 dBm at
   ff_cold (cancel bench). With AC runs of the whole circuit at each DAC's full code we split the loss at ss_hot.
   There the rppd unit is 12 % above tt, and the typical resistor corner gives back 0.43 dB. The tt models at
   125 C lose 0.8 dB against 27 C, mostly in the switches, and vddh at 3.3 V instead of 3.0 V gives back 0.47 dB.
   At ff_cold the typical MIM corner gives the C-DAC back 1.0 dB. Attempts, by AC runs unless stated:

   1. Switch shares. Halving the on-resistance of every steering and polarity switch lost 0.4 dB at tt and gained
      nothing at ss_hot, because the junctions that come with the width load sum and the coupling nodes. The
      steering alone at 8 % or the R polarity alone at 6 % gave at most 0.14 dB at ss_hot.
   2. Cdc at 1.55 pF. It moves the C-DAC at ff_cold by 0.14 dB only.
   3. Fabric at 0.40 to 0.44 vddh. From 0.47 to 0.42 both DACs gain 0.3 dB at tt and 0.45 dB at ss_hot through
      switch overdrive.
   4. DAC units. A 1.25 times smaller R unit gains about 1 dB at ss_hot, but the larger R-DAC loads the coupling
      node that it shares with the C-DAC in Q1 and Q3, and the C-DAC at ff_cold fell to -18.1 dBm on the cancel
      bench, where the -18 dBm row dropped to 19.2 dB at the SI phases that need the C-DAC at 31. A larger C unit
      recovers it, but each 10 % of C unit costs about 0.16 dB of S11 at ss_cold at full code (sparam bench): a
      1.1 times larger unit gave -7.38 dB and a 1.2 times larger one -7.22 dB, against -7.53 dB before.

   We keep R 2880 ohm, C 24.2 fF, the R switches at their former widths (15 % and 12.5 % of the smaller unit) and
   the fabric at 0.42 vddh. On the cancel bench, over the nominal run and three mismatch seeds at each corner:

   ======== ================= ================= ============================
   corner   R-DAC reach (dBm) C-DAC reach (dBm) -18 dBm leak, worst (dB)
   ======== ================= ================= ============================
   tt       -14.70            -16.32            35.5
   ss_cold  -14.95            -15.39            33.2
   ss_hot   -16.63            -15.56            33.5
   ff_cold  -13.70            -17.48            24.9
   ======== ================= ================= ============================

   The C-DAC misses -17 dBm at ff_cold by 0.48 dB. The NF degradation at tt is 0.98 dB (noise bench) and S11 at
   ss_cold is -7.38 dB (sparam bench), 0.15 dB worse than before. A 1.25 times larger C unit would meet -17 dBm at
   about -7.06 dB of S11 (AC runs and sparam bench), so we leave the C-DAC's reach at ff_cold unmet rather than
   move further from an S11 limit that is already missed.

C-DAC reach on the extracted core
   With the core drawn and extracted, the plate and sum parasitics took another 0.2 dB from the C-DAC at ff_cold
   (-17.70 dBm), and the -18 dBm row fell to 19.8 dB there in all three mismatch samples (cancel bench, extracted
   core, signoff sim). Once the LNTA met S11 at the slow corners with a little room, the C unit went from 24.2 to
   25.4 fF. On the extracted core this gives 21.4 dB at ff_cold with the C-DAC at -17.50 dBm, S11 -8.05 dB at
   ss_hot (from -8.13) and nf_off 4.97 dB at ss_hot (from 4.97), so the three rows are met with little room
   between them.

Less capacitance on sum
   The junctions of the steering switches on sum load inj through Cout at every code, and at full code they shunt
   the current of both DACs. At code 0 the canceller showed 0.239, 0.245, 0.248 and 0.231 pF at inj at tt,
   ss_cold, ss_hot and ff_cold (sparam bench, canceller_pf, 2.2 GHz, extracted core). The plan asks for 80 fF less
   at every corner, and for each DAC to reach -17 dBm and the -18 dBm row to give 23 dB at every corner and seed,
   with the NF degradation at tt at most 0.92 dB. We compared trial netlists on the project's Python model, fitted
   by block runs of the extracted core and the LNTA at each corner with nominal models, and ran the benches on the
   sizing we kept. There the model agrees with the cancel bench within 0.03 dB on each DAC's reach and 0.4 dB on
   the -18 dBm row, and with the sparam bench within 0.5 fF at inj.

   1. C-DAC steering at 14 % of its plate reactance instead of 7 %. The canceller fell to 189 and 195 fF at tt and
      ss_hot and S11 at ss_hot rose to -8.51 dB, but the NF degradation at tt rose from 0.87 to 0.94 dB
      (extracted), because a lighter sum hands more of the R-DAC's real admittance to inj. The larger steering
      resistance also turns the C axis toward the R axis, so the angle between them in Q2 and Q4 opened from 116 to
      122 degrees at ss_hot. In those quadrants a DAC must reach the leak over the sine of that angle, and the
      -18 dBm row at ss_hot fell to 21.6 dB with the R-DAC at 31.
   2. Most of the new layout of sum (Layout of the canceller core, "Sum net", all but the strap side and the
      finger size), the C-DAC steering at 15 % and Cout at 1.7 pF. The canceller fell to 160, 163, 167 and 154 fF,
      76 to 82 fF below where it started, the NF degradation to 0.85 dB and S11 at ss_hot to -8.83 dB. The
      smaller Cout cost reach, though: the R-DAC reached -17.16 dBm at ss_hot and the C-DAC -17.42 dBm at ff_cold,
      and the -18 dBm row at ss_hot was 18.0 dB.
   3. Reach from parts that do not sit on sum, paid for by the room that attempt 2 left. The dump went from 4.2 to
      1.5 pF. At full code the off dump switches load the rungs and plates through it, and at 2 pF it already
      gave both DACs 0.2 to 0.3 dB with no change in S11 or noise. Note that the load on the transformer now changes
      a little with the code, because the dump is no longer a firm AC ground for the unselected branches. Cdc went
      from 1.4 to 1.8 pF, close to resonance with each half, which turns the C axis back by 2 to 5 degrees at the
      extreme corners for about 0.05 dB of NF degradation. The R polarity switches went from 12.5 to 9 % of the
      R-DAC, the units to 2800 ohm and 26.3 fF, and the steering fingers to two units of weight each, so that
      sum stays within the 80 fF.

   This third sizing is kept. On the benches (extracted core, schematic LNTA, bias and level shifters; the
   cancellation and reach are the worst of the nominal run and the three mismatch samples of signoff sim):

   ======================================== ========= ========= ========= =========
   figure                                   tt        ss_cold   ss_hot    ff_cold
   ======================================== ========= ========= ========= =========
   canceller at inj, code 0, before (pF)    0.239     0.245     0.248     0.231
   canceller at inj, code 0, now (pF)       0.156     0.160     0.163     0.150
   R-DAC reach, weakest quadrant (dBm)      -14.70    -15.05    -16.45    -13.74
   C-DAC reach, weakest quadrant (dBm)      -15.97    -15.11    -15.57    -16.86
   -18 dBm leak, worst phase (dB)           31.7      31.4      24.5      29.5
   S11, worst setting (dB)                  -9.20     -8.79     -8.69     -8.95
   noise figure at code 0 (dB)              3.85      3.15      4.88      3.19
   ======================================== ========= ========= ========= =========

   The NF degradation at tt is 0.899 dB on the schematic core (0.909 dB extracted, noise bench), against 0.89 dB
   before. S11 before was -8.80, -8.30, -8.05 and -8.70 dB, and the noise figure at code 0 3.91, 3.21, 4.97 and
   3.23 dB. The full-scale figure at tt moved from 11.9 to 12.1 dB. The row at ss_hot still has the least room:
   its worst phase is 0 degrees in Q2 with the R-DAC at 31. Between the eight SI phases of the row the model shows
   a deeper hole there. A -18 dBm leak swept in 3 degree steps is cancelled by 17.8 dB at worst at ss_hot (at 342
   degrees, 23.0 dB before) and by 30.2 dB at ff_cold (21.0 dB before), because the obtuse angle of attempt 1
   stays and the R-DAC at ss_hot reaches only 0.5 dB past the leak over the sine of that angle.

   The compression bench still finds no 1 dB drop up to +12 dBm at any corner, and the largest hv VGS and VDS at
   the peak are 2.64 V (ff_cold) and 2.33 V (ss_hot). The power at tt is 11.80 mW, and the phase margin with the
   antenna open is 77.9 degrees at worst (ss_cold, stability bench). The function, startup and model benches,
   ``make crossed`` and ``make sweep-dac`` have not been run again on this sizing.

Noise figure degradation against full scale
-------------------------------------------

The noise row (at most 1.0 dB at tt, full code, worst quadrant) and the project's full-scale row (a -15 dBm leak
cancelled by 20 dB at every 45 degree SI phase at tt) pull the DAC size in opposite directions. An R-DAC fed from a
voltage V shows a real admittance at inj of about its current over V. With 0 dBm into the primary the coupling node
sits at only 0.36 to 0.45 V, and a -15 dBm leak needs about 2.25 mA at inj, so the R-DAC alone shows about 5 mS.
A noise model fitted to the noise bench at tt (within 0.04 dB) puts about 60 % of the degradation in the LNTA's own
noise, referred through the admittance that the canceller adds at inj, and 40 % in the canceller's thermal noise.
The attempts below are in order. The first two sizings are from the noise and cancel benches at tt, the others from
AC runs of the canceller alone (Norton current at inj, tap set for 0 dBm delivered), checked on the benches where
stated.

First sizing (unit 3050 ohm and 28.3 fF, Cdc 1.7 pF, Cout 2 pF)
   NF degradation 1.07 dB with 4.25 mS at inj at full code, and the full-scale row at 15.0 to 15.6 dB. The C axis
   sits 68 degrees from the R axis when both DACs share a half and 118 degrees across halves, and in a 118 degree
   sector one DAC must reach 1/sin(118) = 1.13 times the leak. The misses were at SI phases 0, 135, 180 and 315.

Attempt 1: separate coupling for each DAC
   With its own Cdc and polarity switches for each DAC, 1.7 pF on both gave 54 degrees in Q1 and 5.74 mS. With 8 to
   16 pF on the R side Q2 came to 88 to 99 degrees, but a gap of 13 to 16 degrees opened between the C axes of Q1 and
   Q2, so some SI phases had no code at all. The R-DAC load turns its half's voltage through the transformer's
   leakage impedance (8.4 + j30 ohm) by about -14 degrees, and only a shared resonant Cdc cancels that for both
   DACs. Dropped.

Attempt 2: own sum node and Cout for each DAC
   The axes became clean (76 to 79 degrees in Q1, 105 to 111 in Q2, no gaps), but the full-code admittance became the
   sum of the two DACs, 8.2 to 12.2 mS, about 7.5 mS once scaled to a -15 dBm reach, for an estimated NF degradation
   above 1.4 dB. With a shared sum node the C-DAC current through Cout lowers the R-DAC's in-phase current at full
   code, which is what holds the first sizing at 4.25 mS against 5.10 mS for the R-DAC alone. Dropped.

Attempt 3: a higher voltage at the DAC inputs
   Shunt capacitors of 0.5 to 2 pF on each half lost 1.3 to 7 dB of full scale, because the circulating current
   raises the power delivered to the primary and the tap drive falls for 0 dBm. A 9000 ohm unit raised the Thevenin
   voltage at the coupling node only from 0.36 to 0.40 V. A shared Cdc of 4 to 8 pF was no better than 1.7 pF.
   Dropped.

Attempt 4: sizing search on the first topology
   About 430 points over Cdc, Cout, both units, four switch ratios and the dump, at tt and then at tt and ss_hot
   together. The front at tt runs from NF degradation 0.96 dB at a 20 dB reach of -16.0 dBm to 1.02 dB at -15.4 dBm,
   and a -14.6 dBm reach needs about 6 mS (about 1.45 dB). On the benches, one point gave 0.978 dB with the
   full-scale figure at 15.7 dB but reached only -18.17 dBm at ss_hot, which fails the -18 dBm row there. The chosen
   point (unit 3600 ohm and 22 fF, Cdc 1.4 pF, Cout 1.95 pF, dump 4.2 pF, steering 12 % for R and 7 % for C,
   C polarity 6.5 %) gives 0.934 dB at tt with 3.51 mS, and the full-scale figure falls to 12.5 dB.

We keep the binding noise row and leave the full-scale row unmet, with these attempts as its record. By the fitted
model, 1.5 times the LNTA transconductance would still leave about 1.25 dB at the full scale needed (an estimate,
not simulated). Only a higher voltage at the DAC inputs, from the tap level or the transformer ratio, would meet both,
and both are fixed by the specification.

The DAC size follows from ``make sweep-dac`` (doc/sweep_dac.rst, schematic, tt). From 0.8 to 1.1 of the chosen
size the NF degradation runs from 0.87 to 0.96 dB and the full-scale figure stays between 11.8 and 12.6 dB, so no
size meets both rows. A smaller DAC buys noise and S11 margin at tt but loses reach at ss_hot, where the -18 dBm row
has the least margin, and 1.1 would gain 0.1 dB of full scale for 0.03 dB of noise figure and 0.26 dB of S11. We
keep 1.0.

Layout of the canceller core
----------------------------

Floating dummy resistors
   The first layout left the two dummy rppd units of the R-DAC shorted on their own net. LVS drops shorted dummies,
   but in the extracted netlist that net had no DC path, and the operating point of the core bench failed gmin and
   source stepping and fell back to a transient operating point that had not finished after 14 minutes. The dummies
   now hang shorted on rdac_in, and the operating point takes about 2 s.

Four quadrants in one deck
   The core bench first held four copies of the extracted core, one for each quadrant, in one deck. Each copy alone
   converged by Newton in 1.4 to 2.2 s, but the four together failed gmin and source stepping (tt). The bench now
   runs one quadrant a deck.

One device a finger
   Magic extracts each finger of a switch as its own device, 532 in all, and every operating point of the whole
   circuit took about ten times longer than on the schematic: one cancel bench at tt ran for more than 25 minutes,
   where the schematic takes about 70 s. Both configurations now simulate the project's own copy of Magic's
   netlist (``make extracted``), in which the fingers of each switch on the same nets are merged into one device
   with the summed width, finger count and junctions, as the schematic draws it. Every capacitor of the
   extraction is kept, and signoff checks the copy against the schematic and against Magic's capacitance.

Channel parasitics and S11
   With every channel track drawn across the whole block, extraction added 1561 fF of wiring, and S11 at full code
   (Q2 and Q4, 2.2 GHz) fell from -8.63 dB on the schematic to -7.92 dB extracted at ss_cold, and to -7.49 dB at
   ss_hot (sparam bench). The plate and rung nets load sum once their switches are on, and they carried 60 to 160 fF
   each. Each track now ends at its last landing, and the joins between the two halves of the bottom channel sit
   beside the C-DAC instead of at the far end. The wiring fell to 1237 fF (sum 158 to 117 fF, plate4 163 to
   110 fF) and S11 rose to -8.10 dB at ss_cold and -7.67 dB at ss_hot.

Sum net
   Extraction put 115 fF of wiring on sum, against the 36 fF that the schematic estimates. The sum track ran on
   Metal2 beside the dump track over the whole length of both switch rows and on to Cout at the far end, and each
   steering switch had its sum strap on the far side of the device, so its riser crossed the device. Now Cout and
   the dump capacitor sit next to the mid channel and the coupling capacitors beyond them, both rows end at the
   joins, the sum tracks run on Metal5, the steering switches have their sum and dump straps on the channel side,
   and each steering finger carries two units of weight instead of half a unit, which shortens the rows. Sum
   carries 60 fF of wiring, and sum with the rungs and plates, which join it at full code, 170 fF to vss and the
   dump against 240 fF before.
   On the same circuit these steps took about 25 fF off the canceller's capacitance at inj at code 0 at tt. The
   core now measures 301 by 206 um (0.062 mm2) against 389 by 192 um (0.074 mm2).

Layout of the LNTA
------------------

``layout/lnta.py`` draws the LNTA from the kit's PCells and reads every size from ``spice/lnta.sp``. The four Cin
units form a 2 x 2 block on the west, their bottom plates joined in Metal5 as rf_in and their top plates joined in
TopMetal1 as inj. East of them stand, from the top: Rf, the two PMOS rows of 64 fingers, the PMOS replica and
reference diode in one row between dummies, the NMOS replica between dummies, the two NMOS rows of 32 fingers, the
servo, Rb and Cc. The gate bars of the inverter meet a Metal2 spine on the west (inj for the PMOS, gn for the NMOS),
and the drain and source straps run east to Metal3 spines (out, vdd, vss), so out leaves on the far side of the
fingers from inj. Each row is contacted at both ends of its fingers, and the bar between two rows serves both. With
about 7 ohm/sq of gate poly and the 0.16 um Metal1 over the bars, we estimate 3 ohm of gate resistance for the PMOS
and less for the NMOS, whose bars are half as long. Rf lies over the rows with its out head on the out spine and its
fb head under the fb pin, which sits on TopMetal1 beside the inj pin. Cs and Cout stand in a column east of the
spines, Cs at the top. On the sizing of "Current for the noise figure at ss_hot" (NMOS 64 fingers of 4.02 um, Cc a
63.19 um square, Cout a 48.25 um square) the block is 240 x 126 um (0.0301 mm2), DRC clean and LVS matched in
``signoff/lnta.toml``, and the layout fault is caught by LVS.

Cs above Cout
   The first drawing had Cout at the top of the east column and Cs below it, with both of Cs's lines (vss and gr)
   run above Cc to keep them off its gn plate. With the new sizing Cs's top edge came within 9.9 um of Cc's, which
   left 5.8 um beside the servo channel for the two lines, and the script stopped with "no free height for a MIM
   connection". Cs now stands at the top, because its size does not follow Cc or Cout. Cout below it needs one
   line only (out), from the out spine, which is carried down past the servo to a height above Cc. Cout's bottom
   plate takes vss from the Cs plate across the 3 um gap.

Rules met by chance
   Two rules that the old sizes had met by chance failed on the new ones. With 4.02 um NMOS fingers, 32 contacts of
   the cut strips sat 0.045 um inside the end of their Metal1, where M1.c1 asks 0.05 um because the strip is no
   wider than its contact. A cut strip now keeps only the contacts that meet the endcap. A trial with larger
   capacitors put a via stack off the 0.01 um grid, and snapping its edges left a 0.185 um via (V3.a and V4.a).
   Via stacks are now centred on the 0.01 um grid.

Sizes near the drawn one
   We drew a few sizings near the drawn one from scratch copies of the netlist and ran DRC and LVS on each (not
   extraction). Every one was DRC clean and LVS matched.

   .. list-table::
      :header-rows: 1

      * - Sizing
        - Block
      * - Cc and Cout with 20 % more capacitance (69.22 and 52.86 um squares)
        - 250 x 132 um
      * - Cc a 75.00 um square, Cout a 57.90 um square
        - 261 x 137 um
      * - Cc a 57.70 um square, Cout a 44.00 um square
        - 230 x 120 um
      * - NMOS in 80 fingers of 4.02 um
        - 240 x 126 um
      * - NMOS and its replica with 4.5 um fingers
        - 240 x 127 um
      * - Rf 4.4 um long
        - 240 x 126 um

   The kit allows at most 5625 um2 in one MIM (rule MIM.g), so Cc can grow to a 75 um square (about 8.4 pF) as one
   device. A Cc of 75.83 um failed that rule, and a larger Cc must come as units in the netlist, which the script
   does not draw today.

The kit's layout estimate in the MOS models
   The extraction writes ``pre_layout=0`` on every MOS, which takes out of the model the kit's own estimate of the
   layout around the device. The lnta bench reads it as the amplifier input capacitance at 2.2 GHz of the drawn
   netlist without its parasitic capacitors, with ``pre_layout=0`` against ``pre_layout=1`` (the latter equals the
   schematic without its wire estimates). At inj the estimate is worth 382 fF at tt, 361 fF at ss_cold, 338 fF at
   ss_hot and 432 fF at ff_cold (at ss_hot -303.0 against 34.8 fF). Magic adds back 135 to 139 fF of wiring, so the
   extracted LNTA shows 270 to 347 fF less input capacitance than its schematic, and the budget of at most 20 fF
   more holds through the models alone. The lnta bench therefore also reads each netlist's wiring against the same
   netlist without its parasitic capacitors, printed as the stretch row ``lnta_wiring``. Which of the two the
   silicon follows depends on how much of the kit's estimate Magic's extraction covers, and we have no measurement
   of it. We therefore give every figure three ways: the extracted netlist as signed off (extracted), the schematic
   with its wire estimates (schematic), and the extracted netlist run with ``pre_layout=1``, the kit's estimate kept
   and Magic's wiring added on top (bound).

   The lnta bench (``signoff run signoff/lnta.toml``, extracted, and ``signoff sim`` with ``-D merged_lnta`` for the
   bound) gives on the layout of commit f214cda:

   .. list-table::
      :header-rows: 1

      * - Corner
        - nf_db (dB)
        - input_added_ff (fF)
        - wiring_added_ff (fF)
        - plate_ratio
        - nf_db, bound (dB)
        - input_added_ff, bound (fF)
      * - tt
        - 3.49
        - -304.2
        - 77.3
        - 0.88
        - 3.59
        - 72.3
      * - ss_cold
        - 2.85
        - -290.6
        - 70.0
        - 0.88
        - 2.94
        - 65.7
      * - ss_hot
        - 4.37
        - -269.5
        - 68.2
        - 0.88
        - 4.50
        - 64.4
      * - ff_cold
        - 2.92
        - -346.9
        - 85.3
        - 0.88
        - 3.00
        - 79.0

   The schematic gives nf_db 3.58, 2.94, 4.49 and 2.98 dB at the same corners. On the bound the input capacitance
   row (at most 20 fF more than the schematic) would be missed by 44 to 59 fF.

   On the whole circuit (``signoff sim signoff/microcanceller.toml``, sparam bench s11_max_db and noise bench
   nf_off_db, canceller core extracted in every run, same commit) the three netlists of the LNTA give:

   .. list-table::
      :header-rows: 1

      * - Corner
        - S11, extracted (dB)
        - S11, schematic (dB)
        - S11, bound (dB)
        - NF, extracted (dB)
        - NF, schematic (dB)
        - NF, bound (dB)
      * - tt
        - -11.05
        - -9.07
        - -8.87
        - 3.60
        - 3.70
        - 3.72
      * - ss_cold
        - -10.41
        - -8.38
        - -8.27
        - 2.96
        - 3.06
        - 3.07
      * - ss_hot
        - -9.96
        - -8.11
        - -8.00
        - 4.53
        - 4.67
        - 4.68
      * - ff_cold
        - -9.96
        - -8.83
        - -8.67
        - 3.00
        - 3.08
        - 3.10

   The schematic runs used a copy of the configuration without the lnta cell. Against the schematic, the layout
   costs 0.11 to 0.20 dB of S11 and at most 0.02 dB of noise figure on the bound, and gains 1.1 to 2.0 dB of S11
   and 0.08 to 0.14 dB of noise figure as extracted. At ss_hot the bound sits at -7.9994 dB against the S11 row's
   -8 dB. The old sizing (NMOS 188 um, Cc 44.67 um) gave -8.05 dB on the schematic, -9.73 dB extracted and -7.94 dB
   on the bound at ss_hot.

   With the canceller core resized as well (Canceller, Less capacitance on sum), the bound also keeps ``pre_layout=1``
   on the core's extracted switches, which carry the same switch. On the merged design (``signoff sim``, nominal
   models, ``-D merged_lnta`` and ``-D merged_core`` pointing at copies of the merged netlists with ``pre_layout=1``):

   ======== ================== ============== ================== ==============
   corner   S11, extracted     NF, extracted  S11, bound         NF, bound
   ======== ================== ============== ================== ==============
   tt       -11.49 dB          3.55 dB        -9.22 dB           3.67 dB
   ss_cold                                    -8.73 dB           3.02 dB
   ss_hot   -10.79 dB          4.46 dB        -8.60 dB           4.61 dB
   ff_cold                                    -8.88 dB           3.06 dB
   ======== ================== ============== ================== ==============

   So even on the bound S11 keeps at least 0.6 dB and the noise figure at code 0 at least 0.39 dB from their rows,
   and both meet the plan's margins of -8.5 dB and 4.7 dB. The signed-off figures are the extracted ones.

Wiring at inj
   The first drawing gave each 64-finger row its own gate bars at both ends (0.54 um of poly), with the source
   strap low and the drain strap high over the active. Its wiring added 144 fF at inj (lnta bench, ss_hot,
   extracted, old sizing), with 43 fF from inj to vdd, 9 fF from inj to out and 4 fF from gn to out, both of which the gain
   multiplies. Attempt 2 shared one thin bar (0.3 um of poly, Metal1 no wider than the contacts) between
   neighbouring rows and put the drain strap in the middle of the fingers, away from the bars: 132 fF. A PMOS stack
   alone showed that each row of strips couples about 8 fF to the gate fingers in Magic, so attempt 3 kept the
   drain contacts and their Metal1 only under the drain strap (inj to out 9.2 to 3.9 fF, gn to out 4.6 to 1.9 fF):
   118 fF. Attempt 4 cut the source strips the same way, under their two straps: 114 fF. The largest remaining
   share is the TopMetal1 fringe of the Cin top plates to the substrate, 8.1 fF for one 57.7 um unit alone and about
   23 of the 28 fF from inj to vss for the block. On the first drawing a 6 um wider rf_in plate around the block
   moved 7 fF of it onto rf_in at the cost of 18 fF more on rf_in, so it was not kept. On the new sizing the
   wiring adds 135 to 139 fF at inj (lnta bench, extracted, four corners). Against the old drawing on the old
   netlist, extracted the same way, gn to vss rose from 37.6 to 55.0 fF with the larger Cc plate, inj to vss from
   27.7 to 29.4 fF and inj to out from 4.4 to 5.2 fF.

Bottom plates
   The kit's cap_cmim has no plate-to-substrate capacitance, and the extraction adds it: rf_in carries 113.1 fF to
   vss against 128.5 fF by the cap_rfcmim oxide estimate for the four Cin plates (0.88), and gn 55.0 fF against
   37.3 fF for the Cc plate (1.48), the rest being the NMOS gate bars and the gn spine (lnta bench, extracted, the
   same at every corner). The lnta bench prints the lowest ratio as
   ``plate_ratio`` and holds it at 0.5 or more (row ``lnta_bottom_plates``).

Dummies
   The replica rows carry a dummy finger at each end and one between the PMOS replica and the reference diode.
   Each dummy has its gate and both diffusions on one net, so LVS drops it. Beside a source that net is the
   supply; beside the drain of the single-finger NMOS replica it is outr, whose dummy then adds only junction
   capacitance to outr.

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at four crossings that the specification's ranges allow
(``doc/crossed_corners.rst``, nominal models). On the schematic netlists of earlier sizings every bench ran, and the
level shifters, the bias and its start-up, the servo and the LNTA loop worked at all four. Two figures fell short
there, labelled by reading each record:

- At ff transistors, 1.08 V and 125 C the LNTA noise figure at code 0 was 5.06 dB against the 5 dB row, because the
  match at ss_hot had taken Rf down to 111 ohm. With the LNTA current of "Current for the noise figure at ss_hot"
  it was 4.72 dB, and every crossed figure of the LNTA and bias improved or held (``python3 benches/crossed.py
  --workers 2`` on commit a8f44e9, which rewrote the record).
- At ss transistors with bcs passives the -18 dBm cancellation was 23.2 dB, because the C-DAC reached only
  -17.22 dBm with the small bcs capacitors, as at ff_cold.

The record on this sizing, with the LNTA and the core extracted (``python3 benches/crossed.py --workers 2`` on
commit 21eb2ef), again ran every bench at all four crossings. The noise figure at code 0 is 4.54 dB at ff, 1.08 V
and 125 C, and one figure misses a binding row. At ss transistors with bcs passives the -18 dBm leak is cancelled
by 18.8 dB at the worst of the eight SI phases, with the C-DAC at -17.20 dBm and the R-DAC at -14.95 dBm. The
C-DAC's reach along its axis is about what it was when that crossing gave 23.2 dB, so the reach alone does not
explain the loss. The obtuse angle between the axes that this sizing keeps (Less capacitance on sum) is the likely
cause, but it has not been traced at this crossing and no fix has been tried, so the point stands in
``signoff/pending``.

Code search and benches
-----------------------

Superposition of the raw gains
   The canceller loads inj and the sum node, so gains predicted by adding each bit's gain to code 0 were 10 to 34 %
   off, and the search missed the best code by up to 10 dB in 10 of 16 cases at tt. The search now superposes the
   tap-to-leak ratio, models the sum-node load as a denominator fitted to the simulated multi-bit codes, and adds two
   stages that simulate the best untried codes from the corrected prediction. The chosen code was then the best of a
   +/-2 LSB window (340 codes, simulated) in all 16 cases checked at tt.

Operating points with the canceller
   With the mirror level shifter every operating point needed gmin stepping, and with six or more shifters under
   the mismatch models Newton, gmin stepping and source stepping all failed, so ngspice fell back to a 9 s transient
   operating point. The benches reset the circuit before each code. The level shifter now converges by plain
   Newton on its own (see Canceller), the reset is gone, and the benches still read the VGS of all 24 switches after
   every operating point and fail the run if one disagrees with its code.

Schematic netlist of the noise bench
   The noise bench takes the NF degradation from a run with the core's schematic, because the specification holds that
   row on the schematic. Once the LNTA was drawn, that run still carried the extracted LNTA, since it dropped only
   the core from signoff's netlist. It now puts every drawn cell back as its schematic, where a cell counts as drawn
   when its cards differ from its own schematic's. At tt (commit after the LNTA was drawn) the degradation is 0.815 dB
   on the schematics and 0.810 dB with the extracted LNTA and core.

Operating point by Newton
   Every operating point of the whole circuit needed dynamic gmin stepping at all four corners, 400 to 500 Newton
   iterations each, and the cancel bench at ff_cold spent 124 of them in 284 s (extracted core and LNTA, nominal
   models). Alone, the canceller converged by plain Newton in 63 iterations at code 0 and the LNTA with its bias
   needed gmin stepping, so the high-gain loops of the bias and the LNTA's servo were the cause. Nodesets for the
   bias nets alone were fragile: from rough values (p at 0.53 V) Newton converged in 25 iterations at ss_cold, but
   from the exact on-state value of p (0.591 V) it never converged, even with 1000 iterations allowed. With every
   net of the LNTA and bias set from the end of the on-state reference run that each bench makes anyway, the fabric
   nets at 0.42 of vddh and each level shifter's cascode rail at half of vddh, three operating points (code 0 and
   full code in Q2 and Q4) took 99 to 155 iterations in all at the four corners, against 567 to 1515 with gmin
   stepping. The cancel bench at ff_cold then took 124 s and gave the same figures to the last printed digit
   (21.224 dB, -14.353 and -17.515 dBm), and the sparam bench the same S11 (-10.155 dB at ss_cold). Every AC bench
   still checks the switch gates and the LNTA current at each operating point.

Compression staircase
   The compression bench took 428 to 680 s of CPU a corner, and about 290 s of it at tt went to the 65 ns of the
   tap staircase: 29,446 time points, about 2.2 ps each, because each 10 ps breakpoint starts the next step at a
   tenth of the gap. Three cheaper schedules failed on a copy of the tt deck (extracted core, schematic LNTA). A 10 ps
   step limit with no breakpoints, the run starting from the operating point, took 94 s but left the residual 1.4
   to 4.1 times too large. Breakpoints every 20 ps left it 1.4 to 2 times too large. Breakpoints only over the last
   2.5 ns of each step saved 17 % of the time and moved the residual by up to 1.1 %. The KLU solver gave the same
   residuals within 0.4 % and no speed, because the device models take the time. The staircase now steps 0, 3, 6, 8,
   10, 11 and 12 dBm instead of every dB, which keeps the steps that the figures read (0, 6 and 12 dBm). At tt
   (extracted core and LNTA) the run fell from 490 to 286 s, and every figure stayed within its printed resolution:
   lowest fabric junction 0.13813 and 0.13819 V, largest hv VGS 2.6749 and 2.6782 V, VDS 2.3565 and 2.3566 V,
   small-signal residual 0.0033531 in both, gain at +6 dBm -0.0224 and -0.0222 dB. The core bench and the model keep
   every dB.

Transient step in the function bench
   Steps chosen by truncation error alone left the residual of a cancelled tone 10 % and 15 degrees off. Breakpoints
   every 10 ps over the measured window fixed it, and 2.5 ps agrees within 0.6 %.

LNTA current in the AC benches
   A bias in its off state still gives a plausible null at inj, so every AC bench (cancel, noise, sparam, stability,
   compression and the search of the function bench) now reads the LNTA supply current at each operating point and
   fails the run when it is outside 0.95 to 1.05 of an on-state reference. The reference is a 6 us transient of
   the top without its canceller, from a supply ramp, in the same bench run, so it follows any redesign of the LNTA
   and bias and no current is typed in. Our first probe, ``@vlnta[i]`` of a 0 V source read after ``sp`` or
   ``ac``, returned the real part of the AC solution and not the DC current (1 mA before and after the supply was
   altered, in a resistor test deck). The current is therefore the sum of the drain currents (``[ids]``) of the
   LNTA devices on vdd, which hold their operating-point values after an AC analysis, and the reference checks that
   this sum equals its supply current within 1 %. At tt the operating point and the reference agree within 0.01 %,
   nominal and in mismatch seeds 1 to 6, because both decks draw the same mismatch for the same instance names,
   while the current itself moved from 6.4 to 8.1 mA over those seeds. We could not provoke the off state at tt
   to see the check fire in a whole deck: a ``.nodeset`` of the bias nodes at their off levels still gave the on
   state (7.567 mA), because the start-up leaves the core one DC solution there. The window is therefore shown
   only by its unit tests (a bias at half its current, or at twice it, fails).

Tail resistor on the LNTA supply
   The LNTA current check failed every AC bench once the servo's amplifier took its tail from vdd through an
   rppd, because the check sums the drain currents of the devices on vdd and refused any other device there. It
   now follows a resistor from vdd to its far node and counts the devices on that node, which carry its current.

Extracted net names in the startup bench
   The fabric settling figure looked for nets under ``xswitches.``, which exist only in the schematic core, and
   the startup bench failed on the extracted core ("switch array nets not found"). Magic's flat netlist names
   them ``xswitches_dump`` and so on, and the bench now takes both forms.

Devices found by their terminals
   The servo bench broke its loop at the device named ``xmnr`` and the startup bench read the start-up devices
   ``xms1``, ``xmk`` and ``xms3``, but an extraction renames every device and keeps only labelled nets. The servo
   bench now takes the one sg13_lv_nmos with its gate on gr, its body on vss and its channel between outr and vss,
   either way round, and fails unless exactly one device matches. The startup bench takes the one PMOS from vdd to
   the sense node s with its gate on n, and the two NMOS gated by s with a terminal on vss, so the kick of the
   planted cut-kick fault, whose drain is on a stray net, is still read. The unit tests run both on a copy of the
   LNTA and bias with every device renumbered (``tests/cases/renamed.sp``). No drawn LNTA or bias has been run yet.

Transient against AC in the function bench
   The function bench now compares each transient tone with the AC prediction for the same code and sources, as a
   fraction of the code-0 output. The AC phasors are against sine sources and the fitted tone is a cosine phasor,
   so the prediction is turned by -90 degrees first; a resistor test deck confirmed ngspice's sin phase convention
   and that the port source keeps its 50 ohm in the transient. At tt (schematic, single bench run) the gap is
   0.39 % at 135 degrees and 0.12 % at the AC-worst phase (270 degrees), and 0.20 and 0.67 % for code 0. At ss_hot
   the cancelled tones miss their prediction by 1.97 % (135 degrees, 34.7 dB against 46.7 dB from AC) and 3.11 %
   (0 degrees, the AC-worst phase, 25.6 dB against 22.3 dB), while code 0 stays within 0.4 %. At ss_cold the gaps
   are 2.24 % (135 degrees, 34.3 dB against 40.1 dB) and 0.93 % (270 degrees), and 1.61 % for code 0. The row
   ``function_residual_gap`` (at most 0.5 %) is therefore unmet at both slow corners until the fabric settles in
   time (see Fabric settling). RF still starts at 3 us.

Held CW run against the compression staircase
   The compression bench holds each 1 dB step for 5 ns, far shorter than the gate feed and the fabric. A held run
   at +6 dBm delivered for 0.4 us gave the same canceller gain as the +6 dBm staircase step within 0.055 dB at every
   corner (largest at ss_hot, schematic, ``make held-cw``, recorded in ``doc/held_cw.rst``), so the steps stay at
   5 ns.

Model
-----

The model takes the core as its nodal admittance at the nets where branches of different code pins meet, from
thirteen states of the core alone (code 0 in Q1, and each pin set alone), and the LNTA as its two-port between
rf_in and inj with its gain and noise parameters. At tt the model bench puts each DAC at 31 within 0.03 dB and
0.15 degrees of the whole circuit (extracted core, ``signoff sim``).

Core admittance by an sp run
   The first core deck asked ngspice for the Y matrix of all 19 nets in one ``sp`` run. That run had written
   nothing after 12 minutes. Cut down to one frequency, it took 0.45 s with 6 ports, 0.9 s with 8, 33 s with 10
   and over 60 s with 12, so the time grows far faster than the port count. The deck now drives one net at a time
   with an AC source, every other net held at 0 V, and reads the currents of all the sources: 13 states, 19 nets
   and 52 frequencies take about 22 s.

Breakpoints in the cross-modulation transient
   The core's cross-modulation run first took its time steps from ``bench.ticks``, whose corners are breakpoints.
   The steps came out between 0.04 and 2.6 ps, and the uneven sampling made a spurious product at 2.10 GHz about
   six times the real one. It grew with the square of the jammer like the real one, so the 3 dB check between two
   jammer levels did not catch it. The run now takes fixed steps (``tran 10p ... 10p``), checks that every
   measured window has them, and subtracts a run with the tap alone, which leaves the product over a floor about
   30 dB lower. At 2.5 ps instead of 5 ps the coefficient moved by 0.01 dB, and at 10 ps by 0.3 %.

Settling before the cross-modulation window
   The rhigh feeds settle with a time constant of about 40 ns. The cross-modulation coefficient rose by 3.2 % from
   20 to 60 ns of settling, 1.7 % to 120 ns and 0.35 % to 160 ns. With the window after 160 ns at 5 ps steps the
   run took about 490 s of CPU on the extracted core, most of the model bench at tt, and the model fault reruns that
   bench, so CI took 35 minutes (2126 s on commit 102a702). After 80 ns at 10 ps steps the coefficient is 0.7 % under
   the long run (schematic core, tt: 1.412 against 1.422 uA/V^3) and the run takes 49 s instead of about 170 s. The
   canceller's IM3 sits 69 dB under the LNTA's, so the IIP3 gain does not move at the printed resolution (9.98 dB
   in both CI runs). CI then took 1520 s (commit ea077fa).

Tolerance of the LNTA's two-tone run
   At reltol 1e-4 the LNTA's third-order coefficient moved by up to 1 dB from one 20 ns window to the next. Its deck
   runs at reltol 1e-5, and two jammer levels 3 dB apart then agree within 0.1 dB.

Splitting the model bench
   A planted fault reruns the bench of its row, and both model faults fail an agreement row of the ``model``
   bench. We moved the core's compression staircase into its own ``model_compression`` bench (47 CPU s at tt), and
   the LNTA's two-tone run is now made only at tt, where the IIP3 is computed. The IIP3 could not move with the
   compression, because its locked row names ``model.iip3_gain_db``. So the ``model`` bench still makes the
   two-tone and cross-modulation runs at tt, about 165 of its 272 CPU s, and each model fault still reruns them
   (``signoff sim`` at tt, extracted core and LNTA, commit 6c192fe). Moving them out needs that row to name
   another bench.
