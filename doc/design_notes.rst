Design notes
============

Changes to the architecture
---------------------------

One-polarity converter
  The converter is a self-biased NMOS-input amplifier with a PMOS mirror load and a tail gated by the
  mirror node, followed by an inverter. The complementary self-biased form has no bias point at the
  slow corners, because Vtn + \|Vtp\| reaches 1.08 V at 27 C and more in the cold, and its PMOS half is
  off at the ring's high common mode.

One-way control mirror
  The control current is the difference between the degenerated control NMOS and a matched copy at an
  internal reference. The difference is taken at its own node and passed through a one-way mirror, so
  a negative difference at the bottom of the control range clips to zero, and the floor current from
  iref is added after it. Returning the copy's current straight to ``vbp`` would let a negative
  difference eat the floor current with fast transistors and high resistors, and stop the ring inside
  the control range.

Loop-gain bench wiring
  The stability bench wires ``vco_bias``, ``vco_ota``, ``vco_core`` and ``vco_d2s`` itself, with a 0 V
  source between ``rep`` and the OTA input. The product top ``vco`` carries no such source.

Design failures
---------------

Slow-cold swing above the plan
  With an ideal replica loop on the first-cut delay cell (loads 8/0.13 um), ss_cold reaches only about
  1.1 GHz at a 0.65 V swing and needs about 0.7 V for 1.8 GHz, against the plan's 0.6 V. The PMOS
  threshold roll-off of the kit is weak (0.52 V at 0.13 um against 0.44 V at 1 um, ss_cold), so a
  longer load buys little and adds gate capacitance. Open for the corner work.
