Microcanceller datasheet
========================

Microcanceller is a passive canceller for the transmit leak at the 2 GHz input of a SAW-less FDD LTE receiver, built
together with the inverter LNTA that it protects, in IHP SG13G2. A 1:2 transformer outside the IP taps the PA
output. A 5-bit R-DAC gives the in-phase part of a replica current and a 5-bit C-DAC the quadrature part, and
polarity switches put each DAC on either end of the transformer's secondary, so the code reaches all four quadrants.
The replica is injected at the LNTA gate node, behind the series input capacitor, and at the right code the LNTA
sees only the residual of the leak. It is meant to cancel a 2 GHz leak of up to -18 dBm by at least 20 dB at every
corner with the tap delivering 0 dBm into the primary. The design follows the passive canceller of Self-interference
Cancellation Techniques for SAW-less Transceivers (sections 4.3 and 4.4), moved to a process with no triple well.

Block diagram
-------------

::

   PA tap -- transformer 1:2 (model, outside the IP) -- centre tap -- 1 nH -- vss
                  sec_p |        | sec_n
     +------------------+--------+------------------------------ canceller_core (drawn) --+
     | Cdc_p and Cdc_n (1.8 pF) to the fabric nets fp and fn                              |
     | polarity switches: rdac_in and cdac_in to fp or fn                                 |
     | R-DAC: 5 binary rppd rungs, 2800 ohm unit                                          |
     | C-DAC: 5 binary cap_cmim plates, 26.3 fF unit                                      |
     | a steering pair under every rung and plate: to sum or to the dump                  |
     | dump: 1.5 pF to vss, fabric at 0.42 vddh through rhigh        sum -- Cout --+      |
     +-----------------------------------------------------------------------------|------+
   antenna -- 50 ohm -- rf_in -- Cin 20 pF ----------------------------------------+-- inj
                                                                                   |
                                                               LNTA: inverter, Rf 103 ohm, replica servo
                                                                                   |
                                                                                  out -- mixer
   bias: VGS over rppd and rhigh, with start-up, sinks the LNTA reference current
   r[4:0] c[4:0] rpol cpol (vdd levels) -- 12 level shifters -- g_* lines (0 or vddh)
       -- 100 kohm rhigh -- 24 switch gates

The bias and the level shifters are schematics. The canceller core (R-DAC, C-DAC and switch array) and the LNTA
are drawn, and the sign-off simulates their extracted netlists inside the whole circuit, as in the CI run that
gives the results below.

.. figure:: canceller_core_layout.png

   The drawn canceller core, from ``make layout-picture`` (layout).

.. figure:: lnta_layout.png

   The drawn LNTA, from ``make layout-picture`` (layout).

Pins
----

The ports of the subcircuit ``microcanceller`` (``spice/microcanceller.sp``):

.. list-table::
   :header-rows: 1
   :widths: 12 10 34 44

   * - Pin
     - Direction
     - Level
     - Purpose
   * - rf_in
     - input
     - RF from a 50 ohm antenna port, DC blocked by Cin
     - antenna side of the LNTA's series input capacitor, carrying the wanted signal and the leak
   * - sec_p, sec_n
     - input
     - RF from the two secondary halves, DC blocked by Cdc_p and Cdc_n
     - the tapped TX signal and its inverse, which the polarity switches give to either DAC
   * - out
     - output
     - RF current at the LNTA's own DC level
     - LNTA output, into the passive mixer (modelled as 10 pF in series with 50 ohm)
   * - r4 .. r0
     - input
     - CMOS, 0 or vdd, static
     - R-DAC code, r4 the MSB
   * - c4 .. c0
     - input
     - CMOS, 0 or vdd, static
     - C-DAC code, c4 the MSB
   * - rpol
     - input
     - CMOS, 0 or vdd, static
     - R-DAC polarity: 0 takes sec_p, 1 takes sec_n
   * - cpol
     - input
     - CMOS, 0 or vdd, static
     - C-DAC polarity: 0 takes sec_p, 1 takes sec_n
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - LNTA, bias and the inputs of the level shifters
   * - vddh
     - supply
     - 3.0 to 3.6 V
     - switch gate lines and the fabric divider
   * - vss
     - ground
     - 0 V
     - ground, substrate and the body of every switch

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - vdd
     - 1.08 to 1.32 V
   * - vddh
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 125 C
   * - Codes
     - static pins at vdd levels (no code change during reception is specified or simulated). A code holds its
       cancellation only at the temperature and supply at which it was found, and a code found at 27 C fails the
       cancellation row at 125 C, so the code is found again after either changes.
   * - Tap
     - 50 ohm source whose EMF is set so that 0 dBm is delivered into the primary at small signal at the code in
       use, as every bench sets it
   * - Leak
     - CW at 2 GHz, -18 dBm available at the antenna port, SI phase 0 to 315 degrees in 45 degree steps
   * - Transformer (environment)
     - primary 4 nH with Q 8, two 4 nH secondary halves with Q 6, coupling 0.85 to the primary and 0.9 between the
       halves, 1 nH from the centre tap to vss, the same at every corner
   * - Load
     - passive mixer model, a 10 pF cap_cmim in series with a 50 ohm rppd

