# Parallel PCell runs share a temporary file

## Symptom

Three copies of the project built their GDS at the same time (`make sim BENCH=power28
CORNER=slow_hot` in three folders). One of them stopped with `npn_pcell: SG13_dev has no
npn13G2`, after klayout had printed `FileNotFoundError: ... /tmp/via_stack_code_pre.py`.

## Cause

The kit's PCell library preprocesses some of its modules into `<module>_pre.py` in the
temporary folder that Python's `tempfile.gettempdir()` returns, loads it and deletes it. Two
klayout runs at once write, load and delete the same file, so one of them can find it gone and
register no npn13G2. `make -j` can start the nx1 and nx2 PCell runs together inside one
checkout too.

## Fix

The Makefile gives every PCell run its own folder in TMPDIR and removes it afterwards. Two
PCell runs started together with `make -j2` (nx1 and nx2) then both wrote their GDS.
