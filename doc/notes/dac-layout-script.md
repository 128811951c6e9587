# Three traps in the bias_dac layout script

The first runs of layout/bias_dac.tcl failed in three ways, each found by Magic's own DRC or by
reading the GDS back before any sign-off run. Each is described below with its fix, so you can
avoid it in the next drawn block.

## Switches drawn far too tall

### Symptom

Magic reported poly, contact and diffusion spacing errors in the bottom row of dummy units,
where the bit-5 switches reached up into the array.

### Cause

The kit's MOS generator takes w per finger. Its SPICE import divides the schematic's total w by
nf, but a direct `magic::gencell` call does not, so the 32 um, 8-finger switch was drawn as eight
fingers of 32 um.

### Fix

The script's `mos` procedure divides the schematic's w by nf before it calls the generator.

## Vias lost under the buses

### Symptom

Magic reported "Metal3 minimum area" and "Metal3 overlap of via2" at the via2 cuts where the row
tracks meet the m3 buses.

### Cause

The vias were painted as each row was wired, and the buses were painted over them afterwards.
Metal painted over a via in Magic takes the via's place.

### Fix

The script collects every via in a list and paints them all after the last metal.

## Bit slices missing from the GDS

### Symptom

The written GDS held the array, the resistor and the capacitor, but no switch or inverter.

### Cause

A device cell was made on first use, by loading the scratch cell and calling the generator
there. The slice devices were first needed inside the slice loop, so the slices were placed in
the scratch cell and deleted with it before the GDS was written. Loading back the cell that
`cellname list self` named did not help, because after the generator ran that was the new device
cell, and the slices were drawn into it.

### Fix

Every device cell is made in the scratch cell before the top cell is created.

## Result

With the three fixes, `signoff run signoff/bias_dac.toml` reports no DRC violation, an LVS match
of 34 devices and 9 ports, and a largest DNL of 0.158 LSB over its 30 fixed-seed mismatch
samples at tt, on the extracted layout.