The sign-off runs at four corners:

======== ======== =================== ======= ======== =============
corner   MOS      resistors, MIM caps vdd (V) vddh (V) temperature
======== ======== =================== ======= ======== =============
tt       tt       typ                 1.2     3.3      27 C
ss_cold  ss       wcs                 1.08    3.0      -40 C
ss_hot   ss       wcs                 1.08    3.0      125 C
ff_cold  ff       bcs                 1.32    3.6      -40 C
======== ======== =================== ======= ======== =============

The cancellation row adds three fixed mismatch seeds at every corner. Four crossed corners were run once outside the
sign-off, with nominal models (crossed-corner record, ``make crossed`` on commit 21eb2ef, extracted LNTA and core).
At ss transistors with bcs resistors and capacitors the -18 dBm leak is cancelled by only 18.8 dB at its worst SI
phase, under the 20 dB of the cancellation row, with the C-DAC reaching -17.20 dBm. That point is open and listed
in ``signoff/pending``. At ff transistors, 1.08 V and 125 C, the hottest of them, the noise figure at code 0 is
4.54 dB against its 5 dB limit.

Codes and quadrants
-------------------

Each DAC takes a 5-bit code from 0 to 31. Rung k of the R-DAC is 2^k rppd units of 2800 ohm in parallel, so r4
switches 16 units (175 ohm), and plate k of the C-DAC is 2^k cap_cmim units of 26.3 fF. A rung or plate whose bit is
0 is steered to the dump rather than opened. The load on the transformer still changes with the quadrant and the
code, because the polarity switches move each DAC between the two secondary halves and the dump is not a firm AC
ground, so the power that a fixed tap EMF delivers into the primary changes with the code too. The tap is therefore
set to deliver 0 dBm into the primary at the code in use (Operating conditions). The polarity pins choose the
quadrant:

======== ==== ==== ===============================
quadrant rpol cpol DAC inputs
======== ==== ==== ===============================
Q1       0    0    R-DAC and C-DAC on sec_p
Q2       1    0    R-DAC on sec_n, C-DAC on sec_p
Q3       1    1    both on sec_n
Q4       0    1    R-DAC on sec_p, C-DAC on sec_n
======== ==== ==== ===============================

A code is written as quadrant, R code and C code, for example ``Q2 r31 c31``. Code 0 has both DACs at 0, and full
code is 31 on both DACs in a given quadrant. The SI phase is the phase of the leak source against the tap source.
Cancellation is the 2 GHz output of the LNTA with the leak at code 0 over the same output at the chosen code. The
best code for each SI phase comes from the code search (``python3 -m microcanceller cancel``), which reads complex
gains from ngspice, predicts every code and simulates the best candidates. A code holds its cancellation only at the
temperature and supply at which it was found, and a code found at 27 C fails the cancellation row at 125 C, so the
code is found again after either changes. The sign-off searches the codes afresh at every corner, and no record of
the project holds a run with codes carried from one temperature to another. A DAC's reach is the available leak
power that it cancels exactly at 31 in its weakest quadrant, the other DAC at 0.

Results
-------

Every figure in the next two tables comes from the CI run that the README names: one run of ``.ci/run``
(``make ci``, 1239 s on 8 cores) in a clean clone of commit 33d2b6f, whose circuits are the ones described here.
"Extracted" means that the LNTA and the canceller core are simulated from their layouts, extracted by Magic with the
fingers of each MOS merged, while the bias and the level shifters are schematics with estimated wire loads.

