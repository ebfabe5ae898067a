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

**LNA Q2 at 1.42 V on wake-up.** With no collector current yet, Q2 sees the rail minus VCAS plus one VBE. VCAS is now 0.78 of the rail instead of 0.75, which brought Q2 to 1.35 V at the crossing. Lowering the share to 0.72 had raised it to 1.49 V.

**Buffer followers at 1.41 V on wake-up.** The 100 uA reference charged the 3.6 pF of sink gates in about 25 ns, so the followers came up after the mixer had pulled the IF nodes down. The buffer reference is now 300 uA with a mirror ratio of 6.7.

Operating points
----------------

**Conversion bench started from a transient.** The operating point of ``conv`` failed every stepping method and fell back to a transient start, and a plain ``op`` of the same deck converged only to the metastable point of the comparator's NOR hold latch, with both outputs at 1.2 V. With the comparator clock stopped, that latch is bistable. A ``.nodeset`` on its outputs was not enough, so the bench now holds the latch output low with ``.ic`` for the operating point, which then converges by gmin stepping. The other benches start with EN low and the rail at 0 V, or converge by gmin stepping, and no other log showed the transient fallback.

Layout
------

**Shorted degeneration resistors in the mixer.** LVS found both ends of each degeneration resistor on ``tail``, because the npn13G2 cell's Activ reaches 3.13 um below its centre and lay under the resistor heads. The resistors were moved below the npn outline.

**pSD spacing and small landing pads.** npn cells at a 7.0 um pitch broke pSD.b, and via landing pads under 0.4 um square broke the minimum metal area rules. The mixer's npn pitch is 7.1 um and every pad is at least 0.4 um square.

**Via arrays and diode gates in the LNA.** Via arrays larger than 3 by 3 need 0.29 um of space (V1.b1), so every array is spaced that way. The gate bar of a single-finger diode-connected MOS must reach over its last strip, or the diode contact misses and LVS leaves the drain open.

**Feedback resistor fault.** The planted fault first drew the feedback resistor 0.2 um long, but the kit's rppd PCell draws no less than 0.5 um, so LVS failed instead of the noise figure. The fault now plants 0.5 um in the schematic and the layout alike, which takes Rf from about 290 ohm to about 100 ohm.

Scripts
-------

**Stale and lost logs in the logic testbench script.** With Verilator missing, the script read the failure count from an earlier run's log and printed a figure for a testbench that had not run. Clearing every log in its folder then removed the command log that signoff keeps there, and the whole spec check ended in an error. The script now removes only the logs it writes, before any simulator starts.

Open
----

**LNA loop gain with a 50 ohm source.** The ``stab`` bench reads up to 6 dB of loop gain between about 30 MHz and 1 GHz and about 1.5 dB in band, not below 0 dB as the plan expected. Every crossing, with RFIN open and at 50 ohm, keeps at least 90 degrees of phase margin, so the loop is stable.

**Wake-up gain settling.** The ``settle`` bench reads the output tone within 1 dB of its final value only once the larger trim steps of the search are over, because each step of the DAC puts a dc step into the 2 ns window. The tone itself is within 1 dB about 55 ns after EN.
