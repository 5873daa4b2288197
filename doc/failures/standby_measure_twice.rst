Standby figure printed twice
============================

Seen in
  The first ``standby`` deck, which had a ``.control`` block with ``run`` beside its ``.meas`` lines.

Failure
  The figure was printed twice, and the first time from an analysis that had not reached the late window.

Cause
  The ``.meas`` lines are evaluated after the batch analysis and again after the control block's ``run``.

Fix
  The deck has no control block; the transient and its measure run once.
