Word line overlapped the precharge at ss_cold
=============================================

Seen in
  The waveforms of the column run at ss_cold, read in the review of the first landed column. The bench drove each
  word line from its own source, 1 ns after clk rose.

Failure
  At ss_cold the precharge turned off 1.09 ns after the rise of clk (pre_n at half supply), and the word line
  reached half supply at 1.04 ns, so every access began with the precharge pulling the bitlines up against the
  cell for about 50 ps.

Cause
  The word line was timed by a fixed delay from the clock edge, and the end of the precharge by the long-channel
  delay chain in column control, which stretches at the slow corner. The chain must give 0.5 ns of overlap with the
  mux at ff_hot, and the same chain is about twice as long at ss_cold, so no single fixed word-line delay fits both
  corners.

Fix
  Column control drives a word-line enable, wl_en, and the row decoder ANDs it with each row select. wl_en rises
  from pre_n itself, through an inverter and a NOR gate, so the word line follows the end of the precharge by
  construction. It falls from c0_n, the first stage of the clock buffer. A first version took the fall from c0
  instead, one stage later and behind a heavier node, and the edge bench then showed the word line at half supply
  only 7 ps before the precharge turned on at ss_cold and 36 ps at tt. The edge bench now prints every margin of
  both clock edges at every corner, and the datasheet's timing section has its figures.
