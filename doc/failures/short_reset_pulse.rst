Short rst_n pulse that skipped calibration
==========================================

Seen in
  Probe decks of code hold with the routed logic at ss_cold and fs_hot, rst_n pulses swept in width with the logic
  switched off: a pulse of about 1.26 ns at ss_cold (1.30 ns at fs_hot), in a window about 20 ps wide.

Failure
  awake rose and opened the latches onto the dead logic's outputs, and cleared again at the next gated edge with no
  calibration, so reads went on with a lost code: the case that the release stages were meant to close.

Cause
  The always-on flops need different pulse widths to reset. Inside the window the awake flop reset and the release
  stages did not, so released stayed high and the dead logic's cal_busy_l, which reads low, looked like a finished
  calibration.

Fix
  The awake flop is reset only while every release stage is cleared (a nand of rst and the stages' held nodes), and
  awake is taken from the flop's held node, which moves only when its reset has taken. Probes of code hold alone
  then showed either no change but cleared release stages, or a whole restart, for every width tried: 1.5 to 4.5 ns
  in 0.25 ns steps at all five corners, and at ss_cold 0.9 to 3.5 ns in 0.02 to 0.1 ns steps with 5 ps steps near
  its edge at 2.92 ns. The shortest pulse that restarts
  calibration grew to 1.75 to 2.92 ns, so the datasheet asks for 4 ns. The reset_pulse bench checks ten widths at tt,
  ss_cold and ff_hot.
