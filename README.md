# Microcanceller

Microcanceller is a passive canceller for the transmit leak at the 2 GHz input of a SAW-less FDD LTE receiver,
designed together with the inverter LNTA that it protects, in IHP SG13G2. A 1:2 transformer taps the PA output.
An R-DAC and a C-DAC, each 5 bits and each switched to either end of the transformer's secondary, inject a replica
of the leak current at the LNTA gate, behind the series input capacitor, so the LNTA sees only the residual. The
design follows the passive canceller of Self-interference Cancellation Techniques for SAW-less Transceivers
(chapter 4), moved to a process with no triple well.

```
 PA tap -- transformer 1:2 -- centre tap -- 1 nH -- vss
               sec_p |      | sec_n
   +-----------------+------+----------------------------- canceller_core ---+
   | Cdc_p, Cdc_n to the fabric, held at vb through rhigh                      |
   | polarity switches: rdac_in and cdac_in to sec_p or sec_n                  |
   | R-DAC: binary rppd rungs          C-DAC: binary cap_cmim plates           |
   | a steering pair under every rung and plate: to sum or to the dump         |
   | dump: cap_cmim to vss             sum -- Cout --+                         |
   +-----------------------------------------------|---------------------------+
 antenna -- 50 ohm -- rf_in -- Cin --------------- inj -- LNTA (inverter, Rf) -- out -- mixer
                                                           |
                                  bias: VGS over rppd, start-up; replica servo in the LNTA
 r[4:0] c[4:0] rpol cpol (vdd levels) -- 12 level shifters -- vddh gate lines -- rhigh -- switch gates
```

## Results

Every figure below comes from one run of `.ci/run` (`make ci`, 1239 s on 8 cores) in a clean clone of commit
33d2b6f, whose circuits, layout, benches and model are the ones here. "Extracted" means that the LNTA and the
canceller core (R-DAC, C-DAC and switch array) are simulated from their layouts, extracted by Magic with the fingers
of each MOS merged, while the bias and the level shifters are schematics with estimated wire loads and MIM bottom
plates. The NF degradation comes from the LNTA's and the core's schematics, as the specification holds it there. The
worst corner is the one that gave the value. `signoff/pending` lists every row that is not met and every item not
built as the specification gives it.

