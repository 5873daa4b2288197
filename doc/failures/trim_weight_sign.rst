Trim weight changes sign across corners
=======================================

Seen in
  Trim staircases of the sense amplifier on the schematic (code 0, 1, 16 and 31 on one side, offset found by
  bisection through precharge and mux), at tt, ss_cold and ff_hot, while the trim units were sized. Those scratch
  decks were not kept; the calibration bench now prints the same quantity as ``trim_step_mv`` for each sample.

Failure
  A trim unit sits beside an input transistor, drain on the integration node x1 (or x2), source on the tail, gate
  at vdd when its bit is set. It acts on the decision in two opposite ways: it adds current to its side, which
  discharges that node sooner, and its inverted channel adds capacitance to the same node, which slows it. In a
  read the floating inputs follow the tail down by about 0.5 V through kickback, so the pair's current falls while
  the units' current does not, and the current term grows. The net weight therefore depends on the corner:

  - tt, W 8 um pair, units 0.3 x 0.84 um: code 1 moved the trip point by about -3.3 mV, code 16 by about -42 mV and
    code 31 by about -62 mV (monotonic, compressive);
  - ss_cold: code 1 about -5.5 mV, code 16 about -65 mV;
  - ff_hot: the sign reverses, code 1 about +2.5 mV and code 16 about +5 mV against +0.5 mV at code 0. The search
    then walks away from the trip point and the residual offset grows with the code.

  Units with L = 1.2 um reversed at tt as well, since their channel capacitance grows with L while their current
  falls.

Cause
  The trim device's gate-channel capacitance on the integration node is present only when the bit is set, so it is
  a second, opposing trim mechanism with another dependence on process and temperature.

Fix
  The current trim was replaced by a capacitive trim of the integration nodes (spice/sense_amp.spice): NMOS
  capacitors with the gate on x1 or x2 and source and drain on a trim line, 2^k units for bit k, each line on its
  own kit buffer. At code zero every line is at vss and both nodes carry the same load; a set bit lifts its line to
  vdd, which unloads its node, so the trim acts through capacitance alone and keeps one sign at every corner. Its
  sizing is in doc/failures/trim_step_sizing.rst. With the current trim, the spec check of the whole signoff run
  found a unit step of 2.87 to 3.59 mV at tt, 4.81 to 6.19 mV at ss_cold and sf_cold and -0.11 to 0.52 mV at
  ff_hot, and offset_after of 5.6 mV (ss_cold), 5.7 mV (sf_cold) and 8.9 mV (ff_hot).
