Design notes
============

Each entry is a failure met while the design was brought up, with its cause and the fix now in the design. Figures are from ``signoff sim`` runs of the named bench, on the schematic unless the entry says that the LNA and mixer were extracted.

Wake-up and references
----------------------

**Quad collector-emitter voltage of 2.44 V during wake-up.** The ``chain`` bench at typ showed the mixer quads at 2.44 V while the switched rail ramped, against the 1.5 V limit. VLO came from 2 kohm under the rail, and the VRF and VCAS taps from an 8 kohm string. The LO coupling capacitors behind the 50 ohm terminations and the RF-pair bias networks gave time constants of 12 to 16 ns, so the quad bases lagged the rail while the collectors followed it. VLO is now a diode-connected lv pmos at 600 uA, VRF an npn follower, the RF-pair base resistors are 750 ohm instead of 1.9 kohm, and the LO coupling capacitors are 2 pF instead of 4 pF. The peak fell to 1.47 V at fast.

**Quad at 1.52 V at slow during the ramp.** An unbiased quad sees the VLO drop plus one VBE, and the RF pair conducts only once the rail passes about 2 V. The VLO pmos was widened to 96 um, which cuts the drop to 0.5 to 0.6 V, and the soft start was slowed to an 18 ns ramp (10 to 90%) at typ and 28 ns at slow. The ``chain`` bench now reads 1.45 V at slow and 1.41 V at typ with a 2.9 GHz LO.

**Slow header turn-off.** The first power switch drove the header gate and the rail pull-down from the enable shifter node, which a 4 uA pull-up lifted in about 30 ns. Two restoring inverters on VDDA now drive both, and the header is off within 2 ns of EN falling.

Devices and netlists
--------------------

**Junction areas a million times too large.** The first LNA and mixer netlists gave ``as`` and ``ad`` in square micrometres written with a ``u`` suffix (1.36u), which ngspice reads as 1.36 square millimetres. Every MOS now carries the area and perimeter that the kit's own formula gives for its width and finger count.

**LNA gain 7.6 dB and S11 of -7.3 dB.** The 1.35 pF input and feedback capacitors were 39 ohm at 3 GHz. They are now 3 pF and 2 pF, with RC near 38 ohm.

**LNA Q1 at 3.6 mA instead of 4 mA.** High injection in Q1 and the mirror's drain voltage cost the 10:1 replica ratio. The replica's pmos source is 10% wider.

**Buffer gain of -1.1 dB at slow.** One emitter per follower left too much emitter resistance. Four emitters (Nx=4) bring it to about -0.5 dB.

**Mirror ratios off by 8%.** The buffer and DAC mirrors used different finger widths in reference and output, so narrow-width effects did not cancel. Reference and outputs now share one finger width, and the DAC's DNL fell from 0.25 to 0.005 LSB without mismatch.

Offset loop
-----------

**Comparator offset sigma of 4.9 mV.** The kit draws gate length with a fixed sigma, which dominated at an input pair of 0.75 um length. The pair is now 96 um by 1.5 um, with 2.2 mV sigma in 30 samples, and its decision time at slow rose to 2.2 ns, which the clocking fix below makes room for.

**Comparator decisions hung on the previous one.** Kickback into a 2 kohm, 390 fF input filter had not decayed by the next decision, which left a 1.8 mV band of history. The filter is now 480 ohm and 1.27 pF, still 0.6 ns.

**ls_up delay of 780 ps at slow.** Cascodes gated from VDDD had 0.3 V of drive at slow. A diode bias of about 1.4 V from the rail now sets the cascodes, and a third branch pulls the output down directly, for 292 ps at most.

**Residual offset of 69 mV at slow.** The comparator was clocked in the low half of CLK, so its decision had 2.5 ns to reach the search. At slow, ls_up takes 0.26 ns, the StrongARM 2.2 ns and ls_down 0.23 ns, so every decision arrived after the sampling edge and the search used the one before it. The ``wake`` bench at slow ended 17 codes off. The comparator clock is now CMP_EN itself, through a kit buffer and ls_up, so the comparator evaluates through the whole 5 ns compare cycle. The same bench now ends at 2.1 mV at slow.

**Co-simulation stopped after the first LO.** ngspice could not restart Icarus after ``reset``, so a bench that sweeps the LO in one deck lost the search on its second run. The benches now use the Verilator model, built by ``make rtl`` through ``ngspice vlnggen``, which restarts cleanly. The logic testbench still runs under both simulators.

**Comparator offset of 6.7 mV at 3 sigma.** The ``comparator_offset`` bench (a trip-point search on the comparator alone, 20 samples) read 2.22 mV sigma at typ and 2.79 mV at fast on the first cut, 6.72 and 8.38 mV at 3 sigma about the mean against the 4.5 mV of the residual budget. The pair's threshold accounts for only 0.53 mV of that. The kit draws each device's length with a fixed 3 nm sigma whatever its width, and at 1.5 um a 3 nm change on one pair device moved the trip point by 1.1 mV, so one wide device a side carried about 1.6 mV of sigma, and the latch about 0.9 mV. Doubling the latch's area alone left 1.93 mV and slowed the decision to 4.3 ns at slow. Each side of the pair is now 16 devices of 12 um by 1.5 um, each with its own draw as the layout will draw them, and the latch is four pmos and two nmos a side. The same bench reads 1.08 mV sigma at typ and 1.27 mV at fast (``signoff sim signoff/mosprism.toml comparator_offset --corner typ`` and ``--corner fast``), and the decision from CMP_EN to DEC takes 3.59 ns at slow against 3.12 ns before.

**The held decision moved the next trip point.** The NOR hold latch was gated straight from the latch outputs, so their loads depended on the decision it held, and the trip point moved by 0.54 mV between a held 0 and a held 1. A search that holds its previous decision then ended on a grid of thirds of a millivolt in many samples. Two matched inverters now buffer the latch outputs ahead of a NAND hold latch, and the shift is 0.04 mV. The bench checks 1 mV on each side of the trip point against both held states, so a trip point that follows the held decision fails the search.

**Fast sample 3 of make mismatch ended two codes off.** With the comparator's mismatch switched off, the same sample ended on code 32 at -0.75 mV instead of code 34 at -8.2 mV. Drawn as in that sample (``signoff sim scripts/mismatch.toml comparator_offset_macro --corner fast --samples 10``, which places every macro instance ahead of the comparator so that it gets the sample's own draw), the first cut's comparator was 5.4 mV off and the resized one 1.55 mV. The resized comparator ends the sample on code 32 at -0.67 mV.

**Macro operating point failed with the resized comparator.** With the resized comparator and the LO replicas of the bias block together, the operating point of the plain deck of ``tests/test_macro_include.py`` failed gmin stepping, source stepping and its transient fallback at typ with every node at NaN, and so did ``conv`` at typ, although each change alone converged. With the x1 and x2 reset switches at 2 um instead of 1 um both converge, and at 1.5 um they failed again. The switches stay at 2 um. That raises their share of the comparator's offset, and ``comparator_offset`` at fast then read 4.19 mV at 3 sigma about the mean (``signoff sim signoff/mosprism.toml comparator_offset --corner fast``), against 4.13 mV with 1 um switches. A 1 um by 1.35 um switch would cut that share from 0.53 mV to 0.16 mV at the same speed, but at slow it leaves 0.11 V on x1 and x2 after the 5 ns reset, and the bench, which starts each decision from an operating point, cannot see an incomplete reset.

Headroom on wake-up
-------------------

**Quads at 1.54 V at ss, 2.75 V and 0 C.** A crossed corner of the ``chain`` bench (``signoff sim signoff/mosprism.toml chain --corner slow --at vdd=2.75``) read 1.54 V across the comp-side quad devices of both mixers at 42.6 ns, against the 1.5 V limit. The new device and time print of the bench placed it at the moment the RF pair starts to conduct on the rail ramp. The IF nodes still sit at the rail then, and each quad emitter falls to VLO minus the VBE of a small current, so a quad sees the VLO drop plus one VBE. The diode-connected pmos that set VLO dropped 0.69 V during the ramp. Four attempts were run on a 90 ns wake-up deck at that corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Highest quad VCE
     - Kept
   * - RF-pair reference base resistor 150 ohm instead of 750 ohm, so both pair bases ramp alike
     - 1.50 V
     - no, the pair became symmetric but the peak stayed
   * - 4 pF from the rail to VLO, to feed the LO coupling charge
     - 1.55 V
     - no, the drop was the pmos's own VSG, not a lag
   * - VLO pmos two, three and four times wider, and three times wider at 400 uA
     - 1.48, 1.46, 1.44 and 1.44 V
     - no, the drop never fell under the pmos threshold
   * - a 300 ohm rppd at 1.2 mA sets the drop, with the four times wider pmos beside it as a clamp on the ramp
     - 1.39 V
     - yes

