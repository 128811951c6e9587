# A drive at rf_in during the bias search

## Symptom

A 28 GHz drive of −3 dBm applied while the search ran pulled the replica current down by 27 %
at tt (fixed code 26, drawn pa_out), so the search ended at code 63, raised cal_err and left
the output stage 44 % over its target once the drive stopped (doc/design_review.rst, fourth
table, row 6).

## Cause

The replica units take their base feed from vb_out through rep_switch until cal_done, and the
32 output units take theirs from the same node. Under drive the output units' average base
current rises, and it comes out of the mirror's fixed output current, so vb_out fell by 33 mV
(0.8946 to 0.8617 V) and the replica with it.

## Fix

rep_switch holds the driver's base (vb_drv) at gnd through an NMOS while rep_off is low, that
is from reset until cal_done and again for a new search. An inverter of two devices in
rep_switch turns rep_off into the NMOS's gate. With the driver off, the drive reaches the
output stage only through the driver's base-collector capacitance. A beta-helper follower on vb_out, which would also keep the bias
from sagging under drive after calibration, was the other cure considered; it adds a device in
the drawn mirror and was not built.

The bench cal_drive trims the code on the operating point as power28 does, keeps the replica
on, applies −3 dBm at rf_in and prints the replica current's change, judged by the row
cal_drive (within ±1 %, under one code step of about 1.3 %). A fixed-code check at tt (code
26, replica on, 12 ns of drive), run on the chain before the input pad and with a kit inverter
cell where rep_switch now has its own two devices, gave:

| design | replica current under −3 dBm | vb_drv before the drive | output during the search |
|---|---|---|---|
| without the mute | −26.75 % | 0.883 V | 10.2 dBm |
| with the mute | −0.004 % | 31 mV | −6.9 dBm |

The datasheet gives cal_drive at the four corners from the CI run. The output still carries
the drive's feedthrough during a search, 12 to 18 dB under its driven level at the four
corners; the datasheet states it.