| Figure | Limit | Value | Worst corner | From | Status |
|---|---|---|---|---|---|
| Cancellation, -18 dBm CW leak, best code, worst of 8 SI phases, 3 mismatch seeds | at least 20 dB | 23.0 dB | ss_hot, seed 3 | extracted | met |
| Whole circuit in a transient from power-up, SI phase 135 degrees, tt | at least 20 dB | 40.3 dB | tt | extracted | met |
| The same transient, every corner | at least 20 dB | 28.9 dB | ss_hot | extracted | met |
| LNTA noise figure, canceller at code 0 | at most 5 dB | 4.46 dB | ss_hot | extracted | met |
| NF degradation at full code, worst quadrant, tt | at most 1.0 dB | 0.835 dB (0.803 extracted) | tt | schematic | met |
| S11, 1.8 to 2.2 GHz, code 0 and full code in each quadrant | at most -8 dB | -9.91 dB | ff_cold | extracted | met |
| Canceller-path P1dB at the primary, full code, whole circuit | at least +6 dBm | above +12 dBm | every corner | extracted | met |
| Power of both rails, tt | at most 16 mW | 14.33 mW | tt | extracted | met |
| Phase margin of the LNTA loop, antenna open, code 0 and full code | at least 45 deg | 71.6 deg | ff_cold | extracted | met |
| Start-up settling after the later ramp | at most 10 us | 1.44 us | ss_cold | extracted | met |
| LNTA current after power-up over its on-state reference | 0.95 to 1.05 | 0.9998 to 1.0000 | every corner | extracted | met |
| Start-up branch current after power-up | at most 1 uA | 0.17 uA | ff_cold | extracted | met |
| Model against the whole circuit, R-DAC at 31 (C-DAC at 0), worst quadrant, tt | at most 0.5 dB and 3 deg | 0.020 dB, 0.11 deg | tt | model, extracted | met |
| Model against the whole circuit, C-DAC at 31 (R-DAC at 0), worst quadrant, tt | at most 0.5 dB and 3 deg | 0.009 dB, 0.06 deg | tt | model, extracted | met |
| Model cancellation 2.5 MHz either side of 2 GHz, 2.8 ns leak delay, worst of 8 SI phases, tt | at least 18 dB | 24.8 dB | tt | model, extracted | met |
| Model effective IIP3 gain at 20 dB cancellation, half duplex, tt (stretch row) | at least 8 dB | 9.96 dB | tt | model, extracted | met |
| Full scale: -15 dBm leak, worst of 8 SI phases, tt, 3 seeds (project row) | at least 20 dB | 11.8 dB | tt, seed 3 | extracted | unmet |
| Transient against AC residual, % of the leak (project row) | at most 0.5 % | 0.40 % | ss_hot | extracted | met |
| Transient at the SI phase that the AC search cancels least (project row) | at least 20 dB | 26.3 dB | ss_hot | extracted | met |
| Fabric and switch gates 2 us after the later supply ramp (project row) | at most 5 mV | 0.14 mV | ss_cold | extracted | met |
| Servo phase margin (project row) | at least 45 deg | 104.7 deg | ff_cold | extracted | met |
| Largest sg13_hv abs(VGS), abs(VDS) over power-up, both rail orders (project rows) | at most 3.3 V | 2.15 V, 2.40 V | ff_cold | extracted | met |
| Largest sg13_hv abs(VGS), abs(VDS) at the compression point (project rows) | at most 3.3 V | 2.64 V, 2.33 V | ff_cold, ss_hot | extracted | met |
| Model canceller gain at +6 dBm over small signal, full code in Q2, tt (project row) | at least -1 dB | -0.011 dB | tt | model, extracted | met |
| Canceller core: DRC, LVS and canceller-path P1dB of the core alone, worst quadrant | zero errors, match, at least +6 dBm | clean, 119 devices and 29 ports, above +12 dBm | every corner | layout, extracted | met |
| LNTA: DRC, LVS and its noise figure alone (bias schematic, 50 ohm at 290 K, mixer load) | zero errors, match, at most 5.0 dB | clean, 19 devices and 7 ports, 4.37 dB | ss_hot | layout, extracted | met |
| LNTA input capacitance at 2.2 GHz, extracted less schematic (project row) | at most 20 fF | -270 fF | ss_hot | extracted | passes only by being negative, listed in pending |
| Wiring that the LNTA layout adds at its input over the schematic's estimate (stretch row) | at most 20 fF | 85 fF | ff_cold | extracted | missed |
| Extracted capacitance on the MIM bottom-plate nets over the oxide estimate (project row) | at least 0.5 | 0.88 | every corner | extracted | met |

The analog configurations `canceller_core` and `lnta` ended SIGNOFF PASS and the models configuration SIGNOFF
OPEN, with only the full-scale row open. That row carries the records of its attempts (`out_of_reach`) and stays
printed as unmet with its best figure. All six planted faults were caught: the two start-up faults, the model fault,
the circuit fault that swaps sec_p and sec_n on the canceller (both model phase rows off by 179.9 degrees) and the
two layout faults. CI took 1239 s against its aim of 30 minutes; the models configuration spent 960 s on its rows
and 240 s on its faults, with the two analog configurations beside it. The compression bench and the core bench
raise the tap to +12 dBm delivered, and the gain never falls by 1 dB, so +12 dBm is printed as a lower bound of
the P1dB.

