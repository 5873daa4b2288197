Trim step too large at ff_hot
=============================

Seen in
  The trim staircase bench (benches/trim.sp, ``signoff sim signoff/letvo.toml trim --corner C``), schematic, no
  mismatch: the trip point found by bisection to 0.05 mV at codes 0, 1, 2, 3, 4, 7, 8, 15, 16 and 31 on each side,
  through precharge and mux. The average step is the offset moved between codes 0 and 31 over 31.

Failure
  The step of a capacitive trim unit is its share of the integration node's capacitance times about half the
  pair's overdrive at the moment the latch takes over, so it follows the corner: about 2.9 times larger at ff_hot
  than at ss_cold with every sizing tried. Two targets pull against each other. The step must stay at 2.5 mV or
  less at every corner, so that a model one code off still meets model_residual, and 31 steps at ss_cold must cover
  the largest offset before trim by a quarter or more.

Attempts
  1. Units 0.15 um by 0.25 um, one device of 2^k unit widths a bit, each line on a kit buf_1; latch nmos 1 um by
     0.13 um. Average step 2.08 mV at tt, 1.02 mV at ss_cold, 2.93 mV at ff_hot. Wide devices are not 2^k units of
     capacitance (edge terms), so the carries 15 to 16 (2.98 mV at tt) and 7 to 8 (1.34 mV at ss_cold) stood out.
  2. Each bit as 2^k unit devices (m = 2^k), still buf_1 on every line. The falling node kicks a clear bit's line
     through its bank, and a buf_1 holds a 16-unit line less well than a 1-unit line, so the weight per unit fell
     with the bank's size: 15 to 16 was 3.31 mV at tt against 2.2 mV around it, 0.72 mV at ff_hot. With ideal line
     sources the same banks were linear, which located the cause.
  3. Drivers scaled with their banks, buf_1, buf_2, buf_4, buf_8 and buf_16. Linear and monotonic at every corner
     (7 to 8 was 1.97 mV and 15 to 16 2.14 mV at tt), but ff_hot averaged 3.35 mV: the first target missed.
  4. The latch devices set most of the offset before trim (about 8.5 mV of sigma at tt in ten mismatch samples,
     against 3 mV from the pair), so they were made four times larger: nmos 2 um by 0.26 um, pmos 1.5 um by 0.2 um.
     Sigma before trim fell to about 6.2 mV at tt (ten samples). The larger latch adds capacitance to the nodes,
     so the step fell to 1.99 mV at tt, 1.06 mV at ss_cold and 3.06 mV at ff_hot, still above 2.5 mV there.
  5. Unit length 0.25 um to 0.19 um. The first steps fell to about 0.70 mV at ss_cold and 2.0 mV at ff_hot: ff_hot
     met, but 31 steps at ss_cold (about 22 mV) cover the largest expected offset before trim (about 17.6 mV, from
     the sigma of attempt 4) by less than the quarter.
  6. Unit length 0.2 um (runs trim20.tt, trim20.ss_cold, trim20.ff_hot): average step 1.52 mV at tt, 0.78 mV at
     ss_cold (24.1 mV of range) and 2.39 mV at ff_hot, monotonic at each. The step grows with the code, since each
     set bit takes capacitance off the node and the next unit is a larger share of what is left, so the largest
     step at ff_hot was 16 to 31 at 2.53 mV: just above the limit.
  7. Unit length 0.195 um (runs trim195.ss_cold, trim195.ff_hot): 23.2 mV of range at ss_cold and a largest step
     of 2.45 mV (16 to 31) at ff_hot. Both targets hold, with 2% of margin on the step.

Cause
  A capacitive trim weighs in proportion to the overdrive, which changes by about three times from ss_cold to ff_hot;
  nothing in a passive bank compensates it. The range at the slow corner and the step at the fast corner therefore
  fix the ratio of largest offset to step that the design can hold, and only a smaller offset before trim widens it.

Fix
  Larger latch devices (attempt 4) and a unit length between the two limits, 0.195 um (spice/sense_amp.spice). Its
  staircase and the offsets before trim at the corners are in doc/datasheet.rst with their runs. The trim bench
  holds the largest step to 2.5 mV at every corner (row trim_step) and the staircase to one sign (trim_monotonic).