With the last one the ``chain`` bench reads 1.37 V at that crossing, 1.25 V at slow and 1.32 V at fast, all in steady conversion rather than on wake-up. The two VLO references draw 1.2 mA more than before.

**Quads saturated at the LO crest at fast.** The 0.36 V drop of that fix left the quad bases 0.06 V under the rail at the LO crest, while the IF nodes sit about 0.55 V under it. A ``wake`` deck at fast with every node saved read up to 0.66 V of forward bias on the quads' base-collector junctions at 85 C, and the same deck stopped its 9.1 GHz half with "timestep too small" on the rail ramp. A fixed drop cannot serve both the idle quads on wake-up and the loaded ones. VLO now drops through a 500 ohm rppd, the same resistor type as the loads, carrying 1.2 mA mirrored from a copy of the mixers' own 200 uA reference. The drop is 0.6 V once the mixers carry their current, as the plan has it, and it builds with the tail current on the ramp, so the clamp pmos is gone. At ss, 2.75 V and 0 C, ``chain`` then read 1.25 V on the quads (1.39 V before) and 1.38 V at most, on a buffer follower. ``wake`` at fast ran through both LOs with a residual of 0.85 mV.

**Mixer tail in triode at slow.** VRF was 0.82 of the rail less one VBE, 0.99 V at ss, 2.25 V and 0 C. The RF pair's VBE of 0.89 V and the degeneration then left the tail's drain at 0.07 V against a saturation voltage of 0.17 V, so the tail carried 1.2 mA instead of 2 mA (an operating point of the extracted mixer in the ``mixer_gain`` bench). The VLO drop still assumed 2 mA, so the IF nodes sat high and the quads read 1.42 V at slow in the clean-clone CI run that followed the VLO fix. The RF-pair divider now takes 0.9 of the rail, which gives the tail about 0.24 V at slow and keeps at least 0.43 V across the RF pair at the LO zero crossing at every corner by a hand count. ``mixer_gain`` at slow rose from 9.06 dB to 9.95 dB, and ``chain`` at slow read 22.04 dB instead of 19.96 dB and 1.24 V at most, on LNA Q2.

**Buffer followers at 1.45 V at ss, 2.75 V and 0 C.** With the tail at its full current the IF nodes sit lower, and the ``chain`` bench at that crossing read 1.45 V across the buffer followers in conversion. The followers' shared collector drop is now 100 ohm (0.4 V at 4 mA) instead of 75 ohm, and the same run then read 1.34 V at most. The followers keep about 1.1 V at slow.

**LNA Q2 at 1.42 V on wake-up.** With no collector current yet, Q2 sees the rail minus VCAS plus one VBE. VCAS is now 0.78 of the rail instead of 0.75, which brought Q2 to 1.35 V at the crossing. Lowering the share to 0.72 had raised it to 1.49 V.

**Buffer followers at 1.41 V on wake-up.** The 100 uA reference charged the 3.6 pF of sink gates in about 25 ns, so the followers came up after the mixer had pulled the IF nodes down. The buffer reference is now 300 uA with a mirror ratio of 6.7.

**Quads at 1.497 V at slow on wake-up.** After the VLO mirror went to L of 1 um, ``chain`` read 1.497 V at slow on a Q mixer quad at 46.6 ns, and 1.468 V at ss, 2.75 V and 0 C at 35.9 ns. The VLO drop was mirrored from a copy of the mixers' reference, so it built with that reference, while at slow the tails were still held back by the VRF ramp, and a quad saw the drop, one VBE and the LO swing. Each VLO resistor now carries the current of a replica of one RF-pair half in the bias block: an npn with its base on VRF and the mixer's degeneration, a diode-connected npn above it in place of the quad, and a 90 um lv nmos tail on the mixer's own mirror gate, 0.45 of the mixer's tail. The drop follows the tail current through the ramp at every corner. The resistor is 690 ohm at 1.0 mA at typ (0.9 mA by ratio, the least that charges the LO coupling within about 2.4 ns). ``chain`` now reads 1.266 V at slow (I mixer RF pair, 42.4 ns) and 1.398 V at ss, 2.75 V and 0 C (I mixer quad, 36.5 ns), the replica devices peak at 0.92 V, and both fast samples of ``wake`` ran through at the fine step (``signoff sim signoff/mosprism.toml chain --corner slow``, which runs the crossing too, and ``wake --corner fast --samples 2``).

**Power bench stopped at ss, 2.75 V and 0 C.** ``signoff sim signoff/mosprism.toml power --corner slow --at vdd=2.75`` stopped with "timestep too small" at 74.3 ns, at the VRF follower. The saved nodes showed 0.55 V of forward bias on the I mixer RF pair's base-collector junction at each LO trough while its tail was still in triode at 0.17 V. The VLO drop had already reached 0.77 V, past its final value, while the IF drop was only starting, so the quad emitters sat below VRF and the saturated pair drew LO-rate base current through the 750 ohm base resistors from the follower, whose base had no capacitance. The same deck ran through with the LO off. The replica VLO removes the cause, and the deck then runs through (49.1 mW). A 0.3 pF MIM at the follower's base stays, because 3.6 kohm behind the base would make the follower's output inductive in band (a hand estimate, not simulated), and its 1 ns lag lowered the RF pair's peak forward bias there from 0.64 V to 0.59 V.

**Mismatch samples drawn anew.** The replica devices take their mismatch draws ahead of the mixer, DAC, buffer and comparator in the netlist, so a seed no longer gives the sample of the last release. The offsets before trim of the slow samples read 1.6, 0.3, -16.0 and 4.4 mV where the settle-wait record below had -8.5, -13.0, 1.2 and -11.4 mV, and tables of earlier releases cannot be compared sample by sample.

Faster wake-up
--------------

CAL_DONE comes 55 ns after the search starts its top bit, and no bit cycle can be cut at slow, so a shorter wake-up has to come from the time before the search. The top bit is now compared in the cycle straight after the settle wait, because its trial code is the mid code that the wait already holds. The wait itself is set from a recorded run.

**Header dead time of 11 to 17 ns at slow.** With EN high, the header gate first fell from VDDA through the 19.4 kohm soft-start resistor, and the rail did not move until the gate had dropped about one threshold. The rail's last tens of millivolts then followed the same RC tail, 80 to 95 ns long. On enable, a follower from the header gate now pulls the gate quickly to one VSG under VDDA, set by a replica stack of two diode-connected hv pmos that is fed only while enabled, and then leaves the ramp to the soft-start resistor. A pmos between the rail and the gate senses when the header leaves saturation at the end of the ramp, and through a 0.2 pF coupling it turns on a pull-down that takes the gate to VSS. Closed at dc, that loop left the operating point at fast unsolved (every node NaN). The first replica, fed through 100 kohm, fell so slowly that the dead time at slow only came down to 13.6 ns, and with both replica diodes in the VDDA well the follower kept sinking through the ramp and made it 9.3 ns long at fast. The replica is now fed through 19.4 kohm and its upper diode sits in its own well. A scratch deck of the static macro (LO off) gave these times from the header enable, in ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10%
     - 90%
     - 99%
     - within 20 mV
     - 10 to 90%
   * - slow, before
     - 18.4
     - 38.3
     - 98.0
     - 102.0
     - 19.9
   * - slow, after
     - 12.3
     - 32.5
     - 41.3
     - 41.4
     - 20.2
   * - typ, before
     - 13.8
     - 32.6
     - 84.6
     - 93.4
     - 18.8
   * - typ, after
     - 8.6
     - 27.3
     - 33.6
     - 33.8
     - 18.7
   * - fast, before
     - 10.1
     - 27.3
     - 75.3
     - 87.8
     - 17.1
   * - fast, after
     - 5.9
     - 21.7
     - 27.4
     - 27.8
     - 15.7

The slope through the region where the npns are stressed is nearly unchanged. With the header alone changed, ``chain`` read 1.32 V at fast (LNA Q1 in conversion) and 1.34 V at ss, 2.75 V and 0 C (a buffer follower in conversion, LNA Q2 at 1.33 V on wake-up), as before. The power-down current at fast read 0.036 uA. Because the gate now sits at VSS when EN falls, rather than partway up its RC tail, the gate reaches VDDA - 0.7 V 6.0 ns after the header enable pin falls at slow, against 5.1 ns before.

