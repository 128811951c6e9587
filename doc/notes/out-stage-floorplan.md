# Output-stage floorplan

layout/pa_out.tcl draws the 32 output units and the 8 replica units as two facing rows of 20
units at a 10.15 um pitch, with the CB collectors towards the channel between the rows. Each
row carries the map `oorooooroooorooooroo`, in which r is a replica unit. The map is symmetric
about the row centre and the two rows mirror each other about the channel, so the replicas and
the output units share one centroid in x and in y.

Each unit stacks, from the channel outwards, its CB and its CE under an 8.7 by 22.5 um input
cmim, then the emitter bypass cmim (8.7 by 37.3 um), which covers the 1k base feed, the vb and
vb_rep buses, the 220 ohm emitter ballast and the ballasts' gnd return bus. The emitter runs
18.3 um on Metal3 from the CE to the TopVia1 island of its bypass. The input cmims' TopMetal1
plates form the in strap of each row, joined at the left end, where the in port sits.

## RF wiring

The rows' collectors rise in the channel to one TopMetal2 out bus, 2 um wide, which runs along
the channel from the first column to the out port, 4 um past the last one. A Metal1 gnd strip
under the bus, tied to the gnd joins at both ends, is its return. The bus is 197 um long, and
the farthest unit sits 197 um from the port against 293 um before the stage was redrawn, so
its inductance as seen from its 16 feeding columns is 36 pH (top/kapa_wiring.sp) instead of
about 89 pH. The 75 by 75 um CB-base bypass cmims no longer stand at the end of the rows: they
belong to the chain's pa_stage section, beside the block, on the vcas feed.

Each column rises to the bus through via arrays (9 Via2, 21 each of Via3 and Via4, 6 TopVia1
and 2 TopVia2, about 2.8 ohm), the emitter island to its bypass through 12 Via3, 12 Via4 and one
TopVia1 (about 3.7 ohm), and each base tie through 15 cuts of each via (about 1.8 ohm), at
Magic's typical 9 ohm a Via1 to Via4 cut, 2.2 ohm a TopVia1 and 1.1 ohm a TopVia2. With single
cuts these paths held 20 to 30 ohm a unit. Arrays as wide as the metal allows (60 cuts in the
riser, 72 in the island) cost 1.2 dB of gain at slow_hot through their capacitance, so both are
drawn narrower. Two TopMetal1 strips on gnd run between the riser pads and the in straps, along
the whole channel, and reach gnd at the right join. Without them the out bus coupled 3.6 fF
into in, enough to make the chain unstable near 15 GHz at fast_cold
(out-stage-short-wiring.md). The extraction gives out 88 fF of wiring capacitance, against
63 fF with single cuts and no strips, which TL0 absorbs.

The CB bases hang on a Metal3 bus 5.7 um wide along each row, joined across the channel at the
vcas port. At 2.5 um wide the bus was the chain's most sensitive wiring (core-wiring-model.md).

The comparison of the redrawn stage with the former one is in out-stage-short-wiring.md.

## Result

The area is 32122 um2 against 68738 um2 before the redraw. DRC, LVS and PEX pass in
`signoff run signoff/pa_out.toml --only drc,lvs,pex` on the drawing with the via arrays and
the shield strips. The replica ratio row fails in the whole run, see signoff/pending.
