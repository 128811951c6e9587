# Operating point stopped on a singular matrix

## Symptom

The sparams bench at slow_hot stopped in the low range's trim search with "Transient op
failed, timestep too small", after gmin and source stepping failed. The log named the nodes
between the two segments of the units' base ballast (bm) as singular.

## Cause

The node between two series rppd segments is held only by the resistors' own conductance,
which is tiny at the start of gmin stepping, and the kit's r3_cmc model warns that its
terminals sit beyond its vmax there. With 40 such nodes the matrix turned singular.

## Fix

The sign-off options tie every node to ground through 1e12 ohm (`rshunt=1e12` in
signoff/kapa.toml), which leaks at most 1.5 pA a node. The same deck then found every
operating point at slow_hot with no singular-matrix warning.

## Again with the redrawn output stage

With the redrawn pa_out and the core's wiring models, power28 and sparams at slow_hot stopped
the same way in the trim search in some runs (with vbias at 2.625 V, with the wiring at 1.5
times its model, with TL0 at 22 deg and 190 ohm of driver damping): gmin and source stepping
failed, the log named the internal node of a unit's base feed (an r3_cmc rppd) as singular, and
the search ended at code 37, 1 or 0 where the converged runs found 49. The DC network had not
changed. Only the small series resistance of the coils and lines had, which moved gmin
stepping's path. More DC iterations (itl1=1000), 100 gmin steps, 100 source steps, gmin at
1e-10 or noopiter did not help. rshunt at 1e9 ohm cured one failing search and not another, and
at 1e8 ohm it moved the trimmed code to 50. Dynamic gmin stepping with a factor of 3 between
steps instead of 10 (gminfactor=3, with rshunt at 1e12 ohm) found every operating point of
both failing searches, at code 49.
