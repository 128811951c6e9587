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