.. list-table:: Figures by corner
   :header-rows: 1
   :widths: 34 12 9 9 9 9 18

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - From
   * - Cancellation of a -18 dBm leak, best code, worst of 8 SI phases and 3 seeds (dB)
     - at least 20
     - 32.0
     - 31.8
     - 23.0
     - 28.8
     - extracted
   * - R-DAC reach, weakest quadrant, worst of 3 seeds (dBm)
     - printed
     - -14.61
     - -14.92
     - -16.24
     - -13.72
     - extracted
   * - C-DAC reach, weakest quadrant, worst of 3 seeds (dBm)
     - printed
     - -15.99
     - -15.13
     - -15.54
     - -16.86
     - extracted
   * - LNTA noise figure at 2 GHz, code 0 (dB)
     - at most 5
     - 3.55
     - 2.91
     - 4.46
     - 2.96
     - extracted
   * - NF degradation at full code, worst quadrant, 2 GHz (dB)
     - at most 1.0 at tt
     - 0.84
     - 0.86
     - 1.18
     - 0.65
     - schematic
   * - Canceller real admittance at inj, full code, worst quadrant (mS)
     - none
     - 3.65
     - 3.99
     - 4.45
     - 3.26
     - extracted
   * - Canceller capacitance at inj, code 0, 2.2 GHz (pF)
     - none
     - 0.156
     - 0.160
     - 0.163
     - 0.150
     - extracted
   * - S11, 1.8 to 2.2 GHz, worst of code 0 and full code in each quadrant (dB)
     - at most -8
     - -11.49
     - -11.07
     - -10.79
     - -9.91
     - extracted
   * - Canceller-path P1dB at the primary, full code (dBm)
     - at least +6
     - above +12
     - above +12
     - above +12
     - above +12
     - extracted
   * - Lowest fabric junction voltage at +12 dBm (V)
     - none
     - 0.22
     - 0.08
     - 0.03
     - 0.40
     - extracted
   * - LNTA loop phase margin, antenna open, code 0 and full code (deg)
     - at least 45
     - 72.5
     - 72.2
     - 75.4
     - 71.6
     - extracted
   * - LNTA current (mA)
     - none
     - 11.57
     - 9.14
     - 10.64
     - 12.94
     - extracted
   * - Bias servo phase margin (deg)
     - at least 45
     - 107.1
     - 108.0
     - 121.1
     - 104.7
     - extracted
   * - Whole circuit in a transient from power-up, SI phase 135 degrees (dB)
     - at least 20
     - 40.3
     - 35.0
     - 28.9
     - 30.3
     - extracted
   * - The same at the SI phase that the AC search cancels least (dB), and that phase
     - at least 20
     - 33.2 (270)
     - 32.9 (45)
     - 26.3 (0)
     - 29.2 (315)
     - extracted
   * - Transient against the AC prediction (% of the leak)
     - at most 0.5
     - 0.31
     - 0.36
     - 0.40
     - 0.28
     - extracted
   * - Fabric and switch gates 2 us after the later supply ramp (mV)
     - at most 5
     - 0.014
     - 0.14
     - 0.12
     - 0.018
     - extracted

The P1dB is a bound. The compression bench raises the tap to +12 dBm delivered in steps of 5 ns (0, 3, 6, 8, 10,
11 and 12 dBm), and the residual stays under 10.9 % of the leak (a canceller gain above -1 dB) at every corner, so
no compression point is reached. The NF degradation is held at tt only, and its other corners are printed.

