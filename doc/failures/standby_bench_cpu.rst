Standby bench with the routed logic behind its header
=====================================================

Seen in
  ``signoff sim signoff/letvo.toml standby --corner ff_hot``, first cut: rst_n low at power-up, release, a hand-over
  with the stand-ins, a bench discharge of vdd_cal and both clock stops, for each of the two codes. It gave
  239.7 nA but took 27 minutes of CPU, close to the run's 30-minute limit.

Failure
  The earlier bench, with the routed logic on an ideal supply and held in reset, took 348 s.

Cause
  With the routed logic on vdd_cal behind its header, every edge of the logic moves vdd_cal and couples into all
  of its nodes, and the logic was clocked and released for about 80 ns before the hand-over in each run. The first
  100 ns of a run took 7739 iterations and 134 s of CPU.

Fix
  The bench starts late in a calibration, with the release stages and awake set by initial conditions and the
  latches open onto the stand-ins, so awake falls at the second edge. The clock stops high two edges later. The
  wake and second-reset benches cover the sequence before that point.

  That run still took 954 s of CPU at ff_hot, and 1503 s for the fault latches_transparent, which alone set the
  fault check's wall time. ngspice capped the step at the 100 ps print step through the quiet part after the
  hand-over, which took four fifths of the iterations, and Sparse spent a third of the run factoring the 8300
  equations. With a largest step of 2 ns, KLU, and gmin stepping first for the operating point, the same run took
  128 s (build/signoff/sb.new in a scratch clone) with standby_current_na 230.573 against 230.57 nA,
  switch_off_na and held_line_error_pct unchanged and vdd_cal_collapsed_mv 4.94 against 4.95, and the fault
  latches_transparent took 228 s with held_line_error_pct at 100%.
