# Output-stage floorplan

layout/pa_out.tcl draws the 32 output units and the 8 replica units as two facing rows of 20
units at a 10.15 um pitch, with the CB collectors towards the channel between the rows and the
out bus on TopMetal2 along that channel. Each row carries the map `oorooooroooorooooroo`, in
which r is a replica unit. The map is symmetric about the row centre and the two rows mirror
each other about the channel, so the replicas and the output units share one centroid in x and
in y.

Each unit stacks, from the channel outwards, its CB, its CE, its 14 um input cmim, the 20 um
ballast segment and the 287 um ballast meander, and ends on the vb bus. The cmims of even and odd
units sit in two tiers, so that they fit at twice the unit pitch. The two 75 um CB-base bypass
plates stand at the right end of the rows.

## Result

`signoff run signoff/pa_out.toml` ended in SIGNOFF PASS: DRC clean, LVS matched, and the
replica ratio row (replica current over a quarter of the output current, at the tt trim code)
lay between -3.20 % and +2.03 % over 30 fixed-seed mismatch samples at tt, on the extracted
layout, against a window of +-4 %. The area is 74431 um2.