.. list-table:: Figures over the whole range
   :header-rows: 1
   :widths: 44 14 20 12 10

   * - Figure
     - Limit
     - Value
     - From
     - Status
   * - Full scale: a -15 dBm leak at tt, worst of 8 SI phases and 3 seeds (dB)
     - at least 20
     - 11.8
     - extracted
     - unmet
   * - Power of both rails, tt (mW)
     - at most 16
     - 14.33
     - extracted
     - met
   * - Canceller-path P1dB of the extracted core alone, worst quadrant (dBm)
     - at least +6
     - above +12, every corner
     - extracted
     - met
   * - Start-up settling after the later ramp, 1 us and 1 ms ramps, both rail orders (us)
     - at most 10
     - 1.44 (ss_cold)
     - extracted
     - met
   * - LNTA current after power-up over its on-state reference
     - 0.95 to 1.05
     - 0.9998 to 1.0000, every corner
     - extracted
     - met
   * - Start-up branch current after power-up (uA)
     - at most 1
     - 0.17 (ff_cold)
     - extracted
     - met
   * - Largest sg13_hv abs(VGS) and abs(VDS) over power-up (V)
     - at most 3.3
     - 2.15 and 2.40 (ff_cold)
     - extracted
     - met
   * - Largest sg13_hv abs(VGS) and abs(VDS) at the compression point (V)
     - at most 3.3
     - 2.64 and 2.33 (ff_cold, ss_hot)
     - extracted
     - met
   * - Canceller core DRC and LVS
     - zero errors, match
     - clean, 119 devices and 29 ports match
     - layout
     - met
   * - LNTA DRC and LVS
     - zero errors, match
     - clean, 19 devices and 7 ports match
     - layout
     - met
   * - LNTA noise figure alone, with its bias schematic, 50 ohm at 290 K and the mixer load (dB)
     - at most 5.0
     - 4.37 (ss_hot)
     - extracted
     - met
   * - Wiring that the LNTA layout adds at inj over the schematic's estimate (fF, stretch row)
     - at most 20
     - 85 (ff_cold)
     - extracted
     - missed

The full-scale row is unmet. The noise row and the full scale pull the DAC size in opposite directions at a 0 dBm
tap, and the four attempts are recorded in the design notes (noise figure degradation against full scale). The
DAC size sweep (``doc/sweep_dac.rst``), run on an earlier sizing (commit 314d6ac), found no size between 0.8 and 1.1
times the one of that time that meets both. The wiring row is a stretch row and gates nothing. Its attempts are in
the design notes (Wiring at inj), and it is listed in ``signoff/pending``.

Model
-----

The Python model (``microcanceller/model.py``) solves the transformer, the canceller core and the LNTA as one
network at small signal. It takes every parameter from block runs that the ``model`` bench makes at the corner in
force: the extracted core alone in 13 states (its admittance at the 19 nets where the branches of different code
pins meet), the LNTA with its bias and mixer load (its two-port between rf_in and inj, gain, noise parameters and
IM3), and two transients of the core alone for its compression and cross-modulation. The bench then holds each DAC
at 31 (the other at 0) in every quadrant against the whole circuit in ngspice. The model rows are held at tt.

.. list-table:: Model figures at tt
   :header-rows: 1
   :widths: 56 14 18 12

   * - Figure
     - Limit
     - Value
     - From
   * - R-DAC gain at 31 (C-DAC at 0), model against the whole circuit, worst quadrant (dB)
     - at most 0.5
     - 0.020
     - model
   * - R-DAC phase at 31, model against the whole circuit, worst quadrant (deg)
     - at most 3
     - 0.11
     - model
   * - C-DAC gain at 31 (R-DAC at 0), model against the whole circuit, worst quadrant (dB)
     - at most 0.5
     - 0.009
     - model
   * - C-DAC phase at 31, model against the whole circuit, worst quadrant (deg)
     - at most 3
     - 0.06
     - model
   * - Cancellation 2.5 MHz either side of the carrier, 2.8 ns leak group delay, worst of 8 SI phases (dB)
     - at least 18
     - 24.8
     - model
   * - Effective IIP3 gained at 20 dB cancellation, jammer at the half-duplex frequency (dB, stretch row)
     - at least 8
     - 9.96
     - model
   * - Cancellation of a -18 dBm leak over all codes, SI phase in 1 degree steps, worst phase (dB)
     - at least 28 (plan)
     - not run on this design
     - model

The first six come from the ``model`` bench on the extracted LNTA and core (the CI run above). The last is the 1
degree sweep of ``make model-records``, whose record (``doc/model_records.rst``) was made on an earlier sizing
(commit db15914) and has not been made again, so it gives no figure here, and neither do that record's agreement
with the whole circuit at drawn codes or the model's noise figure and S11 against the benches. On this sizing the
model, fitted at each corner with nominal models and swept in 3 degree steps, cancels a -18 dBm leak by 17.8 dB at
worst at ss_hot (at 342 degrees) and by 30.2 dB at ff_cold (design notes, Less capacitance on sum). Between the
eight SI phases of the cancellation row, the leak at ss_hot is therefore cancelled by less than 20 dB on the model.

The planted fault ``model_one_secondary`` drives both transformer halves from one voltage (the secondary taken as
one winding, the centre tap dropped). It fails ``model_cdac_phase``, and the CI run above caught it.

