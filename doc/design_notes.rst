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

The tail currents and swings come from the ``operating`` bench at 1.08 and 1.32 V (the replica
tail's current, lower value at 1.08 V). Each tail carries
eight times the ``vbp`` diode current, because the diode is a quarter of one load device and each side
of a stage has two.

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

  The output inverter's P/N ratio is 2.4 against 1.7 in the first inverter. Its trip point then sits
  above the mean of the first inverter's output, which takes back about 1.5% of high time that the first
  inverter adds at ss_cold. This offset acts on a swing of about 0.7 V, so it moves the duty far less
  than the first cut's trim did, but it depends on the amplifier's swing (see the design failures).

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

Duty cycle under mismatch
  ``make duty-mismatch`` runs the duty bench, with the control searched for 1.6 GHz in each sample, on
  30 fixed-seed mismatch samples at ss_cold and at ff_hot, and writes every sample to
  ``doc/duty_mismatch.txt``. On the circuit of commit 97857f6 it gave these results:

  * ff_hot, all 30 samples: 47.88 to 50.39%, mean 49.41%, sigma 0.64%, none outside 47 to 53%.
  * ss_cold: only sample 2 of the first eight gave a figure (51.08%), because the ring was lost in most
    samples (see the design failures). The run was stopped during sample 8.

  To see the converter at ss_cold despite the ring, a probe deck (not kept) ran 30 samples at the
  nominal 1.6 GHz control of 0.6606 V, so the frequency spread from 1.42 to 1.72 GHz. In the 17 samples
  where the ring ran, clk_out's duty was 49.33 to 51.60% (mean 50.51%, sigma 0.73%), the ring's own
  differential duty 49.23 to 51.05% (sigma 0.55%), and their difference, the converter's share, -1.53 to
  +1.30% (sigma 0.70%). The first cut's converter gave a sigma of 4.5% at the same corner.

One-way control mirror
  The control current is the difference between the degenerated control NMOS and a matched copy at an
  internal reference near 0.28 V. The difference is taken at its own node and passed through a one-way
  mirror, so a negative difference at the bottom of the control range clips to zero, and the floor
  current from iref is added after it. Returning the copy's current straight to ``vbp`` would let a
  negative difference eat the floor current with fast transistors and high resistors, and stop the ring
  inside the control range. With the mirror, the ring runs at ``vctrl_lo`` at ff_hot with worst-case
  resistors (``ff_hot_rwcs`` in ``benches/crossings.toml``), as the design review table records.

Cascoded sinks into ``vbp``
  The control and floor sinks reach ``vbp`` through one NMOS cascode, and the reference has a mirror of
  its own with 2 um devices and a cascoded sink. ``vbp`` follows VDD, so every sink drain and every
  mirror whose drain follows VDD moved the tail current with the supply. The control NMOS and its copy
  were lengthened to 2 um for the same reason. This adds eight devices to ``vco_bias``.

Search within four runs inside the bracket
  A search for the control of a given frequency runs both ends of the control range and then at most
  four runs of Illinois regula falsi inside the bracket, six runs in all. The plan's four runs in all
  left two runs between the ends, which does not reach 0.5% on a tuning curve that is flat at the bottom
  and bends at the top, and a bench must not measure duty or supply current at the wrong frequency.

Loop-gain bench wiring
  The stability bench wires ``vco_bias``, ``vco_ota``, ``vco_core`` and ``vco_d2s`` itself, with a 0 V
  source between ``rep`` and the OTA input. The product top ``vco`` carries no such source.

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

Converter inverter alone on clk_out
  The first AC-coupled version had the self-biased inverter (1.7/1 um) drive clk_out directly. At
  ss_cold, clk_out swung from 0.20 to 0.84 V only, and the duty was 52.3% at ss_cold and 52.2% at ff_hot
  while the inverter's input crossed its own mean at 50.1% and 47.3% of the period. These figures are
  from a probe deck at each corner's 1.6 GHz control on the circuit before commit 97857f6, not kept. The
  inverter was doubled and an output inverter added, whose trip point trims the rest.

Narrower converter tail
  To bring the converter inside its 0.25 mA share, the amplifier tail was narrowed from 16 to 10 um.
  That cut the amplifier current at 1.2 GHz at tt from 212 to 169 uA, but the smaller swing at the first
  inverter's output made the output inverter's offset count more, and the duty at ss_cold moved from
  50.2 to 51.9% (same probe deck). The tail stays at 16 um.

Self-bias loop gain near unity
  Broken at the tail gate, the converter's self-bias loop has a gain of 0.13 to 0.93 at every control
  at tt, ss_hot, ff_cold and ff_hot, and 0.994 to 1.14 at ss_cold (converter bench, commit 97857f6). The
  likely cause is a tail near triode (62 mV under its Vdsat at tt in the first cut's operating bench),
  whose transconductance is then small against the diode's. A loop whose gain
  never reaches 0 dB is stable, but it has no crossover and so no phase margin, and the bench prints its
  peak gain in place of one. The row ``pm_converter`` stays open. A loop gain above unity at every corner
  would need a tail with more transconductance for its current, or a weaker diode.

Ring lost under mismatch at ss_cold
  In the duty mismatch run at ss_cold (``make duty-mismatch``, circuit of commit 97857f6), seven of the first eight
  samples gave no duty figure. One search did not settle within 0.5% in its four runs. In the others the
  ring did not oscillate at ``vctrl_hi`` or at a control inside the range, and clk_out rested at the
  converter's idle level. In sample 3 at ``vctrl_hi`` the DC point has ``ph3p`` at 1.069 V and ``ph3n``
  at 1.065 V while ``vbn`` (0.474 V) and the replica error are normal, so the ring itself sits in a
  latched DC state, which the converter cannot cause because it loads stage 4 with gates only. The
  ss_cold run was stopped there and is left for the ring revision.

  The probe deck of the mismatch section, at a fixed 0.6606 V, lost the ring in 13 of 30 samples on the
  revised ring. With the same converter on the first-cut ring (16/0.5 um tails, converter copies in
  place, so about 1.2 to 1.4 GHz at that control) it lost the ring in 1 of 30 samples, and the other 29
  gave 48.83 to 51.15% (sigma 0.47%). The loss therefore comes with the ring revision.

Partial clk_out swing at the top at ss_cold
  Under mismatch at ss_cold and ``vctrl_hi`` (about 2 GHz), clk_out swings only from 0.30 to 1.10 V in
  the samples where the ring runs (probe deck, samples 1 and 2). It still crosses VDD/2, so the
  frequency is read, but the converter has little speed margin at the top of the range at ss_cold.

