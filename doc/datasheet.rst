Mosprism datasheet
==================

Mosprism converts the 3 to 10 GHz response of a liquid sensor to a dc-free 100 to 900 MHz baseband. The LO sits 100 to 900 MHz below the excitation, so every wanted tone lands between 100 and 900 MHz and nothing of interest lies at dc. An LNA on npn13G2 feeds two Gilbert mixers (I and Q). The I path carries a 6-bit trim DAC at its mixer loads and an emitter-follower buffer that drives 1 kohm differential with 0.5 pF a side. On every rising edge of EN the macro powers up its switched rail and runs an offset search that nulls the output, and CAL_DONE is asserted when the trim code is final.

The LNA and the mixer are drawn. Every sign-off bench simulates their extracted layouts, and the other blocks as schematics with estimated wire loads between cells, in ngspice with the kit's models. Each figure on this page names the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VDDA
     - supply
     - 2.25 to 2.75 V
     - analog rail, always on, switched inside to VDDA_SW
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - offset search, DAC switch drivers, level shifters
   * - VSS
     - ground
     -
     - common ground
   * - RFIN
     - input
     - RF
     - single-ended 50 ohm, 3 to 10 GHz, ac-coupled inside
   * - LOIP, LOIN
     - input
     - RF
     - I LO, 2.9 to 9.1 GHz, 50 ohm a side, terminated and ac-coupled inside
   * - LOQP, LOQN
     - input
     - RF
     - Q LO, in quadrature with the I LO
   * - IBIAS
     - input
     - analog
     - 100 uA reference current, sunk to VSS in every mode
   * - CLK
     - input
     - VDDD
     - 200 MHz calibration clock
   * - EN
     - input
     - VDDD
     - high for active; low powers down and clears the search at once
   * - OUTP, OUTN
     - output
     - analog
     - I baseband, 100 to 900 MHz
   * - CAL_DONE
     - output
     - VDDD
     - high once the trim code is final
   * - TRIM[5:0]
     - output
     - VDDD
     - trim code, for readback

In this release the analog macro (``ip/mosprism_rx.spice``) takes the search's outputs (HDR_EN, CMP_EN, HALF, T0 to T5) and gives its decision (DEC) on ports of its own, and the benches close the loop through the RTL in ngspice ``d_cosim``.

Operation
---------

With EN low the header is off and VDDA_SW is pulled to VSS, so only the enable shifter on VDDA draws leakage. When EN rises it is synchronised in two clock cycles, the header enable rises, and the switched rail ramps over about 18 ns (10 to 90%, 28 ns at slow). Every reference is taken from VDDA_SW, so no device sees more than its share of the rail while currents build. The search holds mid code with HALF for ten cycles while the chain settles, then decides six bits from the MSB, two cycles a bit. The comparator evaluates through the whole compare cycle, behind a 0.6 ns low-pass that removes LO ripple from the IF nodes. HALF adds half an LSB to every comparison, so the final code leaves at most half an LSB of residual. CAL_DONE rises on the 24th clock edge after EN, 117.5 ns after it at 200 MHz, and the comparator clock stops.

Timeline from EN rising, as the RTL runs at 200 MHz:

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge after EN
     - Time
   * - header enable
     - 2
     - 7.5 to 10 ns
   * - mid code with HALF, settle wait
     - 3 to 12
     - to 57.5 ns
   * - six bits, 2 cycles each
     - 12 to 24
     - to 117.5 ns
   * - HALF off, CAL_DONE, comparator clock stopped
     - 24
     - 117.5 ns

Blocks
------