The planted fault ``secondary_swapped`` is a slip in the circuit rather than in the model. The top cell joins the
canceller's sec_p port to the transformer's sec_n and its sec_n port to sec_p. Every switch still follows its code,
so the gate checks of the whole-circuit runs pass, and the search still cancels, with its codes in the opposite
quadrants. The model takes its code map from the core between the transformer's own ends, so every full-code gain
of the whole circuit lies about 180 degrees from it. In the CI run above both phase rows came out 179.9 degrees
off, so ``model_cdac_phase`` and ``model_rdac_phase`` fail and the fault is caught.

Curves
------

Every curve below is written by ``doc/figures.py`` (``make datasheet-figures``) from its own runs on commit
de39c9b, with nominal models, and shows the design of that commit. The LNTA and the canceller were resized after it
(commits 4a4eeb7 and afd63e5), and the curves have not been drawn again, so no value read from them holds for the
design described here. The bench curves are at tt on the schematic netlists of that commit, and the model curves
come from that run's model records with the extracted core at every corner.

.. figure:: figures/s11_band.png

   S11 at the antenna port from 1.8 to 2.2 GHz, at code 0 and at full code in each quadrant. Schematic, tt, from
   the sparam bench (``benches/sparam.py``) as run by ``make datasheet-figures`` on commit de39c9b.

.. figure:: figures/nf_band.png

   Noise figure at code 0 and at full code in each quadrant (upper), and the NF degradation at full code over code 0
   (lower), from 1.8 to 2.2 GHz. Schematic, tt, from the noise bench's deck swept over 21 frequencies
   (``noise_band`` run of ``make datasheet-figures``, commit de39c9b). The specification holds the degradation at
   2 GHz only.

.. figure:: figures/compression.png

   Canceller gain (large signal over small signal, upper) and residual as a share of the leak (lower) against the
   tap power delivered into the primary, at full code in Q2, with the leak set to null the canceller at small signal
   and rising with the tap. Schematic, tt, from the compression bench (``benches/compression.py``, 1 dB steps of
   5 ns) as run by ``make datasheet-figures`` on commit de39c9b.

.. figure:: figures/cancellation_phase.png

   Cancellation of a -18 dBm leak at 2 GHz with the best of all 4096 codes, against the SI phase in 1 degree steps,
   at each corner. Model on the extracted core (``model_records`` run of ``make datasheet-figures``, commit
   de39c9b). On this design the model, swept in 3 degree steps, gives 17.8 dB at worst at ss_hot (Model).

.. figure:: figures/constellation.png

   The antenna EMF that each code cancels exactly at 2 GHz with 0 dBm into the primary, one dot a code, by quadrant,
   at tt, with the EMF of a -18 and a -15 dBm leak as circles. Model on the extracted core.

.. figure:: figures/reach.png

   Each DAC's reach at 31 (the other at 0) in its weakest quadrant (bars) and its strongest (ticks), at each corner,
   against the plan's -17 dBm and the -18 dBm leak of the cancellation row. Model on the extracted core, nominal
   models. The reach of this design, from the cancel bench, is in the first results table.

.. figure:: figures/channel.png

   Left: cancellation across the 5 MHz channel with a 2.8 ns leak group delay, the code held at its best for the
   carrier, for each SI phase in 45 degree steps at tt. Right: the worst of the 45 degree phases at either channel
   edge against the group delay, at each corner. Model on the extracted core.

.. figure:: figures/iip3.png

   Effective IIP3 gained in the half-duplex case (TX 2.00 GHz, jammer 2.05 GHz, IM3 at 2.10 GHz) against the
   cancellation of the TX at the LNTA input, at tt, with the code of the -18 dBm leak at 135 degrees. Model on the
   extracted core.

Gates and bodies without a triple well
--------------------------------------

The original canceller places each NMOS switch in a triple well and floats both its gate and its body through large
resistors (Self-interference Cancellation Techniques for SAW-less Transceivers, section 4.4.4.1). The gate and body
then follow the channel at RF, the junctions of source and drain to the body see little of the swing, and the deep
n-well isolates the body from the substrate. SG13G2 has no triple well, so we float the gate only and move the whole
switch fabric to a DC level instead.

