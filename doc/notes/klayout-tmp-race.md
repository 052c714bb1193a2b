# Two layout builds at once broke the kit's PCell library

Seen: the clean-clone `.ci/run` of 67fbdc8 ended SIGNOFF FAIL on one item,
the fault m4_unit_missing: "the fault's build failed, which is no catch";
its build.log (`make pex` in signoff's copy of the tree) ended in the kit's
PCell library (sg13g2_pycell_lib/__init__.py:244) with FileNotFoundError
for /tmp/via_stack_code_pre.py. The same faults had built in the signoff run
of ec4a7de and in earlier CI runs.

Cause: at start-up the library writes each preprocessed PCell module to the
temporary folder under a fixed name, imports it and deletes it. signoff
builds the two layout faults (m3_uncrossed, m4_unit_missing) at the same
time, each `make pex` in its own copy of the tree but both with TMPDIR=/tmp
(.ci/run sets it): one build deleted the file the other was importing.

Fix (Makefile): every KLayout run gets its own temporary folder inside its
tree, build/klayout-tmp, so builds in different copies never share it. The
GDS and the picture are unchanged (`make layout`: doc/lna_core_layout.png
identical).