**Settle wait from the recorded slow samples.** ``make settle-wait`` holds the search at mid code with HALF, raises the header enable where the search would, and reports for each of the ten slow samples of sign-off the time after EN from which the output offset stays within 1 mV of its value 100 ns later, on a grid of 2.5 ns. Its first version averaged 2.5 ns windows. At the 9.1 GHz LO they read 42.5 to 52.5 ns, but at 2.9 GHz the settled windows 120 to 180 ns after EN still scattered by 1.0 to 3.1 mV from one window to the next, and five samples read 55 to 82.5 ns from that scatter alone. The scatter repeats every four windows. Every step limit puts 0.37 of a step more into each LO period, so the grid's phase against the LO comes round after 27 periods (9.3 ns at 2.9 GHz), and a window of 7 periods keeps that pattern. Every window of the recording and of ``wake`` now spans 27 LO periods. A second version ended each window at its grid time and read up to 60 ns, late by half the window, so the windows are now centred on their grid times. At a wait of 8 cycles sample 6 was still 4.3 mV off when the top-bit compare started at 47.5 ns, so the wait is 9 cycles: the compare starts 52.5 ns after EN and CAL_DONE rises 107.5 ns after it, 10 ns sooner than before. The run of the final deck (the command of ``make settle-wait`` at -j 8, on commit fe8810d) read, in ns after EN:

.. list-table::
   :header-rows: 1

   * - Sample
     - 2.9 GHz
     - 9.1 GHz
     - Final offset, 2.9 and 9.1 GHz (mV)
   * - 1
     - 47.5
     - 47.5
     - -8.5 and -5.5
   * - 2
     - 52.5
     - 50
     - -13.0 and -9.5
   * - 3
     - 52.5
     - 40
     - 1.2 and 2.9
   * - 4
     - 55
     - 52.5
     - -11.4 and -8.5
   * - 5
     - 50
     - 50
     - 8.2 and 10.4
   * - 6
     - 52.5
     - 55
     - 7.2 and 9.1
   * - 7
     - 52.5
     - 50
     - 16.8 and 18.6
   * - 8
     - 50
     - 50
     - 13.9 and 16.2
   * - 9
     - 42.5
     - 47.5
     - -4.5 and -2.1
   * - 10
     - 47.5
     - 45
     - -10.4 and -7.6

Two samples read 55 ns. At 52.5 ns, where the top-bit compare starts, sample 4 was 1.25 mV from its final offset at 2.9 GHz and sample 6 was 1.22 mV from it at 9.1 GHz. A wait of 10 cycles would put CAL_DONE at 112.5 ns, past the 110 ns of the project's own row, so the wait stays at 9 cycles and the row ``offset_settle_slow`` of ``scripts/settle_wait.toml`` stands in ``signoff/pending``. A top-bit decision taken 1.25 mV off can move the result only where the final offset lies within 1.25 mV of the mid-code threshold, and then by about that much.

**Settle wait on the deck with the LO replicas.** The replica VLO drops change the wake-up of the mixers and draw the samples anew, so ``make settle-wait`` was run again on commit df1736d, whose netlists are those of this release. Eight samples settled within 1 mV by 40 to 52.5 ns after EN at both LOs, and samples 2 and 3 only from 55 ns at the 2.9 GHz LO. The wait stays at 9 cycles and ``offset_settle_slow`` stays in ``signoff/pending``.

**Fast mismatch samples stopped on the rail ramp.** Run as a new user would, ``make mismatch`` (ten fixed-seed ``wake`` samples at fast) gave no figure for five of the ten samples: their 9.1 GHz halves stopped with "timestep too small" at both steps between 36.5 and 40.4 ns, and the coarse step stopped in every run at 31.7 to 32.8 ns. No solver setting moved the stop (itl4 of 100 and 1000, pivtol, pivrel, trtol up to 1000, KLU, ideal resistors, self-heating off on every npn), and only a run without the LO got through. The stop always came just after the I mixer's current passed about 0.2 mA with its tail still in triode. Saved nodes showed the cause: the VLO mirror (hv nmos at L of 2 um) came up about 10 ns after the mixers' lv tail mirrors, so at 25 ns the VLO drop was 0.27 V where the IF drop was already 0.46 V, and the quads' base-collector junctions reached 0.64 V of forward bias at the LO crest. The VLO mirror is now at L of 1 um with the same widths. Its current needs no tight matching, because both LO bases of a mixer share one VLO node. The quads now stay at or below 0.39 V of forward bias on the ramp at fast, the RF pair peaks at 0.47 V, and all ten samples of ``make mismatch`` ran through at the fine step (residual 0.58 to 6.42 mV, before the settle wait was set to 9 cycles). The faster drop costs margin at ss, 2.75 V and 0 C, where the mixer current is held back by the VRF ramp instead, so the drop leads the tails and a quad sees the drop plus one VBE: ``chain`` read 1.468 V on a Q mixer quad at 35.9 ns on wake-up there, against 1.22 V at L of 2 um and the 1.5 V limit. A shortened deck at L of 1.5 um read 1.29 V there and 0.54 V of forward bias at fast, but it has no mismatch run.

Large signal
------------

The ``linearity`` bench drives the static macro with one tone at LO + 500 MHz stepped from -40 dBm and a pair at LO + 400 and 500 MHz, in one transient an LO, and reads every tone and product by correlation over 10 ns windows, whole periods of the LO, both tones and both products.

**Buffer followers over 1.5 V under a large tone.** At ss, 2.75 V and 0 C a -22 dBm tone at the 2.9 GHz LO put 1.514 V across a buffer follower at 68.2 ns, because the output's falling half adds about 0.17 V to the quiescent 1.34 V. The shared collector resistor is now 132 ohm (3.8 um) instead of 100 ohm, which takes 0.13 V more of the rail at 4 mA, and the followers read 1.371 V there (``signoff sim signoff/mosprism.toml linearity --corner slow --at vdd=2.75``). The gain at -40 dBm moved by 0.01 dB or less at every corner, and ``conv`` at typ read 22.43 dB.

**The chain deck stopped with the collector resistor at 3.7 um.** At ss, 2.75 V and 0 C the 2.9 GHz half of ``chain`` stopped with "timestep too small" at 39.3 ns of the wake-up, on the VRF follower, with the resistor at 3.7 um (129 ohm). It ran through at 3.6 and 3.8 um with the same figures to 1 mV, so the stop was numerical. That run came before the replica VLO, which removed the cause of the power bench's stop at the same device.

**Two-tone products moved 2 dB from one window to the next.** At the default reltol the products of a -30 dBm pair read from -14 to -18 dB across 10 ns windows in steady state. The linearity deck runs at reltol 1e-4, where they hold within 0.5 dB, at about 1.45 times the CPU time.

**Windows of one IF period read the gain 0.15 dB off.** A 2 ns window holds a fractional number of LO periods, so LO ripple leaks into the correlation in a 10 ns pattern. Every window is now 10 ns long.

**A delayed sine source is not zero before its start.** ngspice holds VA sin(phase) until the delay, so each step's source starts on a whole period of its tone at zero phase, and a pair starts on the 10 ns grid.

**The stop time was rounded short.** Printed to six digits, the stop time fell 5 ps short of the last window, and the measurement refused the record. The deck prints it to nine digits and runs 50 ps past the window.

The high band is limited in the LNA. At the 9.1 GHz LO and -22 dBm the output is 0.97 dB compressed at typ, 0.67 dB of it already at the LNA output, with the RF pair adding 0.16 dB, the quad 0.03 dB and the buffer 0.11 dB. The LNA output's dc rises by 28 mV and its negative peaks flatten, which is what the LNA's follower shows when its 1 mA sink runs out on the falling half into the mixers' input capacitance. With the LNA and mixer simulated as schematics the same run reads -20.76 dBm against -21.93 dBm extracted. At 2.9 GHz the compression is shared between the stages. In that schematic run, the follower's sink widened from 40 to 60 um (1.5 mA) raised the compression point from -20.76 to -19.22 dBm, for 0.5 mA more, in the drawn LNA. It is not taken, because the power at fast is already over its row (Power, below), so the -22 dBm aim is missed at slow with the 9.1 GHz LO (-22.63 dBm), and met everywhere else.

Power
-----

**Active power of 47.7 mW at typ and 52.3 mW at ss, 2.75 V and 0 C.** VDDA drew about 19 mA at every corner, so the power crossed 50 mW above about 2.63 V. The changes are all in the bias block: the replica VLO drops (Headroom on wake-up) at 0.9 mA a mixer by ratio, the VCAS divider at four times its resistance (80 uA) with its MIM split in the divider's ratio so that VCAS follows the rail ramp, and the VRF divider at five times its resistance (60 uA) with the follower's sink at 100 uA instead of 200 uA. The buffer keeps 2 mA a side and the mixers their 2 mA tails. The VDDA current by block, in mA, is from a scratch copy of the ``power`` deck with 0 V probes in each block's supply:

