Noise linearized outside the read
=================================

Seen in
  The review of the first landed column, against the ``noise`` deck that biased sense enable so that x1 and x2 sat
  at 0.7 vdd (noise_linearization.rst).

Failure
  The deck gave 0.82 mV rms at tt and 1.21 mV rms at fs_hot, above the stretch row's 0.7 mV rms, at a state that no
  read passes through.

Cause
  The inputs were held at vdd and the partly-on sense enable left the reset devices conducting, so they loaded x1
  and x2 and added their own noise, and the tail device ran at a fraction of its read current. In a read the mux
  has isolated the inputs, which follow the tail down by kickback, and the reset devices are off. The band ended at
  5 GHz at every corner, which is 1/(2 t_int) for an integration of 100 ps. The integration takes 36 ps at ff_hot
  and 78 ps at ss_cold.

Fix
  The deck runs the decision bench's read first and measures the integration from the moment the mean of x1 and x2
  is 5% of the supply below vdd until the first output has fallen by 10% of the supply. A second amplifier is held
  at the state halfway through it (inputs, x1, x2, outputs and tail, reset devices off) by 1 GH inductors, which
  are open across the band, and ``.noise`` is integrated from 100 Hz to 1/(2 t_int). Two deck hazards came up on
  the way: inductors of 1 GH stop the transient at its first time point, so they are 1 nH during the read and raised
  with ``alter`` before ``.noise``, and the read's ``save`` list leaves ``.noise`` with no data unless ``delete all``
  drops it first. ``signoff sim signoff/letvo.toml noise`` on the schematic then gave the figures below.

  .. list-table::
     :header-rows: 1

     * - Corner
       - t_int
       - Inputs during integration
       - input_noise_mv
     * - tt
       - 49 ps
       - 1.07 to 0.73 V
       - 0.37
     * - ss_cold
       - 78 ps
       - 0.97 to 0.68 V
       - 0.31
     * - ff_hot
       - 36 ps
       - 1.17 to 0.79 V
       - 0.45
     * - sf_cold
       - 66 ps
       - 0.96 to 0.66 V
       - 0.31
     * - fs_hot
       - 60 ps
       - 0.96 to 0.66 V
       - 0.42
