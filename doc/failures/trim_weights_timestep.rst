Weights bench stopped on a near-null decision of a faulty amplifier
===================================================================

Seen in
  The fault check of the .ci/run of commit 3f1dfa2: trim_bank_wrong_node gave no value of model_weights at sf_cold,
  because one decision transient of the trim_weights bench stopped with "Timestep too small" at 1.576 ns. signoff
  voids a run whose log holds that message, so the fault counted as not caught.

Cause
  The decision at code p31, split -68.672 mV, sat within a few uV of the patched amplifier's trip point. Both outputs
  stayed near 0.5 V until about 1.5 ns while the step grew to about 90 ps, then the amplifier regenerated within one
  step and no shorter step converged. A sweep of 41 splits 2 uV apart around each of the 13 trip points at sf_cold
  stopped 3 of 533 transients at 100 ps, all at p31. A failed transient also left the previous decision in place,
  so the deck went on with a stale result.

Fix
  The decision transient's largest step is 50 ps. The same sweep then stopped none of 533 transients at sf_cold,
  ss_cold and ff_hot, the fault misses model_weights by 13.8 to 14.0 steps at every corner, and the CPU time is
  unchanged. On the good design some single-bit weights moved by one bisection step (0.078 mV), because the trip
  points depend on the time step at that level: model_weight_error_steps went from 0.186 to 0.156 at tt, 0.139 to
  0.182 at sf_cold and 0.207 to 0.187 at ff_hot, against a limit of 0.5. A retry of the stopped decision alone is
  not possible, because signoff rejects the log of any run that had one.

  The weights bench has since been merged into the trim bench (benches/trim.sp), which keeps the 50 ps largest
  step for every decision of the staircase.