.. list-table::
   :header-rows: 1

   * - Block
     - typ, before
     - typ
     - fast
     - ss, 2.75 V, 0 C
   * - LNA
     - 5.77
     - 5.77
     - 6.40
     - 5.55
   * - I mixer, with the DAC current in its loads
     - 2.35
     - 2.38
     - 2.70
     - 2.45
   * - Q mixer
     - 2.12
     - 2.15
     - 2.46
     - 2.22
   * - Buffer
     - 4.14
     - 4.14
     - 4.28
     - 4.17
   * - VLO references
     - 2.79
     - 2.01
     - 2.29
     - 2.09
   * - VRF divider and follower
     - 0.50
     - 0.17
     - 0.18
     - 0.18
   * - VCAS divider
     - 0.32
     - 0.08
     - 0.10
     - 0.09
   * - bias master and block references
     - 1.01
     - 1.01
     - 1.02
     - 1.01
   * - comparator, ls_up and header
     - 0.10
     - 0.10
     - 0.14
     - 0.10
   * - VDDA
     - 19.09
     - 17.80
     - 19.57
     - 17.85

``power`` then read 44.5 mW at typ, 35.7 mW at slow, 53.8 mW at fast and 49.1 mW at ss, 2.75 V and 0 C (``signoff sim signoff/mosprism.toml power --corner typ``, and so on). The fast corner is ff at 2.75 V and 85 C, where the mixer tails draw 2.46 mA against 2.15 mA at typ and the LNA 6.40 mA against 5.77 mA, through their own mirrors, and the LO replicas follow the tails. The tail's drain follows VRF at 0.9 of the rail. A scratch deck with VRF at 0.8 of the rail, which holds the tail drains near their typ level, still read 52.5 mW at fast. The 50 mW row at fast stays in ``signoff/pending`` with these three attempts. The levers left are the LNA's mirror overhead (0.84 mA) and a tail bias that does not follow the rail, both in the drawn LNA and mixer.

Noise budget
------------

The model's chain noise figure is F = F_LNA,s + F_LNA,i G_i/G_s + 2 (F_mix,DSB - 1)/G_s, an estimate. At fast, the worst corner for it, the ``model`` bench reads an LNA noise factor of 2.47 to 2.57 (3.9 to 4.1 dB), an available LNA gain of 9.6 to 10.1 dB and a mixer DSB noise figure of 16.0 dB, which gives 11.4 dB (``signoff sim signoff/mosprism.toml model --corner fast``). At the worst tone the three terms are about 2.6, 2.6 and 8.4, so the mixer's term sets the figure and the LNA's image term sets a floor of about 7 dB.

