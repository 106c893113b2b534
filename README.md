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

Every figure below comes from the schematic (estimated wire loads, no layout extracted yet), from one run of
`.ci/run` (`make ci`) in a clean clone of commit bafed2e, whose circuits and benches are the ones here. The worst corner is the one that
gave the value shown. `signoff/pending` lists every row that is not met, and the rows of the Python model, which
is not built yet.

| Figure | Limit | Value | Worst corner | From | Status |
|---|---|---|---|---|---|
| Cancellation, -18 dBm CW leak, best code, worst of 8 SI phases, 3 mismatch seeds | at least 20 dB | 21.8 dB | ss_hot, seed 2 | schematic | met |
| Whole circuit in a transient from power-up, SI phase 135 degrees, tt | at least 20 dB | 41.9 dB | tt | schematic | met |
| Whole circuit in a transient from power-up, every corner | at least 20 dB | 25.1 dB | ff_cold | schematic | met |
| LNTA noise figure, canceller at code 0 | at most 5 dB | 4.18 dB | ss_hot | schematic | met |
| NF degradation at full code, worst quadrant, tt | at most 1.0 dB | 0.93 dB | tt | schematic | met |
| S11, 1.8 to 2.2 GHz, code 0 and full code in each quadrant | at most -8 dB | -7.53 dB | ss_cold | schematic | unmet |
| Canceller-path P1dB at the primary, full code | at least +6 dBm | above +12 dBm | every corner | schematic | met |
| Power of both rails, tt | at most 16 mW | 9.38 mW | tt | schematic | met |
| Phase margin, antenna open, code 0 and full code | at least 45 deg | 84.0 deg | ff_cold | schematic | met |
| Start-up settling after the later ramp | at most 10 us | 0.35 us | tt | schematic | met |
| LNTA current after power-up over its on-state reference | 0.95 to 1.05 | 1.000 | every corner | schematic | met |
| Start-up branch current after power-up | at most 1 uA | 0.066 uA | ff_cold | schematic | met |
| Full scale: -15 dBm leak, worst of 8 SI phases, tt (project row) | at least 20 dB | 12.5 dB | tt | schematic | unmet |
| Largest sg13_hv abs(VGS), abs(VDS) over power-up, both rail orders (project rows) | at most 3.3 V | 2.26 V, 2.74 V | ff_cold | schematic | met |
| Largest sg13_hv abs(VGS), abs(VDS) at the compression point (project rows) | at most 3.3 V | 3.05 V, 2.65 V | ff_cold, ss_hot | schematic | met |
| Model band cancellation, IIP3 gain, and its agreement with the transistors | rows of the specification | not built | | model | pending |

Two project rows have been added since that run and were run as single benches (`signoff sim`, schematic, nominal
models) on commits 6fd7de2 to 65d5c19, whose benches and measurements are the same (the tt run was made on the
working copy just before 6fd7de2). The function bench now also runs the transient at the SI phase that the AC search
cancels least (row `function_worst_phase`, at least 20 dB), and compares every transient tone with the AC
prediction for the same code and sources, as a fraction of the leak (row `function_residual_gap`, at most 0.5 %):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| AC-worst SI phase (deg) | 270 | 270 | 0 | 315 |
| Transient cancellation at that phase (dB) | 37.2 | 32.9 | 25.6 | 24.7 |
| Largest transient-to-AC residual gap (% of the leak) | 0.39 | 2.24 | 3.11 | 0.13 |

The gap misses its row at both slow corners, where the switch fabric is still settling when RF starts at 3 us
(`signoff/pending`, fabric settling). A held +6 dBm CW run of 0.4 us gives the same canceller gain as the
compression staircase within 0.055 dB at every corner (`doc/held_cw.rst`).

The compression bench raises the tap to +12 dBm delivered in 1 dB steps, and the residual stays under 10.9 % of the
leak at every step and corner, so +12 dBm is printed as a lower bound of the P1dB. At that top step the lowest
fabric voltage is -0.085 V at ss_cold and -0.067 V at ss_hot, so the switch junctions just reach forward bias
there, 6 dB above the specification's P1dB. At +6 dBm delivered the lowest fabric voltage is 0.59 V at ss_cold and
0.63 V at ss_hot, with at least 0.70 V of on-switch overdrive.

The figures by corner (same run, schematic):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Cancellation, -18 dBm leak, worst of 3 seeds (dB) | 35.9 | 34.1 | 21.8 | 24.8 |
| R-DAC full scale, weakest quadrant (dBm) | -15.8 | -16.2 | -17.8 | -14.8 |
| C-DAC full scale, weakest quadrant (dBm) | -16.5 | -15.6 | -15.8 | -17.6 |
| NF at code 0 (dB) | 3.11 | 2.83 | 4.18 | 2.39 |
| NF degradation, worst quadrant (dB) | 0.93 | 0.99 | 1.30 | 0.68 |
| Canceller real admittance at inj, full code, worst quadrant (mS) | 3.51 | 3.81 | 4.05 | 3.24 |
| S11 worst, code 0 and full code (dB) | -8.69 | -7.53 | -7.65 | -9.39 |
| Net capacitance at inj at code 0, 2.2 GHz (pF) | 0.48 | 0.52 | 0.53 | 0.44 |
| Phase margin, worst of code 0 and full code (deg) | 84.7 | 85.1 | 86.9 | 84.0 |
| Least on-switch overdrive at +12 dBm (V) | 0.79 | 0.64 | 0.64 | 0.96 |
| Lowest fabric voltage at +6 dBm (V) | 0.81 | 0.59 | 0.63 | 1.01 |