Gates
   Each of the 24 switch gates is fed from its level-shifted gate line (``g_r4``, ``g_r4b`` and so on, at 0 or
   vddh) through a 100 kohm rhigh. At 2 GHz that is far above the reactance of the gate capacitance, so the gate
   follows the channel through Cgs and Cgd and VGS holds its DC value over the RF swing. A DC shift that builds up
   through the rhigh feeds under a held tone need not show in a 5 ns step of the compression staircase, so the held
   CW record compares a 0.4 us held run at +6 dBm with the staircase. That record was made on an earlier sizing
   (commit 314d6ac, schematic) and has not been made again on this one.

Bodies
   Every NMOS body here is the common p-substrate. A separate ground for the switch bodies would tap the same
   substrate and so be shorted to vss, so the bodies are tied to vss outright. The body effect stays, and so do the
   junctions of source and drain to the substrate, which now carry the RF swing.

Fabric level
   Every channel node of the switch array (fp, fn, rdac_in, cdac_in, the rungs, the plates, sum and the dump) is
   AC coupled to the outside by Cdc_p, Cdc_n and Cout, and sits at vb = 0.42 vddh (1.39 V at tt, 1.26 V at 3.0 V).
   vb is set on the dump by a 60 kohm rhigh divider from vddh and reaches fp, fn and sum through 20 kohm rhigh feeds.
   An off switch then sees a VGS of about -vb and stays off over the swing, and an on switch sees vddh less vb
   (1.91 V at tt, 1.74 V at 3.0 V). The junctions to the substrate are reverse biased by vb. A higher vb keeps them
   further from forward bias at the peak swing at ss_cold, and a lower one gives the on switches the overdrive that
   the reach at ss_hot needs. We sit at 0.42, because going down from 0.47 gave both DACs reach at ss_hot through
   the switch overdrive (design notes).

Devices
   The switches are sg13_hv_nmos at L = 0.45 um, because an on gate sits at vddh (up to 3.6 V) over a channel near vb
   and an off gate at 0 V under a channel that swings above vb. Twelve level shifters turn the vdd code pins into
   vddh gate lines, and their stacks keep every hv device within its 3.3 V rating. The largest abs(VGS) and
   abs(VDS) are 2.15 V and 2.40 V over power-up and 2.64 V and 2.33 V at the compression point (CI run, extracted
   LNTA and core).

What this costs
~~~~~~~~~~~~~~~

The body effect adds about 0.27 V to the switch threshold at vb, so each switch is wider for its on-resistance, and
the junctions that come with the width load sum. That load is paid in S11, noise figure and DAC reach rather than in
linearity. At code 0 the canceller shows 0.150 to 0.163 pF at inj over the corners, the noise figure at code 0 keeps
0.54 dB under its limit at ss_hot, and S11 keeps 1.91 dB at ff_cold (CI run, extracted LNTA and core). The design
notes follow how the three trade against each other (Less capacitance on sum).

The junctions to the substrate stay in the signal path as voltage-dependent capacitances, and as diodes that the swing
must not forward bias. At +12 dBm delivered the lowest fabric junction is 0.22 V at tt, 0.08 V at ss_cold, 0.03 V
at ss_hot and 0.40 V at ff_cold (CI run, extracted LNTA and core), so up to the top of the staircase they stay
reverse biased. The P1dB is above +12 dBm at every corner, as a bound, on the whole circuit and on the extracted
core alone (CI run).

The model adds the canceller's share alone, from transients of the extracted core between the transformer and a
source that holds inj (``model_compression`` bench for the compression, ``model`` bench for the cross-modulation,
tt). The core's gain at full code in Q2 falls by 0.011 dB at +6 dBm (CI run). For the half-duplex case the jammer
on inj modulates the switches, through the body effect and the junctions that the triple well would have floated.
With that cross-modulation the effective IIP3 gains 9.96 dB at 20 dB of cancellation (CI run), against the 10 dB
of a linear canceller. The model adds the two IM3 terms in magnitude, the
worst phase, and leaves out the canceller's IM3 at code 0. The original reports a simulated canceller IIP3 of
49 dBm (section 4.4.4.3). No canceller IIP3 has been read from a whole-circuit two-tone transient here.

Other changes from the original
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Beyond the wells, the original in Self-interference Cancellation Techniques for SAW-less Transceivers differs from
this design as follows. The numbers in parentheses are sections of that thesis.