The figures by corner (same run, extracted LNTA and core unless named):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Cancellation, -18 dBm leak, worst of 3 seeds (dB) | 32.0 | 31.8 | 23.0 | 28.8 |
| R-DAC reach, weakest quadrant, worst of 3 seeds (dBm) | -14.61 | -14.92 | -16.24 | -13.72 |
| C-DAC reach, weakest quadrant, worst of 3 seeds (dBm) | -15.99 | -15.13 | -15.54 | -16.86 |
| NF at code 0 (dB) | 3.55 | 2.91 | 4.46 | 2.96 |
| NF degradation, worst quadrant, schematic (dB) | 0.84 | 0.86 | 1.18 | 0.65 |
| Canceller real admittance at inj, full code, worst quadrant (mS) | 3.65 | 3.99 | 4.45 | 3.26 |
| Canceller capacitance at inj, code 0, 2.2 GHz (pF) | 0.156 | 0.160 | 0.163 | 0.150 |
| S11 worst, code 0 and full code (dB) | -11.49 | -11.07 | -10.79 | -9.91 |
| LNTA current, servo bench (mA) | 11.57 | 9.14 | 10.64 | 12.94 |
| LNTA noise figure alone, lnta bench (dB) | 3.49 | 2.85 | 4.37 | 2.92 |
| LNTA loop phase margin (deg) | 72.5 | 72.2 | 75.4 | 71.6 |
| Servo phase margin (deg) | 107.1 | 108.0 | 121.1 | 104.7 |
| Transient at 135 degrees (dB) | 40.3 | 35.0 | 28.9 | 30.3 |
| Transient at the AC-worst phase (dB), and that phase | 33.2 (270) | 32.9 (45) | 26.3 (0) | 29.2 (315) |
| Transient against AC residual (% of the leak) | 0.31 | 0.36 | 0.40 | 0.28 |
| Fabric and gates 2 us after the ramps (mV) | 0.014 | 0.14 | 0.12 | 0.018 |
| Lowest fabric junction at +12 dBm (V) | 0.22 | 0.08 | 0.03 | 0.40 |

These margins of the plan are met: the noise figure at code 0 keeps at least 0.24 dB under 4.7 dB, S11 is at
-9.91 dB or better against -8.5 dB, the NF degradation is 0.835 dB against 0.92 dB, each DAC reaches -17 dBm or
better at every corner and seed, and power is 14.33 mW against 14.5 mW. The -18 dBm row has the least room: 23.0 dB
at ss_hot in seed 3 against the plan's 23 dB, with the R-DAC at 31 in Q2 at 0 degrees. Between its eight SI phases
the model shows a deeper hole at ss_hot, about 18 dB near 342 degrees (design notes, Less capacitance on sum).
The plan's budgets for the angle between the two DACs' axes, the reach over every direction, the cancellation at
every SI phase and the wires between blocks are not built yet, and stand in `signoff/pending`.

The extraction writes `pre_layout=0` on every MOS, which takes the kit's own layout estimate out of the model while
Magic adds back only the wiring, so the extracted LNTA shows less input capacitance than its schematic and the
extracted S11 and noise figure look better than the schematic ones. On a bound that keeps `pre_layout=1` on the
extracted LNTA and core (sparam and noise benches, nominal models, the same design), S11 is -9.22, -8.73, -8.60 and
-8.88 dB and the noise figure at code 0 3.67, 3.02, 4.61 and 3.06 dB at tt, ss_cold, ss_hot and ff_cold, so the
plan's margins hold there too (design notes, The kit's layout estimate in the MOS models).

Two records outside CI come from this design, on the extracted LNTA and core (commit 21eb2ef). `doc/mismatch.rst`
runs the cancel bench with 20 mismatch seeds at tt, ss_hot and ff_cold, and its lowest cancellations are 32.0, 23.0
and 28.8 dB, with no failed sample. `doc/crossed_corners.rst` runs each block's shortest bench at four crossed
corners. At ss transistors with bcs resistors and capacitors it cancels the -18 dBm leak by only 18.8 dB, under the
20 dB row, and that point is open in `signoff/pending`. The other records were made on earlier sizings and have not
been made again: the model records (commit db15914), the held CW record and the DAC size sweep (commit 314d6ac) and
the datasheet's curves (commit de39c9b).

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), the `signoff` command
on the PATH and Python 3.11 with the packages of `requirements.txt`:

    python3 -m pip install -r requirements.txt

