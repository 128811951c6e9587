# Emitter ballasts in the drawn mirror

The output-leg references q1 to q5 in layout/bias_mirror.tcl carry their ballast in the emitter,
as the pa_out units do. Each Nx=2 reference has a 220 ohm ballast (rppd w = 4 um, l = 3.12 um)
from its emitter to gnd and a 1 kohm base feed (rppd w = 0.5 um, l = 1.7 um) from vb_out or from
its range switch. The half reference q5 has two ballasts in series and two feeds in series. The
20 um resistors and 287 um meanders of the base ballast are gone.

## Floorplan

Two rows of six resistor units are placed under the npn13G2 row and its pull-downs. The ballasts
are centred at y = -11 um and the feeds at y = -18 um, with a pitch of 8.12 um in both rows. Each
row holds the units in the order q1, q3, q5, q5, q4, q2, which mirrors the reference row about
its centre. Every unit has the same orientation and the same neighbours at the same pitch.

| Nets | Route |
|---|---|
| eout1 to eout5 | Metal2 from the emitter plate to the top head of the ballast, on a row of Via1 cuts |
| ballast ends on gnd | Metal1 to a substrate tap rail (Metal1 and Metal2) that runs to the gnd strap |
| bout1 to bout5 | Metal1 from the base to a via stack at y = -7 um, then Metal3 across the ballast row to the top head of the feed |
| sout3 to sout5, vb_out | Metal2 from the bottom head of the feed down to the switch drain (q3, q4, q5) or to the vb_out bus (q1, q2) |
| emout5, bmout5 | Metal2 through the gap between q5's two units |

The Metal3 gnd rail across the npn row still ties the dummies and the substrate taps of that row.
It also runs over the references' emitter plates, so you must never add a Via2 there.

Without the meanders the range switches moved up from y = -76 um to y = -23 um. The driver leg,
the bypass cmims and the lower ends of the straps moved up 53 um with them and are otherwise
unchanged. The block is now 85 um by 126 um (10,710 um2, against 15,215 um2 before).

Every rppd keeps 'bar 0' and its EXTBlock mask hint. The GDS holds 13 rppd bodies, and each lies
inside EXTBlock. gnd is the only net that taps the substrate.

## Results

`make build/gds/bias_mirror.gds`, then `signoff run signoff/bias_mirror.toml`, gave SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 32 devices and 6 ports match (q5's series units are merged) |
| Wiring | 863 fF |
| mirror_lo_hi, 44 to 51 % | 45.69 % worst, at fast_cold |

| Corner | High range (mA) | Low range (mA) | Low over high (%) |
|---|---|---|---|
| tt | 11.97 | 5.52 | 46.07 |
| slow_hot | 9.36 | 4.42 | 47.20 |
| slow_cold | 8.65 | 4.01 | 46.38 |
| fast_cold | 15.36 | 7.02 | 45.69 |

The currents are the output stage's collector current at the tt trim code, on the extracted
mirror.

## Merged netlist

`make build/extracted/bias_mirror.merged.spice` reported:

```
reduce_extracted: build/extracted/bias_mirror.merged.spice: 147 MOS to 11, 10 shorted dummies (MOS and npn13G2) left out
```

The ten left out are the six PMOS dummies, the two NMOS dummies and the two npn13G2 dummies. All
13 rppd, the six npn13G2 that carry current and both cmims are kept, so scripts/reduce_extracted.py
needed no change. The bias_mirror bench at tt was also run by hand with the merged netlist in place
of the extraction, and it gave the same low-over-high figure as the extraction. The macro's
configuration, signoff/kapa.toml, was not run.

## Failures

There were none. The first build passed DRC and LVS.
