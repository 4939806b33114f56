Design notes
============

The VCO is a four-stage differential ring of NMOS pairs with symmetric PMOS loads. A replica stage and a
five-transistor OTA set every tail current so that the low level of a switched stage equals ``vbp``,
which a PMOS diode sets below VDD from the control current. Figures quoted here were run with
``signoff sim`` at the named corner on the circuit of the named commit. They are from the schematic
unless they say that the core was extracted. The results of the CI run are in the README.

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
  The converter's amplifier is a self-biased NMOS-input stage with a PMOS mirror load and a tail gated
  by the mirror node. The complementary self-biased form has no bias point at the slow corners, because
  Vtn + \|Vtp\| reaches 1.08 V at 27 C and more in the cold, and its PMOS half is off at the ring's high
  common mode.

AC-coupled converter inverter
  The first cut trimmed the duty cycle with the P/N ratio of an inverter on the amplifier output. That
  held at the corners but not under mismatch, because the amplifier's mean level moves against the
  inverter's threshold by tens of millivolts (eight samples at ss_cold spread from 47.0 to 60.4%). The
  amplifier now drives a self-biased inverter through a 54 fF ``cap_cmim``, and a 50 kOhm ``rhigh``
  from that inverter's output to its input holds the input at the inverter's own trip point. The
  amplifier's mean level never reaches a threshold, and the inverter switches where the coupled
  waveform crosses its own average. An output inverter drives clk_out and the buffer.

  We chose this form over the other candidates for these reasons:

  * It needs no second threshold to match and no reference, and it adds no static current while the
    ring runs.
  * A duty loop taken from clk_out around the whole inverter chain sees the product of three inverter
    gains at its trip point. Keeping that loop stable while the ring is still, and still settling inside
    the 30 ns of a duty run, did not look feasible, so it was not built.
  * Opposite-polarity converters with cross-coupled inverters were not built either. Each half still
    compares an amplifier's mean level with an inverter threshold, so the pair averages two offsets that
    are independent under mismatch and narrows their spread by about the square root of 2 only.
  * ``rhigh`` has 5.2 times the sheet resistance of ``rppd``, so 50 kOhm is 17 um long at 0.5 um and
    carries about 2 fF by the kit's model parameters. The capacitance of a 200 kOhm ``rppd`` across the
    inverter is what collapsed clk_out in the short run of review case R3.
  * The gate node's time constant is about 3 ns (50 kOhm with about 60 fF). In the last run of the duty
    bench (schematic, commit 97857f6), the duty over 5 ns windows from 5 ns on stays within 0.1% of the
    figure, at ss_cold and at ff_hot.

  The output inverter's P/N ratio was 2.4 against 1.7 in the first inverter, and is 2.0 since the tail
  gate was filtered (below). Its trip point sits above the mean of the first inverter's output, which
  gives back the high time that the mirror's delay takes from the amplifier's rising edge. This offset
  acts on a nearly full swing, so it moves the duty far less than the first cut's trim did, but it
  depends on the amplifier's swing (see the design failures).

  The converter on the revised ring (converter copies removed, 64/0.5 um tails) gave these figures on
  the schematic, from ``signoff sim`` runs of each bench at each corner on the circuit of commit
  97857f6:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_cold
       - ss_hot
       - ff_cold
       - ff_hot
     * - Duty at 1.6 GHz, duty bench (%)
       - 50.19
       - 50.21
       - no figure
       - 49.60
       - 49.46
     * - Least clk_out swing at ``vctrl_mid``, clock bench (% of VDD)
       - 106.0
       - 108.8
       - 105.9
       - 105.0
       - 102.2
     * - Start-up, startup bench (ns)
       - 130.5
       - 136.3
       - 130.5
       - 122.6
       - 91.5
     * - Self-bias loop, least margin or peak gain, converter bench
       - peak 0.87
       - 146 deg, peak 0.994 at mid control
       - peak 0.61
       - peak 0.93
       - peak 0.43
     * - Inverter loop margin, converter bench (deg)
       - 81.9
       - 98.7
       - 92.8
       - 76.1
       - 82.6

  At ss_hot and ``vctrl_hi`` with the 64/0.5 um tails, the ring does not start from the DC point that
  the duty and tune benches begin at (``ph3p`` and ``ph3n`` rest at 0.58 V, and the same happens with
  the first-cut converter), so the duty search has no bracket there. From the supply ramp of the
  startup bench it starts in 82.6 ns at the same control. The balanced point is therefore stable there
  besides the oscillation, and a transient that begins at it stays there. The top frequency at ss_cold is 2.0351 GHz in the tune bench. In the duty bench's run at
  ``vctrl_hi`` at ss_cold it is 2.0355 GHz, against 2.0377 GHz with the first-cut converter on the same
  ring, so the converter's input load on stage 4 costs 0.1%. The power bench gives 0.870 mA for the
  whole VCO at 1.2 GHz at tt. Of that, the converter draws about 281 uA (amplifier 212 uA, each inverter
  about 35 uA, read from device currents in a 30 ns transient at the same control), over its share of
  0.25 mA.

  While the ring is still, the first inverter rests at its trip point and clk_out sits between the
  rails, at 0.69 V (ss_cold) and 1.04 V (ff_hot) at the DC point of the duty bench. The buffer sees no
  logic level until the ring starts. No keeper was added, because a static offset large enough to set an
  idle level would move the running duty by a similar share.

