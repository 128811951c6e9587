# Ballast meander drawn by Magic's snake option was open

## Symptom

A first try of the mirror's 287 um ballast used the kit's Magic rppd generator with `snake 1`
(7 bars of 41 um). Magic's extraction of that cell gave no resistor at all, only two floating
head nodes, so LVS could not have matched it.

## Cause

In this kit's generator the last bar of a snake stops 0.13 um short of its end head: the
unsalicided poly ends at 20.7 um from the cell centre and the head's GatPoly starts at 20.83 um.
The body has one terminal, which Magic does not extract as a device.

## Fix

layout/bias_mirror.tcl draws each meander as one rppd cell with `nx 7` (seven separate bars at a
0.98 um pitch) and joins the bars in series with Metal1 at alternate heads. LVS merges the
series bars, so each meander matches one 287 um rppd. The six extra heads add 0.58 % to the
resistance (146.72 kohm against 145.88 kohm at tt in ngspice), so each bar is drawn 40.76 um
long instead of 41 um, which brings a meander to 145.87 kohm. The merged length, 285.3 um, is
0.6 % short of 287 um, inside LVS's 1 % on sizes.

You should draw every ballast that must match these (the pa_out units' among them) the same way,
because a straight 287 um bar has different heads and end effects.
