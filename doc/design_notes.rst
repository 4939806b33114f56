Design notes
============

The VCO is a four-stage differential ring of NMOS pairs with symmetric PMOS loads. A replica stage and a
five-transistor OTA set every tail current so that the low level of a switched stage equals ``vbp``,
which a PMOS diode sets below VDD from the control current. Figures quoted here are from the schematic,
run with ``signoff sim`` at the named corner on the circuit of the same commit.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Tail current a stage at ``vctrl_lo`` (uA)
     - 35
     - 32
     - 46
   * - Tail current a stage at ``vctrl_hi`` (uA)
     - 326 to 340
     - 270 to 286
     - 395 to 410
   * - Swing (VDD - ``vbp``) from ``vctrl_lo`` to ``vctrl_hi`` (V)
     - 0.46 to 0.65
     - 0.57 to 0.72
     - 0.34 to 0.56

The tail currents and swings of the first cut come from the ``operating`` bench at 1.08 and 1.32 V (the replica
tail's current, lower value at 1.08 V). Each tail carries
eight times the ``vbp`` diode current, because the diode is a quarter of one load device and each side
of a stage has two.

Figures after the bias revision
-------------------------------

All figures are from the schematic at commit e26d9ff, one ``signoff sim`` run a bench and corner. The
supply, tune, clock and power figures come from the same benches with one change to their decks: every
ring node starts at 0.7 VDD by ``.ic``, because the plain DC point can rest in the ring's common-mode
latch (see the design failures below). The other benches ran as they are in ``benches/``. The replica
figure is from 3 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Supply shift at the 1.2 GHz control (%)
     - 0.829
     - 0.136
     - 0.847
     - 0.584
     - 0.992
   * - 1.2 GHz control (V)
     - 0.429
     - 0.530
     - 0.492
     - 0.375
     - 0.344
   * - f at ``vctrl_lo`` (GHz)
     - 0.341
     - 0.249
     - 0.353
     - 0.355
     - 0.612
   * - f at ``vctrl_hi`` (GHz)
     - 2.663
     - 2.093
     - 2.161
     - 3.012
     - 2.928
   * - Start-up (ns)
     - 122.0
     - 146.7
     - 140.5
     - 109.3
     - 105.2
   * - Replica loop phase margin (deg)
     - 73.5
     - 74.8
     - 77.0
     - 72.0
     - 80.9
   * - Replica error, 3 samples (mV)
     - 4.0
     - 2.9
     - 6.9
     - 3.2
     - 19.8
   * - Clock swing (% of VDD)
     - 103.2
     - 105.6
     - 103.3
     - 102.1
     - 99.3
   * - Bias path shift, 0.3 to 0.6 V of control (%)
     - 0.210
     - 0.178
     - 0.311
     - 0.151
     - 0.305

The VDD current at 1.2 GHz at tt is 0.825 mA. In every corner the frequency falls slightly as VDD
rises, except at ss_cold, where it is flat within 0.14%.

Changes to the architecture
---------------------------

One-polarity converter
  The converter is a self-biased NMOS-input amplifier with a PMOS mirror load and a tail gated by the
  mirror node, followed by an inverter whose P/N ratio trims the duty cycle. The complementary
  self-biased form has no bias point at the slow corners, because Vtn + \|Vtp\| reaches 1.08 V at 27 C
  and more in the cold, and its PMOS half is off at the ring's high common mode.

One-way control mirror
  The control current is the difference between the degenerated control NMOS and a matched copy at an
  internal reference near 0.22 V. The difference is taken at its own node and passed through a one-way
  mirror, so a negative difference at the bottom of the control range clips to zero, and the floor
  current from iref is added after it. Returning the copy's current straight to ``vbp`` would let a
  negative difference eat the floor current with fast transistors and high resistors, and stop the ring
  inside the control range. With the mirror, the ring runs at ``vctrl_lo`` at ff_hot with worst-case
  resistors (``ff_hot_rwcs`` in ``benches/crossings.toml``), as the design review table records.

Supply-independent bias path
  Every current that crosses between a VDD-referenced node and a ground-referenced node now does so
  through a cascode whose gate does not move with VDD. The NMOS cascode gates are taps of a resistor
  string (8, 8 and 11 kOhm of rppd) that the reference current flows through above its mirror diode,
  so they come from the bench reference and not from the core rail. The PMOS cascode gate ``pcas`` is
  a narrow 2/2 um diode fed from a cascoded sink. With these gates the control NMOS and its copy have
  cascodes on the top tap, the one-way mirror and the reference source have PMOS cascodes on ``pcas``,
  and the reference sink and the sinks into ``vbp`` have two NMOS cascodes each. The iref pin sits
  about 0.94 V above vss at ss_cold in place of one diode drop. The PMOS-fed cascode gate of the first
  cut is gone, and ``vco_bias`` has eight more transistors and three more resistors.

  The reason is the output conductance of this kit's NMOS. A mirror output at 0.25 V loses 0.06% to
  0.12% of its current a millivolt of drain, for every size tried from 8/1 um to 64/4 um at ss_cold,
  and one NMOS cascode passes about 8 mV of its 240 mV drain step to its source whatever its length
  (0.5 to 2 um). A single cascode therefore left 0.5% of sink current on each node that follows VDD.

Converter input copies removed
  Stages 1 to 3 no longer carry copies of the converter's input pair. They only equalised the phase
  spacing, and the clock is taken from one phase.

Wider ring tails
  Every ring and replica tail is 64/0.5 um in 32 fingers in place of 16/0.5 um. The tail node is a
  common-mode node, so its capacitance costs little of the ring's speed, and the wider tail starves less
  at the crossing.

Search within four runs inside the bracket
  A search for the control of a given frequency runs both ends of the control range and then at most
  four runs of Illinois regula falsi inside the bracket, six runs in all. The plan's four runs in all
  left two runs between the ends, which does not reach 0.5% on a tuning curve that is flat at the bottom
  and bends at the top, and a bench must not measure duty or supply current at the wrong frequency.

Loop-gain bench wiring
  The stability bench wires ``vco_bias``, ``vco_ota``, ``vco_core`` and ``vco_d2s`` itself, with a 0 V
  source between ``rep`` and the OTA input. The product top ``vco`` carries no such source.

Running start of the transients
  Every transient but start-up now begins at a DC point found with the eight ring nodes held by
  ``.ic`` in a switched pattern (``benches/running.sp``): stages 1, 2 and 4 switched, stage 3 held
  against its input, 0.2 V either side of 0.7 VDD. A wave runs from there once the nodes are released.
  The plain DC point can rest in the ring's common-mode latch, and a ring released at its balanced
  point falls into the latch within 1 ns at ss_cold and ss_hot with ``vctrl_hi`` (design failures
  below), so neither start gives a figure there. With the running start the supply bench gives 0.27%
  at ss_cold and 0.10% at ss_hot, and tune gives 2.14 GHz at ``vctrl_hi`` at ss_hot (extracted core,
  first-cut converter, commit f47418d). The start-up bench keeps its
  supply ramp from 0 and needs no ``.ic``.

Frequency read at the clock buffer
  The tune bench reads its frequencies at the output of the ``sg13g2_buf_8`` and prints the least
  swing of clk_out at each end beside them. A converter that cannot follow the ring can leave clk_out
  crossing vdd/2 with too little swing to switch the buffer, and a frequency read at clk_out then
  reports a clock that never leaves the buffer.

Extracted core with merged fingers
  Magic extracts every finger as a device of its own, 284 in ``vco_core`` against 35 when the fingers
  of each device are merged. The kit's model takes a multi-finger device as one instance with ``ng``
  fingers, as the schematic and the kit's own LVS netlists write it, so ``make pex`` runs
  ``signoff extract`` and merges the parallel fingers of its netlist into such instances
  (``layout/merge_fingers.py``), keeping every extracted capacitor. ``signoff/vco.toml`` simulates that
  netlist (its ``extracted`` key), and ``signoff/vco_core.toml`` keeps Magic's netlist as it is. The
  tune bench at ss_cold takes 37 s on the merged netlist against 140 s on the finger-by-finger one,
  which would put CI over its CPU budget. The two descriptions differ. PSP gives a finger described
  on its own about 0.15 fF more gate capacitance than the same finger inside an ``ng`` instance (a
  diode-connected 8/0.13 um load at ss_cold, 4.71 against 4.10 fF at 1 GHz, the same with every
  junction area removed), and the top frequency at ss_cold reads 2.093 GHz merged against 1.914 GHz
  finger by finger (tune bench, commit c9bf056). The frequency range of
  the drawn core is therefore signed off on Magic's own netlist in ``signoff/vco_core.toml``, the lower
  of the two, and the other rows on the merged one.

Design failures
---------------

Replica tail in triode at ss_hot
  With 8/0.5 um tails, the replica tail left saturation above about 0.7 V of control at ss_hot, the
  replica error reached 30 mV at ``vctrl_hi`` and the loop gain fell below 0 dB. The tails were widened
  to 16/0.5 um, which brought the error to 3.4 mV and the phase margin to 71 degrees there.

Supply shift of the control path
  The first cut moved 10.2% from 1.08 to 1.32 V at ss_cold, because the sinks into ``vbp`` ran 8% more
  current at the top of the supply. Cascoding them overcorrected tt to 4.1%, where the reference mirror
  now dominated by raising the subtracted copy current. With the reference on its own cascoded mirror
  and the control path lengthened, the supply bench gave 0.22% at tt and 5.24% at ss_cold.

Slow start-up at the bottom of the control range
  That lengthened control path (4 um sinks, a 64/1 um one-way mirror) took 219 ns to settle after the
  supply ramp at ss_hot and ``vctrl_lo`` in CI, against at most 200 ns. At ``vctrl_lo`` the one-way
  mirror carries a clipped current, so its gate and the sink gate settle on a leakage-sized current, and
  the large gates stretched that tail. The sinks went back to 1 um, since the cascode now holds their
  drain, and the mirror back to 32/0.5 um. Start-up is now 94 to 136 ns at the five corners, and the
  supply bench gives 1.10% at tt, 0.64% at ff_hot, 1.53% at ff_cold, 2.14% at ss_hot and 6.70% at
  ss_cold. The ss_cold figure stays open.

Crossing starvation at ss_cold
  At 1.08 V the stage-1 tail sits 109 mV (ss_cold) and 129 mV (tt) below the model's Vdsat at the
  crossing with the control at ``vctrl_hi``, and it carries 205 uA against the replica's 270 uA at
  ss_cold. Most of the remaining supply shift at ss_cold rises in the first 60 mV above 1.08 V, which
  points at this starvation. It stays open for the corner work, where the pair and tail sizes are
  to be set from the crossing condition of the plan.

Slow-cold swing above the plan
  ss_cold needs a swing of about 0.72 V at ``vctrl_hi`` to reach 1.69 GHz (CI run of commit a46aaac), against the plan's 0.6 V. The
  PMOS threshold roll-off of the kit is weak (0.52 V at 0.13 um against 0.44 V at 1 um, ss_cold), so a
  longer load buys little and adds gate capacitance.

ngspice stop time on the step grid
  A transient whose stop time is a whole number of 2 ps steps failed with "timestep too small" at the
  stop time at some corners, with a remaining step of 2.5e-24 s. The stop times were moved off the grid
  (29.9991 ns and 249.9991 ns). ngspice also writes the stop time twice in a wrdata file, so the reader
  keeps the last sample of a repeated time.

Slow floor at ss_cold
  At ``vctrl_lo`` the ring runs at 0.29 GHz at ss_cold, so only eight rising edges fit in 30 ns. The
  tune bench reads the last five periods for that reason.

Duty cycle at ss_cold
  The converter's duty cycle at 1.6 GHz spans 47.6% (ss_hot) to 52.9% (ss_cold) over the corners in the
  CI run of commit a46aaac, with ss_cold 0.06% inside the limit. The inverter's P/N ratio trims the middle of that spread, not its width, so a wider margin
  needs the converter's corner spread reduced.

Supply shift of the bias path
  The ``bias_supply`` bench holds ``vbp`` at its 1.08 V swing below VDD and prints the spread of the
  current sunk from ``vbp`` from 1.08 to 1.32 V, at controls of 0.3 to 0.8 V. At ss_cold the first-cut
  bias moved 5.06% at 0.6 V and 5.40% at 0.8 V (commit 5da85c6). Single-device probes of that bias put
  +8.6% on the ``pbias`` sink, 23 mV of movement on the cascode gate into ``vbp``, +2.9% on the
  one-way mirror output and +2.1% on the control NMOS, whose drain follows VDD. With the cascodes of
  the revised bias path the worst spread from 0.3 to 0.6 V of control, which holds the 1.2 GHz control
  of every corner, is 0.18% at ss_cold, 0.31% at ss_hot, 0.21% at tt, 0.15% at ff_cold and 0.30% at
  ff_hot (commit e26d9ff), against a budget of 0.5%. Above 0.6 V the control NMOS leaves saturation
  under its cascode at 1.08 V at tt and the fast corners, and the spread at 0.8 V reaches 1.07% (tt),
  1.49% (ff_cold) and 2.01% (ff_hot). No row is judged there.

Common-mode latch of the ring
  The ring has static states in which the stages alternate between a high and a low common mode (about
  1.06 V and 0.52 V at ss_cold, 1.08 V), with the starved stages carrying about 21 uA against the
  replica's 285 uA at ``vctrl_hi``. Four inverting stages make the common-mode loop positive, and at high control the
  tails leave saturation at the crossing, so the common-mode gain of a stage exceeds one. A ``.nodeset``
  of that pattern finds the state at 1.08 to 1.2 V with high control at tt, ss_cold and ss_hot for every
  tail tried (16/0.5 um of the first cut, 32/0.5, 64/0.5, 64/1, 48/2, 64/2 and 96/2 um), and a pair
  widened to 4.5 or 6 um only removes some of the cases. The DC point that a transient starts from lands
  in the state at some corners (gmin and source stepping both end there), and the ring then never runs.
  At commit e26d9ff the DC point lands in it for the supply and tune benches at ss_cold and ss_hot with
  ``vctrl_hi`` and for the clock bench at ss_cold, so those give no figure. A power-up does not reach
  it: the start-up bench settles in 146.7 ns at ss_cold and 140.5 ns at ss_hot, and in 59.9 ns and
  55.1 ns at ``vctrl_hi``. Started from a balanced ring (every ring node at 0.7 VDD by ``.ic``) with the
  kick, the ring runs at every corner, at 1.08 and 1.32 V and at 0.5 and 0.85 V of control (15 ns
  runs). Started balanced without the kick, it falls into the latch within 1 ns at ss_cold and ss_hot
  with ``vctrl_hi``, so the balanced crossing is no resting state there. The latch stays open until the common-mode gain is below one at the crossing or
  the benches start from a balanced ring.

Longer tails latch from a balanced start
  With the first-cut bias, tails of 64/1 um avoid the latched DC point that 64/0.5 um lands in at ss_hot
  and ``vctrl_hi`` (tune gave 2.137 GHz there), but from a balanced start 64/1 um and 64/2 um tails latch
  at ss_cold and ss_hot with 0.85 V of control once the control resistor is 17.5 kOhm. 64/0.5 um runs
  there at 2.1 GHz (ss_cold) and 2.2 GHz (ss_hot), so the tails stay at 64/0.5 um. The 64/1 um tails gave a supply shift of 3.99% at ss_cold with the first-cut bias against
  3.75% for 64/0.5 um.

Top frequency after the cascodes
  The control cascode takes about 80 mV under the difference node at ss_cold and ``vctrl_hi``. With the
  24 kOhm control resistor and 64/1 um tails the top at ss_cold fell from 1.99 GHz (first-cut bias) to
  1.79 GHz. The control and copy resistors went to 17.5 kOhm, which raises the current at every control
  and brings the top at ss_cold to 2.13 GHz (commit e5ddd49) and 2.09 GHz after the reference change
  below. f at ``vctrl_lo`` is set by the floor alone and does not change.

Floor current
  With the converter copies gone and the wider tails, the 4 uA floor gave 0.813 GHz at ``vctrl_lo`` at
  ff_hot (commit 5da85c6), over the limit. The floor is now 3 uA, which gives 0.612 GHz at ff_hot and
  0.355 GHz at ff_cold, and 0.249 GHz at ss_cold. At ss_cold only seven periods then fit in 30 ns, so the search benches see no
  frequency at ``vctrl_lo`` there and bracket from zero, which the search accepts.

Control reference at the fast corners
  The PMOS cascode on the reference source lowered the reference to about 0.22 V with the 58 kOhm
  resistor. At ff_cold and ``vctrl_lo`` the control NMOS then ran 1.18 uA against the copy's 0.91 uA,
  0.28 uA passed the one-way mirror, and the start-up bench at ff_cold found no ten periods within 2%
  before 250 ns (the period was still moving from 2.50 to 2.36 ns at the end, commit e5ddd49). The
  resistor is now 73 kOhm, the copy runs 2.15 uA there and start-up at ff_cold takes 109.3 ns. The larger
  copy current costs supply shift at the controls near the reference: with 58 kOhm the supply bench
  gave 0.42% at tt, 0.35% at ss_cold, 0.52% at ss_hot, 0.11% at ff_cold and 0.62% at ff_hot (commit
  e5ddd49, balanced start), against the figures in the table above.

OTA headroom at ff_hot
  The 3 uA floor leaves a swing of 0.31 V at ff_hot and ``vctrl_lo``, so ``vbp`` sits at 1.01 V with a
  1.32 V supply. The OTA tail then has 93 mV against a Vdsat of 163 mV and the replica error is 19.7 mV
  at the DC point there (12.7 mV at 0.3 V of control). The replica bench gives 17.5 to 22.9 mV at
  ff_hot in 30 mismatch samples (commit 36fd068), inside the 30 mV limit and over the 15 mV budget.

Duty cycle at ss_hot after the revision
  With the balanced start the duty bench gives 48.55% at tt, 51.82% at ss_cold, 46.79% at ss_hot,
  49.84% at ff_cold and 50.48% at ff_hot (commit 6388fc0), so ss_hot is now 0.21% under the 47% limit,
  against 47.6% in the first cut. With the converter input copies put back on stages 1 to 3 and nothing
  else changed, ss_hot gives 47.16%, so the copies' removal costs about 0.4% there and the tails and
  bias the rest. The converter's own corner spread is what leaves no margin.

Drawn core
----------

``vco_core`` is drawn by ``layout/vco_core.tcl`` from the kit's Magic generators, with every device
placed and every wire drawn by hand in the script. The row holds, from left to right, a dummy column,
the replica, stages 1 to 4 and a second dummy column, at a stage pitch of 10 um. Each stage is one
``vco_delay`` cell. From the bottom it contains four tail rows of eight 2/0.5 um fingers, the input pair,
the output bars, and the loads in one NWell under the well tie. A substrate tie with its own Metal1 rail
lies under the first, third and fifth tail bar, so every N+ area is within 3 um of a tie.

.. image:: vco_core_layout.png
   :width: 100%

``make picture`` draws the image from the built GDS with ``doc/layout_picture.py``.

Matching
~~~~~~~~

- Each pair is four single-finger 1.5/0.2 um cells in the order A B B A, so both devices share one
  centroid at the stage centre and the tail reaches them through the two shared sources.
- Each side of the loads has eight 2/0.13 um fingers in which diode and biased fingers alternate, so
  every drain stripe is shared by a diode finger and a biased finger. The right side mirrors the left
  side about the stage centre.
- The replica sits in the row beside stage 1, and a column of shorted tail, pair and load devices ends
  the row on both sides, so the outer stages see neighbours on both sides.
- Stage to stage, each phase runs on two Metal4 tracks, the p wire just above the output bars and the
  n wire between them and the input pair. The output riser sits 0.6 um outside the input riser on both
  sides of a stage, so the p and n wires of a phase have equal lengths.
- The return pair from stage 4 runs back on two tracks below the input pairs and changes tracks once,
  between stages 2 and 3. That twist is the ring's inversion, and it gives each wire half of its run on
  each track.

One asymmetry remains. The A devices of a pair drain into the two outer stripes, so ``outn`` carries
1.02 um2 of pair drain against 0.57 um2 on ``outp``.

Extraction
~~~~~~~~~~

The sizes are parameters at the top of the script. ``make layout`` writes ``build/gds/vco_core.gds``, and
``signoff/vco_core.toml`` holds the tuning rows on the extracted core with the other blocks as
schematics. ``signoff/vco.toml`` gives ``vco_core`` its layout, so every bench of the whole VCO
simulates the extracted core. The schematic ``spice/vco_core.sp`` lost its estimated wire loads when
the core was drawn, because LVS compares the layout against it. The ``operating`` bench reads device
values inside ``vco_core`` by instance name, which the extracted netlist does not keep, so it must run
with ``--schematic``.

.. list-table:: Tune bench at ss_cold
   :header-rows: 1

   * - Netlist of ``vco_core``
     - ``f_lo_ghz``
     - ``f_hi_ghz``
     - Run
   * - Schematic with the estimated wire loads
     - 0.3543
     - 2.0364
     - commit 23f3be6 with the converter copies removed and 64/0.5 um tails
   * - Schematic without wire loads
     - 0.4087
     - 2.3742
     - commit 2768e44, ``--schematic``
   * - Extracted
     - 0.3053
     - 1.8270
     - commit 1387db1

The extraction loss at the top of the range at ss_cold is therefore 10.3% against the schematic with
its estimated wire loads and 23.0% against the bare schematic. Magic gives 6.3 to 7.2 fF of wiring on
each ring node, 10.0 and 10.2 fF on ``ph3n`` and ``ph3p``, which also run back to stage 1, against the
3 fF that the schematic assumed. The replica's ``outp``, which leaves its stage by no track, carries
4.4 fF (2.6 fF of it to vdd), so about two thirds of a ring node's wiring lies inside its stage. The
largest coupling left between ring nodes is 0.73 fF from each stage's ``inp`` to its ``outn``.

``signoff run signoff/vco_core.toml`` of commit 1387db1 signed the core off (SIGNOFF PASS) with zero
DRC errors, an LVS match and the rows below, all on the extracted core. Its planted fault
(``tests/faults/untwisted_return.patch``) draws the return pair straight to stage 1, without the twist,
which leaves the ring without its inversion, and LVS catches it.

.. list-table:: Tune bench, extracted core, commit 1387db1
   :header-rows: 1

   * - Corner
     - ``f_lo_ghz`` (at most 0.8)
     - ``f_hi_ghz`` (at least 1.6)
   * - tt
     - 0.4196
     - 2.4965
   * - ss_cold
     - 0.3053
     - 1.8270
   * - ss_hot
     - 0.4305
     - 1.9634
   * - ff_cold
     - 0.4347
     - 3.0380
   * - ff_hot
     - 0.7153
     - 3.0447

The same run gives an area of 1358.3 um2 (``vco_core.area_um2``, the row is 57.0 by 23.8 um) and
200.6 fF of wiring capacitance in all (``vco_core.wiring_fF``), of which 102 fF lies on ``vbn`` and
19 fF on ``vbp``. Less wiring also raises the bottom of the range, and ff_hot at ``vctrl_lo`` now
stands 0.015 GHz above the plan's 0.7 GHz budget, though inside the 0.8 GHz limit.

With the extracted core in the whole VCO (``signoff sim signoff/vco.toml`` at ss_cold, commit 3025ad1,
the other blocks as schematics), start-up took 143.2 ns (at most 200 ns) and the duty cycle at 1.6 GHz
was 52.67% (47 to 53%), with the control searched to 0.737 V.

Own rule check
~~~~~~~~~~~~~~

``layout/rules.py`` measures two of the kit's rules on the built GDS, and ``make check`` runs it through
``make rules``, which fails on any violation or on a GDS that is missing or cannot be read. Layer numbers
are read at run time from the kit's KLayout layer table.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Condition
     - Least space
   * - LU.b
     - Activ, pSD, NWell, Cont
     - every part of an N+ area (Activ outside pSD and NWell) within 20 um of a contacted substrate tie
       (Activ in pSD, outside NWell)
     -
   * - M1.e
     - Metal1
     - beside a line wider than 0.3 um, parallel run above 1 um
     - 0.22 um
   * - M1.f, M2.f to M5.f
     - Metal1 to Metal5
     - beside a line wider than 10 um, parallel run above 10 um
     - 0.6 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - beside a line wider than 0.39 um, parallel run above 1 um
     - 0.24 um
   * - TM2.bR
     - TopMetal2
     - beside a line wider than 5 um, parallel run above 50 um
     - 5 um

The reach of a tie is its Minkowski sum with a 64-gon inscribed in the 20 um circle, so the check can
only err on the strict side, by at most 0.03 um. A line counts as wide where it survives shrinking and
regrowing by half the width limit.

Layout failures
~~~~~~~~~~~~~~~

Ring wiring three times the estimate
  The first whole core, before commit 4227359, ran its ring tracks above the loads and put a Via1 column
  along every source and drain stripe. Its risers were 6 to 10 um long, and Metal2 straps of opposite
  nets ran side by side over every finger. Magic gave 14 fF on each ring node, and the tune bench at
  ss_cold read 1.4967 GHz against 2.0364 GHz on the schematic with its wire loads, a loss of 26.5%. The
  stage-to-stage tracks were moved between the input pair and the loads and the return pair below the
  input pairs, each strap's via was moved to the end of its stripe that faces the strap's destination,
  and the pair and load fingers were given 40% contact cover. The ring nodes fell to about 7 fF and the
  loss to 12.4% (commit 2768e44).

Inverting coupling on the stage-to-stage p track
  With both stage-to-stage tracks between the input pair and the output bars, the p track passed
  within 0.1 um of the next stage's ``outn`` bar and bridge. Magic gave 1.20 fF from each stage's
  ``inp`` to its ``outn``, a coupling that the stage's gain multiplies (commit 9729ecd). The p track was
  moved above the output bars and the vdd rail 0.3 um further from the diode gate bars. The coupling
  fell to 0.73 fF and the top of the range at ss_cold rose from 1.7836 GHz (sign-off run of commit
  ce46cba, the same drawing as 9729ecd) to 1.8270 GHz (commit 1387db1).

Minimum areas and the well tie at the row ends
  The first DRC run of the same core found Via1 and Via2 landings of 0.09 um2 on Metal2 (M2.d), the
  unused Via2 landing of the replica's ``outp`` on Metal3 (M3.d), and the well tie ending at the edge of
  the NWell at both row ends (NW.e). The Metal2 landings were widened to 0.15 um2, the replica landing
  got a short Metal3 stub, and the NWell now runs 0.5 um past both ends.

Substrate-tie rails joined only through the substrate
  The rails under the third and fifth tail bars reached the ``vss`` pin only through their ties and the
  substrate. Magic's extraction matched the schematic, but signoff's LVS refuses a net that is joined
  only through a well or the substrate (commit 2768e44). A Metal3 line with Via2 at each rail now joins
  them in every stage.
