# Calibration run stopped as the DAC stepped

## Symptom

In the CI run of commit d8161e6, mismatch sample 24 of the cal bench at tt stopped at 5.46 µs
with "Timestep too small" (1.25e-21 s) on a high-range reference npn13G2 of the drawn mirror,
so cal_hi_mc and cal_lo_mc had no value from that sample and the macro's configuration failed.
The other 29 samples and the four corners ran to the end, and every other row was met.

## Cause

At 5.46 µs the search had just set the DAC to its first trial code, and vb_out was moving. The
mirror's references now carry a 220 ohm emitter ballast, whose emitter node holds only a few
femtofarads, and with this sample's draw the trapezoidal rule, which the cal bench had used
since its sample 6 stopped under gear on the base-ballasted stage, could not pass that instant.
The exact mechanism inside ngspice was not traced.

## Fix

The cal bench integrates by Gear's method again, as every other bench does. A copy of the cal
deck that differed only in that line was run by `signoff sim` at the four corners and over the
30 samples at tt (build/scratch, on the design of commit d8161e6). Every run ended, sample 24
calibrated to +0.42 % (high range) and sample 6 to −0.13 % and −2.04 %, and the corners gave
the CI run's figures to every digit. Over the 30 samples the error after calibration lies
between −0.97 and +3.27 % in the high range and between −3.34 and +3.98 % in the low range.
The same copy with the trapezoidal rule at a reltol of 1e-3 also passed all 34 runs with the same
figures; Gear was kept because it needs no looser tolerance.

The crossings of doc/crossings.md were rerun with Gear's method in the cal bench, and every cal
run there ended and met its rows.
