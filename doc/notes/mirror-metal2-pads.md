# Small Metal2 pads in the drawn mirror

## Symptom

The first DRC run of the drawn mirror (`signoff run signoff/bias_mirror.toml --only drc,lvs`)
reported M2.d 228 times (Metal2 area under 0.144 um2) and M3.c1 twice.

## Cause

The kit's Magic generators put a Metal2 pad on every gate contact of the MOS units
(0.28 x 0.29 um on the l = 0.5 um PMOS, 0.2 x 0.29 um on the l = 0.13 um switches) and on every
rppd head (0.36 x 0.37 um). Each is under the minimum area once it is not widened by a route.
The M3.c1 pair was the NMOS row's gnd bus, which ended 0.1 um short of the last dummy's via.

## Fix

Every MOS gate pad is now lengthened on Metal2 away from the source and drain stripes, the
resistors are drawn with `vias 0` and get a via only where Metal2 lands on them, and the NMOS
buses run 0.5 um past the last finger. With `vias 0` an rppd head keeps Metal1 only over its
contacts (0.46 x 0.16 um), so each landing via gets its own Metal1 pad. The next run reported
no violation and an LVS match.
