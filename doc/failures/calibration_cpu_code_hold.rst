Calibration runs doubled in CPU time with code hold
===================================================

Seen in
  ``signoff sim signoff/letvo.toml calibration --corner tt --samples 2`` and the same at ss_cold and ff_hot, with
  code hold in the deck: 214 to 250 s of CPU a run with the first cut of code hold, and 193.1 and 198.9 s at tt with
  the slimmed one (build/signoff/hold.cal.tt), against a median of 82.8 s before and a target of 90 s.

Failure
  The bench runs 100 times in CI, so it alone takes about 40 minutes of the eight cores, and CI runs past its
  45 minutes.

Cause
  ngspice evaluates every PSP device at every Newton iteration, active or not, and device evaluation was 201 of
  220 s of a run. The time points did not change (17,880 accepted at tt). The first cut of code hold had 290 devices
  in a deck of 476, against the ten kit buffers (40 devices) that it replaced.

Fix
  Partly made. Code hold lost 58 devices: the clock gate is a nand of clk and awake (doc/failures/code_hold_clock_gate.rst),
  the last release stage takes cal_busy_l in place of a separate armed flop, and each latch drives its line's
  output stage from its inverted node. Then, measured on two samples at tt (build/signoff/em.cal.tt and
  build/signoff/v2.cal.tt):

  - A step of the search ends once 8 of its 15 votes agree, which is still the majority of 15 (design review,
    findings on the early majority). The run simulates 108 cycles in place of 150 and took 139 s of CPU in place of
    171 s, with the same codes and offsets. The column and second-reset benches calibrate in 54 cycles too, and
    their schedules give calibration 70 cycles in place of 100.
  - The trip point after a 1 is searched within 1 mV of the one after a 0, and the three bench drivers of inputs
    that stay low (we, din, sel) became source resistances. Two samples took 112.5 and 114.9 s at tt and 113.6 and
    117.5 s at ff_hot (build/signoff/v2.cal.tt and v2.cal.ff).
  - A run that stops with a time step too small is run again with a largest step of 250 ps before trtol 1, which
    took the five such samples of a CI run from 240 to 290 s to 154 to 226 s (doc/failures/calibration_timestep.rst).

  - After calibration the searches after a 0 and after a 1 run together: each read is a trial of the search that
    the previous decision belongs to, each trip point is held within 1 mV of the other, and an end that this moves
    is tried before the search ends (tests/test_offset_search.py). The largest bit is searched from 4 to 36 mV
    beyond the offset before trim in place of 0 to 40 mV. Six samples at tt, ss_cold and ff_hot
    (build/signoff/search_new) ended 30 to 80 ns sooner, 5% of a run, with the same codes and offsets before trim,
    the same offsets after trim but one 0.0625 mV apart, and the largest bit within its 0.25 mV resolution.

  Tried and not kept:

  - reltol 5e-4 took 15% fewer iterations on the same six samples, but moved offsets before and after trim by up
    to 0.25 mV and the largest bit by up to 0.6 mV against reltol 3e-4, which the slow settings had matched to
    0.0625 mV.
  - A clock source with 200 ps edges and 1 ns edges on the search's marks took 5% fewer iterations at tt, but at
    sf_cold one sample calibrated to code 6 in place of 5, through a step decided near its trip point, and took 4%
    more iterations.

  - Trapezoidal integration took 104 s in place of 138 s at tt, but at sf_cold it moved the offset before trim of
    one sample by 0.31 mV and its offset after trim by 0.44 mV against gear, which the slow settings had matched to
    0.0625 mV.
  - Code hold's always-on control as digital gates in this bench took a run to 103 s. It was dropped because code
    hold is a transistor block of the column and the specification allows no ideal stand-in between its blocks.

  In the .ci/run of commit 76bf6d2 a run took 104.3 to 225.8 s of CPU, median 118.6 s, 12,051 s in all, against the
  plan's 90 s a run and 19,580 s in the run of de695cb. The bench is still 62% of CI's CPU time, and CI ended 21 s
  inside its 45 minutes. A second run of the same code (8008aaf) took 13,671 s in the bench and 49.8 minutes in all,
  so CI's time is still over its 45 minutes as often as not.
