Column bench stopped by its time-out on a slower machine
========================================================

Seen in
  The .ci/run of commit 25013cf. The column bench at ff_hot gave no value of checkerboard or cal_cycles: signoff
  reported that ngspice had not finished after 20 minutes. The other four corners took 964 to 1086 s, against 504 to
  600 s in the run of commit 6410914. The calibration samples took a median of 280.3 s of CPU, against 147.4 s, so
  the whole machine ran about 1.8 times slower. The code of the benches was the same in both runs.

Cause
  The column bench's time-out was 20 minutes, set from the shorter runs of earlier CI (commit 7227efa). Its slowest
  corner, ff_hot, took 670 s in the run of 6410914, so it had less than a factor of 1.8 in hand. Machines of this kind
  do not hold their speed from one run to the next.

Fix
  The column bench has signoff's default time-out of 30 minutes again, which leaves a factor of 2.7 over the slowest
  corner of the 6410914 run. The other benches with time-outs of their own had a factor of 1.4 or more in hand in the
  slow run: calibration 626 s of 900 s, yield 594 s of 1200 s, second_reset 382 s, wake 379 s and standby 366 s of 900
  s. No figure or limit changes.
