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
   -7.37 dB at ss_hot (sparam bench), against -8 dB. A sweep of the LNTA alone found nothing better than -9.9 dB at
   tt, and that point cost 0.8 dB of noise figure, so the capacitance has to come down on the canceller side.

Bias
----

Start-up sense current
   With the sense pull-up gate on vss the sense branch drew 0.3 to 1.06 uA after start-up. Its gate now sits on the
   core node, which brings it to between 0.02 and 66 nA over the corners.

Core creeping up halfway at ss_cold
   During the supply ramp the core node followed vdd through a PMOS drain junction, so the kick never fired and the
   core took 2.6 us to rise. A 150 fF capacitor on that node, a narrow copy of M1 as the sense pull-down and a keeper
   fixed it.

Core starting without its kick
   Leakage and ramp coupling started the core at tt, ss_hot and ff_cold, which would hide a broken start-up. With
   the keeper a 1 us ramp now leaves the core off at every corner unless the kick fires.

Whole-circuit operating point at ss_cold
   gmin and source stepping fail on the whole circuit at ss_cold, and ngspice then falls back to the off state. The
   startup bench takes its on-state reference from the LNTA and bias alone, which have no DC path to the canceller,
   and the stability bench checks the supply current of each operating point.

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
   The junctions went 0.056 V forward at a 1.3 V swing at ss_cold. The fabric sits at 0.47 vddh.

Full scale at ss_hot
   The R-DAC reached only -17.13 dBm at ss_hot with a 3200 ohm unit, so the unit went to 3050 ohm.