Filtered converter tail
  The converter's tail gate first sat on the diode node. At ss_cold and ``vctrl_hi`` (ring at 2.09 GHz)
  the amplifier output then swung from 0.22 to 0.75 V only, the first inverter's output from 0.29 to
  0.85 V, and the buffer missed edges. Two causes added up. The tail's gate loaded the mirror node, so
  the mirror side lagged the ring, and the self-bias left the amplifier little current at 1.08 V in the
  cold. The tail gate now takes the diode node through a 20 kOhm ``rhigh``, and the tail's own gate
  capacitance filters it. The mirror node carries only the two PMOS gates, and the tail current no
  longer follows the signal. The tail was widened from 16 to 48 um at 0.5 um for current, and the
  diode and mirror from 4 to 12 um, because a wider diode outgrows the fixed load on the mirror node.

  We tried these steps one at a time in a probe deck of the whole VCO that was not kept, so its figures
  are left out here.

  The filter alone gave most of the swing, and the wider tail the rest. The filter also moved the duty
  at ss_cold up, which the wider mirror and the smaller output PMOS take back (see the design failures).

  The kept converter gave these figures, each from ``signoff sim signoff/vco.toml`` at the named corner
  on the circuit of commit 1de4abe with the extracted core:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_cold
       - ss_hot
       - ff_cold
       - ff_hot
     * - ``f_hi_ghz``, tune bench, read at the buffer
       - 2.7368
       - 2.0833
       - 2.2398
       - 3.0645
       - 3.0419
     * - ``f_lo_ghz``, tune bench
       - 0.3337
       - 0.2438
       - 0.3442
       - 0.4086
       - 0.6379
     * - clk_out swing at ``vctrl_hi``, tune bench (% of VDD)
       - 107.57
       - 112.04
       - 107.36
       - 106.18
       - 103.04
     * - Duty at 1.6 GHz, duty bench (%)
       - 50.55
       - 50.76
       - 50.84
       - 49.85
       - 49.85
     * - Least clk_out swing at ``vctrl_mid``, clock bench (% of VDD)
       - not run
       - 112.10
       - not run
       - not run
       - 102.53
     * - Start-up, startup bench (ns)
       - not run
       - 179.25
       - not run
       - not run
       - not run
     * - Self-bias loop peak gain at low, mid and high control, converter bench
       - 0.15, 0.098, 0.080
       - 0.37, 0.013, 0.0045
       - 0.14, 0.090, 0.11
       - 0.11, 0.080, 0.068
       - 0.071, 0.059, 0.052
     * - Self-bias loop least gain margin, converter bench (dB)
       - 58.9
       - 53.3
       - 53.2
       - 63.5
       - 56.0
     * - Self-bias loop least abs(1 + T), converter bench
       - 0.998
       - 0.997
       - 0.997
       - 0.999
       - 0.998
     * - Inverter loop least margin, converter bench (deg)
       - 77.4
       - 87.5
       - 86.9
       - 73.7
       - 79.7

  In the tune bench at ``vctrl_hi`` the buffer output swings from -0.05 to 1.14 V at ss_cold and from
  -0.03 to 1.36 V at ff_hot. With best-case resistors at ss_cold (``ss_cold_rbcs`` in
  ``benches/crossings.toml``, tune bench, same commit) the top is 2.1829 GHz and the bottom 0.2511 GHz,
  with a full swing at the buffer. The power bench gives 1.115 mA for the whole VCO at 1.2 GHz at tt,
  against 0.870 mA with the first version, so the converter takes about 0.25 mA more there.
  Three mismatch samples (duty bench under ``benches/mismatch.toml``, each at its own 1.6 GHz control,
  same commit) spread from 50.54 to 51.12% at ss_cold and from 48.80 to 50.43% at ff_hot. The 30-sample
  run of ``make duty-mismatch`` was not made for this circuit.
  Start-up at ss_cold takes 179.25 ns, against 179.13 ns with the first version of the converter in the
  same deck (that deck run with the first version's netlist), so the ring and its bias set it. While the ring is still, clk_out still rests between the rails, at 0.62 V at
  ss_cold and 0.88 V at ff_hot (DC point of the converter bench's deck at ``vctrl_lo``, commit
  ee646a1), and no keeper
  was added, for the reason given above.

Duty cycle under mismatch
  ``make duty-mismatch`` runs the duty bench, with the control searched for 1.6 GHz in each sample, on
  30 fixed-seed mismatch samples at ss_cold and at ff_hot, and writes every sample to
  ``doc/duty_mismatch.txt``. On the circuit of commit 97857f6 it gave these results:

  * ff_hot, all 30 samples: 47.88 to 50.39%, mean 49.41%, sigma 0.64%, none outside 47 to 53%.
  * ss_cold: only sample 2 of the first eight gave a figure (51.08%), because the ring was lost in most
    samples (see the design failures). The run was stopped during sample 8.

  With the converter as built and the core extracted, ``make duty-mismatch`` gave every sample a figure
  inside 47 to 53% (``doc/duty_mismatch.txt``, runs started at commit 4c50f5c):

  * ss_cold: 30 of 30 samples, 50.03 to 51.31%, mean 50.70%, sigma 0.32%;
  * ff_hot: 30 of 30 samples, 48.04 to 51.42%, mean 49.91%, sigma 0.72%. Sample 18, at 48.04%, lies
    outside our own target of 48.5 to 51.5% and inside the limit.

  The run before it (commit fcc33cd) gave the same figures but lost ss_cold sample 10. Its search
  could not read the ring at ``vctrl_lo``, which ran only four periods in 30 ns there, while the bench
  then asked for five. The search now reads a slow ring over three periods.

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
  so they come from the bench reference and not from the core rail. The PMOS cascode gate
  ``pmos_cascode_gate`` is a narrow 2/2 um diode fed from a cascoded sink. With these gates the control
  NMOS and its copy have cascodes on the top tap, the one-way mirror and the reference source have PMOS
  cascodes on ``pmos_cascode_gate``, and the reference sink and the sinks into ``vbp`` have two NMOS
  cascodes each. The iref pin sits about 0.94 V above vss at ss_cold in place of one diode drop. The
  PMOS-fed cascode gate of the first cut is gone, and ``vco_bias`` has eight more transistors and three
  more resistors.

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
  four runs of Illinois regula falsi inside the bracket, six runs in all. Four runs in all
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
  which would put CI over its 2 CPU-hours. The two descriptions differ. PSP gives a finger described
  on its own about 0.15 fF more gate capacitance than the same finger inside an ``ng`` instance (a
  diode-connected 8/0.13 um load at ss_cold, 4.71 against 4.10 fF at 1 GHz, the same with every
  junction area removed), and the top frequency at ss_cold reads 2.093 GHz merged against 1.914 GHz
  finger by finger (tune bench, commit c9bf056). The frequency range of
  the drawn core is therefore signed off on Magic's own netlist in ``signoff/vco_core.toml``, the lower
  of the two, and the other rows on the merged one.

Start circuit
  The ring keeps its still states (design failures, "Common-mode latch of the ring"), and a block of its
  own, ``vco_start``, takes the ring out of them. It senses a still ring, pulls stage 1's outputs apart
  for a time set by its own timing capacitor, releases, senses again and repeats, and holds clk_out low
  through the converter's ``hold`` input while it acts and for a guard time after. We chose it over
  removing the cause, because the measured ways to remove the cause cost too much: a 128 um tail changed
  nothing, a 12/0.2 um pair removed the state at ss_hot only and at about 36% of the top frequency
  there, and a common-mode load to ground large enough for a gain of one at ss_cold would draw 145 to
  195 uA on each of ten outputs at tt, over the 1.6 mA row (architecture, revision after the core was
  drawn). The circuit and its figures are in "Still states, rail steps and the converter's bias" below.

Converter current from ``vbn``
  The converter's tail is a copy of a quarter of a ring tail on ``vbn``, so its current follows the
  ring's instead of the supply, and the loop through the old tail gate is gone. A switch at the tail's
  source cuts the amplifier while ``hold`` is high. Reasons and figures are in the same section below.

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
  to be set from the crossing condition.

Slow-cold swing above the first estimate
  ss_cold needs a swing of about 0.72 V at ``vctrl_hi`` to reach 1.69 GHz (CI run of commit a46aaac), against the 0.6 V first estimated. The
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
  bias moved 5.06% at 0.6 V and 5.40% at 0.8 V (commit 5da85c6). With the cascodes of
  the revised bias path the worst spread from 0.3 to 0.6 V of control, which holds the 1.2 GHz control
  of every corner, is 0.18% at ss_cold, 0.31% at ss_hot, 0.21% at tt, 0.15% at ff_cold and 0.30% at
  ff_hot (commit e26d9ff), against our own target of 0.5%. Above 0.6 V the control NMOS leaves saturation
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
  ``vctrl_hi`` and for the clock bench at ss_cold, so those give no figure. A 20 ns power-up does not
  reach it: the start-up bench settles in 146.7 ns at ss_cold and 140.5 ns at ss_hot, and in 59.9 ns and
  55.1 ns at ``vctrl_hi``. Slower ramps do. In the design review every 2 us ramp at ss_cold and ss_hot
  with 0.85 V or VDD of control ended still. Started from a balanced ring (every ring node at 0.7 VDD by ``.ic``) with the
  kick, the ring runs at every corner, at 1.08 and 1.32 V and at 0.5 and 0.85 V of control (15 ns
  runs). Started balanced without the kick, it falls into the latch within 1 ns at ss_cold and ss_hot
  with ``vctrl_hi``, so the balanced crossing is no resting state there. The latch is not removed in
  the circuit. The start circuit takes the ring out of it (changes to the architecture).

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
  ff_hot in 30 mismatch samples (commit 36fd068), inside the 30 mV limit and over our own 15 mV target.

Duty cycle at ss_hot after the revision
  With the balanced start the duty bench gives 48.55% at tt, 51.82% at ss_cold, 46.79% at ss_hot,
  49.84% at ff_cold and 50.48% at ff_hot (commit 6388fc0), so ss_hot is now 0.21% under the 47% limit,
  against 47.6% in the first cut. With the converter input copies put back on stages 1 to 3 and nothing
  else changed, ss_hot gives 47.16%, so the copies' removal costs about 0.4% there and the tails and
  bias the rest. The converter's own corner spread is what leaves no margin.

Slow tail of start-up at the bottom of the control range
  With the extracted core and the first-cut converter the startup bench gave 174.7 ns at ss_hot and
  ``vctrl_lo`` (commit f47418d), against 140.5 ns on the schematic. The ring's period then drifts slowly. At ``vctrl_lo`` the copy current exceeds the control current, so the one-way
  mirror's diode is cut off and the current it still passes is a subthreshold current that decays as its
  gate creeps towards vdd. That drift is 8% of the floor-set frequency, and ten periods within 2% of
  the final one come only late. The row is met, with the margin given by the CI run in the README. A
  defined cut-off of the mirror (a small dead zone at its output) would remove the tail, and is not
  built.

  At ss_cold the start is set by an earlier step. The OTA's PMOS pair has no room while ``vbp`` sits
  near vdd after the ramp, so ``vbn`` stays below 0.07 V until ``vbp`` has fallen to about 0.65 V, and
  only the floor current pulls ``vbp`` down through its 0.3 pF ``cap_cmim``. A smaller capacitor was tried in
  a copy that was not kept. That change is not
  built in, because it halves the capacitor that holds ``vbp`` to vdd against fast supply steps, which
  no bench measures yet, and the worst corner then moves to the slow tail at ss_hot.

Converter loop margin
  The row ``pm_converter`` asks for the phase margin of the converter's self-bias loop, broken at the
  tail gate. Three versions of the converter were measured by the converter bench at the five corners,
  and none gives a figure at every corner:

  * the first AC-coupled converter, tail 16/0.5 um on the diode node, 4 um diode: a crossover only at
    ss_cold at the low and high control, with 146 degrees, and a peak gain of 0.13 to 0.99 elsewhere
    (commit 97857f6);
  * the filtered 48/0.5 um tail with an 8 um diode and mirror: a peak gain of 0.08 to 0.69 (commit
    ee646a1);
  * the same with a 12 um diode and mirror, as built: a peak gain of 0.0045 to 0.37, a gain margin of at
    least 53.2 dB and abs(1 + T) of at least 0.997 (commit 1de4abe, and the CI run of commit 886996c).

  For a one-stage loop of this kind the gain is about the ratio of the diode's overdrive to the tail's,
  and the bench reads it at the DC point of the still ring. There the converter's inputs sit at the
  balanced crossing, 0.49 to 0.75 V at ss_cold, and its tail has only 1.2 to 62 mV across it, so no size
  of the tail or the diode lifts the gain above one. The loop is stable at every corner by its gain
  margin. The converter was rebuilt with its tail on ``vbn``, and ``pm_converter`` is now measured on the
  inverter's loop ("Still states, rail steps and the converter's bias").

Still states, rail steps and the converter's bias
-------------------------------------------------

Figures in this section are from ``signoff sim`` runs of single benches at one corner, on the extracted
core with every other block from its schematic, on the circuit of the named commit.

Start circuit
~~~~~~~~~~~~~

``vco_start`` has four parts:

* A ratioed NOR on each of stages 3 and 4. Every still state has every other stage low, so these two
  neighbours see both still patterns. Two series PMOS stacks of 1/0.13 um, gates in both orders so that
  p and n see the same load, pull the NOR output up only while both outputs of the stage sit low, which a
  running ring does only near a crossing. The NMOS pull-downs stand on a 0.3/0.13 um diode, and a
  0.15/1 um NMOS empties each stack's middle node so that it pumps no charge onto the output at every
  crossing.
* A wired OR of the two NOR outputs, a charger and a bleed on a sense node with a 1/1 um MOS
  capacitor, and a Schmitt trigger that makes the kick.
* The force. A 2/0.13 um PMOS pulls ph0n to VDD, and ph0p goes down through a diode-connected
  2/0.13 um NMOS and a switch to about the ring's own low level. Idle copies on the other output keep
  the two loads equal. While the kick is on, a small NMOS on each NOR output empties it, so the kick
  ends once the bleed has taken the sense node down and lasts 2.3 to 5.1 ns.
* The hold. An inverter with a weak PMOS trips before the trigger, so ``hold`` rises before a kick and
  falls 1.7 to 4 ns after it.

The attempts before it, in order:

* Series PMOS pairs onto one sense node, with ph0p forced to ground. The stacks (1.1 uA each at 0.49 V at
  ss_cold) lost to the bleed. With a weaker bleed the ring, once released, fell into the other still
  pattern, because ph0p came back from 0 V faster than ph0n fell. At 1.32 V the stacks' middle nodes
  pumped more charge onto the sense node than the bleed took, so the circuit kicked a running ring.
* A plain NOR on each stage trips at about VDD/2, which is where the still low level lies at tt (0.59 to
  0.60 V at 1.08 V), so tt at VDD of control was not seen.
* The diode under the pull-downs raised the trip point, but in the ring the NOR outputs then rested at a
  diode's drop while running, which turned on the wired OR. The middle-node NMOS ended that.
* Force switches driven straight from the trigger let the force fade over several ns, and at ss_hot the
  ring slid back into a still state while held. Two more inverters drive them now.

Figures of the first cut (commits 551639e to 5feccbf, force devices 4 um, no reset of the NOR
outputs):

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - release, every corner, 1.08 and 1.32 V, ``vctrl_hi`` and VDD
     - runs after 12.7 (ss_cold), 11.8 (tt), 20.6 (ss_hot), 6.8 (ff_cold) and 10.5 ns (ff_hot) at worst;
       clk_out at most 0.007% of VDD while the ring is still; one kick a run and none after the ring
       runs
   * - balanced, ten seeds, VDD of control
     - ss_cold: none still. ss_hot: one still at the end of the 32 ns window, because that ring was
       seen only after 10 ns and kicked for 18.6 ns, and ran from 30.7 ns
   * - quiet, 1.32 V, running ring at ``vctrl_lo`` and VDD of control
     - no kicks at tt, ss_cold, ff_cold and ff_hot; the block draws 4.8 to 11 uA at ``vctrl_lo`` and 41 to
       53 uA at VDD of control
   * - tune, ss_cold
     - top 1.688 GHz on the merged core, against about 1.87 GHz without the block
   * - planted fault, the pull-up's gate on kick
     - ``release_ss_cold`` has no figure, because the ring never runs

A force on ph0p alone through the clamp, with the pull-up drawn on the wrong output, still released the
ring at ss_cold (runs after 3.2 to 6.9 ns), so that slip was not kept as the planted fault.

The design review of the first cut (cases S1 to S8) led to a second pass, which cut the load on the
ring and fixed the kick's length (commits 1478090, 7290c2d and 4b2d36d):

* Force switches of 1.5 um with the switch above the clamp diode left the kick on for good at ss_cold,
  because the switch's source sat at the clamp's 0.5 V and it barely conducted. A 1.5 um switch from ph0p
  straight to ground let the ring latch again after a few periods, and at ss_hot the 1.5 um pull-up held
  ph0n only at 0.5 to 0.7 V, below the NOR's trip point, so the kick never ended.
* The first-cut force at 2.5 um gave kicks of 20 ns at ss_hot and a second latch after them. An NMOS of
  0.15/0.13 um on each NOR output, on while the kick is on, cured both, and the force went to 2 um.
* The NOR pull-downs and the foot diode went from 0.3 to 0.15 um wide at the same ratio, which halves
  their load on every phase with the same trip point.
* Raising the trip point did not work. A raised source for the middle-node NMOS lifted it to 0.55, 0.68
  and 0.71 V (ss_cold, tt, ss_hot), but let the pumped charge into the NOR outputs, and the circuit then
  kicked a running ring every 10 to 16 ns at ss_hot. At ss_cold the leak against the stack sets the trip,
  and no size of this NOR reaches 0.1 V above the still level there, since the stack's PMOS is in weak
  inversion at the still level.

* The clamp diodes went from 2 to 1.5 um, for 5 MHz more at the top (commit 4b2d36d).

With the second pass the release bench runs after 9.51 ns (ss_cold), 8.78 ns (tt) and 12.15 ns (ss_hot)
at worst, with one kick a run, none while running and clk_out at most 0.08% of VDD while still. The top
at ss_cold reads 1.750 GHz on the merged core (tune bench) and 1.620 GHz on Magic's finger-by-finger
netlist in the reviewer's deck at 0.85 V of control (1.961 and 1.700 GHz at ss_hot without and with the
start circuit). The balanced releases at ss_hot now all run, the last after 17.4 ns (commit 7290c2d). The running current is unchanged (52.2 uA at
ff_hot and 53.2 uA at ff_cold with VDD of control, quiet bench). With the 2 um pull-up, the gate-inverted
pull-up no longer stops the ring, so the planted fault ties the charger's gate to VDD: no kick comes
and ``release_ss_cold`` has no figure. The still
low levels measured in the release bench are 0.48 to 0.49 V at ss_cold, 0.55 to 0.58 V at ss_hot and
0.59 to 0.60 V at tt (1.08 V). At 1.32 V the still pattern set by ``.ic`` is left by the ring itself at
every corner, and at tt it stays still at 1.08 V with VDD of control.

