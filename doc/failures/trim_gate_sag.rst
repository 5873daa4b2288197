Trim gates sag during a decision
================================

Seen in
  Trim staircases at tt while the trim drivers were first sized: with a kit sg13g2_buf_1 driving each bit's gates
  from the logic, the staircase of trip point against code was not monotonic.

Cause
  While the amplifier integrates, the tail falls fast and pulls the set bit's gate down through the units' gate to
  channel capacitance. A buf_1 output, shared by up to 16 units and a wire, recovers too slowly, so the trim weight
  followed the sag rather than the code, and the sag grew with the number of units on a bit.

Fix
  Each bit has its own kit buffer inside sense_amp, close to its units, and an nmos decoupling capacitor of about ten
  times its units' gate capacitance on the buffer's output (spice/sense_amp.spice). The staircase at tt became
  monotonic. The decoupling capacitors cost area, not current.
