Fault build failed in the kit's PCell library
=============================================

Seen in
  The fault check of the .ci/run of commit de695cb: the build of trim_bank_wrong_node (``make layout`` on a patched
  copy) stopped with "FileNotFoundError: /tmp/via_stack_code_pre.py" in the kit's sg13g2_pycell_lib, and signoff
  counts a failed build as no catch. trim_bit_units was built at the same moment and passed.

Cause
  The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name, loads it and
  deletes it. signoff builds two faults at once, so one KLayout run deleted the file that the other was loading.

Fix
  The Makefile runs every KLayout command with TMPDIR set to a folder of its own, removed afterwards. Three runs of
  layout/sense_amp.py at once then finished without an error, and ``make -j2`` drew both blocks.