The first two passes sensed every stage. That still cost too much at the top: the core's own
configuration, on Magic's finger-by-finger netlist, read 1.5695 GHz at ss_cold against the 1.6 GHz row
(``signoff/vco_core.toml`` tune, commit bf11edc). With the NORs on stages 3 and 4 only, it reads
1.6728 GHz (commit af99754), and the running current falls to 25.5 uA at ff_cold with VDD of control and
3.3 uA at ``vctrl_lo`` (quiet bench). The release bench then runs after 11.4 (ss_cold), 11.3 (tt) and
16.1 ns (ss_hot) at worst, with one kick a run and none while running, and ten balanced releases at
ss_hot all run, the last after 22.1 ns. In that release bench clk_out first rose 70 ps before the steady
run that the bench times, while the ring already swung unevenly after the kick, and the bench read it as
a clock resting high in a still ring. The bench now reads clk_out as still only where stage 4 has had no
edge for 2 ns, which is what a still ring is.

Two faults of the block stand open in ``signoff/pending``. The NOR's real trip point is 0.51 V at
ss_cold, 0.57 V at tt and 0.595 V at ss_hot (1.08 V), so still states whose low level lies above it are
not seen (ss_cold at 0.5 and 0.6 V of control, tt at VDD; design review, case S1). The stacks draw a
running current that grows with frequency, since the middle-node NMOS takes the charge that each stack
moves every period. A sensor of edge activity on one stage, which does not depend on level, is the way
left for both, and is not built. Stages 3 and 4 carry the NOR inputs and stage 1
the force devices, so the phases are not loaded alike.

