# DC feed of the output units

## Failure
With 160k of ballast in each unit's base, the output stage could not draw current under drive.
At slow_hot the units' base current rose 1.4 to 2.5 times under a held drive while their
collector current rose only 1.1 to 1.4 times, because the CE saturated at the current peak and
the extra base current dropped across the ballast. The bias took about 12 ns to settle, and
the settled output fell to 8.03 dBm at -6 dBm of drive and 7.91 dBm at -3 dBm (doc/notes/
psat-slow-hot.md, attempt 6, and the 100 ns held-drive runs of the extracted core).

## Options compared
Each candidate was simulated at slow_hot with one drive level held for 22 ns (-6 dBm
available) and then 16 ns (-2 dBm), in a copy of the power28 deck outside the repository.
The candidates are schematic stages with the drawn stage's extracted capacitance added as
estimates (155 fF on in, 61 fF on the collectors, 7 fF on each base). The driver and DAC are
the extracted ones, the mirror's references are changed to match each candidate, and the code
is trimmed on the operating point as power28 does. The landed design (row "160k base") ran
with its extracted stage. Power is the last reading of each hold. PAE counts vcc less the
replica's 3 mA, that is the figure the macro reaches with the replica switched off after
calibration. The replica ratio is the output current over four times the replica current at
tt over the 30 fixed-seed mismatch samples (operating point at the trimmed code). K is the
least Rollett K from 1 to 60 GHz at slow_hot, high range.

| feed | Pout at -6 / -2 dBm (dBm) | PAE at -6 / -2 dBm (%) | settling | ratio sigma | K |
|---|---|---|---|---|---|
| 160k base (landed, extracted) | 8.22 / 7.98, still falling | 20.8 / 16.6, still falling | about 12 ns | 1.08 % | 6.06 |
| 180 ohm emitter, unbypassed, 2k base | 5.82 / 6.75 | 12.3 / 12.6 | 2 ns | not run | 21.7 |
| 90 ohm emitter, unbypassed, 40k base | 7.05 / 7.26, still falling | 16.3 / 14.2 | over 20 ns | not run | 15.2 |
| 180 ohm emitter, 1 pF bypass, 2k base | 8.20 / 8.43 | 19.8 / 17.5 | 3 to 5 ns | 1.43 % | 15.8 |
| the same, cascode bias 60 mV higher | 8.50 / 8.73 | 20.6 / 18.3 | 3 to 5 ns | as above | not run |
| the same, cascode bias 120 mV higher | 8.60 / 8.88 | 20.7 / 18.6 | 3 to 5 ns | as above | not run |
| 0.5 pF bypass, cascode bias 60 mV higher | 8.48 / 8.70 | 20.5 / 18.1 | 3 to 5 ns | as above | not run |
| 220 ohm emitter, 1 pF bypass, 1k base, cascode bias 180 mV higher | 8.26 / 8.71 | 19.5 / 17.9 | 3 ns | 1.26 % | not run |

Three side runs on the 180 ohm bypassed stage with the cascode bias 60 mV higher showed what
else moves the efficiency. A driver leg at 0.7 times its current gave 8.28 / 8.70 dBm and
20.8 / 19.0 %. A reference current of 85 µA, which sets the quiescent current to 10.2 mA, gave
8.06 / 8.57 dBm and 20.0 / 18.3 %. Both together on the 220 ohm stage gave 7.20 / 8.34 dBm.
Neither was taken.

An unbypassed emitter ballast degenerates the stage at 28 GHz as well as at DC, so the driver
could not saturate it. A smaller base ballast still carries the rising base current and
settles slowly. With the bypass, the emitter stays near its DC level under drive, the base
sees 1k to 2k of DC feed, and the average current rises with the drive. The bypass did not
bring the least K under 15 in these runs, although a capacitive emitter can show a negative
input resistance.

## Choice
The output and replica units take a 220 ohm emitter ballast (rppd w=4 µm, l=3.12 µm), the
output units bypass it with 0.5 pF, and every unit has a 1k base feed. 220 ohm rather than
180 ohm holds the replica ratio's sigma at 1.26 % against the 1.4 % of the calibration budget.
The quiescent power at tt with the replica switched off is given by the cal bench (pdc_hi).

The emitter ballast takes 83 mV from the CE's collector-emitter voltage. The cascode bias was
raised to give most of it back: a divider ratio of 0.152 and a multiplier of 2.68 in cas_bias
lift the CE collector by 55 to 63 mV over the corners. A multiplier of 2.75 or 2.83 alone
lifted it further but widened the collector's spread over vbias and temperature to 0.126 V
and more, against the 0.10 V window of casbias_vce_cross. The larger lift of 180 mV cost power,
because the CB then saturated at the collector's trough.

The replica draws 3 mA from vcc, which the macro's PAE now counts. The replica units have
their own base feed (vb_rep) through rep_switch, which the logic opens once cal_done is
asserted and closes again from reset, so that the replica draws no current outside a search.

## Not covered here
Each em line of the drawn stage runs 53 to 75 µm from the CE to its bypass. The extraction
gives its capacitance only, and the tens of picohenries that it adds in series with the bypass
are not simulated.