The main job searches the best code for each SI phase at the typical corner and prints the cancellation by phase:

    python3 -m microcanceller cancel --corner tt

It runs on one core and takes one to four minutes a corner on this machine, on the schematic netlists. It prints the corner and its run folder first
(`build/benches/cancel/tt`, which holds every deck, log and result file), one progress line after each stage of
the search, the table by SI phase and the figures. The same bench under the sign-off command holds each figure
to its row and names every row that it misses:

    signoff sim signoff/microcanceller.toml cancel --corner tt

The weakest quadrant of a DAC names every quadrant that ties it at the printed 0.01 dB.

The tests, the netlist rebuild and the whole sign-off, as CI runs them:

    make ci

`make ci` runs the unit tests (pytest), rebuilds every netlist from its sizing script and fails if a committed one
differs, prints the open items of `signoff/pending`, and runs `signoff run` on every configuration in `signoff/`
(each `*.toml` but the included `*.limits.toml`) side by side, each into its own log `build/ci/NAME.log`. It fails
if any of them fails, and prints each one's verdict. It must stay within 30 minutes on 8 cores. `signoff run`
leaves its report in `build/signoff/NAME/report.json`, and a single bench run by `signoff sim` leaves its run
folders under `build/signoff/`.

Other targets:

| target | what it does | time |
|---|---|---|
| `make netlists`, `make test` | the netlists from their sizing scripts, the unit tests | seconds |
| `make signoff` | `signoff run signoff/microcanceller.toml` alone | about 25 minutes on 8 cores |
| `make cancel` | the main job above | one to four minutes |
| `make sweep-dac` | sweeps the DAC size and writes `doc/sweep_dac.rst` | |
| `make held-cw` | the compression bench with a held +6 dBm CW run at each corner, 2 at once; writes `doc/held_cw.rst` | about 15 minutes, 420 to 450 s a corner |
| `make mismatch` | `make extracted`, then the cancel bench at tt, ss_hot and ff_cold with 20 mismatch seeds each on the extracted core and LNTA, 6 at once; writes `doc/mismatch.rst` | not timed on the extracted netlists (on the schematics, 150 to 220 s a sample at tt and 60 to 150 s at ss_hot) |
| `make crossed` | `make extracted`, then each block's shortest bench at four crossed corners on the extracted core and LNTA, 4 at once; writes `doc/crossed_corners.rst` | |
| `make layout` | the GDS of the core and the LNTA (`build/gds/`) and the schematics that LVS compares with them | about 10 s |
| `make layout-picture` | the same, and `doc/canceller_core_layout.png` and `doc/lnta_layout.png` | |
| `make extracted` | Magic's extraction of the core and the LNTA, and the copies with the fingers of each MOS merged that the configurations simulate (`build/extracted/`) | about 10 s |
| `make model-records` | the model at every corner on the extracted core, 2 corners at once; writes `doc/model_records.rst` | about 10 minutes |
| `make datasheet-figures` | the S11, NF and compression benches at tt and the model records; writes the curves in `doc/figures/` | about 20 minutes |

`make mismatch MISMATCH_OPTIONS="--corners tt --seeds 2"` runs a short check. Each sample has its own run folder
(`build/benches/cancel/tt_seed7`). `make crossed CROSSED_OPTIONS="--corners ff_hot_low --benches sparam,stability"`
runs a short check of the crossed corners. Both records simulate the leaf cells as the sign-off does: they join
`build/extracted/lnta_merged.spice`, `build/extracted/canceller_core_merged.spice` and the schematics of the bias
and the level shifters into one netlist, hand it to each bench as `$SIGNOFF_NETLIST`, and take the corner from the
project's own header. They stop before any run when an extracted netlist is missing. A short check overwrites the
record, so restore it with `git checkout doc/` afterwards.

