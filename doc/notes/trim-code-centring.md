# Trim codes centred between the rails

This centring came with attempt 5c of the note on saturated power at slow_hot and is now in the
design, with the Nx=2 output units and mirror references and the 174 um PMOS diode.

## Design

The trim search finds the DAC code at which the replica current meets its target, and a code of
0 or 63 raises a calibration error. Mismatch moves the code by several LSB, so the codes at the
corners should sit about equally far from both rails. The DAC delivers (48 + code) LSB, so a
change of the mirror gain by a factor a moves a code c to (48 + c)/a - 48 at every corner.

The mirror gain is set by the PMOS diode (xmp0) against the two legs. With the Nx=2 references
of the output leg, the diode is 174 um wide (16 fingers of 10.875 um) against 10 um fingers in
the legs. The driver current at the trimmed code does not depend on the diode, because the
output leg fixes I_dac/2 divided by the diode width.

## Codes

Codes are from the trim search of the sparams bench.

| corner | first cut, high / low | attempt 5c, high / low | design now, high / low |
|---|---|---|---|
| fast_cold | 3 / not recorded | 7 / 6 | 7 / 7 |
| tt | 20 / not recorded | 25 / 22 | 25 / 24 |
| slow_hot | 53 / not recorded | 55 / 43 | 54 / 46 |
| slow_cold | 51 / 45 | 58 / 52 | 58 / 55 |

The last column is from the sparams bench on the schematic, after the low range was raised to
45.5 % of the high range with a half reference in the mirror's low-range leg (ratio 32/4.5).

With attempt 5c the extremes are the low range at fast_cold and the high range at slow_cold, 6 and 5 codes
from the rails. The corners need 54 to 107 LSB, which the DAC's 48 to 111 LSB covers with
about 17 % to spare, so no mirror gain moves both ends further in. You should include
slow_cold when you judge the code margins, because it is the corner closest to the top rail.
