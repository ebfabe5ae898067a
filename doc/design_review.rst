Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it against the specification and the locked limits. Each fault below was shown with a failing case and fixed in the plan. No limit was eased. The last column names the run or test that would show the fault again. A run named there is a bench of ``signoff/mosprism.toml``, printed by ``signoff run`` at every corner unless a corner is given.

A second review of the plan added cases 12 and 13. A third, of the plan's Layout and Model sections after the first transistor cut, added cases 14 to 18. A review of the second release's plan for large signal, power, offset budget and noise added cases 19 to 23, and a review of its faster wake-up and cheaper benches added cases 24 to 27.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The header gate shifter was powered from the rail that the header switches. With EN low at fast the gate sits at 0 V and the header conducts milliamps, and with VDDA up before VDDD a cross-coupled shifter powers up in a random state.
     - serious
     - The shifter, the gate pull-up and the rail pull-down run from the always-on VDDA. A weak pull-up makes a missing VDDD read as disabled.
     - ``power`` pd_current_ua at fast; ``startup`` with VDDA ramped before VDDD
   * - 2
     - A fixed 1.75 V cascode base puts 1.50 to 1.61 V across the LNA cascode at 2.75 V and 85 C before any signal.
     - serious
     - The cascode base is 0.75 of the switched rail, so both LNA devices share a supply change.
     - ``chain`` vce_max_v at fast, with tones
   * - 3
     - Mixer headroom was counted without the LO crest. At fast the RF pair passes 1.5 V with 55 mV of RF, and at slow the quad is driven into quasi-saturation at an end trim code.
     - serious
     - VLO is 0.6 V under the switched rail and the RF-pair bases follow the rail. Headroom is counted at the LO crest and at the end codes.
     - ``chain`` vce_max_v at fast; ``conv`` gain_min_db at slow
   * - 4
     - The header opened in under 1 ns while the references settled in 5 ns, so the top devices saw nearly the whole rail with no current flowing.
     - serious
     - The header has a soft start, and every reference is a fixed share of the switched rail with a time constant of 2 ns or less, so references collapse with the rail too.
     - ``chain`` vce_max_v through power-down, enable and calibration, every corner
   * - 5
     - RF-pair mismatch leaves a square wave at the LO on the IF nodes. Decisions every 10 ns are a whole number of LO periods, so the comparator samples it at one phase and the search nulls dc plus ripple.
     - serious
     - An rppd and cmim low-pass of 0.5 to 1 ns at each comparator input. The wake bench runs at 2.9 and 9.1 GHz and prints the worse.
     - ``wake`` residual_offset_mv, 30 mismatch samples, both LOs
   * - 6
     - A plain binary search stops on one side of the trip point, which leaves a whole LSB of residual.
     - serious
     - One extra unit (HALF) on IFN during the search shifts each comparison by half an LSB, so the final code is within half an LSB. The comparator pair is at least 36 um² a device.
     - ``wake`` residual_offset_mv; the logic testbench checks the final code against known offsets
   * - 7
     - With a 50 ohm source the LNA loop gain stays under 0 dB in band, so a phase margin run finds no crossing.
     - minor
     - The loop is broken with RFIN open, the harsher case. Out of band the 50 ohm loop gain is not below 0 dB, see the design notes.
     - ``stab`` phase_margin_min_deg, which takes every crossing with RFIN open and at 50 ohm
   * - 8
     - A bench feeding IBIAS from VDDA reads its 100 uA as power-down current.
     - minor
     - IBIAS comes from a bench supply of its own and is sunk to VSS in every mode.
     - ``power`` pd_current_ua
   * - 9
     - The buffer sinks were lv devices, with up to 1.45 V across them at fast.
     - minor
     - hv nmos sinks.
     - ``chain`` at fast
   * - 10
     - An EN glitch under 5 ns cycled the rail without restarting the search, which left a stale trim with CAL_DONE high.
     - minor
     - EN low clears the search and opens the header at once. EN high is synchronised before the header closes, and any low restarts the search.
     - logic testbench glitch case
   * - 11
     - The CPU estimate left out the planted faults and the settle bench.
     - minor
     - Faults aim at short AC benches and rows of one corner.
     - CI wall time, in the README
   * - 12
     - Conversion gain and S11 are binding on the extracted layout, but ``conv`` and ``sparam`` simulate schematics. Extracted wiring at the LNA output and the IF nodes could cost more than the 1 dB of margin while both rows still read as met.
     - serious
     - The LNA and the mixer are drawn, and every bench of ``signoff/mosprism.toml`` simulates their extracted netlists.
     - ``conv`` gain_min_db and ``sparam`` s11_max_db on the extracted LNA and mixer, every corner
   * - 13
     - In ngspice the 50 ohm source resistor takes the circuit temperature, 358 K at fast, so a noise figure taken from the source's own share reads 1 + Te/358 instead of 1 + Te/290.
     - serious
     - The source resistor of the ``noise`` bench is held at 290 K at every corner, and the noise figure is the input-referred noise over the noise of a 290 K, 50 ohm source.
     - ``noise`` nf_max_db at fast
   * - 14
     - A layout fault listed in the configuration of kind models, where no LVS runs, flips nothing. In the mixer's own configuration the fault's copy keeps the clean GDS unless it redraws it, and a swap of two quad collectors on the same IF net leaves the netlist as it was.
     - serious
     - The fault sits in ``signoff/mixer.toml`` with ``fails = "lvs"``, redraws the GDS from the patched script by a relative path, and moves two quad devices so that their collectors change IF nets.
     - ``signoff run signoff/mixer.toml``, faults
   * - 15
     - The model's offset part took the comparator offset from the spread of the ``wake`` samples, which no model bench can read without a cache, and which does not exist at slow and fast.
     - serious
     - The DAC's LSB, span and DNL come from a DAC sweep inside the model bench, and the comparator offset sigma from the pair's area and the kit's mismatch coefficients, as an estimate.
     - ``model`` bench at every corner; the model's pytest case with a known DAC code
   * - 16
     - The residual offset binds at the worst corner with mismatch, but mismatch ran at typ alone, while slow has the largest LSB and the slowest comparator.
     - serious
     - The locked row ``residual_offset_slow`` runs 10 fixed-seed samples of ``wake`` at slow, and the ``wake`` bench was made cheaper so that CI keeps its time.
     - ``wake`` residual_offset_mv, 10 samples at slow
   * - 17
     - The cascade noise figure dropped the factor of two on the mixer's double-sideband noise, and with the LO at rest ``.noise`` sees no RF-to-IF gain in the quad.
     - minor
     - F = F_LNA,s + F_LNA,i G_i/G_s + 2 (F_mix,DSB - 1)/G_s, with F_DSB from ``.noise`` at several held LO states, labelled an estimate.
     - the model's pytest hand case (F_LNA 2, G 10, F_DSB 10 gives 5.8)
   * - 18
     - Removing the whole LNA-output wire estimate would leave the wire between the drawn cells and to both mixers in no netlist, about 0.16 dB at 10 GHz for every 100 fF.
     - minor
     - Only the share of a wire inside a drawn cell leaves the estimates. The loop wires between the two LNA leaves stay in ``lna``, and the LNA output, IF, RF and LO wires in ``mosprism_rx``.
     - ``conv`` gain_min_db on the extracted core, every corner
   * - 19
     - A follower cannot set VLO. VLO sits 0.6 V under the rail, so a follower's base would have to sit above it, and at ss, 2.75 V and 0 C a quad would see about 1.72 V on the wake-up ramp. A plain resistor of a tenth of the current against 3.5 pF of LO coupling lags the rail by 15 to 20 ns, the lag that put 2.44 V on the quads in the first cut.
     - serious
     - VLO stays a resistive drop of at least 0.9 mA a mixer, so 0.6 V charges the LO coupling within 2 ns. The power saving comes from the LNA's mirror overhead, the dividers and the VLO current.
     - ``chain`` vce_max_v at ss, 2.75 V and 0 C (row npn_collector_emitter_high_rail); ``wake`` vce_max_v with the samples of the residual rows
   * - 20
     - Signal swing was left out of the buffer followers' headroom. At ss, 2.75 V and 0 C a -22 dBm tone at 23 dB of gain swings each output by about 158 mV, so the followers reach about 1.5 V at 2 mA a side, and a buffer cut to 1.5 mA a side would both reach 1.59 V and compress at the trough of a 1.2 mA peak load.
     - serious
     - The buffer keeps 2 mA a side, and its shared collector drop gives the followers their headroom. A ``linearity`` bench prints the highest npn collector-emitter voltage over every input step up to -22 dBm.
     - ``linearity`` vce_max_v at every corner and at ss, 2.75 V and 0 C
   * - 21
     - The drawn offset path did not fit in CI's time. A DAC of 84 separately drawn unit fingers adds about 76 extracted MOS, 38 to 60 s to every ``wake`` run, and buffer sinks in 5 um fingers add 169 MOS. A compression sweep of 12 steps of 13 ns costs more than a ``wake`` half.
     - serious
     - The DAC bits are split into two multi-finger halves, the sinks and the DAC reference are drawn in wide fingers, every leaf's extracted device count is tallied and one ``wake`` run timed before it is finished. The linearity bench keeps a few short steps, and ``make linearity`` runs the finer sweep.
     - the wall time that ``.ci/run`` prints at its end. As drawn, the buffer's sinks are in 40 um fingers and the DAC's reference stays in unit fingers, because wide ones moved the LSB by up to 29% (design notes, Layout). The clean-clone ``.ci/run`` of commit 34f7e63, with all six leaves extracted in every bench of the chain, took 46.5 minutes of wall time and 286.7 CPU minutes on 8 cores, with ``wake`` at 155.6 CPU minutes in 45 runs against 144.8 before the offset path was drawn.
   * - 22
     - The noise and compression targets excluded each other. More LNA gain for a lower noise figure lowers every later stage's compression point by as much, and at -22 dBm the RF pair would need about 92 ohm of degeneration, whose noise alone exceeds what an 8.5 dB chain target leaves the pair.
     - serious
     - Compression is held at -27 dBm or better, 3 dB over the largest received signal of the reference design's budget. The chain noise figure is printed and aimed at 9.5 dB, with tail current, degeneration and LNA gain taken from one worst-corner budget.
     - ``linearity`` p1db_min_dbm at every corner; ``model`` chain_nf_db, a stretch row
   * - 23
     - The comparator's offset row failed as built. 2.2 mV sigma is 6.6 mV at 3 sigma against the 4.5 mV of the residual budget, and the input pair accounts for 0.53 mV of it. The model read the offset from the pair's area, and one nominal draw of a symmetric StrongARM trips at about 0 mV.
     - minor
     - The latch and its loads are resized. The model takes its comparator offset from a trip-point search on the comparator alone over a few fixed mismatch seeds.
     - ``comparator_offset`` over 20 samples at typ and at fast; ``model`` cmp_sigma_mv
   * - 24
     - The savings named for the second release left CI about 40 CPU minutes over its target on the slower machine. A wake-up of 107.5 ns saves about 14 of the ``wake`` bench's 184 minutes, and two fast-corner samples add about 15.
     - serious
     - The coarse step is used only where it has run through, the deck starts 1 ns before EN, the residual is averaged over about 2.5 ns of whole LO periods, and each saving is timed once. What stays over after three recorded attempts is printed as unmet in ``signoff/pending``.
     - the CPU minutes that ``.ci/run`` prints at its end
   * - 25
     - A shorter settle wait ignored the header's dead time at slow. The gate first falls about 0.8 V through the soft-start resistor (11 to 17 ns) before the 28 ns ramp, and the rail's last 80 mV follows a slow tail. A top-bit decision taken while the mixer tails still build reads a different offset, and the search can end near 20 mV.
     - serious
     - The header gate is taken quickly to a replica pmos diode's level on enable and then released to the soft start. The settle wait is set from a recorded slow run of the mismatch samples with the search held at mid code, where the offset is within 1 mV of its value 100 ns later.
     - ``wake`` residual_offset_mv, 10 samples at slow; ``make settle-wait``
   * - 26
     - A cheaper step was known to be accurate at typ alone, but slow binds, and a change of solver once moved a slow residual by 12.7 mV.
     - serious
     - A cheaper setting is adopted at slow and fast only where every sample there ends on the same code and within 0.5 mV of the reference setting.
     - ``make wake-compare``, and its table in the design notes
   * - 27
     - With the shorter wait the first search step falls inside the fixed 50 to 60 ns window of the offset before trim, which adds up to 17 mV at slow to the printed figure.
     - minor
     - The offset before trim is averaged over whole LO periods that end at the first comparator edge.
     - ``wake`` offset_before_trim_mv; ``tests/test_wake.py``
   * - 28
     - At slow the comparator path took 4.35 ns of the 5 ns cycle, so a changed decision missed the search's edge.
     - serious
     - Faster comparator, path held to 3.2 ns.
     - ``decision_path``; ``flow``; ``wake`` at slow