## Model

`microcanceller/model.py` is a network model of the whole circuit at small signal, in numpy. It solves the
three-winding transformer of `tb/transformer.sp` (primary, both secondary halves and the centre-tap inductor, with
both halves loaded) together with the canceller core and the LNTA by nodal analysis, one frequency at a time, for
all 4096 codes at once. The core enters as its nodal admittance at the 19 nets where branches of different code pins
meet (sec_p, sec_n, inj, the fabric nets fp and fn, both DAC inputs, sum, dump, and every rung and plate). Each
rung and plate is an admittance in series with its steering switch, and since every switch follows one code pin,
the core at any code is the core at code 0 in Q1 plus the stamp of each pin that the code sets. The LNTA enters as
its two-port admittance between rf_in and inj, its gain to out and its noise parameters at inj.

Every parameter comes from ngspice runs of the blocks at the corner in force, made by the model bench itself and
read back from their parameter files: the core alone in 13 states, one AC run a net (`microcanceller/core_block.py`,
the extracted core under the sign-off), the LNTA with its bias and mixer load in AC, .noise and two-tone runs
(`microcanceller/lnta_block.py`), and the core alone in two transients for its compression and cross-modulation
(`microcanceller/core_distortion.py`). The model gives the complex gain of every code, the noise figure at any code
(the canceller side is passive, so its noise current at inj is 4kT Re Y), the antenna port at any code as a
scikit-rf network (S11), the cancellation across a channel for a
leak with a group delay, the canceller-path gain against tap power, and the half-duplex effective IIP3 against
cancellation.

The `model` bench (`benches/model.py`) compares each DAC at 31 with the other at 0, in all four quadrants, with
the whole circuit in ngspice, and prints the rows of the specification: the four agreement rows, the band
cancellation and the effective IIP3. It also prints the model's noise figure and S11. The IIP3 needs the LNTA's
two-tone run and the core's cross-modulation transient, about 165 of the bench's 272 CPU seconds at tt, and both
are made at tt only, where the IIP3 row is held. Elsewhere the LNTA's parameter file has no intermodulation section,
and the IIP3 fails on such a file before any run. The IIP3 stays in this bench because its row names
`model.iip3_gain_db`. The `model_compression` bench (`benches/model_compression.py`) makes the core's tap
staircase alone (47 CPU seconds at tt) and prints the canceller gain at +6 and +12 dBm, so a fault on the agreement
rows does not rerun it. Its project row `model_compression` holds the gain at +6 dBm to no more than 1 dB below its
small-signal value at tt, and the bench gave -0.011 dB there (CI run above, extracted core).

Two planted faults aim at the model. `model_one_secondary` is a slip in the model itself: it drives both
transformer halves from one voltage and fails `model_cdac_phase`. `secondary_swapped` is a slip in the circuit: the
top cell joins the canceller's sec_p port to the transformer's sec_n and its sec_n to sec_p. Every switch still
follows its code, so the gate checks pass and the search still cancels in the other quadrants, but every full-code
gain of the whole circuit turns by about 180 degrees against the model's code map, and `model_cdac_phase` fails
(`model_rdac_phase` too). In the CI run above, both phase rows came out 179.9 degrees off the whole circuit on the
patched copy (extracted LNTA and core).

`make model-records` runs the model at every corner and writes `doc/model_records.rst`: the 1 degree SI phase
sweep over all codes, each DAC's reach, the channel edges against the leak's delay and the effective IIP3 against
cancellation.

## Layout

