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

Six leaves are drawn: the LNA's two, the mixer, the trim DAC, the buffer and the comparator. "Six leaves extracted" means a figure of the whole chain with all six simulated from their extracted layouts, and the bias block, power switch and level shifters as schematics, with estimated wire loads between cells. A block's own row judges that block alone, extracted, in its own configuration. All figures were printed by the clean-clone `.ci/run` of commit e0b6ad5. "Worst" is the worst corner of typ, slow and fast, or the worst mismatch sample where the row has samples. Conversion gain is the voltage gain from the incident wave at RFIN (half the open-circuit voltage of the 50 ohm source) to OUTP − OUTN, into 1 kohm differential and 0.5 pF a side.

| Row | Limit | Worst | At | Bench | Source |
|---|---|---|---|---|---|
| Conversion gain | at least 15 dB | 21.7 dB | fast | `conv` | six leaves extracted |
| S11 from 50 ohm, 3 to 10 GHz | at most -7 dB | -11.9 dB | fast | `sparam` | six leaves extracted |
| LNA noise figure, 3 to 10 GHz, 290 K source | at most 5 dB | 4.09 dB | fast | `noise` | six leaves extracted |
| Residual output offset after calibration, 30 mismatch samples at typ | at most 15 mV | 3.45 mV | typ sample 3 | `wake` | six leaves extracted |
| Residual output offset after calibration, 10 mismatch samples at slow | at most 15 mV | 3.22 mV | slow sample 4 | `wake` | six leaves extracted |
| Residual output offset after calibration, 2 mismatch samples at fast (own row) | at most 15 mV | 3.16 mV | fast sample 2 | `wake` | six leaves extracted |
| Residual output offset after calibration, each corner | at most 15 mV | 1.50 mV | slow | `wake` | six leaves extracted |
| Enable to calibration done | at most 150 ns | 108.6 ns | slow | `wake` | six leaves extracted |
| Enable to calibration done (own row) | at most 110 ns | 108.6 ns | slow | `wake` | six leaves extracted |
| Enable to gain within 1 dB of final | at most 150 ns | 90.5 ns | slow | `settle` | six leaves extracted |
| Active power, both rails | at most 50 mW | 44.4 mW | typ | `power` | six leaves extracted |
| Active power at typ (own row) | at most 45 mW | 44.4 mW | typ | `power` | six leaves extracted |
| Active power at every corner (own row, open) | at most 50 mW | 53.7 mW, missed | fast | `power` | six leaves extracted |
| Active power at ss, 0 C and 2.75 V (own row) | at most 50 mW | 48.9 mW | slow vdd=2.75 | `power` | six leaves extracted |
| Analog-rail power-down current | at most 2 uA | 0.0359 uA | fast | `power` | six leaves extracted |
| Highest npn collector-emitter voltage | at most 1.5 V | 1.312 V | fast | `chain` | six leaves extracted |
| Highest npn collector-emitter voltage, ss, 0 C and 2.75 V (own row) | at most 1.5 V | 1.417 V | slow vdd=2.75 | `chain` | six leaves extracted |
| Highest npn collector-emitter voltage on wake-up, 30 samples at typ (own row) | at most 1.5 V | 1.249 V | typ sample 26 | `wake` | six leaves extracted |
| Highest npn collector-emitter voltage on wake-up, 10 samples at slow (own row) | at most 1.5 V | 1.304 V | slow sample 3 | `wake` | six leaves extracted |
| Highest npn collector-emitter voltage on wake-up, 2 samples at fast (own row) | at most 1.5 V | 1.317 V | fast sample 1 | `wake` | six leaves extracted |
| Input 1 dB compression point, lower LO (own row) | at least -27 dBm | -22.54 dBm | slow, 9.1 GHz | `linearity` | six leaves extracted |
| Highest npn collector-emitter voltage, one tone up to -22 dBm (own row) | at most 1.5 V | 1.331 V | fast | `linearity` | six leaves extracted |
| The same at ss, 0 C and 2.75 V (own row) | at most 1.5 V | 1.379 V | slow vdd=2.75 | `linearity` | six leaves extracted |
| Closed-loop conversion gain after wake-up and calibration, typ | at least 15 dB | 22.3 dB | typ | `chain` | six leaves extracted |
| Closed-loop conversion gain after wake-up and calibration, every corner | at least 15 dB | 21.5 dB | fast | `chain` | six leaves extracted |
| Least phase margin (LNA loop, RFIN open and 50 ohm) | at least 45 deg | 69.6 deg | slow | `stab` | six leaves extracted |
| Least bias after either supply order | at least 0.9 | 1.00 | fast | `startup` | six leaves extracted |
| Model conversion gain against the transistors | at most 1 dB | 0.396 dB | slow | `model` | model against the extracted leaves |
| LNA gain, 3 to 10 GHz, both mixers as load (own configuration) | at least 10 dB | 12.3 dB | fast | `lna_gain` | LNA alone, extracted |
| Mixer conversion gain, IF of 100 to 900 MHz (own configuration) | at least 7.5 dB | 9.97 dB | slow | `mixer_gain` | mixer alone, extracted |
| Trim DAC DNL over the 64 codes, 10 samples at each corner (own configuration) | at most 0.5 LSB | 0.229 LSB | slow sample 7 | `dac_dnl` | DAC alone, extracted |
| Buffer gain, 100 to 900 MHz, into 1 kohm and 0.5 pF a side (own configuration) | at least -1 dB | -0.49 dB | slow | `buffer_gain` | buffer alone, extracted |
| Comparator offset, 3 sigma about the mean, 20 samples at each corner (own configuration) | at most 4.5 mV | 3.76 mV (mean less 3 sigma -2.25 mV) | fast | `comparator_offset` | comparator alone, extracted |
| Offset search testbench failures, Icarus and Verilator | 0 | 0 |  | `logic` | RTL |
| Unknown outputs after reset | 0 | 0 |  | `logic` | RTL |
| Routed logic setup slack, slow and fast, 5% derate, comparator path at its 3.2 ns budget | at least 0 ns | 0.432 ns |  | `flow` | routed logic |
| Routed logic hold slack, slow and fast, 5% derate | at least 0 ns | 0.0975 ns |  | `flow` | routed logic |
| Routed logic violations | 0 | 0 |  | `flow` | routed logic |
| Comparator path, CMP_EN to DEC, each corner (own row) | at most 3.2 ns | 2.95 ns | slow | `decision_path` | comparator extracted, shifters and kit gates as schematics |
| Comparator path, CMP_EN to DEC, 10 mismatch samples at slow (own row) | at most 3.2 ns | 2.96 ns | slow sample 4 | `decision_path` | comparator extracted, shifters and kit gates as schematics |
| Routed logic's latest output after the clock edge, slow and fast, 5% derate (own row) | at most 1 ns | 0.945 ns |  | `flow` | routed logic |
| Routed logic's lead for DEC before the clock edge, slow and fast, 5% derate (own row) | at most 0.5 ns | 0.438 ns |  | `flow` | routed logic |
| Offset before trim (printed only), 30 samples at typ | at most 100 mV | 14.6 mV | typ sample 3 | `wake` | six leaves extracted |
| Conversion gain ripple (stretch) | at most 2 dB | 0.630 dB | fast | `conv` | six leaves extracted |
| Group delay variation (stretch) | at most 50 ps | 15.9 ps | fast | `conv` | six leaves extracted |
| Input third-order intercept, lower LO (stretch) | at least -17 dBm | -14.41 dBm | slow, 9.1 GHz | `linearity` | six leaves extracted |
| Chain noise figure with the image folded, estimate (stretch) | at most 9.5 dB | 11.3 dB, missed | fast | `model` | model from the extracted leaves' blocks |

