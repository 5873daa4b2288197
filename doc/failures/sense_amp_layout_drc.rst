Sense amplifier layout: rules and matching
==========================================

Seen in
  ``signoff run signoff/sense_amp.toml --only drc,lvs`` and ``signoff extract`` while layout/sense_amp.py was drawn.

Causes and fixes
  - pSD.b: every pmos PCell draws its own pSD, and neighbours in one row left gaps under 0.31 um. One pSD rectangle
    now covers the whole pmos row.
  - M1.b: a 0.3 um via pad beside a 0.16 um strip of the same net left a notch. The source and drain bars of the
    trim banks are solid 0.3 um plates.
  - The kit's via_stack PCell fails with its counts given as strings, and with a single Via1 even as integers.
    Vias are drawn as plain shapes.
  - With x1 and x2 each on one Metal2 track across the core, the extraction gave 0.14 fF more coupling from outp to
    x1 than from outn to x2, and 0.26 fF more from tail to x1 than to x2. Both pairs of tracks now change over on
    the axis, and the mirrored couplings agree within 0.01 fF.
  - A contact at the end of the bank spine had no Metal1 endcap (M1.c1). The spine extends 0.05 um past it.
