Design review
=============

The cases of the first two sets came from the architecture and the specification, before any design
work, and from analysis of the circuits they describe. Each case below is a failing
case that was shown by a concrete step through the design, with its fix or a plain statement that it is
not fixed, and the run or test that covers it. No limit was eased. Figures are from the schematic (``signoff sim`` runs of this
project, named in the last column) unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Tail out of saturation at every crossing at 1.08 V, worst at ss_cold, which the switched replica never sees.
     - serious
     - Pair length 0.2 um from the threshold roll-off, tails widened to 16/0.5 um. The crossing condition is still missed by the model's Vdsat and stays open.
     - ``operating`` bench at ``vctrl_hi``, 1.08 V: stage-1 tail Vds 123 mV against Vdsat 252 mV at tt, 90 mV against 198 mV at ss_cold (205 uA against the replica's 270 uA). These are the first cut's figures. The revised figures are under case 12, and the item stays in ``signoff/pending`` as crossing_headroom. Supply and tune benches at ss_cold and ss_hot run in CI.
   * - 2
     - Control NMOS conducts at ``vctrl_lo`` at ff_hot, which squeezes the ratio of top to bottom current.
     - serious
     - Control current taken as the difference from a matched copy at an internal reference near 0.28 V, clipped by a one-way mirror, with the floor added after it.
     - Tune bench in CI at every corner. The CI run's figures are in the README.
   * - 3
     - Complementary self-biased converter has no bias point at ss and may not toggle.
     - serious
     - One-polarity self-biased amplifier (NMOS pair, PMOS mirror, tail gated by the mirror node) and an inverter. Recorded as an architecture change.
     - ``operating`` bench: pair and diode branches 72.5 uA each and tail 145 uA at tt, 1.08 V; 29.0 uA each and tail 58 uA at ss_cold. The converter tail is below its Vdsat at tt by 62 mV and above it at ss_cold by 29 mV. Duty and clock benches in CI at every corner.
   * - 4
     - CI time from serial searches, mismatch samples and faults could pass the limits.
     - serious
     - Transients from the DC point, at most 30 ns with a 2 ps step, bracketed searches, DC mismatch sweeps.
     - Per-bench CPU time from the CI run, in the README.
   * - 5
     - Start-up without a defined kick: the ring can rest at its metastable point and the figure is an artefact.
     - serious
     - A fixed differential charge of 12 aC into stage 1 in every transient, at the start or at the end of the supply ramp.
     - Every transient bench carries it. One run without it (clock and tune at tt) still oscillated, at 1.36 GHz at ``vctrl_mid``, although ph3p equals ph3n at the DC point. That start came from the numerical error of the transient, which no bench should rest on, so the kick stays.
   * - 6
     - Slewing of ``vbn`` after the supply ramp can take most of the 200 ns.
     - serious
     - OTA tail of 15 uA against about 1 pF on ``vbn``, and start-up timed in its parts: ramp, slew, settling and periods.
     - Startup bench in CI at every corner, printing ``vbn_settle_lo_ns`` and ``vbn_settle_hi_ns`` beside ``t_start_ns``.
   * - 7
     - The first estimate of the supply shift left out crossing starvation, the control stage near its knee, the floor mirror and junctions.
     - serious
     - Sinks into ``vbp`` cascoded, reference on its own cascoded 2 um mirror, control path lengthened. Control NMOS 0.27 V above its knee at the ss_cold 1.2 GHz control (0.60 V), by the ``operating`` bench.
     - Supply bench in CI at every corner. The first cut gave 1.10% at tt and 6.70% at ss_cold. After the revision the CI run of commit 886996c gave 0.13 to 0.61% with the core extracted.
   * - 8
     - OTA input range at ff_hot, low control: too little room for the OTA tail under VDD - Vsg.
     - minor
     - Long PMOS input pair in weak inversion with its wells on the common source, and a wide tail.
     - ``operating`` bench at ff_hot, ``vctrl_lo``: OTA tail Vsd 100 mV against a Vdsat of 169 mV, replica error 4.8 mV, in the first cut. After the revision the replica error at ff_hot reached 23.3 mV over 30 samples in the CI run of commit 886996c (case V5). Open, listed as ota_headroom. Replica and stb benches in CI.
   * - 9
     - Signs of figures: a source current is negative, so a lone maximum passes by its sign.
     - minor
     - Figures printed positive, errors as absolute values, iref fed from its own supply.
     - ``tests/test_vcobench.py`` (supply current of -1.3 mA reads 1.3 mA, spread positive whichever way frequency moves), ``tests/test_loop.py``, ``tests/test_post.py``.
   * - 10
     - The first estimate of the swing at ff_hot, 0.45 V with ``vbp`` at 0.95 V, implied a 1.40 V supply.
     - minor
     - None in the circuit. The swing at ff_hot and ``vctrl_lo`` is VDD less ``vbp``, 0.34 V at 1.32 V.
     - ``operating`` bench at ff_hot (the operating point table of the design notes).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The copy current, returned straight to ``vbp``, eats the floor at ``vctrl_lo`` with fast hot transistors and high resistors, and the ring stops.
     - serious
     - Already handled: the difference is taken at its own node and clipped by a one-way mirror before the floor is added.
     - Corner ``ff_hot_rwcs`` (ff, 125 C, 1.32 V, worst-case resistors) in ``benches/crossings.toml``: the ring runs at 0.62 GHz at ``vctrl_lo`` and settles 92 ns after the supply ramp starts (tune and startup benches).
   * - S2
     - The frequency range is signed off on the schematic only, while the specification binds it on the extracted layout.
     - serious
     - ``vco_core`` drawn in Magic Tcl and extracted, with ``signoff/vco_core.toml`` of kind analog running the tune bench on the extracted core at every corner.
     - ``signoff/vco_core.toml`` in CI (the README gives its figures).
   * - S3
     - A four-run secant search can end far from its target, and duty, supply or current is then judged at the wrong frequency.
     - serious
     - Fixed: Illinois regula falsi inside the bracket of the control range, and no figure unless the last run lies within 0.5% of the target.
     - ``tests/test_search.py`` on the review's curve (0.5 GHz at 0.20 V, 1.77 GHz at 0.73 V, 1.85 GHz at 0.85 V), and ``tests/test_vcobench.py``.

Third review, after the first cut
---------------------------------

The cases of this set came from the first cut's netlists and waveforms and from short runs of one bench
at one corner. The changes proposed from them were given to one fresh reviewer (cases R1 to R4). The figures
of the fix column are from the schematic unless they say extracted. CI run figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - Supply row at ss_cold, 6.70% against 3%. The bias path gave about 4.1% (one-way mirror Vsd moving 0.24 V, a cascode gate moving 25 mV, the floor sharing the sink drain) and the ring about 2.5% (crossing starvation).
     - serious
     - Cascode gates taken from a resistor string on iref, a cascoded control pair, reference and one-way mirror, a double cascode into ``vbp``, tails 64/0.5 um, converter copies removed. The bias path alone moves 0.15 to 0.31% at ss_cold with ``vbp`` held.
     - ``bias_supply`` bench at ss_cold (design time, no row). Supply bench in CI at every corner, with the core extracted.
   * - 12
     - Crossing headroom at 1.08 V, ss_cold: the stage-1 tail sits 109 mV below its Vdsat at the crossing.
     - serious
     - Accepted where it cannot be closed. With 64/0.5 um tails the margin at ``vctrl_hi`` is -8.3 mV at tt and +154 to +159 mV at ff. At ss_cold and ss_hot the balanced crossing is no resting state (V2, V3), so no figure is given there; its cost is inside the supply figure.
     - ``operating`` bench with ``--schematic`` (it probes devices by name); supply bench in CI.
   * - 13
     - Duty under mismatch: 47.0 to 60.4% over eight samples at ss_cold, from the converter's mean level against the inverter's threshold.
     - serious
     - AC-coupled inverter held at its own trip point, then an output inverter (an architecture change, in the design notes).
     - Duty bench in CI at every corner; ``make duty-mismatch`` (30 samples at ss_cold and ff_hot), recorded in ``doc/duty_mismatch.txt``.
   * - 14
     - The phase-margin code read a loop wired as positive feedback (+180 degrees) as 231.9 degrees of margin.
     - serious
     - A loop whose phase at the lowest frequency is more than 45 degrees from 0 gives no margin.
     - ``tests/test_loop.py`` with +180, -180 and +360 degrees, which must fail, and with -30 and +40 degrees, which are read. The planted fault with the OTA's inputs swapped is caught this way in CI.
   * - 15
     - The reference current moved 1.2% in the supply sweep through its 1 MOhm, and start-up ramped only the IP's supply.
     - minor
     - The reference and the buffer stay on their own supplies at the corner's vdd in the supply sweep. In start-up every supply ramps, and the reference current with its supply.
     - ``tests/test_vcobench.py`` (the deck written for each supply); startup bench in CI.
   * - 16
     - The converter's self-biased loop had no loop gain shown.
     - minor
     - ``converter`` bench: loop gain of the self-bias loop and of the inverter's feedback loop, from a voltage and a current injection at the gate.
     - Row ``pm_converter`` in CI, with the state given in ``signoff/pending``.
   * - R1
     - A replica tap at 40% of the swing leaves the replica unable to carry 270 uA at ss_cold ``vctrl_hi``.
     - serious
     - Tap rejected.
     - Short runs with a behavioural tap, before this revision.
   * - R2
     - A 4.5/0.3 um pair drops the top at ss_cold from 1.692 to 1.448 GHz.
     - serious
     - Longer pair rejected.
     - Tune bench at ss_cold, before this revision.
   * - R3
     - An AC-coupled inverter with a 200 kOhm rppd feedback resistor collapses clk_out to 0.44 to 0.64 V at ss_cold.
     - serious
     - 54 fF cap_cmim and a 50 kOhm rhigh, which has less capacitance per ohm; duty read after the coupling settles (within 0.1% after 5 ns in the duty bench's last run).
     - Clock, duty and startup benches in CI; the mismatch run.
   * - R4
     - At a 21 to 26% extraction loss the top at ss_cold would miss, and one extracted cell leaves out the wiring between stages.
     - serious
     - The whole ``vco_core`` drawn and extracted. The loss at the top at ss_cold is 10.3% against the schematic with its old wire loads.
     - ``signoff/vco_core.toml`` (tune on the extracted core at every corner); every bench of ``signoff/vco.toml`` on the extracted core.

Review of the revision
----------------------

The revised bias path, the wider tails, the AC-coupled converter and the start of the benches were given
to one fresh reviewer with the specification, the architecture and the netlists, before they were built in.
The reviewer's figures are from its own ngspice runs of the schematic. The last column names the run or test
that covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At ss_cold and the top of the control range (2.09 to 2.26 GHz) the AC-coupled converter swings clk_out only 0.28 to 1.10 V and the buffer's output has no edges, while the tune bench, reading clk_out at vdd/2, still reported the top frequency.
     - serious
     - The converter's tail gate takes the diode node through a 20 kOhm rhigh, the tail is 48/0.5 um and the diode and mirror 12/0.13 um. Driven alone at ss_cold it passes a full clock at 2.6 GHz and stops at 3.4 GHz. The tune bench reads the frequency at the buffer's output.
     - Tune bench in CI at every corner, read at the buffer; ``tests/test_post.py`` (a clk_out that crosses vdd/2 with the buffer at the rail gives no figure); tune at ``ss_cold_rbcs`` (2.183 GHz at the buffer).
   * - V2
     - A ring released at its balanced point falls into the common-mode latch within 1 ns at ss_hot and at ss_cold with best-case resistors, so every bench started that way gives no figure there.
     - serious
     - Every transient but start-up starts from a running ring: the ring nodes are held in a switched pattern while the DC point is found (``benches/running.sp``).
     - Tune, clock, supply and duty benches in CI at ss_cold and ss_hot; tune at ``ss_cold_rbcs``.
   * - V3
     - The four-stage ring has stable latched DC states. None of a supply step, dips, brown-outs, a control step or supply ramps of 2, 20 and 200 ns reached them. The reviewer proposed three stages.
     - serious
     - Not fixed in the circuit. Three stages were rejected, because the specification fixes four stages and the three-stage ring's bottom at ff_hot rose to 0.935 GHz, over the 0.8 GHz limit. The latch stays open as ``ring_latch`` in ``signoff/pending``.
     - Startup bench in CI at every corner and both ends of the control range (power-up); the reviewer's event runs, recorded here only.
   * - V4
     - The converter's self-bias loop crosses 0 dB at ss_cold only, so a phase margin is undefined at the other corners.
     - minor
     - The converter bench prints the gain margin and the least abs(1 + T) of a loop that never crosses 0 dB. With the filtered tail the loop's peak gain is 0.0045 to 0.37, so ``pm_converter`` has no figure at any corner.
     - Converter bench in CI at every corner; ``tests/test_converter.py``; row ``pm_converter`` open in ``signoff/pending``.
   * - V5
     - The replica error at ff_hot and ``vctrl_lo`` is 19.4 mV nominal and up to 21.9 mV over ten samples, over our own 15 mV target, from a squeezed OTA (``vbn`` at 0.126 V, loop gain 6.7).
     - minor
     - Not fixed. The 30 mV limit holds, 22.9 mV worst over 30 samples at ff_hot.
     - Replica row in CI at every corner with 30 samples; listed as ``ota_headroom``.
   * - V6
     - The iref pin sits at 0.944 V at ss_cold with worst-case resistors, 136 mV under the rail, where a 16/1 um PMOS mirror source delivers 7.0% less current.
     - minor
     - Not fixed. The pin's voltage is stated in the port table of the README, so the reference that feeds it must keep its current with about 0.14 V across it at 1.08 V.
     - None in CI. The bench reference is an ideal source with 1 MOhm.
   * - V7
     - Start-up takes 130 to 147 ns against our own target of 100 ns, since the wider tails put 1.0 to 1.4 pF on ``vbn``.
     - minor
     - The 200 ns limit holds. At ``vctrl_lo`` the last part of the time is a slow tail of ``vbp`` and ``vbn`` (a few millivolts over 100 ns at ss_hot), which moves the slow ring's period by several percent.
     - Startup bench in CI at every corner.
   * - V8
     - While the ring is still, clk_out rests at 0.69 V (ss_cold) to 1.04 V (ff_hot), which the buffer reads as high, drawing up to 7.7 uA.
     - minor
     - Not fixed. A keeper large enough to set an idle level would move the running duty by a similar share. The idle level is stated in the port table.
     - None.

Review after the core was drawn
-------------------------------

The cases 17 to 27 and R5 to R9 came from the netlists, layout and model of the drawn core and from short
runs of one deck at one corner. The cases of this set that the still states, the rail step, the start-up
and the converter raise are listed here. Cases 21 to 25, R5 and R7 concern the extraction, the layout for
matching, the model and the jitter estimate, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - The four-stage ring has still states at ss_cold and ss_hot (stages alternating between about 1.06 and 0.5 V), and every 2 us ramp at those corners with 0.85 V or VDD of control ended still.
     - serious
     - The start circuit ``vco_start`` senses a still ring, forces stage 1 apart for a fixed time, repeats while the ring is still, and holds clk_out low. The cause is not removed in the circuit.
     - Release rows at every corner, balanced-release rows at ss_cold and ss_hot and the quiet rows in CI; ``make slow-ramps`` for the 2 us ramps at ss_cold and ss_hot, recorded in ``doc/slow_ramps.txt``.
   * - 18
     - A 60 mV rail step moves the ring's frequency by 9.0% (ss_cold) and 6.4% (tt) within 2 ns.
     - serious
     - Not fixed. Three attempts on ``vbn`` are recorded in the design notes (rail step); the one that reached 0.84% at ss_cold broke the replica row and was removed.
     - ``rail_step`` row at every corner in CI, open in ``signoff/pending`` with 8.53% at ss_cold.
   * - 19
     - Start-up at ss_cold takes 182.5 of its 200 ns.
     - serious
     - Not fixed. A start-up sink on ``vbp`` and ``pbias`` brought ss_cold to 119.9 ns but tt to 168.9 ns and held itself on at tt, so it was removed. The cut-off of the one-way mirror was not built.
     - Startup row at every corner in CI; the 150 ns target stands in ``signoff/pending``.
   * - 20
     - The converter's tail is in triode at every corner, its current runs from 149 to 945 uA, and with the ring still clk_out rests between the rails.
     - serious
     - Tail on ``vbn`` (a quarter of a ring tail), pair 4/0.3 um, a ``hold`` input driven by the start circuit that cuts the tail at its source and parks clk_out low. The loop is measured at the balanced ring.
     - Converter rows (``pm_converter``, ``converter_tail``, idle rows) and the supply bench's current rows at every corner in CI; duty row and ``make duty-mismatch``.
   * - 26
     - ``./setup.sh && make`` fails on a fresh clone, because the tuning target needs the extracted core.
     - serious
     - ``make tuning`` depends on ``pex``.
     - None this time. The clean-clone CI runs ``make check``, whose signoff target builds ``pex`` as well, but ``./setup.sh && make`` itself was not run on a clean clone.
   * - 27
     - The ring's wire loads were missing from every schematic run.
     - minor
     - Wire loads in ``spice/vco_core_wires.sp``, which the schematic includes and LVS does not read.
     - ``--schematic`` runs of the operating bench (design notes, headroom).
   * - R6
     - A start circuit that pulls one node alone, or waits for the ring to run before it releases, leaves the ring still.
     - serious
     - Both outputs of stage 1 are forced apart for a time set by the block's own timing, then released.
     - Release rows in CI. A force on ph0p alone through the clamp was run as a candidate planted fault and still released the ring at ss_cold, so this form of the case did not reproduce here.
   * - R8
     - 2 us ramps at a 2 ps step and a wide block fit would add about 7 CPU-hours to CI.
     - serious
     - 2 us ramps run only in ``make slow-ramps``, since one run costs more than ten CPU-minutes once the ring runs during the ramp, whatever the maximum step. The block fit of the model is not built yet.
     - CPU table in the README. The slow-ramp rows at ss_cold and ss_hot are not in CI and stand in ``signoff/pending``.
   * - R9
     - A common-mode load to ground large enough for a gain of one draws 145 to 195 uA on each of ten outputs.
     - minor
     - No such load was built; the start circuit was chosen instead.
     - None. No covering run, because the element was not built.

Review of the start circuit, the converter on vbn and the start-up sinks
--------------------------------------------------------------------------

Each of the three changes was given to one fresh reviewer with the specification, the architecture, the
netlists and the designer's notes, before it was merged. The reviewers' figures are from their own runs
of single benches or plain decks, with the core extracted. The cases keep the reviewers' numbering with a
letter for the block: C for the converter, S for the start circuit, B for the bias and OTA.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With ``hold`` tied to vss in the top, the converter draws 79 to 117 uA and clk_out rests at 57 to 58% of VDD while the ring is still; the idle rows passed only because the bench drove ``hold``.
     - serious
     - The start circuit drives ``hold`` in the top, and both were merged together.
     - Release row ``release_clock`` (clk_out while the ring is still, set by the top's own ``hold``) at every corner.
   * - C2
     - Releasing ``hold`` while the ring runs gave clk_out a 6 ns high pulse and a 93 to 117 ps runt, because the header let ``amp`` fall to 0 V while held.
     - serious
     - The switch moved to the tail's source (commit f051099).
     - Rows ``hold_release_time`` and ``hold_release_pulse`` of the converter bench at every corner in CI (ss_cold: steady duty 1.30 ns after ``hold`` falls, shortest pulse 39.4% of a period).
   * - C3
     - The same release drove the inverter's gate to 1.75 V at ff_hot.
     - minor
     - The fix of C2 (gate at 1.109 V at most at ss_cold, in the reviewer's run).
     - None in CI. No bench reads the gate's peak.
   * - C4
     - The converter's own tail row failed at ss_hot with the 4/0.2 um pair (21.6 mV against 25 mV).
     - serious
     - Pair 4/0.3 um (36.4 mV, and 45.4 mV with the switch at the tail's source).
     - ``converter_tail`` row at every corner in CI.
   * - C5
     - The duty margin at ss_cold was 0.52% with the first sizes.
     - minor
     - Output PMOS 3.7 um (51.93% at ss_cold, 48.10% at ff_hot).
     - Duty row at every corner in CI; ``make duty-mismatch`` (``doc/duty_mismatch.txt``).
   * - S1
     - The NOR's real trip point (0.505 to 0.605 V, set by the middle-node NMOS) lies below some still low levels (ss_cold at 0.5 and 0.6 V of control, tt at VDD), so those still states are not seen and clk_out rests at 58 to 61% of VDD.
     - serious
     - Not fixed.
     - None in CI. Open in ``signoff/pending`` as ``start_blind_states``.
   * - S2
     - The release bench starts the low stages at 0.5 V, below every trip point, so it cannot see S1.
     - serious
     - Not fixed.
     - As S1.
   * - S3
     - The start circuit's load takes the top at ss_cold from 1.870 to 1.567 GHz on Magic's finger-by-finger netlist, below the 1.6 GHz row (2.044 to 1.687 GHz on the merged netlist that CI uses).
     - serious
     - Force devices cut from 4 to 2 um, the clamp diodes to 1.5 um and the NOR pull-downs from 0.3 to 0.15 um (commits 1478090, 7290c2d and 4b2d36d), and the NORs kept on stages 3 and 4 only (commit af99754): 1.6728 GHz at ss_cold on Magic's netlist in ``signoff/vco_core.toml``.
     - ``f_high`` rows of ``signoff/vco_core.toml`` (Magic's netlist, with the start circuit in the top) and ``signoff/vco.toml`` at every corner in CI.
   * - S4
     - The start circuit draws 20 to 53 uA while the ring runs.
     - minor
     - Halved with the NORs on two stages (25.5 uA at ff_cold with VDD of control, commit af99754); not removed.
     - ``start_current`` row at ff_cold and ff_hot in CI, open in ``signoff/pending``.
   * - S5
     - ``hold`` can rise while the ring runs without a kick, and no row reads it.
     - minor
     - Not fixed.
     - None.
   * - S6
     - The kick's length is set by the NOR outputs' leak (7 to 18.5 ns), not by the timing capacitor.
     - minor
     - The NOR outputs are emptied while the kick is on (commit 1478090); kicks last 2.3 to 5.1 ns.
     - Release rows at every corner.
   * - S7
     - The release bench covers one of the two still patterns and never needs a second kick.
     - minor
     - Not fixed. The reviewer's runs of the other pattern released with one kick at ss_cold, ss_hot and tt.
     - None in CI.
   * - S8
     - The quiet bench runs at 1.32 V, while the narrowest NOR margin is at 1.08 V with VDD of control at ss_hot.
     - minor
     - Not fixed. The reviewer's 30 running runs over the corners, supplies and controls gave no kick.
     - Quiet rows at ff_cold and ff_hot in CI.
   * - B1
     - The supply-step feedforward into ``vbn`` failed the replica row at every corner under mismatch (up to 76 mV at ff_hot).
     - serious
     - The feedforward was removed (commit 998256e).
     - Replica row at every corner with 30 samples in CI.
   * - B2
     - The same feedforward stopped the ring at ff_hot at 0.2 V of control for some mismatch seeds.
     - serious
     - As B1.
     - As B1; ``f_low`` runs with nominal devices only.
   * - B3
     - The feedforward's sink and return did not match over the range of ``vbn`` (0.14 to 0.48 V).
     - serious
     - As B1.
     - As B1.
   * - B4
     - The feedforward raised the bottom at ff_hot from 0.595 to 0.717 GHz.
     - minor
     - As B1.
     - ``f_low`` row in CI.
   * - B5
     - The feedforward raised the supply shift at ff_hot from 0.25 to 1.18%.
     - minor
     - As B1.
     - Supply rows in CI.
   * - B6
     - The rail-step bench steps one way at each corner, and at tt a step down reads 6.05% against 6.27% up on the built circuit.
     - minor
     - Not changed. The row is open either way.
     - ``rail_step`` row in CI.
   * - B7
     - The rail-step row was missed and not listed as open.
     - minor
     - Listed in ``signoff/pending``.
     - The CI run.
   * - B8
     - The notes understated the feedforward's failure.
     - minor
     - The design notes give the reviewer's figures.
     - None.
   * - B9
     - With the start-up sinks, start-up at ss_hot was 175.7 ns against our own 150 ns target.
     - serious
     - The sinks were removed (commit c0b7db6). The target stays open.
     - Startup row in CI; ``startup_margin`` in ``signoff/pending``.
   * - B10
     - The start-up bench's final period still drifts by 0.4% over the last 50 ns at ss_hot at the bottom of the range, so the settle time depends on where the record ends.
     - minor
     - Not fixed.
     - None.
   * - B11
     - The design notes did not describe the start-up sinks.
     - minor
     - Described, with the reason for their removal.
     - None.

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - The committed typical parameters were of an older circuit and ran 12% fast at tt; nothing compared them with the transistors.
     - serious
     - Fitted again by ``make model-params``.
     - Row ``model_shipped`` at tt in CI.
