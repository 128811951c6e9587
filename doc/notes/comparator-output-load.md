# StrongARM offset from unequal output loads

## Symptom

In the first cut of cal_comp, the StrongARM outputs drove the NAND latch and the valid gate directly. With the sense pair set 9 mV apart in favour of the reference side, dec still read 1 at every step. A sweep of the replica current put the trip point between 18 and 33 mV of input difference, at tt.

## Cause

Each output drove the top transistor of one NAND stack, but outp also drove the bottom transistor of the valid gate. A bottom device has its source at ground, so its gate capacitance is fully seen, while a top device is partly bootstrapped. The extra load slowed outp during regeneration, and outn won.

## Fix

Each StrongARM output now drives one identical inverter (0.5/1 um) and nothing else. The latch and the valid gate hang on a second inverter, after the decision is made. The trip point then lies between +0.24 and +1.1 mV at tt, inside the offset budget.

You should keep any later change to the latch or the buffers behind this pair of equal inverters.
