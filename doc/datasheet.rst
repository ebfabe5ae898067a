Mosprism datasheet
==================

Mosprism converts the 3 to 10 GHz response of a liquid sensor to a dc-free 100 to 900 MHz baseband. The LO sits 100 to 900 MHz below the excitation, so every wanted tone lands between 100 and 900 MHz and nothing of interest lies at dc. An LNA on npn13G2 feeds two Gilbert mixers (I and Q). The I path carries a 6-bit trim DAC at its mixer loads and an emitter-follower buffer that drives 1 kohm differential with 0.5 pF a side. On every rising edge of EN the macro powers up its switched rail and runs an offset search that nulls the output, and CAL_DONE is asserted when the trim code is final.

The LNA, the mixer, the trim DAC, the buffer and the comparator are drawn as six leaves. Every sign-off bench simulates their extracted layouts, and the bias block, power switch and level shifters as schematics, with estimated wire loads between cells, in ngspice with the kit's models. Each figure on this page names the run that made it.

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
     - I LO, 2.9 to 9.1 GHz, 50 ohm a side, terminated and ac-coupled inside. Every figure here was run with a sine of 0.6 V peak open-circuit from 50 ohm on each pin (about -0.5 dBm available). A stronger LO is not covered by any bench here.
   * - LOQP, LOQN
     - input
     - RF
     - Q LO, in quadrature with the I LO and at the same level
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

While you hold EN low, the header is off and VDDA_SW is pulled to VSS, so only the enable shifter on VDDA draws leakage. Start the LO at its final frequency and level before you raise EN, and keep it running while EN is high, because the search nulls the offset with the LO running. When you raise EN, it is synchronised in two clock cycles and the header enable rises. The header gate is then pulled at once to about one threshold under VDDA, so the switched rail reaches 10% of its value 6 to 12 ns after the header enable and ramps over 16 to 20 ns (10 to 90%), and once the header leaves saturation its gate is pulled to VSS, so the rail settles without a long tail. Every reference is taken from VDDA_SW, so no device sees more than its share of the rail while currents build. The search holds mid code with HALF for nine cycles while the chain settles, compares the top bit in the next cycle, then decides the other five bits, two cycles a bit. The comparator evaluates through the whole compare cycle, behind a 0.6 ns low-pass that removes LO ripple from the IF nodes, and the search takes its decision at the clock edge that ends the cycle. HALF adds half an LSB to every comparison, so the final code leaves at most half an LSB of residual. CAL_DONE rises on the 22nd clock edge after EN, 107.5 ns after it at 200 MHz when EN rises half a period before an edge, and the comparator clock stops. You can take the baseband from OUTP and OUTN from then on, and read the final code on TRIM[5:0].

Timeline from EN rising half a clock period before an edge, as the RTL runs at 200 MHz:

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge after EN
     - Time
   * - header enable
     - 2
     - 7.5 ns
   * - mid code with HALF, settle wait
     - 2 to 11
     - to 52.5 ns
   * - top bit compared at mid code
     - 11 to 12
     - to 57.5 ns
   * - five more bits, 2 cycles each
     - 12 to 22
     - to 107.5 ns
   * - HALF off, CAL_DONE, comparator clock stopped
     - 22
     - 107.5 ns

The search's outputs reach their pins up to 1 ns after the clock edge at slow, so CAL_DONE comes up to 1 ns after the times above. A decision counts only if it reaches DEC before the edge that ends its compare cycle, less the search's input path and setup. At slow the comparator path and the routed search share that cycle as follows, for a decision 1 mV past the trip point that changes the held one:

