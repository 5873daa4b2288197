A rescued operating point voided a calibration run
==================================================

Seen in
  The spec check of the whole signoff run: ss_cold sample 15 of the calibration bench exited with an error, so
  offset_after and offset_before had no value for that sample and the row could not be judged.

Cause
  ngspice printed "Dynamic gmin stepping failed" and "True gmin stepping failed" while it found the operating
  point, then "Source stepping completed". The bench's log check took every line with "failed" as a fault, although
  the operating point had been found and the transient had run to its end.

Fix
  A failed gmin stepping is now a fault only if no completed source stepping follows it, which
  tests/test_calibration.py checks in both cases. The same raw file, analysed again with ``--raw``, gives 0.72 mV
  before and after trim with code 0.
