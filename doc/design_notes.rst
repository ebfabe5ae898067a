Design notes
============

Each entry is a failure met while the first transistor cut was brought up, with its cause and the fix now in the design. Figures are from ``signoff sim`` runs of the named bench on the schematic.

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

Scripts
-------

**Stale and lost logs in the logic testbench script.** With Verilator missing, the script read the failure count from an earlier run's log and printed a figure for a testbench that had not run. Clearing every log in its folder then removed the command log that signoff keeps there, and the whole spec check ended in an error. The script now removes only the logs it writes, before any simulator starts.

Open
----

**LNA loop gain with a 50 ohm source.** The ``stab`` bench reads up to 6 dB of loop gain between about 30 MHz and 1 GHz and about 1.5 dB in band, not below 0 dB as the plan expected. Every crossing, with RFIN open and at 50 ohm, keeps at least 90 degrees of phase margin, so the loop is stable.

**Wake-up gain settling.** The ``settle`` bench reads the output tone within 1 dB of its final value only once the larger trim steps of the search are over, because each step of the DAC puts a dc step into the 2 ns window. The tone itself is within 1 dB about 55 ns after EN.

**Operating point of the conv bench.** signoff notes that the operating point of ``conv`` converged only through ngspice's transient fallback, so a node may start unsettled. The bench runs 20 ns before its 10 ns window and the gain agrees with the closed-loop ``chain`` bench within 0.2 dB, but the node that fails the operating point has not been found yet.