Converter
~~~~~~~~~

The amplifier's tail is eight fingers of 2/0.5 um on ``vbn``, a quarter of a ring tail, so its current
is set in its own branch by the replica loop and follows the ring's. The old tail, gated by the mirror
node through a filter, formed a loop with a gain of about gm,tail/(2 gm,diode), below one at every
corner, so it set nothing, and its current followed VDD less the diode's Vsg (149 to 945 uA over the
corners). What stays self-biased is the mirror's diode, which sets the load's gate from the amplifier's
own current, and the first inverter, held at its own trip point by its feedback resistor. That inverter
loop is the only one with gain (23 to 26 dB at DC), so the converter bench measures ``pm_converter`` on
it, opened at both inverter gates with a voltage and a current injection, at the balanced ring: the
eight ring nodes are joined by 0 V sources, so no still state can take the DC point. The diode's own
loop is one node with one pole and has no crossover. The tail's gate adds load to ``vbn``, inside the
replica loop, which the stb bench holds.

Sizes: the pair is 4/0.3 um, the length with the least Vgs at the crossing (0.13 um is worse, 0.4 um
gives no more), which keeps the tail in saturation at ss_hot. Six tail fingers gave more headroom but
54.1% duty at ss_cold. The mirror stays at 4/0.13 um, since 8 and 2 um moved the duty spread the wrong
way or not at all. The output PMOS at 3.7 um centres the duty between ss_cold and ff_hot.

The first hold cut the amplifier with a PMOS at its top. While held, the tail on ``vbn`` took ``amp`` to
0 V, and on release the coupling capacitor pushed the inverter's gate to 1.57 V at ss_cold (1.75 V at
ff_hot), clk_out stayed high for about 6 ns and a runt pulse of 93 to 117 ps followed (review case C2).
The switch now sits at the tail's source, so ``amp`` floats up beside the gate and the capacitor keeps
its running charge. The reviewer's run of that fix at ss_cold gave every period within 47 to 53% from
2 ns after release, with the gate at 1.109 V at most.

``make duty-mismatch`` was started on commit a09701d, with the first cut of the start circuit, and
stopped before it finished to leave the cores to CI. Of 30 samples at ss_cold, 20 gave 51.0 to 52.7%
duty, and in the other 10 the control range reached only 1.51 to 1.58 GHz at the top, so the search for
1.6 GHz gave no figure. Of the samples at ff_hot, 15 finished, with 47.7 to 49.1%. The earlier record in
``doc/duty_mismatch.txt`` is of the converter before this change. Whether the start circuit's sensor acts
in the slow samples was not checked. The start circuit's load has since fallen (start circuit, above).

Figures of commit 90a35dd, and of f051099 where named:

.. list-table::
   :header-rows: 1

   * - Corner
     - Converter current at 1.2 GHz (uA)
     - ``pm_converter`` (deg)
     - Tail margin (mV)
     - Duty at 1.6 GHz (%)
   * - tt
     - 97.5
     - 77.9
     - 152
     - 49.56
   * - ss_cold
     - 80.7
     - 84.5 (84.4 at f051099)
     - 60 (66.0 at f051099)
     - 51.93 (52.01 at f051099)
   * - ss_hot
     - 84.0
     - 77.2 (77.1 at f051099)
     - 36 (45.4 at f051099)
     - 50.66
   * - ff_cold
     - 143.3
     - 80.4
     - 313
     - 48.46
   * - ff_hot
     - 210.9
     - 80.3
     - 347
     - 48.10

With the ring still and ``hold`` high, clk_out stays below 0.02 mV and the converter and the buffer draw
at most 185 and 150 nA (ff_hot). A 2 uA step into the inverter's gate node while the ring runs moves
its mean by 12.7 to 45.7 mV, with at most 1.7% overshoot, and it settles in 1.4 to 3.5 ns. The wider
pair loads ph3 more and costs about 3.3% of the top at ss_cold (1.809 GHz on Magic's finger-by-finger
netlist, ``signoff/vco_core.toml`` tune at commit f3f12ff, against 1.870 GHz before). The duty spread
between ss_cold and ff_hot, 3.8%, comes from the inverters: at ff_hot the 1.6 GHz control is low, the
gate swing is only 0.21 V and the output inverter's trip acts on soft edges. Our own target of 48.5 to
51.5% is missed at ss_cold by 0.43% and at ff_hot by 0.40%.

Start-up margin
~~~~~~~~~~~~~~~

Our own target is 150 ns at every corner, for margin on the 200 ns row. A start-up sink on ``vbp`` and
``pbias``, released by the OTA's mirror node, was built in ``vco_ota`` and taken out again. Start-up went
from 182.5 to 119.9 ns at ss_cold and to 111.4 ns at ff_hot, but from 115.1 to 168.9 ns at tt and to
175.7 ns at ss_hot (commit 998256e). At tt the sinks pulled ``vbp`` to 0.42 V against a final 0.76 V,
the OTA's rep-side input turned off and its mirror node, which releases the sinks, fell to about 0 V,
so the sinks held themselves on until ``vbn`` had overshot to 0.49 V (final 0.25 V). A reset on ``vbn``
instead was tried first and left 51 nA in the sinks at ff_hot, where ``vbn`` is 0.14 V at the bottom of
the range. The defined cut-off of the one-way mirror was not built, because a bleed on its output moves
the control law that the model fits. The 150 ns target stays open in ``signoff/pending``.

Rail step
~~~~~~~~~

