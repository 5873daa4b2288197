Systematic offset from the input wiring
=======================================

Seen in
  The trim bench of the whole CI run on the first drawn amplifier with the merged netlist (commit a7fe001): the trip
  point at code zero, with no mismatch, was -9.76 mV at tt, -8.70 mV at ss_cold and -10.78 mV at ff_hot, against
  0.02 mV on the schematic. The largest offset before trim of the 100 samples rose from 18.4 to 28.1 mV.

Cause
  The inputs float from the moment the mux opens until the amplifier has decided, so the kickback that each takes
  depends on its own wiring. The inp bus reached the outer halves of the pair and carried 0.40 fF more to ground than
  inn. Removing the input wiring capacitors from the extracted netlist brought the trip point to -0.41 mV, and all
  wiring capacitors to 0.02 mV (hand runs of the column_b deck at tt). Adding 0.2 fF from inp to one net at a time
  gave the sensitivity: -20 mV/fF to ground, -83 mV/fF to sae, +33 mV/fF to tail and +17 mV/fF to x1.

Attempts
  1. inn's bus drawn as long as inp's: 13.2 mV, because the longer inn bus picked up 0.24 fF more of the tail.
  2. The two input tracks change over on the axis, inp crossing on Metal4 over the sae line: -14.2 mV, because inp
     took 0.11 fF more of sae at the crossing.
  3. The input tracks change over on the axis with inp crossing on Metal3, and sae climbs on both sides of the core
     instead of along the axis: -5.2 mV at tt. This is the layout kept. The difference left is mostly the tail riser
     under inn's jog at the crossing (0.10 fF) and sae (0.04 fF). sae's coupling to x1 and x2 also evened out
     (0.178 and 0.170 fF against 0.096 and 0.129 fF).

What remains
  The systematic offset takes part of the trim range, which still covers every sample (offset_after is met at every
  corner). Moving the tail riser off the axis, so that no moving net runs under the crossing, is the next step.
