Trim step of the extracted amplifier
====================================

Seen in
  The trim bench on the first drawn amplifier (layout/sense_amp.py as first drawn, with a Metal1 bar and a contact on
  every gate finger of the trim banks), simulated from Magic's extracted netlist
  (``signoff sim signoff/letvo.toml trim --corner C`` with the sense_amp layout key): average step 0.97 mV at tt,
  0.51 mV at ss_cold and 1.49 mV at ff_hot, against 1.47, 0.75 and 2.32 mV on the schematic. The 31 steps at ss_cold
  spanned 15.7 mV, short of the largest offset before trim of the 100 schematic samples (18.4 mV). A calibration
  sample at tt took 117 s of CPU against about 70 s on the schematic.

Cause
  Two effects added up. Magic puts the area and perimeter of a diffusion shared by several fingers on one finger
  and gives the others zero, while the kit's PSP model subtracts every finger's gate edge from its perimeter and
  clips the rest at zero. Finger by finger, the netlist therefore carries more junction sidewall than the layout
  has, on the integration nodes too. It also held 182 transistors against 65 in the schematic, which is where the
  CPU time went. Second, the Metal1 gate bar over each bank row ran beside the source and drain strips on the trim
  lines: 12.8 fF of wiring on x1, 5.0 fF of it to the lines, which stays whatever the code and dilutes each step.

Fix
  The benches simulate Magic's netlist with its parallel fingers merged into one device of ng fingers and their
  summed junctions (layout/merge_fingers.py, ``extracted`` key of the sense_amp cell), which is the form that PSP
  expects and that the kit's own cell netlists use; every capacitor is kept. The bank fingers are joined by their
  poly bar alone, with one contact at the spine, which leaves 9.2 fF of wiring on x1 and 1.4 fF of it to the lines.
  The trim bench then gave average steps of 1.36, 0.77 and 2.05 mV at tt, ss_cold and ff_hot, largest 2.16 mV at
  ff_hot, and 23.8 mV of range at ss_cold; a calibration sample at tt took 78 s.
  Units 0.2 um wide were tried with the same layout and were dropped: the largest step at ff_hot reached 2.60 mV.
