# Run time of the whole-macro transients

## Symptom

With every block on transistors, the cal bench (13 us of transient at a 1 ns maximum step) had
not finished at tt after 30 minutes on one thread, so its run was stopped with no figure. The
same deck around a behavioural output stage, DAC and mirror finished in under 2 minutes.

## Cause

A run stopped after a fixed number of time points showed the step collapsing to about 1 ps
from about 0.6 us on, while vbias ramped. The lumped lines of the output network rang at a few
millivolts, and the follower's thermal node moved with them. ngspice prints "Reducing trtol to 1
for xspice 'A' devices" when a deck holds XSPICE models, so the co-simulation instance made the
truncation-error test seven times tighter than for an analog deck, and the ringing of the line
sections held the step down for the rest of the run.

## Fix

The [spice] options set xtrtol=7, which keeps the analog default of trtol for decks with XSPICE
models ("Override trtol to 7 for xspice 'A' devices" in the log). The first 4 us then ran in
30 s instead of stalling, and the whole cal and top benches take about 1.5 to 2 minutes each at
one corner. The 1 ns maximum step of the co-simulation stays as it was.
