False offset from the bench's trim drive
========================================

Seen in
  The first offset bench drove the trim gates of one side from ideal sources and of the other from a kit buffer.

Failure
  The amplifier showed an offset of about 5.7 mV with no mismatch at all.

Cause
  The two sides' trim gates were driven differently: the ideal source held its gates at the rail whatever the
  tail did, while the buffer's output moved with the tail through the units' gate capacitance (see
  trim_gate_sag.rst). The disabled units then coupled differently into x1 and x2.

Fix
  Every trim gate is now driven the same way, by the buffers inside sense_amp, and the benches drive the trim inputs
  only through the calibration logic's buffers (spice/letvo_cal.spice) or kit buffers of their own.
