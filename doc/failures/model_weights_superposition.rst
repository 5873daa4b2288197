Model weights against full scale
================================

Seen in
  ``signoff sim signoff/letvo.toml trim_weights`` at all five corners, no mismatch: the single-bit weights against
  binary weights of a unit taken from full scale (|offset(31) - offset(0)| / 31) were 0.55 (ss_cold) to 0.78 steps
  (ff_hot) apart, against the row's 0.5 steps.

Failure
  At tt the five p-side bits one at a time move the offset by 38.4 mV in all, but code 31 moves it by 40.7 mV. A unit
  from full scale overstates bit 4 by about 0.7 steps.

Cause
  Each set bit unloads its integration node, which raises the share of every other unit, so the bank adds up to
  1.4 (ss_cold) to 2.1 (ff_hot) steps more than its bits.

Fix
  The model's unit is a 16th of the largest bit alone, in the weights bench, the calibration bench (which forces
  that bit alone after calibration) and the yield bench, and the weights row holds the four lower bits to it. The
  excess at full scale is printed (trim_full_excess_p_steps, trim_full_excess_n_steps). The row then read 0.19
  (tt), 0.16 (ss_cold) and 0.19 steps (ff_hot).

  The weights bench is now part of the trim bench, ``signoff sim signoff/letvo.toml trim``, with the same figures.