The ``rail_step`` bench steps the IP's supply by 60 mV in 100 ps at mid control, towards the middle of
the supply range, and reads the ring's frequency in windows of two periods at stage 4's differential
crossings for 50 ns. On the built circuit it reads 8.53% at ss_cold and 6.28% at tt (commit 998256e,
the same circuit as now in the ring and its bias). The replica loop does not see the error: ``rep -
vbp`` stays within about 5 mV while the ring runs 8.5% fast, since the replica's tail is in saturation
and the ring's is in triode at the crossing, so a faster loop has nothing to act on. Ideal probes in
the bench showed that -21 to -30 fC must land on ``vbn`` within about 0.5 ns, followed by a few uA for
about 5 ns, which gave 0.81%. Every passive coupling from VDD into ``vbn`` has the wrong sign. Three
attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - tt
     - Outcome
   * - A capacitor from VDD into an NMOS diode whose mirror sinks from ``vbn``, with a 36 uA return
     - 2.38%
     - 3.85%
     - too slow, not run at the other corners
   * - A second OTA input pair on a copy of ``vbp`` delayed by 7 kOhm and 100 fF
     - 10.58%
     - 7.60%
     - worse, because the delay network draws its charge from ``vbp`` and drags it behind the step
   * - The first with 54 uA and resized capacitors (commits bfc661b, 120ffa8)
     - 0.84%
     - 2.69%
     - ff_cold 2.89% and ff_hot 2.66%, but the replica row fails at every corner under mismatch (up to
       76 mV at ff_hot), because the sink on ``vbn`` and its fixed return part by up to 5.3 uA where
       ``vbn`` is 0.14 V; removed in 998256e

The row stands in ``signoff/pending`` with the built circuit's figure. What is left is a coupling into
``vbn`` with no DC path, or a ring tail that keeps its output resistance at the crossing, which changes
the drawn core.

Headroom at the crossing and in the OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These two figures have no row and are recorded here. At the balanced crossing with the control at
``vctrl_hi``, stage 1's tail sits 8.3 mV inside triode at tt (Vds 150.0 mV against a Vdsat of 158.4 mV,
281 uA against the replica's 320 uA) and 159 mV in saturation at ff_hot (operating bench with
``--schematic``, commit 2402d0d). At the slow
corners the balanced crossing is no resting state, so there is no figure there. The cost is inside the
supply figure, which meets the stretch row at every corner. The replica error at ff_hot is 17.4 to
23.5 mV over 30 samples (replica bench, commit 998256e), against the 30 mV row, from the OTA tail's Vsd
of 93 mV against a Vdsat of 163 mV at ``vctrl_lo``, where the 3 uA floor leaves ``vbp`` at 1.01 V.

Slow supply ramps
~~~~~~~~~~~~~~~~~

A 2 us ramp of every supply costs about five CPU-minutes a control, and more at some corners, once the
ring runs during the ramp, because the truncation error then sets steps of a few ps whatever the maximum
step. Three controls at two corners would add about half an hour to CI, so the ``slow_ramp`` bench runs
only in ``make slow-ramps``, which writes ``doc/slow_ramps.txt``. On commit af99754 the ring runs
steadily 11.5 ns (ss_cold) and 9.5 ns (ss_hot) after the end of the ramp at mid control, and 5.2 to
5.9 ns after it at ``vctrl_hi`` and VDD of control: the start circuit has already released it during
the ramp. A run at tt, ff_cold and ff_hot was started and stopped unfinished, so those corners have no
record. The design review's 2 us ramp at ss_hot with VDD of control, on the first cut, saw the ring
fall still at about 0.43 V of supply and 18 kicks before it ran.

Crossings
---------

``make crossings-all`` ran each block's shortest bench once, with nominal devices, at the crossings of
``benches/crossings.toml``: fast and hot with worst-case resistors and capacitors (``ff_hot_rwcs``), fast
and hot at 1.08 V (``ff_hot_1v08``), and slow and cold with best-case resistors and capacitors
(``ss_cold_rbcs``). The core was extracted with merged fingers and the circuit was that of commit
886996c. Every row that applies is met at every crossing, except ``pm_converter``, whose loop has no
crossover there either.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff_hot_rwcs
     - ff_hot_1v08
     - ss_cold_rbcs
   * - startup, ``t_start_ns``
     - 118.6
     - 122.1
     - 166.4
   * - tune, ``f_lo_ghz`` and ``f_hi_ghz`` at the buffer
     - 0.586, 2.722
     - 0.585, 2.852
     - 0.240, 2.175
   * - clock, ``swing_pct``
     - 102.0
     - 103.8
     - 112.6
   * - converter, peak gain of the self-bias loop
     - 0.072
     - 0.088
     - 0.372
   * - converter, inverter loop margin (deg)
     - 81.1
     - 82.0
     - 91.5
   * - stb, ``pm_deg``
     - 81.3
     - 80.7
     - 72.5
   * - replica, ``error_mv``
     - 20.0
     - 17.7
     - 1.7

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
simulates the extracted core. The ring's wire loads are in ``spice/vco_core_wires.sp``, one capacitor a
net with the values that Magic extracted from the drawn core (7 fF on a ring node, 10 fF on ``ph3p`` and
``ph3n``, 100 fF on ``vbn``). ``spice/vco_core.sp`` instances it, and LVS reads an empty stub of the same
cell (``layout/vco_core_wires_empty.sp``), so schematic runs carry the wiring and the comparison sees only
devices. The routes between blocks are in ``spice/vco_wires.sp``, which the top and the loop benches share.
The ``operating`` bench reads device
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
stands 0.015 GHz above our own 0.7 GHz target, though inside the 0.8 GHz limit.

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

Converter inverter alone on clk_out
  The first AC-coupled version had the self-biased inverter (1.7/1 um) drive clk_out directly. At
  ss_cold, clk_out did not swing from rail to rail in a probe deck that was not kept. The
  inverter was doubled and an output inverter added, whose trip point trims the rest.


Narrower converter tail
  To bring the converter inside 0.25 mA, the amplifier tail was narrowed from 16 to 10 um. The smaller
  swing at the first inverter's output made the output inverter's offset count more and moved the duty
  at ss_cold, in a probe deck that was not kept. The tail stayed at 16 um.