The canceller core (R-DAC, C-DAC and switch array, the cell `canceller_core`) and the LNTA (the cell `lnta`) are each
drawn by one gdstk script, `layout/canceller_core.py` and `layout/lnta.py`, which place the kit's PCells (the
`SG13_dev` library, made one at a time in KLayout's Python) and join them. Each reads every device size from the
netlists in `spice/`, so a new sizing needs no edit of the scripts. The bias and the level shifters stay schematic.
The core measures 301 by 206 um (0.062 mm2) and the LNTA 240 by 126 um (0.030 mm2).

![canceller_core layout](doc/canceller_core_layout.png)

The two device rows face each other across the mid channel (sum, dump and the fabric nets fp and fn). The R-DAC's
steering pairs and polarity switches are in the upper row with the R-DAC above them, the C-DAC's in the lower row
with the C-DAC below, and each switch has its rhigh gate resistor right beside its gate. The 31 rppd units of the
R-DAC stand in one row in an interleaved order (rung 4 every second unit, rung 0 in the middle) with a dummy at
each end. The 31 C-DAC units sit in the middle 6 x 6 of an 8 x 8 array in point-symmetric pairs, so every plate
has its centroid in the middle, and the outer ring and five inner places are dummies. The coupling capacitors of
sec_p and sec_n are mirrored about the mid channel.

![lnta layout](doc/lnta_layout.png)

In the LNTA the four Cin units fill the west, their bottom plates on rf_in and their top plates joined in TopMetal1
as inj. The inverter's fingers stand in rows contacted at both ends, the gate bars meeting an inj or gn spine on the
west and the drains and sources running to the out, vdd and vss spines on the east, so out is on the far side of the
fingers from inj. The replica and the reference diode stand in their own rows between the PMOS and NMOS rows, in the
same orientation and between dummies. Cc lies under the servo, and Cs and Cout stand in a column on the east, Cs
above Cout. Rf runs from the out spine to the fb pin, which sits beside the inj pin, and the level above joins the
two. Every port is labelled on metal, and so are gn, gr, outr, x and tail, which the benches probe.
`doc/design_notes.rst` (Layout of the LNTA) gives the parasitics at inj, and the kit's `pre_layout` switch, which
makes the extracted LNTA show less input capacitance than its schematic.

## Sign-off

The project needs the `signoff` command on the PATH. It has three configurations, which `make ci` runs side by
side:

| configuration | kind | what it holds |
|---|---|---|
| `signoff/microcanceller.toml` | models | every row of the specification on the whole circuit, with the canceller core and the LNTA extracted from their layouts and the bias and level shifters as schematics; the project's own rows; the model benches `model` and `model_compression`; the two start-up faults, the model fault and the circuit fault that the model catches |
| `signoff/canceller_core.toml` | analog | DRC and LVS of the drawn core, its extraction, the `core` bench (canceller-path P1dB of the extracted core alone) and the layout fault |
| `signoff/lnta.toml` | analog | DRC and LVS of the drawn LNTA, its extraction, the `lnta` bench (noise figure of the extracted LNTA alone with its bias schematic, its input capacitance and MIM bottom plates against the schematic) and the layout fault |

`signoff run` simulates every bench at the corners and mismatch seeds of the locked limits and holds each figure
to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet. The noise
bench prints `nf_degradation_db` from a run with the LNTA and the core as their schematics, as the specification
holds that row on the schematic, and the extracted figure beside it as `nf_degradation_extracted_db`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, written by its sizing script |
| `design/` | gm/ID tables (`gmid.py`) and one sizing script a block |
| `tb/` | the environment: transformer and mixer models |
| `benches/` | one command bench a figure group, each with its plain ngspice deck |
| `microcanceller/` | ngspice runner, code search, measurements, bench plumbing, the model and its block runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `layout/` | the layout scripts of the canceller core and the LNTA |
| `doc/` | datasheet and its curves (`doc/figures.py`), design review, design notes, DAC sweep, held CW, mismatch, crossed-corner and model records, layout picture |