The levers and what each costs at its worst corner, as hand estimates from those terms, the design notes' split of the mixer's noise (62% from the RF pair's base resistance and shot noise, 19% from its degeneration) and the linearity runs:

.. list-table::
   :header-rows: 1

   * - Lever
     - Noise figure at fast
     - Compression, slow, 9.1 GHz LO
     - Power
   * - as built (tail 2 mA, 38 ohm degeneration, LNA gain 12.1 to 12.5 dB)
     - 11.4 dB
     - -22.6 dBm
     - 53.8 mW at fast
   * - LNA gain 3 dB higher
     - about 9.7 dB
     - about -25.6 dBm, the LNA's follower already limits
     - the drawn LNA redesigned
   * - mixer tails at 3 mA
     - about 11.1 dB, if half of the pair's share is shot noise
     - about the same
     - about 7 mW more, with the LO replicas that follow the tails
   * - degeneration halved
     - about 11.1 dB
     - about -24.6 dBm, the RF pair's linear range about 71 mV instead of 90 mV
     - none

The tail current stays at 2 mA, because the power at fast is already over its row, the degeneration stays at 38 ohm, because the RF pair carries about its linear range at the compression point, and the LNA gain stays, because the LNA already sets the high band's compression. The noise figure estimate therefore stays near 11 dB against the stretch aim of 9.5 dB, and the stretch row ``chain_noise_figure`` prints it unmet. The larger step is to reject the image band instead of folding it: with I and Q outputs, F = F_LNA,s + (F_mix,DSB - 1)/G_s, about 8.3 dB at fast with the same blocks.

Crossed corners
---------------

The locked corners tie process, rail and temperature together. The specification's ranges also allow them crossed, so every bench that is the shortest to show a block at work (``sparam``, ``noise`` and ``stab`` for the LNA, ``conv`` for the mixer and buffer, ``power`` for the header, ``startup`` for the bias, ``wake`` for the DAC, comparator, level shifters and search, and ``chain`` for the whole) was run once at four crossings by ``make crossed`` (``scripts/crossed.sh``), with the LNA and mixer extracted and no mismatch. The first run, on the first cut, found the quads at 1.54 V at ss, 2.75 V and 0 C. The table is from the run of the first release, after its VLO, VRF and buffer fixes, and no crossing has been run since.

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
     - 1.335 V, buffer follower
     - 1.44 mV
     - 52.3 mW
   * - ff, 2.25 V, 85 C, passives and HBT bcs
     - 20.8 dB
     - -11.9 dB
     - 4.23 dB
     - 1.136 V, Q mixer RF pair
     - 0.82 mV
     - 42.7 mW
   * - tt, 2.5 V, 27 C, passives and HBT wcs
     - 22.2 dB
     - -12.3 dB
     - 4.15 dB
     - 1.278 V, buffer follower
     - 1.52 mV
     - 46.3 mW
   * - tt, 2.5 V, 27 C, passives and HBT bcs
     - 22.4 dB
     - -11.4 dB
     - 3.50 dB
     - 1.244 V, LNA Q2
     - 0.94 mV
     - 48.6 mW

No block stopped working and no binding row was missed at a crossing. Calibration ended at 117.6 ns, the least phase margin was 87.6 degrees (tt, passives and HBT bcs, read before the ``stab`` bench's current-injection ratio was corrected), every bias ratio after either supply order was 1.00, and the closed-loop gain of ``chain`` was 20.6 dB at least. The active power of 52.3 mW at ss and 2.75 V is above 50 mW, but the specification binds active power at typical alone, where it is met. The power-down current read a few hundred picoamperes at the cold and typical crossings, which signoff did not take as a figure in microamperes, and ``make crossed`` exited non-zero for that and for the active power at ss and 2.75 V. The specification judges power-down current at the fast corner, where it reads 0.035 uA. The case that failed in the first cut stays as the row ``npn_collector_emitter_high_rail`` of ``signoff/mosprism.toml`` (``chain`` at slow with the rail at 2.75 V).

Operating points
----------------

**Conversion bench started from a transient.** The operating point of ``conv`` failed every stepping method and fell back to a transient start, and a plain ``op`` of the same deck converged only to the metastable point of the comparator's NOR hold latch, with both outputs at 1.2 V. With the comparator clock stopped, that latch is bistable. A ``.nodeset`` on its outputs was not enough, so the bench now holds the latch output low with ``.ic`` for the operating point, which then converges by gmin stepping. The other benches start with EN low and the rail at 0 V, or converge by gmin stepping, and no other log showed the transient fallback.

**Decisions reached the search after its edge at slow.** The closed-loop benches gave the co-simulated search and its bridges 10 ps, and the flow's constraints took DEC 3 ns after the clock edge, while the datasheet gave the path from CMP_EN to DEC as 4.31 to 4.37 ns at slow. The routed search (``scripts/flow.sh``, slow library, 5% derate) puts CMP_EN at its pin 0.93 ns after the clock edge and needs DEC about 0.46 ns ahead of the next edge, which leaves the comparator path about 3.6 ns of the 5 ns compare cycle. A late decision that keeps the held one costs nothing, but one that changes it is read as the previous decision, and the second decision of a search changes it whenever the offset before trim is more than a few millivolts. With the harness giving the search 1 ns of clock-to-output and DEC a 0.5 ns lead, ``wake`` at slow (``signoff sim signoff/mosprism.toml wake --corner slow --samples 0``) ended the 2.9 GHz half at code 15 with 68.0 mV, and the flow with the path at 4.4 ns read -0.68 ns of setup slack.

The StrongARM alone took 3.84 ns at slow for a decision 1 mV past the trip point: 1.7 ns for the pair to lift x1 and x2, because the pair's source sits about 0.3 V under the rail and the tail conducts as a resistor, then 1.3 ns of regeneration and 0.9 ns through the inverters, the hold latch and the driver. On the extracted netlist with sizes changed in place, a tail three times as wide read 2.98 ns, a pair length of 1 um 3.29 ns and both together 2.58 ns, and twice the size in the inverters, hold latch and driver took 0.3 ns more off. The tail's current costs offset at fast, where the same tail conducts far more and the pair's gain falls: with a 48 um tail the schematic's sigma at fast read 1.60 mV against 1.01 mV, and the comparator's row failed at 5.16 mV. A shorter pair alone cost nothing (0.96 mV at 1 um), because each side's 16 devices average the kit's length draw. The pair is now 12 um by 0.75 um, the tail 18 um, and the inverters, hold latch and driver twice their former size. The comparator decides in 2.41 ns alone at slow and its own row reads 3.76 mV at fast, with a mean of +0.76 mV and a sigma of 1.00 mV (``signoff run signoff/comparator.toml``). CMP_EN to DEC takes 2.95 ns at slow (2.93 to 2.96 ns over ten samples, ``signoff sim signoff/mosprism.toml decision_path --corner slow --samples 10``), and the flow's setup slack with the path at its 3.2 ns budget reads 0.43 ns. The same ``wake`` run ended at code 31 with 1.50 mV, and the slow sample with -5.7 mV before trim at code 30 with -0.36 mV. The ``decision_path`` rows hold the path to 3.2 ns, and two rows on the flow's figures hold the routed search to the harness's 1 ns and 0.5 ns.

Layout
------

**Shorted degeneration resistors in the mixer.** LVS found both ends of each degeneration resistor on ``tail``, because the npn13G2 cell's Activ reaches 3.13 um below its centre and lay under the resistor heads. The resistors were moved below the npn outline.

**pSD spacing and small landing pads.** npn cells at a 7.0 um pitch broke pSD.b, and via landing pads under 0.4 um square broke the minimum metal area rules. The mixer's npn pitch is 7.1 um and every pad is at least 0.4 um square.

**Via arrays and diode gates in the LNA.** Via arrays larger than 3 by 3 need 0.29 um of space (V1.b1), so every array is spaced that way. The gate bar of a single-finger diode-connected MOS must reach over its last strip, or the diode contact misses and LVS leaves the drain open.

**Mixer tail current 30% high.** To cut the extracted device count, the tail mirror was first drawn as eight 25 um fingers against its reference of two 5 um fingers. The narrow-width effect then raised the tail current by about 30%, which put 1.54 V across a buffer follower at typ in ``chain`` and 49.6 mW into ``power``. Reference and tail now share a finger width of 10 um, with the reference at two fingers and 200 uA from the bias block, so the ratio is 10.

**Fewer fingers.** With a single finger, the mixer's tail reference has its drain on the strip beyond its only gate, and LVS first left that strip open until the IB bar reached it. In ``lna_amp`` the taller nmos now reach above the VDD rail, so their gates come up on Metal2 and join the IB line above the pmos, because a Metal3 riser would have shorted to the Metal3 rail there.

**Feedback resistor fault.** The planted fault first drew the feedback resistor 0.2 um long, but the kit's rppd PCell draws no less than 0.5 um, so LVS failed instead of the noise figure. The fault now plants 0.5 um in the schematic and the layout alike, which takes Rf from about 290 ohm to about 100 ohm.

**Drawn offset path.** The trim DAC, the buffer and the comparator are drawn as leaves on the shared helpers of ``layout/kit.py``, and ``layout/mixer.py`` now uses the same helpers, with via arrays at the 0.29 um spacing of V1.b1 where it had 0.22 um. An XOR against the mixer's old GDS moved only vias and landing pads, the mixer's wiring went from 147.67 to 147.95 fF, and ``mixer_gain`` moved by under 0.001 dB at every corner (``signoff run signoff/mixer.toml``). Its planted collector swap was rebased on the new script and still fails LVS.

**Extracted device counts.** Every drawn finger and every single-emitter npn extracts as a device of its own, and a ``wake`` run costs about 9 us an added MOS an iteration. The counts and the cost of one ``wake`` sample at typ, each beside another designer's runs on the shared machine (``signoff sim signoff/mosprism.toml wake --corner typ -j 1``), were:

.. list-table::
   :header-rows: 1

   * - Leaf
     - Schematic before
     - Extracted
     - ``wake`` sample at typ, before and drawn
   * - ``trim_dac``
     - 41 MOS
     - 130 MOS, 4 of them shorted dummies
     - 135 s and 194 s, means of 12 samples each
   * - ``buffer``
     - 3 MOS (172 fingers), 2 npn of Nx 4
     - 22 MOS, 8 npn
     - 138 s and 150 s, means of 7 and 6 samples run side by side
   * - ``comparator``
     - 65 MOS (the pair in two fingers a device)
     - 72 MOS, 4 of them shorted dummies
     - 124 s and 150 s for the nominal run, at different loads

The DAC keeps its reference diode in the units' 1 um by 4 um fingers. In two 10 um fingers it would have saved 18 devices, but the narrow-width effect then moved the LSB by -23% at typ, -29% at slow and -15% at fast, which would move the span that the search was set on (``signoff sim signoff/trim_dac.toml dac_dnl --schematic`` on a scratch netlist). The buffer's sinks went from 5 um to 40 um fingers and its reference to 30 um fingers, so the ratio of 6.7 holds far from the width offset.

**Mixed switch fingers in the DAC.** Bits 4 and 5 first switched in 4 and 8 um fingers beside the 2 um fingers of bit 3, which gave 0.13 LSB of nominal DNL at code 32 at slow against 0.010 before, because the switches' gate-source drops differ with their width and so do the sinks' drain voltages. Bits 3 to 5 now switch in 4 um fingers alike, and the nominal DNL reads 0.027 LSB at slow and 0.010 at typ (``signoff sim signoff/trim_dac.toml dac_dnl --corner slow --schematic --samples 0``).

**Substrate ties out of reach of long fingers.** Rule LU.b puts every part of N+Activ in PWell within 20 um of a substrate tie, but the kit's KLayout deck that sign-off runs flags an N+Activ shape only when no part of it is in reach. The buffer's 40 um sink fingers, the LNA's 20 um follower sink and the DAC's cascodes had ties only at one end or beside the array, and their far parts lay 23.5, 24.2 and 22.2 um from one (``make latchup``, ``scripts/latchup.py``, which measures each part). A ptap1 strip now runs up each gap beside the buffer's reference and beside the LNA's follower sink from the VSS rail, and a tie sits above each DAC cascode on the VSS line; the farthest parts are 15.30, 19.41 and 15.82 um, and ``make test`` runs the check on every drawn leaf.

**Layout checks of the DAC.** The dummies' gate contacts first sat 0.08 um past their poly landing and broke Cnt.g. The kit inverter is copied from the standard-cell GDS with its text labels removed, because its A, Y, VDD and VSS texts would otherwise name nets of the flattened layout.

**Static operating point with the extracted comparator.** With the drawn comparator, ``conv`` and ``sparam`` at typ stopped at the operating point with every node at NaN. With the clock stopped the comparator's tail floats at about 1.37 V, set only by the leakage of the off tail pmos against that of the pair, and the extracted devices' smaller overlap changes that leakage. A pmos of 0.5 um by 5 um with its gate on VSS now trickles about 2 uA into the tail and holds it at the pair's conduction point, for about 5 uW. It also lowered the schematic's offset sigma at typ from 1.02 to 0.74 mV. The failed operating point of the resized comparator in the last release (Offset loop) may have had the same cause.

**Comparator routing.** The first drawing gave each net one Metal3 track a channel in name order, which put the clock complement beside o1 with 11.2 fF against 1.7 fF to o2, and the trip point left the search's span of 16 mV. Every matched net is now wired on its own side of the axis. Metal2 over the full 12 um strips, matched columns outside the pair and long hold-latch nets then slowed the closing decision at slow to 4.8 to 4.9 ns, one of them undecided at 5 ns. Shorter strips, columns beside the latch and the tail in the middle of the pair bring it to 4.31 to 4.37 ns, through the level shifters. A remaining mean offset of 1.57 mV at typ came from 0.36 fF more of the clock column on o2 and from o1b's track. The hold latch is now split beside its inverters, o1b and o2b run as a matched pair, and a grounded column on each side shields the matched ones, and the mean reads -0.40 mV (``signoff run signoff/comparator.toml``).

**Comparator row judged through undrawn shifters.** The comparator's own configuration first ran its trip-point search through ls_up, ls_down and the kit gates, as the macro clocks it. signoff then failed the row, because a bench of a configuration of kind analog used cells that have no layout. The bench now has a mode that clocks the comparator alone from a source with the level shifter's edge (0.2 to 0.27 ns from 10 to 90% at the three corners, about 0.3 ns after CMP_EN in the macro deck) and reads its decision at OUT under 20 fF, the gate of ls_down and its wire. The chain's ``wake`` runs and the model's search still clock it through the shifters.

Model
-----

**Noise runs wrote no data.** The first mixer noise deck saved only the IF nodes, and ngspice then kept no noise vectors for ``wrdata``. The deck now has no ``save`` line.

**Operating point with the comparator.** The mixer, DAC and buffer deck failed gmin and source stepping alike once the comparator sat on the outputs. The bench now solves the fixture without the comparator, then the comparator alone at the outputs' rest voltages with its latch held low, and starts each deck from both through ``.nodeset``. With the outer nodes alone every operating point at fast went through gmin stepping, so the inner nodes of every block are set too, except those that the deck drives (the trim DAC's switches and the quad bases of the held noise states). Setting the nodes that a source drives made each operating point ten times slower at typ.

**DNL from the solver.** With the default reltol a 1 V output can stop 0.1 mV short of its solution, which read as 0.028 LSB of DNL in the DAC sweep. The sweep runs at reltol 1e-5 and reads below 0.011 LSB at every corner.

**Held LO states.** Sixteen states over the LO period moved the mixer's DSB noise factor by 0.4 dB against 64, and 32 came within 0.01 dB, so the bench holds 32. The LO pins are coupled through capacitors, so the states are set at the quad bases through a 1 kH inductor that is open at every analysis frequency.

**Residual bound below the search's own residual.** The first bound, half the mean LSB plus three comparator sigma, was exceeded by the modelled search itself by 20 uV at typ, because HALF shifts every decision by its own 1.84 mV while the widest step is 3.71 mV. The bound is now the larger of HALF and the widest step less HALF, plus the comparator offset, and a pytest case checks it against a sweep of the search.

**Noise figure against the plan.** The plan estimated about 6 dB for the LNA and mixer together. The model reads 10.8 dB at typ (an estimate, ``signoff sim signoff/mosprism.toml model --corner typ``): the mixer's DSB noise figure is 16.0 dB from the LNA follower's 20 ohm, 62% of it from the RF pair's base resistance and shot noise and 19% from its degeneration, and the LNA's available gain is only 10.4 to 10.9 dB. No row of the specification binds the chain noise figure, and the LNA's own row (at most 5 dB) is met.

**Model high at the 9.1 GHz LO.** The model reads 0.25 to 0.35 dB above the transistor conversion at the 9.1 GHz LO and 0 to 0.1 dB at 2.9 GHz at typ, and 2 to 3.6 degrees ahead in phase. Its block decks run on ideal rails, where the macro's blocks share the switched rail behind the header, and its LNA table comes from an AC run, where the macro's LNA also carries the LO feedthrough of both mixers. Either may account for the difference, and neither has been tried. The difference stays within the 1 dB of the specification at every corner.

Simulation time
---------------

**CI over its CPU time.** A clean-clone CI run of the first cut took 255 CPU minutes, most of it in the ``wake`` bench (about 5 minutes a run, 33 runs), and ``chain``, ``settle`` and ``startup`` took about 6 minutes a corner each at a fixed 5 ps step. Profiling the old ``wake`` deck at slow with ``.options acct`` showed 86% of the time in device evaluation and 4.2 Newton iterations a time point, with the step held near 3.6 ps through power-down. ngspice lowers trtol to 1 whenever XSPICE devices are present, and every transient deck now sets ``xtrtol=7`` to restore the default. The step limit is a non-integer fraction of the LO period (``1/(12.37 f_LO)``), because a grid locked to the LO aliased the quad's switching harmonics into its self-heating and moved the offsets by 1.2 to 2.4 mV. Coarser limits (``1/(8.37 f_LO)`` to ``1/(4.37 f_LO)``), ``xtrtol=14``, ``reltol=2e-3`` and ``bypass=1`` saved nothing on the 9.1 GHz half, whose step is then set by the truncation error.

The ``wake`` figures before and after, on the schematic of the first cut (``signoff sim signoff/mosprism.toml wake``, each cell before trim, residual and calibration done):

.. list-table::
   :header-rows: 1

   * - Run
     - LO
     - Old deck
     - New deck
   * - slow
     - 2.9 GHz
     - 0.133 mV, 2.110 mV, 117.580 ns
     - 0.266 mV, 2.109 mV, 117.590 ns
   * - slow
     - 9.1 GHz
     - 0.030 mV, 2.108 mV, 117.577 ns
     - 0.027 mV, 2.107 mV, 117.579 ns
   * - typ, sample 1
     - 2.9 GHz
     - 2.840 mV, 0.832 mV, 117.573 ns
     - 3.300 mV, 1.283 mV, 117.587 ns
   * - typ, sample 3
     - 9.1 GHz
     - 7.999 mV, 2.469 mV, 117.571 ns
     - 8.000 mV, 2.437 mV, 117.576 ns

Where a residual moved by more than 0.3 mV, the search ended on the same code and the offset before trim moved by the same amount. A finer reference run of sample 1 (``1/(32.37 f_LO)``) put the old deck about 0.25 mV off at 2.9 GHz, from the locked grid, and the new one 0.2 mV off the other way. The run at slow took 428 CPU seconds before and 173 after. ``settle``, ``startup`` and ``power`` kept their figures (89.5 ns, a ratio of 1.00, 42.1 mW) and took 1.8 to 3.8 times less time. ``chain`` at typ read 22.45 dB and 1.405 V with its old limit of ``1/(20 (f_LO + 1 GHz))`` in 314 s, and 22.36 dB and 1.404 V with ``1/(12.37 (f_LO + 1 GHz))`` in 191 s. ``settle`` now ends 22 ns after CAL_DONE instead of 77 ns.

**Wake-up operating point lost with KLU.** The ``wake`` deck first took ``.options klu``, which saved about 3%. In the clean-clone CI run its operating point then failed at fast and in one mismatch sample at typ, with the chain powered down and the LNA nodes held only through off devices and gmin ("singular matrix" at the feedback node, then "timestep too small" at the VRF follower). With the default sparse solver the same two decks converge by gmin stepping, so the deck no longer sets KLU.

The drawn core costs time of its own. Every gate finger and every single-emitter npn extracts as a device, so a ``wake`` run at typ took 209 s on the schematic and 256 s with the LNA and mixer extracted, when the mixer's tail mirror still had 40 fingers. The tail is now drawn as twenty 10 um fingers. Simulations also run about 20% slower when four or more share the machine, so CI runs four at a time.

**Fewer extracted devices and shorter runs.** Device evaluation is about 80% of a ``wake`` run with the drawn core (``rusage all`` on 60 ns of the 9.1 GHz half at typ: 7129 time points, 3.5 Newton iterations each). Fifty added devices of each kind on that deck measured 7 to 11 us an iteration for a PSP MOS and 11 us for an npn13G2. The LNA's bias MOS are now drawn in 16 to 20 um fingers and the mixer's tail mirror in 20 um fingers, which takes the extracted MOS from 23 to 8 in ``lna_amp`` and from 22 to 11 in each mixer. The LNA gain moved by less than 0.1 dB (``signoff run signoff/lna.toml``, 12.30 dB at fast) and the mixer gain by less than 0.02 dB (9.06 dB at slow). ``conv`` ran at a fixed 4 ps step and now takes ``1/(16.37 (f_LO + 1 GHz))``: at typ it read 22.25 dB in 106 s against 22.34 dB in 222 s, and 12.37 points a period had cost 0.22 dB at the 9.1 GHz LO. ``wake`` averages its residual over about 5.5 ns of whole LO periods from 124.5 ns and stops at 130 ns instead of 136 ns. At fast the new window read 0.816 mV where 125 to 135 ns read 0.849 mV.

**Coarser step in ``wake`` stopped at fast.** With trtol 14 and ``1/(9.37 f_LO)`` a ``wake`` run at typ took 28% less time and moved the offsets by less than 0.1 mV (202 s against 280 s, residuals 1.148 and 0.687 mV against 1.169 and 0.627 mV). At fast, both halves then stopped with "timestep too small" at 33 ns on the rail ramp, at the VRF follower. ``1/(10.37 f_LO)``, trtol 7 with ``1/(9.37 f_LO)``, trapezoidal integration and ``rshunt=1e8`` stopped there too, and only the step limit of ``1/(12.37 f_LO)`` ran through, where trtol 14 saved just 2.5% of the iterations. A second run of a stopped half in the same ngspice session, at the finer step, read 8.1 mV at 2.9 GHz where a fresh run read 0.82 mV, so a deck cannot fall back that way. The deck keeps trtol 7 and ``1/(12.37 f_LO)``. Later runs of the 9.1 GHz half at fast with the coarse step and a 36 ns stop (``signoff sim signoff/mosprism.toml wake --corner fast``) stopped at 31.6 to 33 ns on every variant tried: a 0.15 or 1 pF cmim at the VRF follower's base, ``itl4`` of 40 or 100, 180 ohm of rppd in the follower's collector, the follower at Nx 2 or 4 (with Nx 2 the Q mixer's quad device failed first), trtol 7 with the follower at Nx 2, abstol 1e-10 with vntol 1e-5, and gmin 1e-10. The last two stopped at exactly the same time point as the deck unchanged, 31.7564 ns, after the same 2815 accepted points. The rail, the follower's base and VRF were smooth up to the stop (1.84 V, 1.66 V and 0.85 V at 31.6 ns), and the failing instance moves between devices, so the stop is not one device's fault, and its cause was not found.

**Coarse step with a fresh fallback.** The ``wake`` bench is now a command (``benches/wake.py``) that runs each LO half in its own ngspice. The 9.1 GHz half, three quarters of a run, tries trtol 14 and ``1/(9.37 f_LO)`` first and runs again at trtol 7 and ``1/(12.37 f_LO)`` in a fresh ngspice when the coarse one stops. At typ a run took 193 s against about 280 s with both halves coarse, and read 1.24 mV before trim and 0.61 mV after at 9.1 GHz against 1.34 and 0.57 mV at the fine step (``signoff sim signoff/mosprism.toml wake --corner typ``). At fast the coarse half stopped at 31.8 ns and its fine run read the old deck's figures to the last digit printed. In a CI run with both halves coarse, the 2.9 GHz half also stopped in every slow run, between 68 and 119 ns during the search, and in one of the 30 typ samples, so the 2.9 GHz half now runs at the fine step alone. That run ended in an error, because the bench had printed ngspice's own message for a stop, and signoff takes that as a failed run. The bench now says in its own words where the coarse half stopped and names its log. The clean-clone ``.ci/run`` with it took 55 minutes and printed 186.8 CPU minutes, against 67 minutes and 232.6 before. Only the 9.1 GHz half at fast fell back. Two figures moved: the worst residual of the slow samples from 3.51 to 3.64 mV (sample 5, at 9.1 GHz) and the greatest offset before trim of the typ samples from 23.8 to 23.1 mV (sample 13).

**Benches timed from CAL_DONE.** The time from EN to CAL_DONE is ``t_cal`` in ``benches/rx_harness.inc`` (107.5 ns with the settle wait of 9 cycles), and ``chain``, ``settle`` and ``power`` place their tones, windows and stop times from it. A pytest case checks it against the wait in the RTL. The figures below were taken with a wait of 8 cycles (102.5 ns). ``chain`` starts its tones 7.5 ns after CAL_DONE and stops 20 ns later, so ``tones.py`` still reads the last 10 ns after 10 ns of tones. ``settle`` stops 22.5 ns after CAL_DONE, and ``power`` averages from 7.5 to 17.5 ns after it and stops 5 ns later. At typ (``signoff sim signoff/mosprism.toml BENCH --corner typ --samples 0 -j 1``) ``settle`` read 74.5 ns in 206 s before and 74.5 ns in 173 s after, and ``power`` read 47.56 mW in 104 s before and 47.61 mW in 89 s after. The windows of ``startup`` (90 to 100 ns, EN at 40 ns) do not depend on CAL_DONE, and the LNA bias still rises through them: in its reference run at typ the LNA collector drop was 0.14 V at 87.5 ns, 0.22 V at 100 ns and 0.256 V from 130 ns. A window ending at 87.5 ns, where the top bit's compare starts, read a reference drop of 0.066 V instead of 0.198 V, although the ratio stayed at 1.00, so ``startup`` keeps its windows and its 100 ns stop.

**Two step limits in one transient.** ``chain`` runs up to the tones at the LO's own step limit, ``1/(12.37 f_LO)``, and from the tones on at ``1/(12.37 (f_LO + 1 GHz))``. ngspice 45 has no command that changes tmax inside a transient. ``resume`` after ``stop when time`` takes tmax again from the ``tran`` line, a second ``tran`` starts again from zero, which the co-simulation cannot follow, and an XSPICE code model can only set breakpoints, after each of which ngspice drops to first order and cuts the next step to a tenth. The deck therefore holds an idle lossless LTRA line (``nosteplimit``) whose delay is the tones' step limit. Such a line caps the step at its delay whenever its incoming wave changes slope, so a 1 pV tone from the tones' start sets the cap, and before then the line sits at exactly zero and leaves the step alone. With ``rel=1e-6`` every step is held at the cap (``rel=1e-3`` let a few steps through at the LO's limit), and the tone is far below the level at which the line sets breakpoints of its own. Note that an LTRA line crashed ngspice 45 at a ``stop when time`` breakpoint, so the two cannot be combined. In the run at typ every step after the tones started was 20.73 ps at 2.9 GHz and 8.00 ps at 9.1 GHz, as before, and the time points fell from 7642 and 19170 to 5563 and 15934.

The ``chain`` figures at typ (``signoff sim signoff/mosprism.toml chain --corner typ --samples 0 -j 1``, which also runs the row at 2.75 V):

.. list-table::
   :header-rows: 1

   * - Deck
     - gain_db
     - vce_max_v
     - Seconds at typ (2.9 and 9.1 GHz halves)
     - CPU seconds of both runs
   * - tones from 130 ns, one step limit
     - 22.31
     - 1.2456 (buffer_n at 143.0 ns)
     - 97 and 276
     - 702
   * - tones from 115 ns, one step limit
     - 22.32
     - 1.2455 (lna_q2 at 46.1 ns)
     - 99 and 221
     - 612
   * - tones from 115 ns, two step limits
     - 22.32
     - 1.2454 (lna_q2 at 46.2 ns)
     - 82 and 201, 80 and 220 in a second run
     - 560, 579 in a second run

Each gain moved by 0.01 dB or less, and at 2.75 V the row read 22.67, 22.68 and 22.68 dB and 1.2983, 1.2982 and 1.2982 V. The buffer's peak moved with the tones, from 1.24563 V at 143.0 ns to 1.24543 V at 133.0 ns.

**Cheaper wake deck against its reference.** The ``wake`` deck now starts 1 ns before EN instead of 5 ns, stops 2 ns plus 27 LO periods after the expected CAL_DONE, and takes its offset before trim over the 27 LO periods up to the first comparator edge. Each LO half runs a ladder of settings in fresh ngspice runs, and the one that ran through is printed with its figures. The reference setting is the fine step from 5 ns before EN (``python3 -m benches.wake --reference``). ``make wake-compare`` runs both on the ten slow and the two fast mismatch samples of sign-off, with the circuit of this release. In the table, the cheaper setting is the fine step from 1 ns at both LOs at fast and at 2.9 GHz at slow, and the coarse step (trtol 14, ``1/(9.37 f_LO)``) from 1 ns at 9.1 GHz at slow.

.. list-table::
   :header-rows: 1

   * - Sample
     - LO
     - Code, cheaper and reference
     - Residual, cheaper (mV)
     - Residual, reference (mV)
     - Difference (mV)
   * - slow 1
     - 2.9 GHz
     - 29, 29
     - 1.208
     - 1.332
     - -0.124
   * - slow 1
     - 9.1 GHz
     - 30, 30
     - 0.729
     - 0.187
     - +0.541
   * - slow 2
     - 2.9 GHz
     - 28, 28
     - -0.019
     - 0.440
     - -0.458
   * - slow 2
     - 9.1 GHz
     - 29, 29
     - 0.857
     - -0.088
     - +0.945
   * - slow 3
     - 2.9 GHz
     - 33, 33
     - -5.287
     - -5.123
     - -0.164
   * - slow 3
     - 9.1 GHz
     - 33, 33
     - -3.946
     - -3.287
     - -0.658
   * - slow 4
     - 2.9 GHz
     - 29, 29
     - -0.423
     - -0.292
     - -0.131
   * - slow 4
     - 9.1 GHz
     - 30, 30
     - -1.222
     - -1.589
     - +0.367
   * - slow 5
     - 2.9 GHz
     - 34, 34
     - -2.194
     - -2.275
     - +0.082
   * - slow 5
     - 9.1 GHz
     - 34, 34
     - -0.353
     - -0.134
     - -0.219
   * - slow 6
     - 2.9 GHz
     - 33, 33
     - 1.249
     - 1.130
     - +0.118
   * - slow 6
     - 9.1 GHz
     - 34, 34
     - -1.707
     - -1.422
     - -0.285
   * - slow 7
     - 2.9 GHz
     - 36, 36
     - -1.515
     - -1.584
     - +0.070
   * - slow 7
     - 9.1 GHz
     - 36, 36
     - -0.172
     - 0.249
     - -0.421
   * - slow 8
     - 2.9 GHz
     - 35, 35
     - -0.734
     - -0.782
     - +0.049
   * - slow 8
     - 9.1 GHz
     - 36, 36
     - -2.784
     - -2.710
     - -0.074
   * - slow 9
     - 2.9 GHz
     - 30, 30
     - 0.757
     - 0.743
     - +0.014
   * - slow 9
     - 9.1 GHz
     - 30, 30
     - 3.061
     - 3.138
     - -0.077
   * - slow 10
     - 2.9 GHz
     - 29, 29
     - 0.309
     - 0.707
     - -0.398
   * - slow 10
     - 9.1 GHz
     - 30, 30
     - -0.164
     - -0.211
     - +0.047
   * - fast 1
     - 2.9 GHz
     - 28, 28
     - 0.662
     - 0.802
     - -0.141
   * - fast 1
     - 9.1 GHz
     - 29, 29
     - -0.591
     - -0.797
     - +0.206
   * - fast 2
     - 2.9 GHz
     - 26, 26
     - -0.313
     - -0.192
     - -0.121
   * - fast 2
     - 9.1 GHz
     - 27, 27
     - -1.312
     - -1.540
     - +0.228

Every sample ended on the same code. At 9.1 GHz at slow the coarse step moved three residuals by more than 0.5 mV (0.945 mV in sample 2), so that half runs at the reference setting. The fine step from 1 ns is used at 2.9 GHz at slow and at both LOs at fast, where the largest difference was 0.458 mV. Typ keeps the coarse step from 1 ns at both LOs, with the fine step as its fallback, because the coarse step moved the typ offsets by under 0.1 mV when it was adopted. Every ladder ends on ``1/(16.37 f_LO)`` from 5 ns, which no run of this release needed. In iteration counts at typ, which do not depend on what else runs on the machine, the cheaper setting took 15121 and 42634 Newton iterations for the two halves against 19118 and 54287 for the reference, 21% fewer.

**Solver options.** ``.options vntol=1e-5`` and ``.options reltol=2e-3`` on the 9.1 GHz half at typ cut its Newton iterations by 1.6% and 2.4% (41952 and 41591 against 42634, with 9642 and 9592 time points against 9642), and moved the residual by 2 and 2.4 uV. A run of 40 ns with ``rusage all`` put 75% of the time into loading the devices, 16.5% into factoring and 3.5% into solving, at 3.5 Newton iterations a time point. Neither option is used, because the saving is within what a busy machine changes.

**CI still over its CPU time.** The clean-clone ``.ci/run`` of this release (commit ce4ff3b) printed 253.5 CPU minutes in 70 minutes of wall time, against 150. By its run folders ``wake`` took 184.2 minutes in 45 runs (about 210 s a typ sample), ``chain`` 24.7 in four runs (31 before), ``settle`` 9.8 (14), ``conv`` 8.2, ``startup`` 7.0, ``model`` 4.8 and ``power`` 2.9. The shorter wake-up and the deck's later start cut the Newton iterations of a typ run by about a fifth, but the 27-period windows, the reference setting of the 9.1 GHz half at slow and the two fast samples added most of that back. The item stays in ``signoff/pending`` with these attempts.

**CI on wall time.** CI runs on 8 cores, and its limit counts wall time, so ``.ci/run`` now runs ``signoff run`` with one simulation a core and prints its wall time beside its CPU minutes. The clean-clone run of commit 548b8de, alone on the machine, took 45.4 minutes and printed 267.1 CPU minutes, with the ``linearity`` bench (41.7 minutes by its run folders), 40 ``comparator_offset`` samples (11.2) and the resized comparator's larger netlist in every ``wake`` run (144.8 minutes in 45 runs, 184.2 before at four at a time) added. The CPU-minute item of the last release gives way to the wall time, and its attempts stay above.

**CI with the offset path drawn.** The DAC, buffer and comparator extracted add 89, 19 and 7 MOS to every bench of the chain, and ``signoff/comparator.toml`` runs 60 comparator searches where ``signoff/mosprism.toml`` ran 40. By the run folders, sign-off started its runs in the order of the rows, and in the run of 548b8de the four ``linearity`` runs, the longest, started last, 26.3 minutes into ``signoff/mosprism.toml``, and ran on four cores alone for their last ten minutes. Their rows now come first among the project's own, and they started 23.5 to 24.6 minutes in. The clean-clone ``.ci/run`` of commit 34f7e63 took 46.5 minutes of wall time and 286.7 CPU minutes, against 45.4 and 267.1 before. A second one, of commit ec9c053 with the same netlists and benches, printed the same tables in 49.1 minutes and 322.6 CPU minutes.

Benches and runs
----------------

**Fixtures that had drifted apart.** The macro's wiring was written out again in ``lna_gain``, ``stab``, ``mixer_gain`` and two fixtures of the model bench, under three names for the same nets, and the copies differed. The LNA gain deck lacked the macro's 10 fF at the RF pin, and ``stab`` lacked the IF, output and Q wire estimates. Each fixture is now an include file under ``benches/`` with the macro's net names (``lna_fixture.inc``, ``mixer_fixture.inc``, ``if_load.inc``, ``rx_static.inc`` and the small files they include), and the Python benches fill in only the sources and windows. At typ ``lna_gain`` moved from 13.171 to 13.161 dB and ``mixer_gain`` from 10.302 to 10.303 dB, while ``conv``, ``sparam``, ``noise`` and the ``wake`` samples read what the last CI run read (``signoff sim`` of each bench at typ). ``stab`` moved from 86.1 to 79.2 degrees of phase margin. Taking out the new RF-pin, IF, output or Q wires one group at a time left it within 0.3 degrees of 79.2, so no single element accounts for the step. The loop gain with 50 ohm peaks near 1.3 dB in band, where a small change moves the crossing far. These figures came from the bench before its current-injection ratio was corrected, and those of the bench as it is now are under Open.

**Four ngspice runners.** ``wake``, ``linearity``, ``comparator_offset`` and the model bench each wrote, ran and checked their decks in their own code, with different lists of fault lines. They now share ``benches/spice.py``, which runs ``ngspice -b`` with a time limit, keeps the log, refuses error lines, and reports a transient that stopped on its step and a failed operating point in its own words. ``scripts/tables.py`` uses it too, and now refuses an error line that it used to read past. The model bench is split into its decks, its block runs and the model's build, and every script imports the benches as modules.

**Failed operating point read as a stop.** A transient whose operating point failed prints "timestep too small" as a step stop does, so the first runner sent it to the wake-up bench's next step setting. The runner now reports a failed operating point apart from a stop, and the ``linearity`` bench at tt, 2.75 V, which fails that way in this release as in the last (``signoff sim signoff/mosprism.toml linearity --corner typ --at vdd=2.75``), says so.

Scripts
-------

**Stale and lost logs in the logic testbench script.** With Verilator missing, the script read the failure count from an earlier run's log and printed a figure for a testbench that had not run. Clearing every log in its folder then removed the command log that signoff keeps there, and the whole spec check ended in an error. The script now removes only the logs it writes, before any simulator starts.

**Progress follower took its own options as the command.** Options given after the watched folder were passed on as the command to run, so a test started a program named after an option. The follower now splits its arguments at ``--`` before parsing them.

Open
----

**Active power at fast.** ``power`` reads 53.8 mW at fast against the project's 50 mW row at every corner (Power). The row stands in ``signoff/pending`` with its attempts.

**Compression aim at slow.** The compression point is -22.63 dBm at slow with the 9.1 GHz LO, short of the -22 dBm aim and well inside the -27 dBm row. The LNA's follower limits it (Large signal).

**Operating point of the whole macro.** The plain operating point of the enabled macro converged with either the resized comparator or the LO replicas, failed with both, and converged again with 2 um reset switches in the comparator (Offset loop). Once the comparator was drawn, the same failure came from its tail, which floats with the clock stopped, and a 2 uA trickle now holds it (Layout). The earlier failure may have had that cause, which has not been shown. ``tests/test_macro_include.py`` and every static bench at every corner would show a return.

**Comparator margin at fast.** ``comparator_offset`` reads 3.76 mV at 3 sigma about the mean at fast in the CI run of commit 9352ddf, against 4.5 mV. A longer reset switch for x1 and x2 would cut its largest term, once a bench checks the reset with two decisions in a row.

**Residual offset of slow sample 4 depended on the solver.** Before the VLO fix, mismatch sample 4 of ``wake`` at slow read 22.2 mV before trim and 14.4 mV after with the sparse solver, and 10.5 mV and 1.7 mV with KLU, at the 2.9 GHz LO. In the clean-clone CI run of the release before the LO replicas, which draw the samples anew, the same sample read 0.87 mV before trim and 3.2 mV after at 2.9 GHz, and 2.4 mV and 2.6 mV at 9.1 GHz, and no slow sample read more than 3.7 mV. The solver dependence has not been rerun, so its cause is not known.

**LNA loop gain with a 50 ohm source.** With a 50 ohm source the ``stab`` bench reads up to 5.6 dB of loop gain below 1 GHz, with 0 dB crossings near 15 to 22 MHz and 0.67 to 0.89 GHz that keep at least 121 degrees of phase margin, and at most -3.1 dB in band, as the plan expected there. The least margin of every crossing is 69.6 degrees, with RFIN open at slow, so the loop is stable (``signoff sim signoff/mosprism.toml stab --corner typ,slow,fast``).

**Operating point at tt and 2.75 V.** The static macro of the ``linearity`` bench finds no operating point at tt, 2.75 V, 27 C: gmin and source stepping and the transient start all fail, on the bias block's VRF follower. A plain ``op`` of the same static macro at fast stops on the same device, while the transients of ``conv`` and ``linearity`` at fast start. The same run on the netlists of the last release fails the same way. No locked corner or project row runs there (the high-rail rows run at ss, 2.75 V, 0 C), so it is listed here.

**Wake-up gain settling.** The ``settle`` bench reads the output tone within 1 dB of its final value only once the larger trim steps of the search are over, because each step of the DAC puts a dc step into the 2 ns window. The tone itself is within 1 dB about 55 ns after EN.
