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
                                          bias: beta multiplier with start-up
 r[4:0] c[4:0] rpol cpol (vdd levels) -- 12 level shifters -- vddh gate lines -- rhigh -- switch gates
```

## Results

RESULTS_TABLE

## Use

The main job searches the best code for each SI phase at the typical corner and prints the cancellation by phase:

    python3 -m microcanceller cancel --corner tt

The tests, the netlist rebuild and the whole sign-off, as CI runs them:

    make ci

`make ci` runs the unit tests (pytest), rebuilds every netlist from its sizing script and fails if a committed one
differs, prints the open items of `signoff/pending`, and runs `signoff run signoff/microcanceller.toml`. Other
targets: `make netlists`, `make test`, `make signoff`, `make cancel`, and `make sweep-dac`, which sweeps the DAC size
and writes `doc/sweep_dac.rst`.

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
Python 3.11 with the packages in `requirements.txt`. `signoff run` simulates every bench at the corners and mismatch
seeds of `signoff/microcanceller.limits.toml` and holds each figure to its row. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which is the one list of what is not met or not built yet.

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
| `doc/` | design review, design notes, DAC sweep |
