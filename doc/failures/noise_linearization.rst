Noise estimate of 363 mV
========================

Seen in
  The first ``noise`` deck ran ``.noise`` at the operating point with sense enable fully high.

Failure
  It printed an input-referred noise of 363 mV rms.

Cause
  With sense enable held high the amplifier has already decided: the integration nodes are at the rails, the input
  pair is in triode and the gain from the inputs is close to zero, so the input-referred noise is meaningless.

Fix
  The deck biases sense enable so that the integration nodes sit at 0.7 vdd, as they pass during the integration
  phase, and takes the noise across x1 and x2 over 100 Hz to 5 GHz. The figure says that it is an estimate from
  ``.noise`` on the linearized input phase.
