Decision-time fit ended just short of a bound and passed
========================================================

Seen in
  tests/test_decision_post.py::test_failed_fit_fails, in the .ci/run of commit 25013cf on a machine with NumPy 2.4.6
  and SciPy 1.17.1. The test gives the decision post decision times that grow with the split, which no positive tau
  can fit, and expects the post to fail. The post printed figures and exited 0.

Cause
  letvo.model.fit_decision_time takes a fit whose parameter ends on a bound as failed, and read that from
  least_squares' active_mask alone. SciPy 1.17.1 stopped the log of the gain at -19.99999997, 8e-10 of its range
  short of the bound of -20, with active_mask 0, so the fit counted as good.

Fix
  A parameter within 1e-6 of its range of a bound (model.BOUND_MARGIN) counts as on it, whatever active_mask says. The
  decision bench's own fits lie far inside the bounds: the post, run again with this change on the five decision
  logs of that CI run, gave tau 3.0 to 10.4 ps (bounds 0.1 and 1000), the log of the gain -11.4 to -3.4 (bounds
  -20 and 20) and the offset -3.5 to -2.5 mV (bounds -9 and 9 mV), the same figures as before.
