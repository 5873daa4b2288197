Calibration run without an operating point
==========================================

Seen in
  The spec check of signoff/letvo.toml on a fresh clone of commit d59e546: sample 8 at ss_cold of the calibration
  bench stopped at time zero with "Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping
  failed" and "Timestep too small; initial timepoint". The other 99 runs found their operating point.

Failure
  The run gave no figure, so offset_after, model_code and model_residual had no value at ss_cold and the check
  failed.

Cause
  With code hold in the deck, its ten latches, four flip-flops and their keepers add bistable loops to the operating
  point, and with that sample's mismatch neither stepping method converged. The same deck failed the same way when
  run again by hand, so it is not a matter of load.

Fix
  A run that finds no operating point is run once more with ``rshunt=1e12`` added to the deck's options, a 1 Tohm
  conductance from every node to ground that draws 1.3 pA at most (letvo/calibration.py). Run by hand that way,
  sample 8 at ss_cold found its operating point at once and gave an offset of 17.53 mV before trim, 0.81 mV after,
  code -23 and the model one code apart. The shunt is not in every run: with it, tt sample 1, which runs through
  without it, stopped with a time step too small at 957 ns at xtrtol 5 and would have taken the slower rerun.