.. list-table::
   :header-rows: 1
   :widths: 14 29 29 28

   * - Item
     - Original
     - Microcanceller
     - Why
   * - Supply
     - LNTA drawing 8 mA from 1.8 V (4.4.1)
     - LNTA and bias on vdd, 1.08 to 1.32 V (11.6 mA at tt, servo bench), switch gates on vddh, 3.0 to 3.6 V
     - the specification's rails. The gates need vddh because the channels sit at vb.
   * - LNTA
     - complementary cross-coupled common-gate stage with cascodes, behind an input transformer with k = 0.7 and a
       3.2 pF series capacitor (4.4.1)
     - self-biased inverter with 103 ohm resistive feedback behind a 20 pF Cin, its current held by a replica servo
     - the specification asks for an inverter LNTA. Cin is set by S11 against its MIM bottom plates.
   * - Injection point
     - after the series input capacitor (4.4.4)
     - the same, at inj behind Cin
     - kept
   * - Tap transformer
     - on-chip stacked 1:2 transformer, primary Q 8 and secondary Q 6 (4.4.3)
     - lumped 1:2 model outside the IP with the same Q, and 1 nH from its centre tap to vss
     - the specification gives it as part of the environment
   * - Dump ground
     - the centre tap and the grounding switches of both DACs share one pad ground, whose bondwire cost linearity
       and constellation in measurement (4.4.4.3)
     - the dump is its own node, held toward AC ground by a 1.5 pF cap_cmim to vss, and is not joined to the centre
       tap
     - the original found that a ground shared with the centre tap's bondwire swings the grounding switches
   * - Switches
     - NMOS in a triple well, gate and body floated by resistors, 17 ohm on-resistance (4.4.4.1)
     - sg13_hv_nmos with the body at vss, the fabric at 0.42 vddh and the gate fed through 100 kohm. Steering
       switches at 15 % of their rung (26.3 ohm at r4) and of their plate's reactance (28.4 ohm at c4), polarity
       switches at 8.1 ohm (R-DAC) and 6.4 ohm (C-DAC).
     - no triple well. An on-resistance that scales with its rung only moves the gain, and width adds junctions
       on sum.
   * - R-DAC
     - 5-bit ladder, 500 ohm unit made of ten resistors in parallel, resistor type chosen for linearity, b0 the MSB
       (4.4.4.2)
     - five binary rungs of rppd, 2800 ohm unit, 31 units each its own instance, interdigitated with dummies, r4 the
       MSB
     - the specification names rppd. The unit is set by the R-DAC reach at ss_hot against the NF degradation at
       tt (design notes).
   * - C-DAC
     - 5-bit ladder of metal plates, unit about 160 fF, bottom plate of three stacked metals kept off the two
       lowest (4.4.4.3)
     - binary bank of cap_cmim, 26.3 fF unit, 31 units in a common-centroid array with dummies
     - the specification names cap_cmim. The unit is set by the C-DAC reach at ff_cold against S11 at the slow
       corners.
   * - Unselected branches
     - a second switch on each branch sweeps the unused current to ground (4.4.4.3)
     - a steering pair on every rung and plate, to sum or to the dump
     - kept, so an unselected branch sends its current to the dump and not to inj
   * - Drive and full scale
     - its sizing example takes 25 dB of isolation between TX and RX (490 ohm and 160 fF at 2 GHz for a 1:1 ratio,
       4.4.4), and up to 24 dBm of TX power may reach the canceller (4.2)
     - 0 dBm delivered into the primary, full scale a -15 dBm leak, 15 dB below the tap
     - the specification's tap and full scale. The canceller path must lose about 10 dB less than in the
       original's example, and the noise row limits the DAC admittance, so the full-scale row is unmet.
   * - Bias
     - beta-multiplier bias with start-up, as the specification asks
     - threshold-referenced core (the VGS of a diode over an rppd with a short rhigh in series) with start-up, and a
       long NMOS mirror that sinks the LNTA reference current
     - a beta multiplier's current goes as 1/(mu Cox R^2), and measured it gave 0.65, 0.87 and 1.24 of its tt
       current at ss_cold, ss_hot and ff_cold, against 0.93, 0.95 and 1.07 for the threshold-referenced core in the
       same comparison (0.87, 0.97 and 1.07 as built, from transients of the bias alone with nominal models, design
       notes, Bias leaning toward hot). Its three attempts are in the design notes (Bias), and the departure is
       listed in ``signoff/pending``.
