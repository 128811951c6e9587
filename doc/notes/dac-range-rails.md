# DAC range at the rails under mismatch

## Symptom

At slow_cold the trimmed code was 59 in both ranges, four codes under the top rail. Over 20
fixed-seed mismatch samples of the cal bench there (extracted core of commit aa05b7c, with the
bench's code-margin figure added), the high-range code spread from 56 to 63, eleven samples
trimmed closer than four codes to code 63, and samples 8 and 13 ended both searches at 63,
repeated them, ended at 63 again and raised cal_err. cal_done then rose 15.0 µs after rst_n was
released, against 8.4 µs without a retry. Their current landed within 2.2 % of target only
because code 63 happened to lie just above it.

## Cause

The DAC gave (48 + code) LSB, a span of 2.3:1. Its reference is an rppd into a PMOS diode on
vdig, so its LSB follows vdig, the PMOS threshold, the rppd value and the temperature, while
the current that the output stage needs does not. Across the corners the trim needs 52 to 107
of those LSB, 2.1:1, which left about four codes at each end before mismatch moved the code by
±3 to 4 codes at the cold end.

## Fix

The structure is unchanged. In bias_dac the base current has 32 units instead of 48, and the
reference diode 12 units instead of 16, so the LSB is 1.3 times as large at the same reference
current and the DAC spans 32 to 95 LSB (3.0:1). The layout keeps its unit array and its
common-centroid map; the 20 units that the base and the reference gave up are dummies, placed in
twin pairs so that every group keeps its centroid at the array's centre. The LSB is now 1.8 %
of the current at tt, 2.5 % at the fast, hot end and 1.2 % at slow_cold.

Mismatch moves the code by more LSB where the LSB is the smaller share of the current, so the
slow, cold code should sit further from its rail than the fast, hot code from its own. A first
attempt with a base of 30 units left 11 codes at slow_cold and 10 at the fast, hot end without
mismatch, and over the same 20 samples the least margins were 5 (slow_cold, sample 13) and 9.
The base of 32 units moves every code down by two.

The rows cal_margin_cold and cal_margin_hot require every sample's trimmed codes to lie at least
four codes from either rail, and cal_err_cold and cal_err_hot require cal_err to stay low, over
20 samples at slow_cold and at fast_cold with 85 °C.

## Results

Each figure is from `signoff sim signoff/kapa.toml cal` on the extracted core, 20 fixed-seed
samples (seeds of the default draw) and the nominal run, codes high / low.

| design | corner | nominal code | codes over 20 samples | least margin | cal_err |
|---|---|---|---|---|---|
| base 48, reference 16 | slow_cold | 59 / 59 | 56 to 63 / 57 to 63 | 0 | samples 8 and 13 |
| base 30, reference 12 | slow_cold | 52 / 52 | 50 to 56 / 50 to 58 | 5 | none |
| base 30, reference 12 | fast_cold at 85 °C | 10 / 12 | 9 to 13 / 11 to 16 | 9 | none |
| base 32, reference 12 | slow_cold | 50 / 50 | 48 to 53 / 48 to 56 | 7 | none |
| base 32, reference 12 | fast_cold at 85 °C | 8 / 10 | 7 to 11 / 9 to 14 | 7 | none |

The former design was not run at the fast, hot end with mismatch. Without mismatch the trimmed
codes of the design now are 24 / 26 at tt, 43 / 42 at slow_hot and 10 / 12 at fast_cold, and the
calibrated current lies between −0.5 and +2.1 % of target at the four corners. bias_dac's own
configuration passes DRC, LVS and its DNL row (0.147 LSB over 30 samples) with the new map, in
the CI run of the commit that resized the DAC.
