Calibration logic leakage in standby
=====================================

Seen in
  ``signoff sim signoff/letvo.toml standby --corner ff_hot`` with the routed logic in the kit's transistors beside the
  column: standby_current_na = 1598.7, of which the column draws 289.6 nA and the logic 1309.1 nA (clock stopped
  low; 1215.7 nA stopped high), against the limit of 400 nA.

Failure
  Until then the standby figure left the logic out, because the logic runs in d_cosim. The flow's power report gives
  its leakage only at the Liberty corners, and the largest of the 1.08 to 1.32 V files (slow_1p08V_125C) gives
  137 nA, which would have put the row at 426 nA.

Cause
  The kit's lv cells leak about ten times more at ff, 1.32 V and 85 C than at ss, 1.08 V and 125 C, so no Liberty
  file bounds the standby corner. Hand runs of the kit's netlists at ff, 1.32 V, 85 C gave 20.8 nA for a
  sg13g2_dfrbpq_1 holding 0 and 27.1 nA holding 1, 2.9 nA for a nor2_1 and 43 nA for a buf_8. The routed logic has
  29 flip-flops and 120 other cells. A whole calibration of its transistor netlist at ff_hot ran for more than ten
  minutes without ending, so the bench holds the copy in reset, which reads about 4% below the calibrated state by
  the flip-flop figures above.

Fix
  The logic runs on vdd_cal behind a header pmos in code hold (spice/code_hold.spice), which opens after calibration,
  and ten always-on latches hold the code (doc/design_review.rst, findings on the code hold). The standby bench
  judges that state with vdd_cal collapsed and the routed logic in transistors behind its header (see the README for
  the figures and the run that made them).
