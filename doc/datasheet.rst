Differential ring VCO on IHP SG13G2
===================================

The VCO is the oscillator of an accelerator's clock generator, built with the 1.2 V ``sg13_lv``
devices of IHP SG13G2. Four source-coupled NMOS pairs with symmetric PMOS loads form a differential
ring. A control-to-bias stage turns the ground-referenced control voltage into a current that sets the
load bias ``vbp`` below VDD, and a replica stage with a five-transistor OTA sets every tail current so
that a switched stage swings from VDD down to ``vbp``. A step on the core rail is therefore seen as
common mode. An NMOS-input amplifier with a mirror load and its tail on the ring's bias, an AC-coupled
inverter held at its own trip point and an output inverter turn stage 4 into a CMOS clock for one
``sg13g2_buf_8``. The ring has still states at the slow corners, and a start circuit senses a still ring,
pulls stage 1 apart for a few ns, repeats while the ring is still and holds clk_out low meanwhile.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Notes
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - core rail, shared with logic
   * - ``vss``
     - ground
     - 0 V
     - substrate tie
   * - ``vctrl``
     - analog in
     - 0.20 to 0.85 V
     - one control range at every corner, a gate load only
   * - ``iref``
     - current in
     - 20 uA into the pin
     - the pin sits up to about 0.94 V (ss_cold), so the source must hold its current with about
       0.14 V across it at 1.08 V
   * - ``clk_out``
     - out
     - CMOS
     - drives one ``sg13g2_buf_8``; held low while the start circuit acts on a still ring

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Corners of sign-off
     - tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_cold (1.32 V, -40 C),
       ff_hot (1.32 V, 125 C), with worst-case resistors and capacitors at ss and best-case at ff
   * - Control source
     - 10 kOhm with 2 pF to vss at the pin, moving slowly against the replica loop, as a PLL's loop
       filter moves it
   * - Reference
     - 20 uA from a source with 1 MOhm and 0.2 pF, on its own supply
   * - Load
     - one ``sg13g2_buf_8`` on its own supply, with 50 fF at its output

Performance
-----------

Every figure below comes from |run|. The column "From" says what was simulated:

- *extracted core*: the whole VCO in ngspice with ``vco_core`` (ring and replica) as extracted from
  its layout, each device's fingers merged as the schematic has them, and ``vco_bias``, ``vco_ota``,
  ``vco_d2s``, ``vco_start`` and the buffer as schematics with estimated wire loads (``signoff/vco.toml``).
- *extracted*: the same, with Magic's extraction of ``vco_core`` finger by finger
  (``signoff/vco_core.toml``).
- *model*: the real-number model of ``model/vco.sv``, fitted at the same corner.

Least and greatest are taken over the five corners, and over the 30 mismatch samples of each corner
where a row has samples. Typical is the value at tt.

.. include:: tables/rows.rst

In |run| every row of the specification is met at every corner, and the supply shift reads 1.26% at
ss_cold against the 1% stretch goal. Of the project's own rows, the rail step (8.7% at ss_cold
against our 1%) and the start circuit's running current (26 uA against 1 uA) are missed and stand in
``signoff/pending``.

Area
----

The drawn ``vco_core`` (four stages and the replica, with dummies and substrate ties) covers
|area| um\ :sup:`2` (``vco_core.area_um2`` of |core_run|). The other blocks are not drawn yet.

Current by block
----------------

VDD current of each block at the 1.2 GHz control at tt, from the power bench's run with each block on
its own supply meter (extracted core, |run|). The supply bench reads the same split at every corner.
The reference current and the buffer are not counted.

.. include:: tables/current.rst

Jitter
------

ngspice has no periodic noise analysis, and its devices make no noise in a transient, so the period
jitter is an estimate from ``.noise``, not a simulation of the running ring. The ``noise`` bench finds
the 1.2 GHz control, reads the edge slope of stage 1 there, and runs ``.noise`` on the whole VCO with
stage 1's inputs held by noiseless sources at the crossing level, so that every stage sits at its
crossing with its real load and bias. The stage's differential output noise, integrated from 120 MHz to
100 GHz with the density below 120 MHz held flat, divided by the slope, gives the jitter of one edge,
and the eight edges of a period are added as uncorrelated. Flicker noise, cyclostationary weighting and
noise that the shared biases carry to every stage at once are left out. The kit's ``rppd`` and
``rhigh`` resistors were checked to make their thermal noise in ``.noise``.

.. include:: tables/noise.rst

Model
-----