Self-bias loop gain near unity
  Broken at the tail gate, the converter's self-bias loop had a gain of 0.13 to 0.93 at every control
  at tt, ss_hot, ff_cold and ff_hot, and 0.994 to 1.14 at ss_cold (converter bench, commit 97857f6). The
  likely cause is a tail near triode (62 mV under its Vdsat at tt in the first cut's operating bench),
  whose transconductance is then small against the diode's. A loop whose gain
  never reaches 0 dB is stable, but it has no crossover and so no phase margin, and the bench prints its
  peak gain in place of one. That loop is gone with the tail on ``vbn``.

  With the filtered 48 um tail the peak gain fell to 0.0045 to 0.37 (converter bench, commit 1de4abe),
  and the bench now prints the gain margin and the least abs(1 + T) of such a loop (at least 53.2 dB and
  0.997 over the five corners). A gain above unity cannot be had at every control in this form, because
  the loop is measured at the ring's still, balanced point. At ss_cold that point lies at 0.75, 0.54 and
  0.49 V at the low, mid and high control, where the converter's tail has 62, 3.3 and 1.2 mV across it
  (DC operating point of the same deck, commit ee646a1). With 0.5 V on both inputs the pair is nearly off, so no
  tail width or diode size gives the loop gain there. A wider tail also lowers the gain in triode, since
  it drops the tail's share of the headroom further.

Converter bench without the supply parameters
  The converter bench failed at every corner with "Undefined parameter [vdd_start]" once the shared
  sources took the supply ramp from ``vdd_start`` and ``t_ramp``. Its deck now sets both, as the other
  flat-supply decks do.

Duty moved by the filtered tail
  With the tail gate filtered, the duty bench gave 52.00% at ss_cold and 48.78% at ff_hot (4 um diode
  and mirror, 4.8 um output PMOS, working tree before commit ee646a1), against our own target of 48.5 to
  51.5%. The mirror's delay shortens the amplifier's high time, and most at ff_hot. Doubling the diode and mirror to 8 um, and an
  output PMOS of 4 um in place of 4.8 um lowered the output inverter's share, for 50.85% at ss_cold and
  49.26% at ff_hot in the duty bench (commit ee646a1). Three mismatch samples of that version (duty
  bench under ``benches/mismatch.toml``, each at its own 1.6 GHz control) spread from 50.68 to 51.21% at
  ss_cold and from 48.25 to 49.83% at ff_hot, so sample 1 at ff_hot fell below 48.5%. At 12 um the
  amplifier's figure at ff_hot rose again, and the duty bench gave 50.76% at ss_cold and 49.85% at ff_hot
  (commit 1de4abe). A larger coupling capacitor (8 or 10 um square) or
  a longer feedback resistor only slowed the gate node, so that a 20 ns run read the duty before it had
  settled (47.11% at 20 ns against 51.56% at 40 ns with 10 um, ss_cold), and they were dropped.

Ring lost under mismatch at ss_cold
  In the duty mismatch run at ss_cold (``make duty-mismatch``, circuit of commit 97857f6), seven of the first eight
  samples gave no duty figure. One search did not settle within 0.5% in its four runs. In the others the
  ring did not oscillate at ``vctrl_hi`` or at a control inside the range, and clk_out rested at the
  converter's idle level. In sample 3 at ``vctrl_hi`` the DC point has ``ph3p`` at 1.069 V and ``ph3n``
  at 1.065 V while ``vbn`` (0.474 V) and the replica error are normal, so the ring itself sits in a
  latched DC state, which the converter cannot cause because it loads stage 4 with gates only. The
  ss_cold run was stopped there and is left for the ring revision.


Partial clk_out swing at the top at ss_cold
  Under mismatch at ss_cold and ``vctrl_hi`` (about 2 GHz), clk_out swung less than rail to rail in
  a probe deck that was not kept, so the converter has little speed margin at the top of the range at ss_cold.
  Without mismatch, the same converter left the buffer output at VDD at ``vctrl_hi`` at ss_cold. The
  filtered tail (see the changes to the architecture) mends this.


Datasheet plots
---------------

``make plots`` draws the datasheet's plots into ``doc/plots/`` with ``doc/plots.py`` from a finished run
of ``signoff/vco.toml`` (``PLOT_RUN``, by default ``build/signoff/vco``) and from the duty mismatch
record, and it never starts a run. A record that a plot needs and that is missing or cannot be read
stops it before any plot is drawn. The committed plots were drawn with ``make plots`` in the clean clone
of the CI run of commit 302e0d1, from that run's folder.

.. list-table::
   :header-rows: 1

   * - Plot
     - Run
     - Figures read
   * - ``tuning.png``, ``model_error.png``
     - model bench, five corners
     - six check controls a corner and the model's 25 mV curve, largest error 1.58% (ss_cold)
   * - ``loop_gain.png``
     - stb bench, five corners
     - least phase margin 69.23 deg (ff_cold, ``vctrl_lo``) to 80.25 deg (ff_hot)
   * - ``supply.png``
     - supply bench, five corners
     - spread 0.247% (ss_hot) to 1.261% (ss_cold)
   * - ``startup.png``
     - startup bench, tt and ss_cold
     - 172.2 and 84.8 ns (tt), 187.4 and 92.7 ns (ss_cold), at ``vctrl_lo`` and ``vctrl_hi``
   * - ``duty_mismatch.png``
     - the duty mismatch record
     - as recorded there

Jitter estimate
---------------

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The period
jitter of the running ring is therefore not simulated. The ``noise`` bench gives an estimate from
``.noise`` on one stage at its DC crossing point, and every figure it prints is such an estimate.

How the bench works
~~~~~~~~~~~~~~~~~~~

- The control for 1.2 GHz is searched as in the supply and power benches, and the found run also saves
  ``ph0p``, ``ph0n``, ``ph3p`` and ``ph3n``.
- The edge slope is the mean of abs(d(v(ph0p) - v(ph0n))/dt) over the last eight zero crossings of
  stage 1's differential output, four rising and four falling, each by a central difference over 6 ps.
  The crossing level is the mean common mode of stage 1's inputs at their own crossings.
- The noise deck holds the whole VCO at the found control, with a copy of the netlist's ``vco_core`` in
  which stage 1's pair gates are moved off ``ph3p`` and ``ph3n`` to two noiseless DC sources at the
  crossing level. Every stage then sits at its crossing. The chain is open, so neither the oscillation
  nor the common-mode latch of the ring can form. Stage 1 keeps its extracted wiring and its load,
  stage 2, and ``vbp`` and ``vbn`` come from the bias path of the same corner and control.
- ``.noise`` runs on v(ph0p, ph0n) from 1 MHz to 100 GHz at 20 points a decade with the Sparse 1.3
  solver. Under ``option KLU`` ngspice 45 stops with "Noise simulation is not (yet) supported", so the
  deck names the solver.

The stage's integrated noise, the jitter of one edge and the period jitter are

.. math::

   \sigma_v^2 = S(f_0)\,f_0 + \int_{f_0}^{f_1} S(f)\,df, \qquad
   \sigma_e = \frac{\sigma_v}{s}, \qquad
   \sigma_T = \sqrt{2N}\,\sigma_e

where S is the differential output noise density of stage 1 (V²/Hz), f\ :sub:`0` = 120 MHz (a tenth
of the oscillation frequency), f\ :sub:`1` = 100 GHz, s is the edge slope and N = 4 is the number of
stages. The bench fails when S at f\ :sub:`1` is still above a thousandth of S at f\ :sub:`0`, since
the stage's own pole would then lie outside the sweep. The estimate assumes the following:

- Noise is white. The density below f\ :sub:`0` is taken as flat at its value there, so the flicker
  noise below f\ :sub:`0`, and its upconversion, are left out.
- The noise of a stage at its DC crossing stands for its noise while it switches. No cyclostationary
  weighting is applied.
- The 2N transitions of a period are uncorrelated. Noise that the shared ``vbn`` and ``vbp`` carry to
  every tail and load at once is counted only as it reaches one stage's differential output, and no
  correlation between stages or from one period to the next is added.
- The previous stage's noise is counted at its own edge, which is why stage 1's inputs are held by
  noiseless sources.

Results
~~~~~~~

Each column is one ``signoff sim signoff/vco.toml noise`` run at the named corner on commit 2e12856,
with ``vco_core`` extracted with merged fingers (``make pex``) and the other blocks as schematics.
``signoff`` labels the row "measured on the schematic" because those blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Control found (V)
     - 0.4352
     - 0.5372
     - 0.4989
     - 0.3800
     - 0.3488
   * - Frequency of the found run (GHz)
     - 1.2001
     - 1.1958
     - 1.2001
     - 1.2002
     - 1.2008
   * - Edge slope, ``slope_v_per_ns`` (V/ns)
     - 4.960
     - 6.063
     - 5.027
     - 4.682
     - 3.090
   * - Crossing level of stage 1's inputs (V)
     - 0.898
     - 0.710
     - 0.774
     - 1.033
     - 1.105
   * - Stage 1 output level at the DC crossing (V)
     - 0.847
     - 0.723
     - 0.729
     - 0.975
     - 1.071
   * - Integrated stage noise, ``stage_noise_uv`` (uV rms)
     - 2048.7
     - 2343.9
     - 2216.7
     - 1781.2
     - 1754.4
   * - Jitter of one edge, ``edge_jitter_fs`` (fs rms)
     - 413.0
     - 386.6
     - 441.0
     - 380.4
     - 567.7
   * - Period jitter, ``period_jitter_fs`` (fs rms)
     - 1168.2
     - 1093.5
     - 1247.3
     - 1076.0
     - 1605.8

ff_hot gives the largest figure because its swing is the smallest (``vbp`` is highest there), so its
edges are the slowest. The stage's noise power falls to half of its value at f\ :sub:`0` between
0.36 GHz (ss_cold) and 1.0 GHz (ff_hot). Below f\ :sub:`0` the density rises with flicker noise, by a
factor of 1.32 to 1.45 from 100 MHz down to 10 MHz. From the same spectra, moving f\ :sub:`0` to 60 MHz
raises the integrated noise by 0.1 to 0.4%, moving it to 240 MHz lowers it by 0.4 to 2.7%, and ending
the integral at 30 GHz lowers it by about 1% at tt, ss_cold, ss_hot and ff_cold. At ff_hot the density
at 30 GHz is still 4% of its value at f\ :sub:`0`, so the bench's own check refuses a sweep that ends
there. The part below f\ :sub:`0` holds 7 to 18% of the noise power.

The DC crossing of stage 1 lies 13 to 58 mV from the crossing level of the running ring, so stage 2,
the load, sees a slightly different input common mode than it does in the ring.

The bench also runs on the schematic core. With ``--schematic`` at tt (commit 287b06a, before the wire
loads went back into the schematic) it found 0.3958 V for 1.1956 GHz and gave a slope of
4.904 V/ns, 2114.8 uV of stage noise and a period jitter of 1219.7 fs.

Each run took 67 to 83 s on one thread, almost all of it in the five transients of the search. The
``.noise`` run itself takes about a second.

Noise of the poly resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same deck holds a lone 0.5/10 um ``rppd`` and a lone 0.5/10 um ``rhigh``, each driven by a
noiseless current source at zero bias. The ratio of each one's output noise power to 4kTR at the
corner's temperature, with R read as the ratio of output to input-referred density at 1 and 10 MHz, is
printed as ``rppd_noise_ratio`` and ``rhigh_noise_ratio``. It is 1.000001 at every corner in the runs
above, with R from 4.68 to 5.83 kOhm (``rppd``) and 19.6 to 47.5 kOhm (``rhigh``). The kit's R3
resistors therefore make their thermal noise in ``.noise`` on these machines. At zero bias the check
covers thermal noise only, not the models' flicker terms. The ring stages contain no resistors, and
the resistors of the bias path reach stage 1's output only through ``vbp`` and ``vbn``.

Real-number model
-----------------

``model/vco.sv`` gives the ring frequency from the control voltage, the supply and the temperature,
and toggles ``clk`` with each half period at the frequency of the inputs at its start. Its laws follow
the signal path of the circuit:

.. list-table::
   :header-rows: 1

   * - Block
     - Law
     - Parameters
   * - Control device
     - EKV in forward saturation with its source on the degeneration resistor,
       v = V\ :sub:`T` + n (I R + 2 U\ :sub:`T` ln(exp(sqrt(I / I\ :sub:`S`)) - 1)), solved for I by
       bisection, then limited to I / (1 + (I / I\ :sub:`H`)\ :sup:`p`)\ :sup:`1/p` where the stage
       leaves saturation
     - ``V_THRESHOLD``, ``SLOPE_FACTOR``, ``R_DEGENERATION``, ``I_SPECIFIC``, ``I_HEADROOM``,
       ``HEADROOM_SHARPNESS``
   * - Copy and one-way mirror
     - the copy carries the same law at ``V_REFERENCE``, and the mirror passes
       D = (x + sqrt(x\ :sup:`2` + 4 w\ :sup:`2`)) / 2 of the difference x
     - ``V_REFERENCE``, ``KNEE``
   * - Sink, floor and replica
     - I\ :sub:`tail` = I\ :sub:`floor` + G (D / 10 uA)\ :sup:`e`
     - ``I_FLOOR_TAIL``, ``TAIL_GAIN``, ``GAIN_EXPONENT``
   * - Swing diode
     - V\ :sub:`sw` = V\ :sub:`0` + V\ :sub:`1` (I\ :sub:`tail` / 100 uA)\ :sup:`k`
     - ``V_LOAD_THRESHOLD``, ``SWING_TERM``, ``SWING_EXPONENT``
   * - Symmetric-load stage
     - t\ :sub:`d` = (C\ :sub:`0` + C\ :sub:`1` V\ :sub:`sw`) V\ :sub:`sw` / I\ :sub:`tail` + t\ :sub:`0`,
       and f = 1 / (2 N t\ :sub:`d`) with N = 4
     - ``C_NODE``, ``C_SWING``, ``T_OFFSET``
   * - Supply and temperature
     - the tail current scales by exp(a (VDD - VDD\ :sub:`fit`) + b (T - T\ :sub:`fit`)) and the swing
       moves by c (VDD - VDD\ :sub:`fit`) + d (T - T\ :sub:`fit`)
     - ``CURRENT_SUPPLY``, ``CURRENT_TEMP``, ``SWING_SUPPLY``, ``SWING_TEMP``

Below ``VDD_RUN`` (0.9 V, not fitted) the clock is held low, since the replica loop cannot bias the ring
there. The model holds no start-up time, and its supply and temperature terms are linear about the fit
conditions, so they stand for the corner's own neighbourhood.

The sink's current gain is not the mirror ratio of 2. With the sink drains held near 0.2 V by the
cascodes, the gain falls from 2.05 to 1.68 as the difference current rises from 1 to 22 uA at tt, and
the tail-to-diode ratio moves from 8.24 to 8.02 (a DC deck of the same blocks at tt, circuit of commit bd436c8). A fixed ratio
would miss the tail current by up to 18%, so the law takes the gain as a power of the difference
current, with exponents of 0.93 to 0.95.

How the model bench fits it
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` command bench (``benches/model.py``, with the fits in ``benches/modelfit.py``) runs at
each corner as follows.

- Block sweeps. ``vco_bias``, ``vco_ota`` and the extracted ``vco_core`` close the replica loop, and a
  probe stage (``spice/vco_delay.sp``) wired as the replica has its own supply ammeter, so its current
  is the tail current that the loop sets. vctrl is swept from ``vctrl_lo`` to ``vctrl_hi`` in 10 mV
  steps at the corner, at ``vdd_lo`` and ``vdd_hi`` with the reference at the corner's vdd, and at two
  temperatures 25 K apart inside -40 to 125 C. The drain currents of ``xcontrol`` and ``xcopy`` in
  ``vco_bias`` are read by name.
- Fits. The EKV law is fitted on the control device's current below 60% of its largest value, with the
  slope factor held to 1.0 to 1.5, and the headroom limit on the whole sweep. The reference, the knee,
  the floor, the gain and its exponent are fitted on the tail current in relative error, the swing law on
  the probe's swing, and the supply and temperature terms as mean slopes between the sweeps.
- Ring runs. Three runs of the whole VCO at 0.25, 0.50 and 0.75 V fix C\ :sub:`0`, C\ :sub:`1` and
  t\ :sub:`0`.
- The parameters are written to ``vco_params.svh`` in the run folder, Icarus compiles the model with
  ``-Wall`` (any warning fails the bench) and ``model/vco_measure.sv`` reads its clock at every control
  of the check and of a 25 mV curve, searches the 1.2 GHz control, sweeps the supply and runs a 10 us
  supply ramp. The bench fails if Icarus and the fit's own arithmetic differ by more than 0.2%.
- Check. Whole-VCO runs at ``vctrl_lo``, 0.30, 0.40, 0.60, 0.70 V and ``vctrl_hi``, none of which the
  fit used, read at clk_out. ``f_error_pct`` is the largest abs(f_model / f_transistor - 1).

Nine transients of 30 ns a corner take about 150 s on one thread. The block sweeps, the fits and Icarus
take a few seconds.

Attempts
~~~~~~~~

The first fit subtracted the copy's measured current from the control law, turned the one-way mirror
on as a softplus, and fixed the stage delay by C\ :sub:`0` and C\ :sub:`1` from runs at 0.40 and
0.65 V. It gave ``f_error_pct`` of 1.42 (tt), 4.38 (ss_cold, at ``vctrl_hi``), 2.75 (ss_hot), 0.82
(ff_cold) and 3.53% (ff_hot, at ``vctrl_lo``), model bench at each corner on the working tree before
commit 6295b70. There were two causes.

- The knee. A 1% error of the control law, subtracted from the measured copy current, became up to 3%
  of tail current near the knee, and the softplus turned on too sharply at the hot corners. Fitting the
  reference as a voltage, so that the copy goes through the same law, and a hyperbolic turn-on brought
  the tail law's error against the block sweep to 0.23 to 0.59%, and 1.42% at ff_hot at ``vctrl_hi``.
- The slow corners' top. At ss the tails leave saturation at the crossing at high current, which the
  replica never shows, so the two-term delay law fitted in mid-range runs 2 to 4% fast at
  ``vctrl_hi``. A constant delay offset, fitted with the two capacitances from runs at 0.25, 0.50 and
  0.75 V, holds it. The offset comes out at 9.5 to 11.1 ps at ss_cold, ss_hot and ff_hot, and below
  1 ps at tt and ff_cold, where the fit puts the change into C\ :sub:`1` instead.

Results
~~~~~~~

Model bench at each corner on commit 6295b70, ``vco_core`` extracted with merged fingers and the other
blocks as schematics. The CI run of commit 6d2bbf2 gave the same figures. The frequencies are read at clk_out in the transistor runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``f_error_pct`` (%)
     - 0.15
     - 1.27
     - 0.72
     - 0.76
     - 0.80
   * - Transistors at ``vctrl_lo`` / ``vctrl_hi`` (GHz)
     - 0.332 / 2.628
     - 0.244 / 2.046
     - 0.344 / 2.138
     - 0.343 / 2.971
     - 0.592 / 2.911
   * - Model at ``vctrl_lo`` / ``vctrl_hi`` (GHz)
     - 0.331 / 2.628
     - 0.244 / 2.072
     - 0.343 / 2.153
     - 0.343 / 2.990
     - 0.597 / 2.935
   * - ``r_degeneration_kohm``
     - 18.60
     - 19.01
     - 22.21
     - 15.97
     - 17.77
   * - ``v_reference_v``
     - 0.264
     - 0.269
     - 0.302
     - 0.233
     - 0.260
   * - ``i_floor_tail_ua``
     - 23.9
     - 21.6
     - 25.1
     - 23.8
     - 33.0
   * - ``c_node_ff``, ``c_swing_ff_per_v``
     - 13.95, 14.50
     - 20.43, -1.31
     - 20.14, 0.29
     - 12.97, 17.96
     - 24.56, -6.19
   * - ``law_error_pct`` (tail law against the block sweep)
     - 0.51
     - 0.23
     - 0.57
     - 0.59
     - 1.42
   * - Model's 1.2 GHz control (V)
     - 0.435
     - 0.540
     - 0.499
     - 0.381
     - 0.350
   * - ``model_supply_df_pct`` (%)
     - 0.17
     - 0.12
     - 0.19
     - 0.26
     - 0.65

In that run the model's 1.2 GHz control at tt, 0.435 V, was the one that the supply bench's search found
on the transistors. The model's supply shift holds only what the block sweeps see, which is the bias path and
the replica at DC. The supply bench on the transistors gives 0.24 (tt), 0.61 (ss_cold), 0.13 (ss_hot),
0.39 (ff_cold) and 0.25% (ff_hot) (CI run of commit 886996c), so the model leaves out the crossing
starvation of the ring at ss_cold and overstates the shift at ff_hot, where the DC tail current rises
3.7% a volt. The model's supply figure is therefore not a substitute for the supply row.

Model testbench
~~~~~~~~~~~~~~~

``make model-test`` (part of ``make check``) compiles ``model/vco_tb.sv`` with ``-Wall`` and fails on
any warning, any failed check or any unknown value on a clock. It checks a known answer (a 100 uA floor,
a 0.45 V swing and 20 fF give exactly 720 ps), a supply step and a 10 K step against the same answer
scaled by their terms, the clock held low below ``VDD_RUN`` and its restart, the first edge at half a
period from time zero, rising tuning over 0.2 to 0.85 V with the typical parameters, and the 1.2 GHz
control. The typical parameters are ``model/vco_params_tt.svh``, which ``make model-params`` copies
from a run of the model bench at tt. That target fails unless the run prints every other row of the
model bench as met and writes the parameters. It does not hold to the run's exit status, which also
judges the committed file that it replaces.

The model row judges the fit that each run makes afresh, and the testbench runs the committed file
against itself, so neither sees a committed file of an older circuit. The row ``model_shipped``
therefore runs ``model/vco.sv`` with ``model/vco_params_tt.svh`` in Icarus at the model bench's six
check controls at tt, against the same whole-VCO runs, and holds the error to 3%.

It also records a supply ramp that is too long for transistors in CI: 20 us from 1.08 to 1.32 V with a
ripple of 15 mV peak at 20 MHz, at the 1.2 GHz control, each period read on its own. The model bench
prints the same record over 10 us at each corner as ``ramp_df_pct``. The datasheet (Model) gives both
records from the CI run. Like the model's supply figure, they hold the bias path's share only.

Planted circuit fault of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/copy_mirror_wrong_node.patch`` wires the copy mirror's output to the sink diode's gate
in place of the difference node, so the copy current is added to the control current rather than
subtracted. The model's law subtracts the copy, so it cannot follow such a circuit. Model bench runs on
a patched copy of commit f98ff7d gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f_error_pct`` (%)
     - Model at ``vctrl_lo`` (GHz)
     - Fitted floor of the tail current (uA)
   * - tt
     - 4.78
     - 1.171
     - not read
   * - ss_hot
     - 5.87
     - 1.530
     - not read
   * - ff_hot (commit 6295b70)
     - 2.56
     - 2.465 (transistors 2.404)
     - 241.7 (33.0 without the fault)

The fault entry expects the ``model`` row to fail. The project rows ``model_f_low`` and
``model_f_high`` in ``signoff/vco.toml`` hold the model's own frequencies at the ends of the control
range to the specification's 0.8 and 1.6 GHz, and ``model_f_low`` fails under the fault as well. On
commit 6295b70 the fit refused the faulted circuit at tt and ss_hot, because it required a positive
node capacitance. The fit now requires only positive stage delays over the control range, since the
slow corners' fits put part of the delay into the offset and leave the capacitance terms of either
sign.

Current by block
----------------

The power bench ends with one more run at the control it found, in which each block of the top draws
from its own meter (``benches/vcobench.py`` writes that top from ``spice/vco.sp``). At tt and 1.2 GHz
(power bench, core extracted, commit 092ed15) the ring and replica draw 551.5 uA, the converter
502.1 uA, the bias path 48.5 uA and the OTA 13.5 uA. The sum, 1.1155 mA, is the whole VCO's 1.1156 mA.
The converter was sized for 0.25 mA, and it takes twice that since the AC-coupled inverter
was added. The whole VCO stays within the 1.6 mA of the specification.

Replica loop gain by double injection
-------------------------------------

The plot of the replica loop gain showed the stb bench's loop gain rising again above 1 GHz, to about
+10 dB at 10 GHz at every corner, with a second crossover near 3 GHz. It was not loop gain. The bench
took T from a voltage injection alone, which reads T (1 + Zs/Zl) + Zs/Zl, where Zs is the impedance of
``rep`` and Zl that of the OTA's input. The OTA's 40 um input pair loads ``rep`` like a capacitor, so
Zs/Zl passes one above a gigahertz. The bench now takes a voltage and a current injection at the break,
as the converter bench does, and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2). The loop gain then
falls to about -50 dB at 10 GHz with no second crossover (stb bench at ff_cold on commit a9a9495 with
the change).

The first crossover moved a little, since Zs/Zl is small at 20 to 35 MHz. The least margin of the three
controls went from 72.56 to 70.18 degrees at tt, from 73.62 to 71.38 at ss_cold and from 70.97 to
68.31 at ff_cold (stb bench, core extracted, CI runs of commits 886996c and 6d2bbf2),
still above our own target of 65 degrees. ``tests/test_stb.py`` runs the bench's own deck on stand-in
blocks with a known loop, a gain of 100 with one pole into a 200 Ohm or 1 kOhm source loaded by 1 pF,
and holds the margin within 0.5 degrees and the crossover within 2%. With voltage injection alone it
fails.