.. list-table::
   :header-rows: 1

   * - Compare cycle at slow, from the clock edge that raises CMP_EN
     - Time
     - Budget
     - Source
   * - CMP_EN at its pin, at the latest (the search's latest output)
     - 0.94 ns
     - 1 ns
     - ``flow``, routed search, 5% derate
   * - DEC at its pin, at the latest, through the kit buffer, ls_up, the comparator, ls_down and the inverter
     - 3.89 ns
     - 3.2 ns after CMP_EN
     - ``decision_path``, comparator extracted
   * - latest DEC that the search takes
     - 4.56 ns
     - 0.5 ns ahead of the edge
     - ``flow``, routed search, 5% derate

The flow times the search with the comparator path at its 3.2 ns budget, and the ``wake`` benches co-simulate it with every output 1 ns after the clock edge and with DEC taken 0.5 ns ahead of it. The times are from the ``flow`` and ``decision_path`` benches in the CI run of commit e0b6ad5.

The settle wait comes from ``make settle-wait``: with the search held at mid code, the output offset of eight of the ten slow mismatch samples of sign-off stays within 1 mV of its value 100 ns later from 52.5 ns after EN or sooner, and the other two reach it at 55 ns with the 2.9 GHz LO (design notes, Faster wake-up).

Blocks
------

The currents are the design values of the mirrors in the bias block. The node voltages of the mixer and DAC are from the rest point that the ``model`` bench solved at typ with the mixer extracted, at mid code with HALF and no LO, in the release before the buffer and bias changes of this one (``make model``, ``rest.log`` in its run folder). The LNA's currents are from the decks that sized it on the schematic, which are not part of the project.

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
     - 2 mA tail from 200 uA; tail at 0.50 V, RF-pair emitters at 0.56 V, quad emitters at 1.00 V, IF nodes at 1.79 V
   * - ``trim_dac``
     - lv nmos binary sinks of 1 um by 4 um fingers, each bit from 1 up as two halves about the array's centre, reference diode in the same fingers, lv nmos steering pairs, hv nmos cascodes, one spare unit for HALF, kit inverters for the complements (drawn)
     - 3.4 uA unit, 63 units steered between IFP and IFN; switch sources at 0.55 V
   * - ``buffer``
     - four single-emitter npn13G2 followers a side, hv nmos sinks in 40 um fingers, shared 132 ohm collector drop (drawn)
     - 2 mA a side from 300 uA
   * - ``comparator``
     - 0.6 ns rppd and cmim low-pass, StrongARM on hv devices with a pmos pair of 16 single-finger devices of 12 um by 0.75 um a side in a common centroid, an 18 um tail with a 2 uA trickle, matched inverters on the latch outputs, NAND hold latch split beside them (drawn)
     - 0.2 mA while clocked
   * - ``power_switch``
     - 2 mm hv pmos header, gate pre-pulled to a replica pmos level on enable, soft start through rppd, gate pulled to VSS once the header leaves saturation, rail pull-down, enable shifter on VDDA
     - about 50 mV drop at 17 mA
   * - ``bias``
     - hv mirrors from IBIAS, VCAS divider at 0.78 of the rail, VRF npn follower from 0.9 of the rail, each VLO from a 690 ohm rppd carrying the current of a replica of one RF-pair half on its mixer's tail mirror
     - 100 uA to the LNA, 200 uA to each mixer, 300 uA to the buffer, 68 uA to the DAC; 1.0 mA in each VLO replica
   * - ``ls_up``, ``ls_down``
     - lv inputs under hv cascodes with hv pmos cross-coupling; an hv inverter on VDDD
     - under 300 ps at slow

Layout
------

Six leaves are drawn by the KLayout scripts in ``layout/`` (``make layout``), from the kit's PCells, its fixed single-emitter npn13G2 cell and, in the DAC, its ``sg13g2_inv_1`` cell, with the wiring drawn as explicit shapes on the shared helpers of ``layout/kit.py``. In ``lna_amp`` the ten Q1 and ten Q2 devices stand in two rows, each Q1 under its Q2, so that the cascode node is a short vertical run, and the replica sits at the end of Q1's row. ``lna_feedback`` holds Rf and Cf and abuts the amplifier's input and output. In the mixer the quad and the RF pair share the cell's axis, the loads are interdigitated between two dummies, and the IF and LO lines are mirrored about the axis.

The offset path is drawn for matching. In ``trim_dac`` every sink, the HALF unit and the reference diode are 1 um by 4 um fingers in two rows with a dummy at each end, each bit from 1 up is split into two halves placed point-symmetrically about the array's centre, bit 0 and HALF sit on the axis, and the steering pairs and cascodes above the array are mirrored so that IFP and IFN match. In ``comparator`` the pmos input pair is a common centroid of 16 single-finger devices a side with dummies at the row ends, the latch and reset devices are mirrored about the cell's axis, every matched net is wired on its own side of it, and the input filters are mirrored. In ``buffer`` the two followers are four single-emitter devices a side, mirrored about the axis, over sinks of ten 40 um fingers. Substrate ties keep every part of N+Activ within 20 um of one (SG13G2 Layout Rules, 7.2 Latch-up, LU.b): in ``buffer`` a tie runs up each gap between the sinks and their reference, in ``lna_amp`` one runs up beside the follower sink, and in ``trim_dac`` one sits above each cascode, besides the ties under the rails and the npn rings. The wires between cells keep estimated loads, sized from the floorplan in ``ip/lna.spice`` and ``ip/mosprism_rx.spice``.

Each drawn block has a configuration of its own with one row on the block alone, and every bench of ``signoff/mosprism.toml`` simulates all six leaves extracted. The figures below are from ``signoff run`` of each configuration in the clean-clone CI run of commit e0b6ad5, with zero DRC errors and an LVS match for every cell, and the farthest part of N+Activ from a substrate tie from ``make latchup`` on the same commit (LU.b, at most 20 um). The device counts are of the extracted netlists, dummies included.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring
     - Farthest N+Activ from a tie
     - Devices
     - Block row
     - Worst
     - At
   * - ``lna_amp``
     - 8621 um²
     - 157 fF
     - 19.41 um
     - 8 MOS, 23 npn
     - LNA gain, 3 to 10 GHz, both mixers as load, at least 10 dB
     - 12.3 dB
     - fast
   * - ``lna_feedback``
     - 1585 um²
     - 26 fF
     - no N+Activ
     - 1 rppd, 1 MIM
     - (with ``lna_amp``)
     -
     -
   * - ``mixer``
     - 9478 um²
     - 148 fF
     - 11.10 um
     - 11 MOS, 6 npn
     - conversion gain, IF of 100 to 900 MHz, DAC and buffer as load, at least 7.5 dB
     - 9.97 dB
     - slow
   * - ``trim_dac``
     - 10657 um²
     - 572 fF
     - 15.82 um
     - 130 MOS
     - DNL over the 64 codes, 10 mismatch samples, at most 0.5 LSB
     - 0.229 LSB
     - slow sample 7
   * - ``buffer``
     - 4763 um²
     - 261 fF
     - 15.30 um
     - 22 MOS, 8 npn
     - gain, 100 to 900 MHz, into 1 kohm and 0.5 pF a side, at least -1 dB
     - -0.49 dB
     - slow
   * - ``comparator``
     - 9777 um²
     - 348 fF
     - 6.66 um
     - 73 MOS
     - input-referred offset, 3 sigma about the mean over 20 mismatch samples, at most 4.5 mV
     - 3.76 mV (mean less 3 sigma -2.25 mV)
     - fast

.. image:: plots/layout_lna_amp.png

.. image:: plots/layout_lna_feedback.png

.. image:: plots/layout_mixer.png

.. image:: plots/layout_trim_dac.png

.. image:: plots/layout_buffer.png

.. image:: plots/layout_comparator.png

Results
-------

Every figure in this table was printed by the clean-clone ``.ci/run`` of commit e0b6ad5. "Six leaves extracted" means a figure of the whole chain, in ``signoff run signoff/mosprism.toml``, with the LNA's two leaves, the mixer, the trim DAC, the buffer and the comparator simulated from their extracted layouts, and the bias block, power switch and level shifters as schematics, with estimated wire loads between cells. A block's own row judges that block alone, extracted, in its own configuration. The worst corner of typ, slow and fast is given, or the worst mismatch sample where the row has samples. Rows marked "own row" are the project's own, in ``signoff/mosprism.toml``, and rows marked "own configuration" are in the configuration of their block. Conversion gain is the voltage gain from the incident wave at RFIN (half the open-circuit voltage of the 50 ohm source) to OUTP − OUTN, into 1 kohm differential and 0.5 pF a side.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - At
     - Bench
     - Source
   * - Conversion gain
     - at least 15 dB
     - 21.7 dB
     - fast
     - ``conv``
     - six leaves extracted
   * - S11 from 50 ohm, 3 to 10 GHz
     - at most -7 dB
     - -11.9 dB
     - fast
     - ``sparam``
     - six leaves extracted
   * - LNA noise figure, 3 to 10 GHz, 290 K source
     - at most 5 dB
     - 4.09 dB
     - fast
     - ``noise``
     - six leaves extracted
   * - Residual output offset after calibration, 30 mismatch samples at typ
     - at most 15 mV
     - 3.45 mV
     - typ sample 3
     - ``wake``
     - six leaves extracted
   * - Residual output offset after calibration, 10 mismatch samples at slow
     - at most 15 mV
     - 3.22 mV
     - slow sample 4
     - ``wake``
     - six leaves extracted
   * - Residual output offset after calibration, 2 mismatch samples at fast (own row)
     - at most 15 mV
     - 3.16 mV
     - fast sample 2
     - ``wake``
     - six leaves extracted
   * - Residual output offset after calibration, each corner
     - at most 15 mV
     - 1.50 mV
     - slow
     - ``wake``
     - six leaves extracted
   * - Enable to calibration done
     - at most 150 ns
     - 108.6 ns
     - slow
     - ``wake``
     - six leaves extracted
   * - Enable to calibration done (own row)
     - at most 110 ns
     - 108.6 ns
     - slow
     - ``wake``
     - six leaves extracted
   * - Enable to gain within 1 dB of final
     - at most 150 ns
     - 90.5 ns
     - slow
     - ``settle``
     - six leaves extracted
   * - Active power, both rails
     - at most 50 mW
     - 44.4 mW
     - typ
     - ``power``
     - six leaves extracted
   * - Active power at typ (own row)
     - at most 45 mW
     - 44.4 mW
     - typ
     - ``power``
     - six leaves extracted
   * - Active power at every corner (own row, open)
     - at most 50 mW
     - 53.7 mW, missed
     - fast
     - ``power``
     - six leaves extracted
   * - Active power at ss, 0 C and 2.75 V (own row)
     - at most 50 mW
     - 48.9 mW
     - slow vdd=2.75
     - ``power``
     - six leaves extracted
   * - Analog-rail power-down current
     - at most 2 uA
     - 0.0359 uA
     - fast
     - ``power``
     - six leaves extracted
   * - Highest npn collector-emitter voltage
     - at most 1.5 V
     - 1.312 V
     - fast
     - ``chain``
     - six leaves extracted
   * - Highest npn collector-emitter voltage, ss, 0 C and 2.75 V (own row)
     - at most 1.5 V
     - 1.417 V
     - slow vdd=2.75
     - ``chain``
     - six leaves extracted
   * - Highest npn collector-emitter voltage on wake-up, 30 samples at typ (own row)
     - at most 1.5 V
     - 1.249 V
     - typ sample 26
     - ``wake``
     - six leaves extracted
   * - Highest npn collector-emitter voltage on wake-up, 10 samples at slow (own row)
     - at most 1.5 V
     - 1.304 V
     - slow sample 3
     - ``wake``
     - six leaves extracted
   * - Highest npn collector-emitter voltage on wake-up, 2 samples at fast (own row)
     - at most 1.5 V
     - 1.317 V
     - fast sample 1
     - ``wake``
     - six leaves extracted
   * - Input 1 dB compression point, lower LO (own row)
     - at least -27 dBm
     - -22.54 dBm
     - slow, 9.1 GHz
     - ``linearity``
     - six leaves extracted
   * - Highest npn collector-emitter voltage, one tone up to -22 dBm (own row)
     - at most 1.5 V
     - 1.331 V
     - fast
     - ``linearity``
     - six leaves extracted
   * - The same at ss, 0 C and 2.75 V (own row)
     - at most 1.5 V
     - 1.379 V
     - slow vdd=2.75
     - ``linearity``
     - six leaves extracted
   * - Closed-loop conversion gain after wake-up and calibration, typ
     - at least 15 dB
     - 22.3 dB
     - typ
     - ``chain``
     - six leaves extracted
   * - Closed-loop conversion gain after wake-up and calibration, every corner
     - at least 15 dB
     - 21.5 dB
     - fast
     - ``chain``
     - six leaves extracted
   * - Least phase margin (LNA loop, RFIN open and 50 ohm)
     - at least 45 deg
     - 69.6 deg
     - slow
     - ``stab``
     - six leaves extracted
   * - Least bias after either supply order
     - at least 0.9
     - 1.00
     - fast
     - ``startup``
     - six leaves extracted
   * - Model conversion gain against the transistors
     - at most 1 dB
     - 0.396 dB
     - slow
     - ``model``
     - model against the extracted leaves
   * - LNA gain, 3 to 10 GHz, both mixers as load (own configuration)
     - at least 10 dB
     - 12.3 dB
     - fast
     - ``lna_gain``
     - LNA alone, extracted
   * - Mixer conversion gain, IF of 100 to 900 MHz (own configuration)
     - at least 7.5 dB
     - 9.97 dB
     - slow
     - ``mixer_gain``
     - mixer alone, extracted
   * - Trim DAC DNL over the 64 codes, 10 samples at each corner (own configuration)
     - at most 0.5 LSB
     - 0.229 LSB
     - slow sample 7
     - ``dac_dnl``
     - DAC alone, extracted
   * - Buffer gain, 100 to 900 MHz, into 1 kohm and 0.5 pF a side (own configuration)
     - at least -1 dB
     - -0.49 dB
     - slow
     - ``buffer_gain``
     - buffer alone, extracted
   * - Comparator offset, 3 sigma about the mean, 20 samples at each corner (own configuration)
     - at most 4.5 mV
     - 3.76 mV (mean less 3 sigma -2.25 mV)
     - fast
     - ``comparator_offset``
     - comparator alone, extracted
   * - Offset search testbench failures, Icarus and Verilator
     - 0
     - 0
     -
     - ``logic``
     - RTL
   * - Unknown outputs after reset
     - 0
     - 0
     -
     - ``logic``
     - RTL
   * - Routed logic setup slack, slow and fast, 5% derate, comparator path at its 3.2 ns budget
     - at least 0 ns
     - 0.432 ns
     -
     - ``flow``
     - routed logic
   * - Routed logic hold slack, slow and fast, 5% derate
     - at least 0 ns
     - 0.0975 ns
     -
     - ``flow``
     - routed logic
   * - Routed logic violations
     - 0
     - 0
     -
     - ``flow``
     - routed logic
   * - Comparator path, CMP_EN to DEC, each corner (own row)
     - at most 3.2 ns
     - 2.95 ns
     - slow
     - ``decision_path``
     - comparator extracted, shifters and kit gates as schematics
   * - Comparator path, CMP_EN to DEC, 10 mismatch samples at slow (own row)
     - at most 3.2 ns
     - 2.96 ns
     - slow sample 4
     - ``decision_path``
     - comparator extracted, shifters and kit gates as schematics
   * - Routed logic's latest output after the clock edge, slow and fast, 5% derate (own row)
     - at most 1 ns
     - 0.945 ns
     -
     - ``flow``
     - routed logic
   * - Routed logic's lead for DEC before the clock edge, slow and fast, 5% derate (own row)
     - at most 0.5 ns
     - 0.438 ns
     -
     - ``flow``
     - routed logic
   * - Offset before trim (printed only), 30 samples at typ
     - at most 100 mV
     - 14.6 mV
     - typ sample 3
     - ``wake``
     - six leaves extracted
   * - Conversion gain ripple (stretch)
     - at most 2 dB
     - 0.630 dB
     - fast
     - ``conv``
     - six leaves extracted
   * - Group delay variation (stretch)
     - at most 50 ps
     - 15.9 ps
     - fast
     - ``conv``
     - six leaves extracted
   * - Input third-order intercept, lower LO (stretch)
     - at least -17 dBm
     - -14.41 dBm
     - slow, 9.1 GHz
     - ``linearity``
     - six leaves extracted
   * - Chain noise figure with the image folded, estimate (stretch)
     - at most 9.5 dB
     - 11.3 dB, missed
     - fast
     - ``model``
     - model from the extracted leaves' blocks

The run ended SIGNOFF OPEN, because the project's own active-power row at every corner is missed at fast (ff, 2.75 V, 85 C) and stands in ``signoff/pending``. Every other row passed, and the specification's active-power row, at typ, is met. The five configurations of the drawn blocks ended SIGNOFF PASS in the same run, and their rows are also in Layout above.

Large signal
~~~~~~~~~~~~

The ``linearity`` bench drives the static macro (header closed, trim at mid code, comparator stopped) with one tone at LO + 500 MHz stepped in input power and with two tones at LO + 400 and LO + 500 MHz, whose third-order products fall at LO + 300 and LO + 600 MHz. The compression point is interpolated in power where the gain has fallen 1 dB below its -40 dBm value, and the intercept is extrapolated from the smallest two-tone step at a slope of 3 dB a dB. The collector-emitter voltage of every npn is read over every step up to -22 dBm. The finer sweep below is from ``make linearity`` on the extracted LNA and mixer with the other blocks as schematics (``scripts/linearity.toml``), outside CI, run on commit df1736d, before the DAC, buffer and comparator were drawn. The CI setting, with fewer and shorter steps and all six leaves extracted, read the lower compression points -21.89, -22.54 and -21.21 dBm at typ, slow and fast in the CI run of commit e0b6ad5, within 0.15 dB of these, and 1.379 V at ss, 2.75 V, 0 C (Results above).

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB, 2.9 GHz LO
     - P1dB, 9.1 GHz LO
     - IIP3, lower of the two LOs
     - Highest npn VCE up to -22 dBm
   * - typ
     - -20.20 dBm
     - -21.98 dBm
     - -13.39 dBm
     - 1.286 V, buffer follower
   * - slow
     - -20.53 dBm
     - -22.56 dBm
     - -16.21 dBm
     - 1.250 V, LNA Q2
   * - fast
     - -19.57 dBm
     - -21.27 dBm
     - -13.01 dBm
     - 1.331 V, LNA Q1
   * - ss, 2.75 V, 0 C
     - -20.09 dBm
     - -21.99 dBm
     - -13.57 dBm
     - 1.373 V, buffer follower

The high band compresses first, in the LNA, whose follower runs out of sink current on the falling half into the mixers' input capacitance. The intercept read from two tones moves by about 1 dB with the level of the pair, so it is a stretch row only.

.. image:: plots/linearity.png

Power
~~~~~

The analog rail and the logic rail's kit drivers, level shifters and inverters are simulated in the ``power`` bench, over 10 ns from 7.5 ns after CAL_DONE with the LO on. The offset search itself runs as a Verilator model in ngspice and draws nothing from VDDD there, so its share is the routed logic's power at 200 MHz from the flow's final report, with the data at OpenSTA's default activity, at the slow (1.08 V) and fast (1.32 V) libraries. That activity is the tool's default, not one taken from a simulation of the search.

.. list-table::
   :header-rows: 1

   * - Part
     - typ
     - slow
     - fast
     - ss, 2.75 V, 0 C
     - Source
   * - VDDA, every analog block, simulated
     - 17.75 mA, 44.38 mW
     - 15.83 mA, 35.61 mW
     - 19.52 mA, 53.68 mW
     - 17.79 mA, 48.92 mW
     - ``power``, CI
   * - VDDD, kit drivers, inverters and level shifters, simulated
     - 3.6 uA, 4.3 uW
     - 3.4 uA, 3.7 uW
     - 3.8 uA, 5.1 uW
     - 3.5 uA, 3.8 uW
     - ``power``, CI
   * - active power, both rails, simulated (the rows)
     - 44.4 mW
     - 35.6 mW
     - 53.7 mW
     - 48.9 mW
     - ``power``, CI
   * - offset search, routed, at 200 MHz, reported
     -
     - 0.271 mW (library at 1.08 V, 125 C)
     - 0.413 mW (library at 1.32 V, -40 C)
     -
     - ``flow``, CI

The project's own rows hold the active power to 45 mW at typ and to 50 mW at every corner and at ss, 2.75 V and 0 C. The fast corner (ff, 2.75 V, 85 C) is over 50 mW and stands in ``signoff/pending``, because the mixer tails and the LNA draw more there through their own mirrors.

The VDDA current by block, from a copy of the ``power`` deck with a 0 V probe in each block's supply, run on commit df1736d with the DAC, buffer and comparator as schematics (design notes, Power), in mA:

.. list-table::
   :header-rows: 1

   * - Block
     - typ
     - fast
     - ss, 2.75 V, 0 C
   * - LNA
     - 5.77
     - 6.40
     - 5.55
   * - I mixer, with the DAC current in its loads
     - 2.38
     - 2.70
     - 2.45
   * - Q mixer
     - 2.15
     - 2.46
     - 2.22
   * - buffer
     - 4.14
     - 4.28
     - 4.17
   * - VLO references
     - 2.01
     - 2.29
     - 2.09
   * - VRF divider and follower
     - 0.17
     - 0.18
     - 0.18
   * - VCAS divider
     - 0.08
     - 0.10
     - 0.09
   * - bias master and block references
     - 1.01
     - 1.02
     - 1.01
   * - comparator, ls_up and header
     - 0.10
     - 0.14
     - 0.10
   * - VDDA
     - 17.80
     - 19.57
     - 17.85

Comparator offset
~~~~~~~~~~~~~~~~~

The ``comparator_offset`` bench searches the trip point of the drawn comparator alone, through its own input filter, at the input common mode of the macro's outputs at each corner. In ``signoff/comparator.toml`` it clocks the comparator from a source with the edge that ``ls_up`` gives it in the macro and reads the decision at its output, loaded as ``ls_down`` loads it. Each of ten bisection steps is one decision started with the hold latch at the previous decision and read 3.5 ns after CMP_EN, where the search in the macro takes it, and the result is checked 1 mV either side against both held states. The row's figure is the mean plus 3 sigma over 20 fixed-seed samples, at most 4.5 mV. The table gives both sides, and the mean less 3 sigma also lies within 4.5 mV of zero. The table is from the CI run of commit e0b6ad5, with the comparator extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma
     - Mean
     - Mean less and plus 3 sigma
     - Decision time at 1 mV after the clock edge, slowest sample
   * - typ
     - 0.93 mV
     - +0.72 mV
     - -2.07 and +3.51 mV
     - 1.82 ns
   * - slow
     - 0.81 mV
     - +0.56 mV
     - -1.87 and +2.98 mV
     - 2.41 ns
   * - fast
     - 1.00 mV
     - +0.76 mV
     - -2.25 and +3.76 mV
     - 1.60 ns

The pair is 16 single-finger devices of 12 um by 0.75 um a side, because the kit draws each device's length with its own fixed sigma (design notes, Offset loop). Its length and the 18 um tail are set for the decision time at slow, where the tail conducts as a resistor, and a wider tail would cut the pair's gain at fast (design notes, Offset loop). Through the level shifters in the macro the decision at slow reaches DEC 2.93 to 2.96 ns after CMP_EN over ten mismatch samples, against the 3.2 ns budget of the compare cycle (Operation).

Mismatch spread
~~~~~~~~~~~~~~~

The ``wake`` samples of the same run, with fixed seeds. Sigma is the sample standard deviation.

.. list-table::
   :header-rows: 1

   * - Samples
     - Residual, least and greatest
     - Residual, sigma
     - Offset before trim, greatest
     - Highest npn VCE on wake-up
   * - 30 at typ
     - 0.89 and 3.45 mV
     - 0.67 mV
     - 14.6 mV
     - 1.249 V
   * - 10 at slow
     - 1.06 and 3.22 mV
     - 0.70 mV
     - 10.0 mV
     - 1.304 V
   * - 2 at fast
     - 1.71 and 3.16 mV
     - 1.03 mV
     - 8.2 mV
     - 1.317 V

``make mismatch`` runs ten samples at fast, the first two of which are the ones that sign-off runs. It has not been run on this release's circuit, whose LO replicas draw every sample anew. Its run on the previous release's circuit, with the first cut of the comparator, measured every sample, each half at the fine step from 1 ns before EN, with calibration done 107.6 ns after EN in every run. Its worst residual was 8.21 mV (sample 3, at 2.9 GHz):

.. list-table::
   :header-rows: 1

   * - Sample
     - 2.9 GHz: code, before trim, residual (mV)
     - 9.1 GHz: code, before trim, residual (mV)
   * - nominal
     - 31, -0.93, 0.80
     - 32, 1.02, -0.74
   * - 1
     - 28, -11.94, 0.66
     - 29, -9.52, -0.59
   * - 2
     - 26, -19.35, -0.31
     - 27, -16.94, -1.31
   * - 3
     - 34, 1.47, -8.21
     - 34, 3.11, -6.39
   * - 4
     - 28, -14.28, -1.39
     - 29, -12.00, -2.56
   * - 5
     - 35, 10.00, -3.20
     - 36, 11.76, -4.94
   * - 6
     - 34, 9.39, 0.26
     - 35, 11.10, -1.75
   * - 7
     - 37, 19.59, -0.41
     - 38, 21.19, -2.32
   * - 8
     - 36, 15.22, -1.54
     - 36, 17.12, 0.56
   * - 9
     - 29, -5.01, 3.22
     - 30, -2.99, 1.73
   * - 10
     - 28, -12.50, 0.07
     - 28, -10.66, 2.46

The model's estimate of the residual, with the comparator's offset at 3 sigma from its own trip-point search over five seeds, is 2.97 mV at typ, 3.27 mV at slow and 2.93 mV at fast (Model below). The worst ``wake`` samples of the same run, 3.45 mV at typ, 3.22 mV at slow and 3.16 mV at fast, are over it at typ and fast: the five seeds give the comparator 0.36 to 0.41 mV of sigma and no mean, where its own 20 samples give 0.81 to 1.00 mV about a mean of +0.56 to +0.76 mV (Comparator offset above). The estimate also leaves out the mismatch of the DAC's steps, which the model's sweep on one sample has not got, and any offset that moves between the last comparison and the final reading.

Crossed corners
~~~~~~~~~~~~~~~

The locked corners tie process, rail and temperature together. ``make crossed`` runs the shortest bench of each block at four crossings of them, with the LNA and mixer extracted and no mismatch, outside CI. The table is from its run on the first release's circuit, and it has not been run on this one.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Worst conversion gain
     - Worst S11
     - Worst NF
     - Highest npn VCE
     - Residual offset
     - Active power
   * - ss, 2.75 V, 0 C, passives and HBT wcs
     - 23.0 dB
     - -13.6 dB
     - 3.79 dB
     - 1.335 V
     - 1.44 mV
     - 52.3 mW
   * - ff, 2.25 V, 85 C, passives and HBT bcs
     - 20.8 dB
     - -11.9 dB
     - 4.23 dB
     - 1.136 V
     - 0.82 mV
     - 42.7 mW
   * - tt, 2.5 V, 27 C, passives and HBT wcs
     - 22.2 dB
     - -12.3 dB
     - 4.15 dB
     - 1.278 V
     - 1.52 mV
     - 46.3 mW
   * - tt, 2.5 V, 27 C, passives and HBT bcs
     - 22.4 dB
     - -11.4 dB
     - 3.50 dB
     - 1.244 V
     - 0.94 mV
     - 48.6 mW

No binding row is missed at a crossing. The active power at ss and 2.75 V is above 50 mW, but the specification binds active power at typical alone. The quads' highest collector-emitter voltage at ss, 2.75 V and 0 C is kept as a row of its own in sign-off.

Model
-----

The Python model in ``model/`` predicts the receiver from block simulations. Conversion gain is the product of the LNA gain at the RF tone, the mixer gain at the IF and the buffer gain at the IF, each interpolated in dB and in phase from its table. The single-sideband noise figure of LNA and mixer folds the image band in, F = F_LNA,s + F_LNA,i G_i/G_s + 2 (F_mix,DSB - 1)/G_s, with the mixer's DSB noise factor from ``.noise`` at 32 held LO states weighted over the LO cycle. ngspice has no periodic noise analysis, so that figure is an estimate. The offset search is modelled bit by bit on the swept DAC, and the comparator's offset sigma is the spread of a trip-point search on the comparator alone over five fixed mismatch seeds, the search of the ``comparator_offset`` bench.

The ``model`` bench builds the model at each corner from runs of its own on the same cells as sign-off (the LNA into both mixers, the mixer, DAC and buffer at 2.9 and 9.1 GHz LOs, a sweep of every DAC code and the comparator's trip point over five seeds), then runs the macro's transistor conversion at the same two LOs and compares the two tone by tone. The figures below are from the model bench in the CI run of commit e0b6ad5, each from the model unless the name says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``cg_error_db``, largest gain difference from the transistor conversion over the ten tones (the specification's row, at most 1 dB)
     - 0.337 dB
     - 0.396 dB
     - 0.317 dB
   * - ``model_cg_min_db``, least conversion gain over the ten tones
     - 22.66 dB
     - 22.65 dB
     - 21.86 dB
   * - ``chain_nf_db``, worst SSB noise figure of LNA and mixer with the image folded, an estimate (stretch row at most 9.5 dB)
     - 10.69 dB
     - 11.13 dB
     - 11.26 dB
   * - ``dac_lsb_mv``, mean step of the DAC sweep at the output
     - 3.680 mV
     - 3.945 mV
     - 3.372 mV
   * - ``dac_span_mv``, half the full swing of the DAC sweep
     - 115.9 mV
     - 124.3 mV
     - 106.2 mV
   * - ``dac_dnl_lsb``, largest DNL of the sweep
     - 0.0103 LSB
     - 0.0276 LSB
     - 0.0065 LSB
   * - ``cmp_sigma_mv``, comparator offset sigma from a trip-point search over five seeds, an estimate from that few
     - 0.362 mV
     - 0.393 mV
     - 0.407 mV
   * - ``residual_bound_mv``, largest residual the search leaves with the comparator 3 sigma off, an estimate
     - 2.970 mV
     - 3.272 mV
     - 2.932 mV
   * - ``trim_range_mv``, largest offset before trim that the search brings within that bound
     - 117.0 mV
     - 125.5 mV
     - 107.5 mV
   * - ``debye_mag_error_db``, Debye case, magnitude
     - 0.337 dB
     - 0.396 dB
     - 0.317 dB
   * - ``debye_phase_error_deg``, Debye case, phase
     - 3.66 deg
     - 4.39 deg
     - 3.10 deg

The comparator's sigma is the spread of the trip points that the ``comparator_offset`` search finds on the comparator alone for seeds 1 to 5, clocked through the level shifters as in the macro, so it includes the latch and the input filter. Five seeds give only a rough sigma: the 20 samples of the comparator's own row read 0.93 mV at typ and 1.00 mV at fast (Comparator offset above). The search brings any offset before trim within the trim range to the residual bound. The worst offset before trim of the ``wake`` samples, 14.6 mV at typ, lies well inside that range.

The Debye case passes a flat multitone of nine tones at each LO through a 1 mm sample of water at 25 C, a single-pole Debye liquid with a static permittivity of 78.36, a high-frequency permittivity of 5.2 and a relaxation time of 8.27 ps (U. Kaatze, "Complex permittivity of water as a function of frequency and temperature", Journal of Chemical and Engineering Data, 1989, the table of Debye parameters at 25 C). The tones pass through the transistor conversion and are corrected by the model's gain in place of an air run, so the errors are what you would see if you took the model as the receiver's calibration. A linear receiver cancels from the sensor response, so the magnitude error equals the model's gain error, and the phase error adds the model's phase.

``make model`` runs the bench at typ, prints its figures and draws the plot below (``scripts/plot_model.py``), here on the netlists of commit 9352ddf, before the substrate ties, which read the same figures at typ as the CI run above.

.. image:: plots/model_typ.png

Curves
------

Conversion gain of the five tones against IF at the three LOs, and S11 and the LNA noise figure across the band, at typ with the six leaves extracted, from ``make curves`` (``scripts/plot_curves.py``). They were drawn on the netlists of commit 9352ddf and read the same worst figures as its CI run at typ (22.53 dB, -12.95 dB and 3.77 dB).

.. image:: plots/conversion_gain_typ.png

.. image:: plots/s11_nf_typ.png

Wake-up and conversion at typ, from ``make typ`` (the ``chain`` bench with the six leaves extracted, drawn on the netlists of commit 9352ddf): the switched rail, the trim code, and the output through power-down, wake-up, calibration and five tones from 120 ns.

.. image:: plots/chain_typ.png

The device tables behind the sizing, from ``make tables`` (``scripts/tables.py``, typical corner):

.. image:: plots/tables_npn13g2.png
