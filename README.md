# mosprism

Mosprism is the receive front end of a lab-on-chip dielectric spectroscopy sensor, built as an IHP SG13G2 macro. It takes the 3 to 10 GHz multitone from the liquid sensor, amplifies it in an npn13G2 LNA, mixes it down with an LO placed 100 to 900 MHz below the excitation, and drives a dc-free 100 to 900 MHz baseband into 1 kohm differential. Because the wanted band never reaches dc, LO self-mixing and flicker noise fall outside it. The residual dc is nulled on every wake-up by a 6-bit current DAC at the mixer loads, set by a successive-approximation search, so no large coupling capacitor sits in the baseband path.

```
VDDA -- power_switch (soft start, enable shifter on VDDA) -- VDDA_SW
RFIN -|C|- lna -+-|C|- mixer (I) -- IFP/IFN -- buffer -- OUTP/OUTN -+- 1 kohm diff, 0.5 pF a side
                |          ^ LOIP/LOIN     ^ trim_dac               |
                +-|C|- mixer (Q)           |                         comparator (RC low-pass, StrongARM)
                           ^ LOQP/LOQN     |                           | ls_down
                                       TRIM[5:0], HALF <--- offset_search (SystemVerilog, 1.2 V)
EN, CLK ---> offset_search ---> header enable, comparator clock (ls_up)
IBIAS ---> bias: block currents, VCAS, VRF, VLO from VDDA_SW
```

## Results

RESULTS_TABLE

## Getting started

Two commands do all the set-up on a fresh machine with the tools below:

```
make typ     # builds the offset search, runs the wake-up and conversion transient at typ, writes doc/plots/chain_typ.png
make test    # the offset-search testbench under Icarus and Verilator, and the pytest cases
```

`make tables` sweeps the kit devices for the gm/ID and fT tables that the sizing comments cite (`doc/plots/tables_*.png`, written by `scripts/tables.py`). `make corners` runs the whole sign-off, which takes about CI_MINUTES minutes on 8 cores. `make layout`, `make pex` and `make model` stop with an error, because those parts are not built yet.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. `signoff run signoff/mosprism.toml` judges every row of the specification over corners and mismatch, and its last line is its verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN.

It also needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Verilator, OpenROAD-flow-scripts at `$FLOW_HOME`, and the IHP SG13G2 PDK at `$PDK_ROOT`. Python 3 with numpy, matplotlib and pytest is installed by `make setup`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `mosprism_rx.spice` holds them with estimated wire loads |
| `rtl/` | the offset search and its co-simulation wrapper |
| `benches/` | ngspice decks, one a figure group, and their measurement scripts |
| `signoff/` | the locked limits, the configuration and the pending list |
| `scripts/` | device tables, the logic testbench, the OpenROAD flow and the wake-up plot |
| `tests/` | pytest cases, the logic testbenches and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |

The datasheet is `doc/datasheet.rst`. The review of the plan is in `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.

## Continuous integration

`.ci/run` installs the Python packages, builds the offset search, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI_TIME_SENTENCE
