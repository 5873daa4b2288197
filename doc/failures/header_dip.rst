vdd_cal dipped past 5% with a 20 um header
==========================================

Seen in
  The wake bench with the first header, 20 um at L = 0.2 um (195 ohm on at ss_cold, 17.4 nA off at ff_hot): vdd_cal
  dipped by 5.09% of vdd at ss_cold and 6.95% at fs_hot, with wake times of 25.4 and 27.2 ns.

Failure
  The budget is 5% at ss_cold, and at fs_hot the logic's reset lifted while vdd_cal was still 5% low.

Cause
  The header's on-resistance sets both the static drop while the logic calibrates (1.8% of vdd) and how fast it
  refills the decoupling after each edge. Its width was held down by its off current, about 1 nA a um at 0.2 um.

Fix
  A 40 um header at L = 0.3 um, where a pmos leaks about half as much a um, so twice the width keeps the off current
  (17.1 nA at ff_hot) and takes 30% off the on-resistance (138 ohm at ss_cold). The dip fell to 3.2% at ss_cold and
  3.6% at fs_hot. A 64 um header at 0.5 um leaked as little and was no better at fs_hot, with 2.7 times the gate
  area.
