# Calibration ran out of code at slow_hot

## Symptom

The trim search in the sparams bench ended at code 63 in the high range at slow_hot, with the
replica current still below its target. At tt the code was 29 and at fast_cold 10.

## Cause

At slow_hot the npn13G2 current gain falls to about 290, so the 160k base ballast of every
output-leg reference unit drops about 0.2 V and vb_out rises to about 0.99 V. With vdig at
1.14 V the output-leg PMOS source was left about 0.15 V, which put it in triode and cut the
mirror gain by about 13 % against tt. Together with the DAC's own spread this asked for more
than its 1.85:1 span.

## Fix

The PMOS of the mirror were widened about 2.5 times at the same length, so the output source
stays saturated down to about 0.1 V, and the output leg was raised from 3.75 to 4.4 times the
PMOS diode current to centre the span. The high-range code is now 3 at fast_cold, 20 at tt
and 53 at slow_hot. The fast_cold code lies close to the bottom rail, so a further shift of the
DAC's or the mirror's spread would need a wider DAC span rather than another gain change.
