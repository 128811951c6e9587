# Driver emitter strap left a Metal2 notch

## Symptom

The first DRC run of the drawn driver (`signoff run signoff/pa_driver.toml --only drc,lvs`)
reported M2.b and M2.e once each at (8.325, -5.003): a Metal2 space under 0.21 um.

## Cause

The emitter strap on Metal2 ended at y = -5.0 um, and the Metal2 that the kit's rppd generator
draws on the ballast's upper head ends at y = -5.005 um. The 5 nm between them is a notch.

## Fix

The strap in layout/pa_driver.tcl now runs into the head's Metal2, down to y = -5.2 um, so the
two shapes merge. The same run then reported no violation and an LVS match.
