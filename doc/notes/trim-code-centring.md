# Trim codes centred between the rails

## Design

The trim search finds the DAC code at which the replica current meets its target, and a code of
0 or 63 raises a calibration error. Mismatch moves the code by several LSB, so the codes at the
corners should sit about equally far from both rails.

The DAC delivers (32 + code) LSB, a span of 3.0:1. Its LSB follows the reference (an rppd into
a 12-unit PMOS diode on vdig), so the corners need 40 to 82 LSB, 2.1:1. The base of 32 units
sets how far the span reaches past that need, and the mirror gain sets where the need falls
inside it: a change of the mirror gain by a factor a moves a code c to (32 + c)/a - 32 at every
corner.

The mirror gain is set by the PMOS diode (xmp0) against the two legs. With the Nx=2 references
of the output leg, the diode is 174 um wide (16 fingers of 10.875 um) against 10 um fingers in
the legs. The driver current at the trimmed code does not depend on the diode, because the
output leg fixes I_dac/2 divided by the diode width.

## Codes

Codes are from the cal bench on the extracted core (`signoff sim signoff/kapa.toml cal`), high
range / low range. The fast, hot end is fast_cold at 85 °C.

| corner | nominal | 20 mismatch samples |
|---|---|---|
| fast_cold at 85 °C | 8 / 10 | 7 to 11 / 9 to 14 |
| fast_cold | 10 / 12 | |
| tt | 24 / 26 | |
| slow_hot | 43 / 42 | |
| slow_cold | 50 / 50 | 48 to 53 / 48 to 56 |

The rows cal_margin_cold and cal_margin_hot require every sample to trim at least four codes
from either rail, at slow_cold and at the fast, hot end, which are the corners nearest the top
and the bottom rail (doc/notes/dac-range-rails.md).
