# Calibration comparator offset

## Design

cal_comp weighs the replica tap (inr) against the reference tap (iref). Both sit about 300 mV
under vcc, so 1 mV of input offset moves the trimmed current by about 0.33 %. A static
preamplifier now stands ahead of the StrongARM:

| stage | devices | operating point at tt |
|---|---|---|
| preamplifier pair | xmpa1, xmpa2: NMOS 64/1 um, 16 fingers | about 13 uA each, weak inversion |
| preamplifier loads | xrpl1, xrpl2: rppd 1 x 115 um (30 kohm) to vcc | 0.39 V drop (0.33 to 0.43 V over the corners) |
| preamplifier bias | xrpb: rppd 0.5 x 135 um from vdig, xmpb, xmpt (2:1 tail) | 11 uA from vdig |
| StrongARM pair | xmin1, xmin2: NMOS 16/0.5 um, gates crossed | inputs at vcc − 0.39 V |
| regeneration | xmn3, xmn4, xmp5, xmp6: 4/0.5 um | |
| reset | xmr1 to xmr4: PMOS 2/0.5 um | |
| tail | xmtail: NMOS 1/2 um | |

The preamplifier's gain is about 8, so the StrongARM and its latch are divided by it. Its loads
hang from vcc because its inputs sit within a few tens of millivolts of vdig. The load drop is
the bias resistor's drop scaled by the resistor ratio (0.43), so it does not move with the rppd
spread. The gates of the StrongARM pair are crossed, so dec keeps its sense and the SAR
is unchanged. The comparator's ports are unchanged.

## Symptom

Over 30 fixed-seed mismatch samples of the cal bench at tt, the trimmed current landed from
−12.7 to +22.5 % of the high-range target, with one sample at −51.8 %, against the ±6 % of the
specification. See cal-mismatch.md.

The comp bench put the first-cut comparator's input offset at −17.2 to +27.4 mV over nine
samples at tt (14.7 mV sigma, 4.8 % of the sense level), with three of the nine outside ±3 %.

## Cause

The first cut had no preamplifier. Its StrongARM pair took the inputs directly, and they sit at
vcc − 0.3 V, which is about vdig. The pair's sources sit one gate-source voltage lower, near 0.7 V, while p and q must
fall to about vdig less a threshold before xmn3 and xmn4 conduct. The pair is in triode by then,
so it develops little difference on p and q before the latch takes over, and the Vt mismatch of
the small latch and reset devices (2/0.13 and 1/0.13 um, 7.6 mV sigma for the latch NMOS)
reaches the input almost undivided. A 10 mV shift on the gate of xmn3 moved the trip by 24 mV, more than the same
shift on the input pair itself.

Sizing the StrongARM alone does not cure this. With its pair at 32/0.5 um, its tail at 1/2 um
and the latch at 4/0.5 um, a 10 mV shift on xmn3 still moved the trip by 4.3 mV, and eight
mismatch samples gave about 2.1 mV sigma.

## Fix

The preamplifier described above. The sensitivity runs below used the comp bench with a
shorter ramp (92 to 110 uA over 8 us), no mismatch, at tt, with a 10 mV source in series with
one gate. The trip moved by:

| gate shifted by 10 mV | first cut | with the preamplifier |
|---|---|---|
| input pair (xmin1, or xmpa1 with the preamplifier) | 9.8 mV | 9.8 mV |
| StrongARM pair (xmin1) | (the input pair) | 1.2 mV |
| regeneration NMOS (xmn3) | 23.9 mV | 0.6 mV |
| regeneration PMOS (xmp5) | 2.4 mV | less than the 0.6 mV step |
| reset PMOS on p (xmr3) | −1.8 mV | less than the 0.6 mV step |

With the kit's mismatch (sg13g2_moslv_mismatch) this adds up to about 0.8 mV sigma, most of it
from the preamplifier pair.

## Results

All figures are from the schematic. The comp bench ramps the replica current through the trip
through a 28:1 NMOS mirror, reads the offset halfway between the last two decisions, and holds
the comp_offset rows to ±3 % of the sense level (three times the 1 % sigma that the calibration
budget leaves the comparator).

| run | offset | clock to dec at the trip | comparator vdig current |
|---|---|---|---|
| `signoff sim signoff/kapa.toml comp --corner tt` | +0.15 mV (+0.05 %) | 2.9 ns | 15.9 uA |
| `... comp --corner slow_cold` | +0.13 mV (+0.04 %) | 2.9 ns | 13.2 uA |
| `... comp --corner fast_cold` | +0.02 mV (+0.01 %) | 1.8 ns | 19.0 uA |
| `... comp --corner tt --samples 30` | −1.13 to +1.62 mV (−0.37 to +0.53 %), sigma 0.72 mV (0.24 %) | 2.3 to 2.9 ns | 15.8 to 16.0 uA |

The vdig current includes the bench's kit buffers on clk, range_sel, dec and valid. The
preamplifier's tail (about 26 uA) is drawn from vcc. The whole macro's quiescent power (pdc_hi in the
cal bench at tt) is 35.67 mW. The decision takes under 3 ns at every corner run, well inside the
SAR's 50 ns high phase. A run of the samples at slow_cold, stopped after 8 of 30, gave −0.90 to
+1.40 mV.

The comparator's noise was not estimated, and the offset after layout is not known yet.

## The offset read as the calibration sees it

The figure above was read as v(inr) − v(iref), both on the comparator's side of the half-LSB
offset resistor. Drawn as one unit (about 300 Ω) instead of eleven in parallel, that resistor
lifts the trip by about 9 % and leaves such a figure unchanged; the planted fault
comp_offset_one_unit failed its row only because its trip left the current ramp and no figure
was printed, and at fast_cold the shifted trip could have stayed inside the ramp.

offset_pct is now the replica current at the trip (the mirror device's drain current, halfway
between the last two decisions) against the trip that the sense pair's unit counts set:
3·(10 + 1/11) = 30.27 times the reference string's current. The offset resistor and every
unit's mismatch lie inside the figure, as they do for the calibration. offset_mv still prints
the trip read between the comparator's inputs. The ramp now rises fast from 80 to 93 µA, at the
former 1.25 µA/µs from 93 to 109 µA, where every corner and sample trips, and fast again to
125 µA, so a slip of up to about 20 % either way still trips inside it and prints its figure.

With the planted fault, `signoff sim` of the working tree at fast_cold (the mismatch samples,
which the command runs at the corner it is given; the first five that ended) printed +8.8 to
+9.4 % with the replica tripping at 3.29 to 3.31 mA. At tt without it, the nominal run
printed −0.03 % (3.027 mA) and two mismatch samples −0.19 and +0.43 %. The sign is that of the
current error: a trip at a higher replica current reads positive.