The rows marked "own row" are the project's own, in `signoff/mosprism.toml`, and the rows marked "own configuration" are the drawn blocks' rows, each in the configuration of that block. The others are the specification's, in the locked limits. The active power at fast (ff, 2.75 V, 85 C) is over the project's own 50 mW row and stands in `signoff/pending` with its attempts, so `signoff run signoff/mosprism.toml` ended SIGNOFF OPEN: every other row passed and the specification's own active-power row, at typ, is met. The five configurations of the drawn blocks ended SIGNOFF PASS in the same run, each with zero DRC errors and an LVS match. The model's own figures, the large-signal sweep, the power by block, the comparator's offset, the mismatch spread and the crossed corners are in the datasheet.

## Getting started

On a fresh machine with the tools below, two commands build and check everything you need:

```
make typ     # builds the offset search, runs the wake-up and conversion transient at typ, writes doc/plots/chain_typ.png
make test    # the offset-search testbench under Icarus and Verilator, the layout, and the pytest cases
```

`make typ` took about 4.5 minutes on this machine for commit 548b8de, with `make curves` running beside it. It runs the typical corner and, for the high-rail row, the same corner at 2.75 V, and prints each LO as it starts and ends. `make model` takes under 2 minutes.

`make tables` sweeps the kit devices for the gm/ID and fT tables that the sizing comments cite (`doc/plots/tables_*.png`, written by `scripts/tables.py`). `make layout` draws the six leaves (the LNA's two, the mixer, the trim DAC, the buffer and the comparator) into `build/gds/` and redraws their pictures in `doc/plots/`, and `make pex` runs DRC, LVS and the extracted block rows of their five configurations. `make latchup` measures how far each part of N+Activ in the six leaves lies from a substrate tie, against the 20 um of rule LU.b (`scripts/latchup.py`); `make test` runs it too. `make corners` runs the whole sign-off of the chain. `make crossed` runs the shortest bench of each block at the crossed corners of process, rail, temperature and passives, outside CI. `make mismatch` runs `wake` on 10 mismatch samples at fast, with `scripts/mismatch.toml`, beside `comparator_offset` with the mismatch that each of those samples draws, and prints its table, outside CI. It takes about half an hour on two cores. `make linearity` runs the finer compression sweep at typ, slow, fast and at ss, 2.75 V, 0 C (`scripts/linearity.toml`) and draws `doc/plots/linearity.png`. `make settle-wait` records how soon the output offset settles on wake-up with the search held at mid code, on the 10 slow samples of sign-off (`benches/offset_settle.sp`), which sets the search's settle wait. `make wake-compare` runs the `wake` bench and its reference setting (`python3 -m benches.wake --reference`) on the slow and fast samples of sign-off, so that you can check that the cheaper setting ends every sample on the same code and within 0.5 mV. `make model` builds the receiver model from block simulations at typ, compares it with the transistors, prints its figures and draws `doc/plots/model_typ.png`.

## Including the macro

The macro (`mosprism_rx` in `ip/mosprism_rx.spice`) includes the LNA level (`ip/lna.spice`) from its own folder, and every leaf is a netlist of its own. To simulate the macro in a deck of your own, copy the kit's `libs.tech/ngspice/.spiceinit` into the folder you run ngspice in, with `PDK_ROOT` and `PDK=ihp-sg13g2` set, so that the OSDI models load and the model and standard-cell folders are on the source path. Then load the models, the kit's standard cells, every leaf and the macro, in this order (paths from the root of this checkout):

```
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_stdcell.spice
.include ip/lna_amp.spice
.include ip/lna_feedback.spice
.include ip/mixer.spice
.include ip/trim_dac.spice
.include ip/buffer.spice
.include ip/comparator.spice
.include ip/power_switch.spice
.include ip/bias.spice
.include ip/ls_up.spice
.include ip/ls_down.spice
.include ip/mosprism_rx.spice
```

`tests/test_macro_include.py` runs an operating point of the macro from exactly these lines, with the rail switched on and the trim at mid code. It takes about 4 s.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. `signoff run signoff/mosprism.toml` judges every row of the specification over corners and mismatch, and its last line is its verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends SIGNOFF OPEN.

It also needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog, Verilator, KLayout with a Python that imports its `klayout` module at `$PYTHON_EXE`, OpenROAD-flow-scripts at `$FLOW_HOME`, and the IHP SG13G2 PDK at `$PDK_ROOT`. Python 3 with numpy, matplotlib and pytest is installed by `make setup`.

## Files

Each block has one netlist in `ip/`. The drawn leaves also have a layout script in `layout/` and a configuration of their own in `signoff/`, whose row judges the block alone, and every bench of the chain in `signoff/mosprism.toml` simulates them extracted.

| Block | Netlist | Layout script | Configuration | Benches |
|---|---|---|---|---|
| LNA | `ip/lna.spice` holding `ip/lna_amp.spice` and `ip/lna_feedback.spice` | `layout/lna_amp.py`, `layout/lna_feedback.py` | `signoff/lna.toml` | `lna_gain`, `stab`, `sparam`, `noise` |
| mixer (I and Q) | `ip/mixer.spice` | `layout/mixer.py` | `signoff/mixer.toml` | `mixer_gain` |
| trim DAC | `ip/trim_dac.spice` | `layout/trim_dac.py` | `signoff/trim_dac.toml` | `dac_dnl` |
| buffer | `ip/buffer.spice` | `layout/buffer.py` | `signoff/buffer.toml` | `buffer_gain` |
| comparator | `ip/comparator.spice` | `layout/comparator.py` | `signoff/comparator.toml` | `comparator_offset`, `decision_path` |
| bias | `ip/bias.spice` | | `signoff/mosprism.toml` | `power`, `startup` |
| power switch | `ip/power_switch.spice` | | `signoff/mosprism.toml` | `startup`, `power`, `wake` |
| level shifters | `ip/ls_up.spice`, `ip/ls_down.spice` | | `signoff/mosprism.toml` | `wake`, `decision_path` |
| offset search | `rtl/offset_search.sv` | routed by `scripts/flow.sh` | `signoff/mosprism.toml` | `logic`, `flow` |
| macro | `ip/mosprism_rx.spice` | | `signoff/mosprism.toml` | `conv`, `wake`, `chain`, `settle`, `power`, `linearity`, `model` |

The benches are in `benches/`: plain ngspice decks, and Python command benches that write their decks and run them through `benches/spice.py`. The test fixtures are include files there with the macro's own net names (`rx_static.inc` for the enabled macro with static logic, `rx_harness.inc` for the macro with its offset search, `lna_fixture.inc` and `mixer_fixture.inc` for a block as the macro holds it, and the sources and loads they include). The other folders hold the receiver model (`model/`), the scripts that make tables, plots and the routed logic, and the latch-up check (`scripts/`), the pytest cases, logic testbenches and planted faults (`tests/`), and the documents and plots (`doc/`).

The datasheet is `doc/datasheet.rst`. The review of the plan is in `doc/design_review.rst`, and the failures met on the way are in `doc/design_notes.rst`.

## Known issues

- The sign-off command's DRC runs the kit's KLayout deck, whose rule LU.b (SG13G2 Layout Rules, 7.2 Latch-up: every part of N+Activ in PWell within 20 um of a substrate tie) flags an N+Activ shape only when no part of it is within reach, so a long finger with one end near a tie passes there whatever the rest. The project's own check, `scripts/latchup.py`, measures every part, and the pytest cases run it on the six drawn leaves; its figures are in the datasheet's Layout section. A cell that it fails would be listed here by its check's name, such as `buffer:drc:buffer/LU.b`, with its figure; none is.

## Continuous integration

`.ci/run` installs the Python packages, builds the offset search, draws the layout, runs `make test`, then `signoff run` on every configuration in `signoff/` with one simulation a core, prints `signoff/pending`, and prints its wall time and CPU time at its end. The clean-clone run of commit e0b6ad5 took 38.9 minutes of wall time on this 8-core machine, eight simulations at a time with nothing else running, and printed 243.8 CPU minutes. By its run folders `wake` took 133.2 minutes in 45 runs, `linearity` 31.2 in four, `chain` 17.6, `comparator_offset` 8.8 in 60 (in `signoff/comparator.toml`), `settle` 8.5, `model` 8.3, `power` 6.1, `conv` 5.4, `dac_dnl` 5.0 in 30, `startup` 4.9 and `decision_path` 2.1 in 13. The clean-clone run of commit 9352ddf, the same benches on the same circuits but for the substrate ties, took 46.2 minutes and 293.7 CPU minutes, and two before the faster comparator, of commits 34f7e63 and ec9c053, took 46.5 and 49.1 minutes, so the machine's own speed moves by up to a fifth from run to run. On a machine of 2 cores the same run would take about two hours.
