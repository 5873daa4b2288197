Column bench ran for over 20 minutes
====================================

Seen in
  The first ``column`` runs at tt took about 22 minutes of CPU time for about 200 cycles.

Cause
  ngspice limits its step to the transient's printing step when no maximum step is given, and the deck had a
  printing step of a few picoseconds, so it took that step through every quiet stretch of every cycle.

Fix
  The deck prints at 200 ps and sets ``method=gear reltol=1e-3`` in its own options; the edges still get their own
  steps from the truncation error control. The run became about three times faster with the same bit decisions.