``model/vco.sv`` is a real-number SystemVerilog model of frequency against control, supply and
temperature, for the integrator's simulations. It runs in Icarus Verilog (``-g2012``) with no warnings.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Notes
   * - ``vctrl``
     - ``input real``
     - V
   * - ``vdd``
     - ``input real``
     - V; below ``VDD_RUN`` (0.9 V) the clock is held low
   * - ``temp``
     - ``input real``
     - C
   * - ``clk``
     - ``output logic``
     - each half period takes the frequency of the inputs at its start; starts low at time zero
   * - ``frequency``
     - ``output real``
     - Hz, 0 while held

Its laws follow the circuit: the degenerated control device (EKV with a headroom limit), the copy at
the reference and the one-way mirror, the sink and floor into the replica, the swing set by the
``vbp`` diode, and the delay of a symmetric-load stage, (C\ :sub:`0` + C\ :sub:`1` V\ :sub:`sw`)
V\ :sub:`sw` / I\ :sub:`tail` + t\ :sub:`0`. The model bench fits them at each corner from DC sweeps of
the bias path and replica loop and from three whole-VCO runs at 0.25, 0.50 and 0.75 V, and compares the
model with whole-VCO runs at ``vctrl_lo``, 0.30, 0.40, 0.60, 0.70 V and ``vctrl_hi``, which the fit did
not use. Each corner's parameters are written to ``vco_params.svh`` in its run folder, and
``model/vco_params_tt.svh`` holds those of tt, which the row ``model_shipped`` judges against the
transistors at the check controls.

.. include:: tables/model.rst

The model's supply and temperature terms hold what the block sweeps see, which is the bias path and
the replica at DC. They leave out the ring's crossing starvation, so the model's supply shift is lower
than the supply row's at ss_cold and higher at ff_hot, and the supply row stays the figure to use.

``make model-test`` also records a 20 us supply ramp from 1.08 to 1.32 V with 15 mV of ripple at
20 MHz, at the 1.2 GHz control with the typical parameters, each period read on its own: |ramp|.

Plots
-----

Tuning at the five corners, whole-VCO runs with the core extracted (markers) and the model (lines):

.. image:: plots/tuning.png

Model against the transistors at the check controls:

.. image:: plots/model_error.png

Frequency against supply at the 1.2 GHz control (supply bench, core extracted):

.. image:: plots/supply.png

Start-up from a 20 ns supply ramp at tt and ss_cold (startup bench, core extracted):

.. image:: plots/startup.png

Replica loop gain at the five corners (stb bench, core extracted):

.. image:: plots/loop_gain.png

Duty cycle at 1.6 GHz over 30 mismatch samples at ss_cold and ff_hot (``make duty-mismatch``, core
extracted, |duty_run|):

.. image:: plots/duty_mismatch.png

Layout of ``vco_core``:

.. image:: vco_core_layout.png

Known limitations
-----------------

- The four-stage ring has still DC states with the stages alternating between a high and a low common
  mode, which 2 us supply ramps reach at ss_cold and ss_hot. The start circuit leaves those that the
  release, balanced-release and slow-ramp benches reach, but its sensor does not see a still state whose
  low level lies above about 0.51 V (ss_cold) to 0.6 V (ss_hot), which exists at ss_cold with 0.5 to
  0.6 V of control and at tt with VDD of control.
- A 60 mV step of the supply moves the frequency by up to 8.7% for a few ns (rail-step bench), against
  our own 1% target.
- A fast step of the control across most of its range stops the ring for several periods, with clk_out
  resting between the rails, until the bias path and the replica loop settle.
- The start circuit draws up to about 26 uA while the ring runs.
- Start-up takes up to 187.4 ns against the 200 ns row, over our own 150 ns target.
- Only ``vco_core`` is drawn. The bias path, the OTA and the converter are judged as schematics with
  estimated wire loads.

.. |run| replace:: the CI run of commit 302e0d1 (``bash .ci/run`` on a clean clone, with an empty HOME)
.. |core_run| replace:: the same run of ``signoff/vco_core.toml``
.. |area| replace:: 1358.3
.. |ramp| replace:: in the same CI run the frequency stayed within 1.1989 to 1.2011 GHz at 0.4667 V of control, a deviation of 0.190% of 1.2 GHz, which covers the bias path's share of the supply shift only
.. |duty_run| replace:: circuit of commit 3d8cbf1, with the converter before its tail moved to ``vbn``; the run on the present converter did not finish (design notes, converter)