The operating points in this table come from the block test decks run with ``signoff sim`` at typ while the blocks were sized, on the schematic. Those decks are not part of the project, so the sign-off run does not repeat them.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Operating point at typ
   * - ``lna_amp``
     - npn13G2 cascode of ten single-emitter devices a side, follower of two, replica mirror through 1 kohm, cmim input capacitor (drawn)
     - Q1 and Q2 at 3.9 mA, follower at 1 mA
   * - ``lna_feedback``
     - rppd feedback resistor with cmim in series (drawn)
     - about 290 ohm
   * - ``mixer``
     - npn13G2 RF pair with 38 ohm degeneration, npn13G2 quad, 600 ohm rppd loads, lv nmos tail of 20 um fingers, 50 ohm LO terminations to VLO (drawn)
     - 2 mA tail from 200 uA, 0.60 V across each load in the ``startup`` bench at typ
   * - ``trim_dac``
     - lv nmos binary sinks of 1 um by 4 um fingers, lv nmos steering pairs, hv nmos cascodes, one spare unit for HALF
     - 3.4 uA unit, 63 units steered between IFP and IFN
   * - ``buffer``
     - npn13G2 followers (Nx 4), hv nmos sinks, shared 100 ohm collector drop
     - 2 mA a side from 300 uA
   * - ``comparator``
     - 0.6 ns rppd and cmim low-pass, StrongARM on hv devices with a 96 um by 1.5 um pmos pair, NOR latch
     - 0.2 mA while clocked
   * - ``power_switch``
     - 2 mm hv pmos header, soft start through rppd, rail pull-down, enable shifter on VDDA
     - about 50 mV drop at 17 mA
   * - ``bias``
     - hv mirrors from IBIAS, VCAS divider at 0.78 of the rail, VRF npn follower from 0.9 of the rail, VLO 0.6 V under the rail from 500 ohm rppd carrying 1.2 mA mirrored from a copy of the mixer reference
     - 100 uA to the LNA, 200 uA to each mixer and to the VLO reference, 300 uA to the buffer, 68 uA to the DAC
   * - ``ls_up``, ``ls_down``
     - lv inputs under hv cascodes with hv pmos cross-coupling; an hv inverter on VDDD
     - under 300 ps at slow

Layout
------

The LNA and the mixer are drawn as three leaves by the KLayout scripts in ``layout/`` (``make layout``), from the kit's PCells and its fixed single-emitter npn13G2 cell. In ``lna_amp`` the ten Q1 and ten Q2 devices stand in two rows, each Q1 under its Q2, so that the cascode node is a short vertical run, and the replica sits at the end of Q1's row. ``lna_feedback`` holds Rf and Cf and abuts the amplifier's input and output. In the mixer the quad and the RF pair share the cell's axis, the loads are interdigitated between two dummies, and the IF and LO lines are mirrored about the axis. The wires between cells keep estimated loads, sized from the floorplan in ``ip/lna.spice`` and ``ip/mosprism_rx.spice``.

Each drawn block has a configuration of its own with one row on the block alone. The figures below are from ``signoff run`` of ``signoff/lna.toml`` and ``signoff/mixer.toml`` in the CI run of this release, on the extracted layouts, with zero DRC errors and an LVS match for every cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring
     - Block row
     - Worst
     - At
   * - ``lna_amp``
     - 8621 um²
     - 157 fF
     - LNA gain, 3 to 10 GHz, both mixers as load, at least 10 dB
     - 12.3 dB
     - fast
   * - ``lna_feedback``
     - 1585 um²
     - 26 fF
     - (with ``lna_amp``)
     -
     -
   * - ``mixer``
     - 9478 um²
     - 148 fF
     - conversion gain, IF of 100 to 900 MHz, DAC and buffer as load, at least 7.5 dB
     - 9.95 dB
     - slow

.. image:: plots/layout_lna_amp.png

.. image:: plots/layout_lna_feedback.png

.. image:: plots/layout_mixer.png

Results
-------

