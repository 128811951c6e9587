# Emitter ballasts in the drawn output stage

Each of the 40 units in layout/pa_out.tcl now carries its ballast in the emitter, as
blocks/pa_out.sp does. A unit has a 1 kohm base feed (rppd w = 0.5 um, l = 1.7 um) from its bias
bus to the base and a 220 ohm ballast (rppd w = 4 um, l = 3.12 um) from the CE emitter em to
gnd. The 32 output units also have a 0.5 pF bypass (cap_cmim 18 um by 18 um) from em to gnd. The
20 um resistors and the 287 um meanders are gone.

## Floorplan

The map `oorooooroooorooooroo`, the two facing rows at a 10.15 um pitch, the channel with the
out and rep buses, the CB and CE placement, the two tiers of 14 um input cmims and the vcas
bypass plates are as before. The freed space beyond the input cmims holds, from the channel
outwards (upper row, distances from the channel centre):

| Height (um) | Contents |
|---|---|
| 54.2 | base feed, bottom head on the unit's Metal2 spine (b) |
| 56.4 to 57.4 | vb bus on Metal2, which the output units' feeds reach on Metal2 |
| 58.0 to 58.8 | vb_rep bus on Metal1, which the replicas' feeds reach on Metal1 under the vb bus |
| 61.6 | emitter ballast, near head on em, far head on gnd |
| 64.2 to 65.7 | gnd return bus on Metal2 for the ballasts' far heads |
| 66.4 and 88.2 | TopVia1 islands that take em up to the bypass top plates |
| 76.9 and 98.7 | the two tiers of bypass cmims, units at even map positions below, odd above |

The lower row is the mirror image. The CE emitter leaves on a 1 um Metal3 line beside the base
spine, so the gnd bus over the CEs is now on Metal4 alone. The bottom plates of each bypass tier
form one Metal5 strip on gnd. Both strips and the return bus meet a Metal5 bar at the right end
that runs into the bottom plate of the vcas bypass, which is also tied to the Metal4 gnd bus.
gnd is still the only net that taps the substrate.

The CE emitters are labelled em1 to em32 and emr1 to emr8, next to e1 and b1 (er1 and br1), so
you can probe v(xout.em1) on the schematic and on the extraction alike. The ports are in, out,
vcas, vb, vb_rep, rep and gnd, and vb_rep is labelled on a Metal1 bar at the left end beside the
Metal2 vb bar.

Every rppd keeps 'bar 0'. Each unit gets one EXTBlock mask hint around its feed and its ballast,
so the GDS holds 40 EXTBlock boxes, and all 80 rppd bodies lie inside them. No cap_cmim is drawn
with 'guard 1'.

The block is now 68,738 um2, against 74,431 um2 with the meanders.

## Results

`make build/gds/pa_out.gds` (after removing the old GDS), then `signoff run signoff/pa_out.toml`,
gave SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 226 devices and 7 ports match |
| Wiring | 1524 fF |
| replica_ratio, -4 to +4 % | 30 samples at tt from -1.48 to +2.21 %, worst +2.21 % at sample 7 |

## Capacitance on in and on the collectors

These figures were summed over the coupling capacitors of `signoff extract signoff/pa_out.toml
pa_out`. The figures before were taken from the GDS of the previous script with the previous
schematic.

| Net | Before (fF) | After (fF) |
|---|---|---|
| in, total | 154.9 | 151.8 |
| in to gnd | 75.6 | 75.4 |
| in to the bases | 78.5 | 65.8 |
| in to em | none | 9.0 |
| in to other nets | 0.8 | 1.6 |
| out (the CB collectors) | 61.4 | 61.4 |
| rep | 37.6 | 37.6 |
| CE collector e, mean of 32 | 3.67 | 3.54 |
| CE collector er, mean of 8 | 3.65 | 3.52 |
| base b, mean of 32 | 11.09 | 13.27 |

The total on in and every collector figure stayed at or below its earlier value. Note that the
mix on in changed, though. The shunt part (to gnd, em and the bias nets) rose from about 76 fF
to 86 fF, because em is close to ground at 28 GHz, while the coupling to the
bases fell by 12.7 fF. Each output unit's base gained about 2.2 fF. It now couples about 3.5 fF to the em lines,
which run under the input cmims' bottom plates, and about 1 fF less to gnd. The RF benches of
signoff/kapa.toml were not run on this layout.

## Failures

The first cut matched in LVS but put 171.6 fF on in, 16.7 fF of it to the em lines. The
kit's extraction rules count fringe from a TopMetal1 edge out to 8 um, and the em lines of the
replicas and of their neighbours passed under the full-height in strap where a replica leaves a
cmim slot empty. A second try narrowed the strap to a 4 um bar between all cmims and moved the
em lines into the gaps between cmim stacks. That gave 141.3 fF, but still 12.8 fF to em from the
cmim edges that now ran beside the lines, and it cut the coupling to the bases by 27 fF.

The layout that was kept leaves the strap as it was, except over the eight empty slots, where it
narrows to a 2 um bar. The em lines run under the cmims. The gnd join at the left end was also
left out, because a Metal4 gnd bar there ran along the in strap's TopMetal1.

## Limits of the extraction

The extraction holds capacitance only. Each em line runs 53 um (lower bypass tier) or 75 um
(upper tier) on 1 um Metal3 from the CE to its bypass, which is about 5 to 8 ohm and some tens
of pH in series with the bypass at 28 GHz. Neither appears in the extracted netlist, so you
should keep this in mind when you judge the stage's gain on the extraction.
