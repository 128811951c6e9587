# Cal bench run time

## Symptom

With every block on transistors, the cal bench (13 us of transient at a 1 ns maximum step) had
not finished at tt after 30 minutes on one thread, so signoff stopped it and printed no figure.
The same deck around a behavioural output stage, DAC and mirror, with the transistor-level
comparator and the standard cells, finished in under 2 minutes.

## Cause

Not yet found. The 1 ns maximum step (see the note on the co-simulation time step) sets at least
13 000 time points, and the whole RF chain with its lumped lines is simulated at each of them,
although no RF drive is applied.

## Next steps

Time a short run of the deck to find the cost of one time point, then try a larger maximum
step outside the clock edges. Until the bench finishes within its budget, the cal rows stay
open.
