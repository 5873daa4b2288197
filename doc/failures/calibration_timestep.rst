Calibration runs stopped with a time step too small
===================================================

Seen in
  ``signoff sim signoff/letvo.toml calibration --corner sf_cold`` on the schematic, with the deck at xtrtol 7,
  reltol 3e-4 and a largest step of 1 ns: 4 of 20 samples (10, 11, 15 and 18) ended with "Timestep too small ...
  cause unrecorded", three of them about 87 ns in, in the search before trim. With xtrtol 7 alone, one sample of 60
  at tt, ss_cold and ff_hot (tt sample 2) ended the same way at 1307 ns.

Failure
  Sample 18 stops in a decision on a 2 mV split: both integration nodes have fallen to about 10 mV and the outputs
  sit near 0.5 V while the latch resolves slowly. The step grew to about 65 ps and then collapsed. abstol 1e-11,
  gmin 1e-11, rshunt 1e12, itl4 100, convabsstep 0.05 and minbreak 1e-12 or 1e-13 each stopped at the same time
  point, so it is not a Newton failure that looser tolerances cure.

Cause
  With XSPICE code models in the deck ngspice sets trtol to 1 by default. xtrtol 7 gives back the analog default,
  and with it the truncation-error control lets the step grow through the slow regeneration until no step meets
  it, which the event-driven part of the deck does not allow to recover. The exact cause inside ngspice was not
  found.

Fix
  xtrtol 5 (benches/calibration.sp), and a rerun at trtol 1 of any run that still stops that way. With xtrtol 5 the
  20 samples at sf_cold, tt and ss_cold all finished; sample 20 at ff_hot (86.79 ns) and sample 18 at fs_hot
  (157.2 ns) stopped. The bench then drops the xtrtol line, keeps the first log as xtrtol_calibration.log, says so on
  stderr and runs the sample again: ff_hot sample 20 finished that way at 132.1 s of CPU in all. Against the slow
  settings (trtol 1, reltol 1e-4, 100 ps), sample 1 at tt, ss_cold and ff_hot gave the same code and offsets within
  0.0625 mV at xtrtol 5, at about 40% of the CPU time.

  With the early majority and the narrower search after a 1, the .ci/run of commit 7227efa stopped 5 of 100 samples
  at xtrtol 5 (tt 5, ss_cold 16, sf_cold 13, fs_hot 10 and 11, between 257 and 907 ns), and each rerun at trtol 1
  took 190 s of CPU more on average. The same deck of fs_hot sample 10 with a largest step of 250 ps in place of
  1 ns finished at xtrtol 5 in 108 s, with the same code (-5) and offset before trim as the rerun at trtol 1 and the
  offset after trim 0.125 mV away, and on tt sample 1 and ff_hot sample 2, which finished at 1 ns, 250 ps gave the
  same codes and offsets within 0.0625 mV before trim and 0.031 mV after. A stopped run is now run again with a
  largest step of 250 ps first, kept as long_step_calibration.log, and only a run that stops there too goes to
  trtol 1.