The figures are from the extracted LNA and mixer, with the other blocks as schematics and estimated wire loads between cells, printed by the clean-clone ``.ci/run`` of this release. The worst corner of typ, slow and fast is given, or the worst mismatch sample where the row has samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Bench
   * - Conversion gain, LNA and mixer extracted
     - at least 15 dB
     - 21.7 dB
     - fast
     - ``conv``
   * - S11 from 50 ohm, 3 to 10 GHz, LNA and mixer extracted
     - at most -7 dB
     - -11.7 dB
     - fast
     - ``sparam``
   * - LNA noise figure, 3 to 10 GHz, 290 K source, LNA and mixer extracted
     - at most 5 dB
     - 4.10 dB
     - fast
     - ``noise``
   * - Residual output offset after calibration, 30 mismatch samples at typ
     - at most 15 mV
     - 5.47 mV
     - typ sample 4
     - ``wake``
   * - Residual output offset after calibration, 10 mismatch samples at slow
     - at most 15 mV
     - 3.51 mV
     - slow sample 5
     - ``wake``
   * - Residual output offset after calibration, each corner
     - at most 15 mV
     - 1.45 mV
     - slow
     - ``wake``
   * - Enable to calibration done
     - at most 150 ns
     - 117.6 ns
     - slow
     - ``wake``
   * - Enable to gain within 1 dB of final
     - at most 150 ns
     - 99.5 ns
     - slow
     - ``settle``
   * - Active power, both rails
     - at most 50 mW
     - 47.6 mW
     - typ
     - ``power``
   * - Analog-rail power-down current
     - at most 2 uA
     - 0.0353 uA
     - fast
     - ``power``
   * - Highest npn collector-emitter voltage
     - at most 1.5 V
     - 1.32 V
     - fast
     - ``chain``
   * - Highest npn collector-emitter voltage, ss, 0 C and 2.75 V (own row)
     - at most 1.5 V
     - 1.34 V
     - slow vdd=2.75
     - ``chain``
   * - Closed-loop conversion gain after wake-up and calibration, typ
     - at least 15 dB
     - 22.3 dB
     - typ
     - ``chain``
   * - Closed-loop conversion gain after wake-up and calibration, every corner
     - at least 15 dB
     - 21.6 dB
     - fast
     - ``chain``
   * - Least phase margin (LNA loop, RFIN open and 50 ohm)
     - at least 45 deg
     - 88.7 deg
     - typ
     - ``stab``
   * - Least bias after either supply order
     - at least 0.9
     - 1.00
     - fast
     - ``startup``
   * - Model against transistors
     - at most 1 dB
     - not built
     -
     - ``model``
   * - Offset search testbench failures, Icarus and Verilator
     - 0
     - 0
     - RTL
     - ``logic``
   * - Unknown outputs after reset
     - 0
     - 0
     - RTL
     - ``logic``
   * - Routed logic setup slack, slow and fast, 5% derate
     - at least 0 ns
     - 1.50 ns
     -
     - ``flow``
   * - Routed logic hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.0998 ns
     -
     - ``flow``
   * - Routed logic violations
     - 0
     - 0
     -
     - ``flow``
   * - Offset before trim (printed only), 30 samples at typ
     - at most 100 mV
     - 23.8 mV
     - typ sample 13
     - ``wake``
   * - Conversion gain ripple (stretch)
     - at most 2 dB
     - 0.735 dB
     - slow
     - ``conv``
   * - Group delay variation (stretch)
     - at most 50 ps
     - 16.3 ps
     - fast
     - ``conv``

The crossed corners are in the design notes. The spread of the ``wake`` samples, from the same run:

.. list-table::
   :header-rows: 1

   * - Samples
     - Residual, least and greatest
     - Residual, sigma
     - Offset before trim, greatest
   * - 30 at typ
     - 0.81 and 5.47 mV
     - 1.28 mV
     - 23.8 mV
   * - 10 at slow
     - 1.38 and 3.51 mV
     - 0.67 mV
     - 12.7 mV

Conversion gain of the five tones against IF at the three LOs, and S11 and the LNA noise figure across the band, at typ with the LNA and mixer extracted, from ``make curves`` (``scripts/plot_curves.py``). They read the same worst figures as the CI run at typ (22.4 dB, -12.8 dB and 3.78 dB).

.. image:: plots/conversion_gain_typ.png

.. image:: plots/s11_nf_typ.png

Wake-up and conversion at typ, from ``make typ`` (the ``chain`` bench): the switched rail, the trim code, and the output through power-down, wake-up, calibration and five tones from 130 ns.

.. image:: plots/chain_typ.png

The device tables behind the sizing, from ``make tables`` (``scripts/tables.py``, typical corner):

.. image:: plots/tables_npn13g2.png
