Decision stopped at its start by the stop of the decision before
================================================================

Seen in
  The fault check of the .ci/run of commit 166fd09: trim_bit_units gave no value of model_weights at ss_cold. The
  trim bench's log held "Error: indexing a scalar (outp)" after a transient that ngspice ended right after its
  operating point, with one point saved.

Cause
  Each decision transient of the trim bench ends on a ``stop when`` condition once the outputs have settled. A slow
  decision of the faulty amplifier met that condition at the last time point of its transient, 2.2 ns. The transient
  finished, the stop stayed pending, and ngspice paused the next transient at its first point.

Fix
  A decision whose transient holds fewer than two points is run again, in the trim, column_b and yield decks
  (commit 6410914). The same fault at ss_cold then printed every figure and missed model_weights by 1.12 steps, and
  the next .ci/run caught all four faults.