The whole `.ci/run` took 1648 s on 8 cores, pip install included, of which the sign-off took 1474 s for the benches
and 158 s for the two planted faults. A second run on commit 5c5c903 gave the same figures in 1784 s.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), the `signoff` command
on the PATH and Python 3.11 with the packages of `requirements.txt`:

    python3 -m pip install -r requirements.txt

The main job searches the best code for each SI phase at the typical corner and prints the cancellation by phase:

    python3 -m microcanceller cancel --corner tt

It runs on one core and took 235 s at tt on this machine (commit 6fd7de2); the other corners take longer. It prints the corner and its run folder first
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
| `make cancel` | the main job above | 235 s at tt |
| `make sweep-dac` | sweeps the DAC size and writes `doc/sweep_dac.rst` | |
| `make held-cw` | the compression bench with a held +6 dBm CW run at each corner, 2 at once; writes `doc/held_cw.rst` | about an hour |
| `make mismatch` | the cancel bench at tt and ss_hot with 20 mismatch seeds each, 6 at once; writes `doc/mismatch.rst` | 366 and 431 s a sample at tt; about an hour on 6 cores, estimated from those |
| `make crossed` | each block's shortest bench at four crossed corners, 4 at once; writes `doc/crossed_corners.rst` | |
| `make layout` | the core's GDS (`build/gds/canceller_core.gds`) and the schematic that LVS compares with it | about 10 s |
| `make layout-picture` | the same, and `doc/canceller_core_layout.png` | |
| `make extracted` | Magic's extraction of the core, and the copy with the fingers of each switch merged that both configurations simulate (`build/extracted/`) | about 10 s |

`make mismatch MISMATCH_OPTIONS="--corners tt --seeds 2"` runs a short check. Each sample has its own run folder
(`build/benches/cancel/tt_seed7`).

## Layout

The canceller core (R-DAC, C-DAC and switch array, the cell `canceller_core`) is drawn by one gdstk script,
`layout/canceller_core.py`, which places the kit's PCells (the `SG13_dev` library, made one at a time in KLayout's
Python) and joins them. It reads every device size from the netlists in `spice/`, so a new sizing needs no edit of
the script. The LNTA, the bias and the level shifters stay schematic.

![canceller_core layout](doc/canceller_core_layout.png)

The two device rows face each other across the mid channel (sum, dump and the fabric nets fp and fn). The R-DAC's
steering pairs and polarity switches are in the upper row with the R-DAC above them, the C-DAC's in the lower row
with the C-DAC below, and each switch has its rhigh gate resistor right beside its gate. The 31 rppd units of the
R-DAC stand in one row in an interleaved order (rung 4 every second unit, rung 0 in the middle) with a dummy at
each end. The 31 C-DAC units sit in the middle 6 x 6 of an 8 x 8 array in point-symmetric pairs, so every plate
has its centroid in the middle, and the outer ring and five inner places are dummies. The coupling capacitors of
sec_p and sec_n are mirrored about the mid channel.

## Sign-off

The project needs the `signoff` command on the PATH. It has two configurations, which `make ci` runs side by
side:

| configuration | kind | what it holds |
|---|---|---|
| `signoff/microcanceller.toml` | models | every row of the specification on the whole circuit, with the canceller core extracted from its layout and the LNTA, bias and level shifters as schematics; the project's own rows; the two start-up faults |
| `signoff/canceller_core.toml` | analog | DRC and LVS of the drawn core, its extraction, the `core` bench (canceller-path P1dB of the extracted core alone) and the layout fault |

`signoff run` simulates every bench at the corners and mismatch seeds of the locked limits and holds each figure
to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which is the one list of what is not met or not built yet. The noise
bench prints `nf_degradation_db` from a run with the core's schematic, as the specification holds that row on the
schematic, and the extracted figure beside it as `nf_degradation_extracted_db`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, written by its sizing script |
| `design/` | gm/ID tables (`gmid.py`) and one sizing script a block |
| `tb/` | the environment: transformer and mixer models |
| `benches/` | one command bench a figure group, each with its plain ngspice deck |
| `microcanceller/` | ngspice runner, code search, measurements, bench plumbing |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `layout/` | the layout script of the canceller core |
| `doc/` | design review, design notes, DAC sweep, held CW, mismatch and crossed-corner records, layout picture |
