# Calibration spread under mismatch

## Symptom

Over the 30 fixed-seed mismatch samples of the cal bench at tt, the quiescent current after
calibration landed from −12.7 to +22.5 % of the high-range target in 27 samples, with one at
−51.8 %, and from −14.0 to +23.6 % of the low-range target. The low-range error follows the
high-range error closely in most samples. Samples 20 and 30 stopped with a time step too small,
at 9.96 µs in the mirror's driver reference (sample 20) and at 1.06 µs, on a clock edge during
the vcc ramp, in a replica CE unit (sample 30). Without mismatch the loop lands within 0.7 % at
every corner.

## Cause

Not found yet. A mismatch run of the operating point alone gave a replica-to-output ratio
sigma near 1.3 %, far less than this spread, and the StrongARM's input offset was estimated at
about 1.4 mV sigma (0.5 % of the 300 mV sense level). The next suspects are the sense-pair
rppd units and the tap-select and range switches under mismatch, and the comparator's kickback
once its input pair is mismatched. The sample at −51.8 % points to a wrong decision of the most
significant bit.

## Next steps

Print the two sense-side voltages and the comparator's decision at each trial of one bad
sample (for example sample 6), and compare the sense-side difference at the final code with the
sense pair's nominal trip point.
