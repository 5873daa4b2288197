Calibration runs doubled in CPU time with code hold
===================================================

Seen in
  ``signoff sim signoff/letvo.toml calibration --corner tt --samples 2`` and the same at ss_cold and ff_hot, with
  code hold in the deck: 214 to 250 s of CPU a run with the first cut of code hold, and 193.1 and 198.9 s at tt with
  the slimmed one (build/signoff/hold.cal.tt), against a median of 82.8 s before and a target of 90 s.

Failure
  The bench runs 100 times in CI, so it alone takes about 40 minutes of the eight cores, and CI runs past its
  45 minutes.

Cause
  ngspice evaluates every PSP device at every Newton iteration, active or not, and device evaluation was 201 of
  220 s of a run. The time points did not change (17,880 accepted at tt). The first cut of code hold had 290 devices
  in a deck of 476, against the ten kit buffers (40 devices) that it replaced.

Fix
  Partly made. Code hold lost 58 devices: the clock gate is a nand of clk and awake (doc/failures/code_hold_clock_gate.rst),
  the last release stage takes cal_busy_l in place of a separate armed flop, and each latch drives its line's
  output stage from its inverted node. The rest needs the deck itself to change: the always-on control could be
  co-simulated as logic in this bench, as the calibration logic is, with the latches and line drivers kept in
  transistors, and a majority decided once 8 of 15 votes agree would take about 40 cycles off every calibration.
  Neither is made, so CI's run time stays over its 45 minutes.
