# Calibration spread under mismatch

## Symptom

Over the 30 fixed-seed mismatch samples of the cal bench at tt, the quiescent current after
calibration landed from −12.7 to +22.5 % of the high-range target in 27 samples, with one at
−51.8 %, and from −14.0 to +23.6 % of the low-range target. The low-range error followed the
high-range error closely in most samples. Samples 20 and 30 stopped with a time step too small.
Without mismatch the loop landed within 0.7 % at every corner.

## Cause

Two faults added up.

The comparator's input offset was far larger than estimated. The first cut had no preamplifier,
and its StrongARM pair ran in triode before the latch devices turned on, so their mismatch
reached the input almost undivided. The comp bench put it at −17.2 to +27.4 mV over nine samples
(14.7 mV sigma, 4.8 % of the 300 mV sense level), which is large enough to explain the
spread. The replica ratio, at about 1.3 % sigma in an earlier operating-point run, is small
against it. See comparator-offset.md.

The cal bench read its windows at fixed times. When the high-range search ends at code 0 or 63,
the SAR searches once more, which takes 33 clock cycles (3.3 µs). The fixed high-range window
(11.0 to 11.5 µs) then fell on the low range at its reset code. The −51.8 % sample fits this,
because 5.78 mA is the low range's reset-code current (5.81 mA at tt without mismatch).

## Fix

cal_comp has a preamplifier ahead of the StrongARM, and its input offset is now −1.13 to
+1.62 mV over 30 samples (0.72 mV sigma, 0.24 %).

The cal bench takes every window from circuit events:

| figure | window |
|---|---|
| iq_pre_hi_pct | reset release to the first trial (b4 rising) |
| iq_pre_lo_pct | second half of the stretch from range_sel falling to the first low-range trial |
| iq_err_hi_pct, pdc_hi_mw, vce_ce | second half of the stretch from cal_done rising to the range_hi request |
| iq_err_lo_pct | second half of the stretch from range_sel following the request to the end of the run |
| code_hi, code_lo | the middle of the high and low windows |

A small host of kit cells in the bench requests the low range through an RC of about 1.2 µs
after cal_done, and a second RC three times as long ends the run (ngspice `stop when`). The run
lasts as long as the calibration needs (12.9 µs at tt without a retry) and at most 21 µs. The
worst case, with both ranges searched twice, is done 150 clock cycles (15 µs) after reset. A
sample whose calibration does not finish prints no figure after calibration and echoes the
reason, so signoff reports its rows as not measured and they fail. The host runs on its own
supply, so pdc_hi counts the macro alone.

## Results

All figures are from the schematic, each from one run of `signoff sim signoff/kapa.toml cal
--corner CORNER` (with `--samples 0` for the nominal lines).

| corner | cal_hi | cal_lo | code_hi | code_lo |
|---|---|---|---|---|
| tt | +0.68 % | +0.19 % | 20 | 17 |
| slow_hot | +0.61 % | +0.25 % | 53 | 36 |
| slow_cold | +0.35 % | +0.88 % | 51 | 45 |
| fast_cold | +0.02 % | +0.42 % | 3 | 2 |
| tt, 30 samples | −2.37 to +3.23 %, sigma 1.70 % | −4.12 to +4.29 %, sigma 2.46 % | 15 to 25 | 13 to 24 |

Every sample finished at 10.36 µs without a retry, with cal_err low, and samples 20 and 30 now
run to the end. pdc_hi is 35.67 mW at tt.
Before calibration the samples lay from +9.3 to +24.5 % (high range) and from +15.1 to +27.0 %
(low range).

Note that fast_cold still trims to codes 3 and 2, within four codes of the bottom rail, which
leaves little room for mismatch at that corner. The centring of the codes is set by the mirror
gain (see trim-code-centring.md).
