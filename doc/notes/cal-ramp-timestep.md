# Calibration run stopped during the vcc ramp

## Symptom

In the CI run of commit b9fde2c, mismatch sample 6 of the cal bench at tt stopped at 1.06 µs
with "Timestep too small" (1.25e-21 s) on the CB device of replica unit 5 of the drawn output
stage, so cal_hi_mc and cal_lo_mc had no value from that sample. The other 29 samples and the
four corners ran to the end. In earlier CI runs every sample had ended, and the netlist of that
run differed from them only by the mirror's shorted npn dummies, which it left out.

## Cause

At 1.06 µs vbias is up and vcc is at about 0.84 V on its ramp, so the CB devices' bases sit
above their collectors and the replica's CB junctions conduct forward. With gear integration
ngspice could not pass that point for this sample's mismatch draw. A smaller largest step
(0.5 ns), looser abstol and vntol, or a smaller gmin each stopped at the same instant. Backward
Euler (gear of order 1) passed that instant, but the run had not ended after 9 minutes, about
twice a normal run, and was stopped there.

## Fix

The cal bench integrates by the trapezoidal rule, set in its own deck. The same sample then
calibrated to +1.88 % (high range) and +2.78 % (low range) and ran in about the same time as
before. The other benches keep gear, which helped SG13G2's MOS past the same error.
