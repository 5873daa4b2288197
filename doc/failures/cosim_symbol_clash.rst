Two co-simulated models ran the same code
=========================================

Seen in
  The first calibration bench, which loads the calibration logic and the offset search as two d_cosim instances in
  one ngspice session. The search never moved its bisection bounds, and the logic's outputs followed the search's
  inputs, with no error from ngspice or Verilator.

Cause
  ``ngspice vlnggen`` names every Verilator model ``Vlng`` and d_cosim opens each library with ``RTLD_GLOBAL``. The
  second library's calls resolved to the first library's ``Vlng`` symbols, so one model ran the other's code.

Fix
  The Makefile relinks the search library with ``-Bsymbolic`` and a version script that exports ``Cosim_setup``
  alone, and checks with ``nm`` that nothing else is exported. The calibration bench then found the expected
  offsets and codes at tt (see the README's results).
