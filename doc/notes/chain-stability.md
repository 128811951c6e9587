# RF chain oscillated near 22 GHz

## Symptom

The first S-parameter run of the chain showed 35 dB of gain peaking at 23 GHz, S11 above 0 dB
near 22 GHz and Rollett K of -4.6 there. The chain would oscillate.

## Cause

The driver's collector load was the 150 pH vcc coil alone, a high-Q tank. Together with the
interstage and the cascode input it gave far more gain than the chain needs, with a feedback
path through the driver's base-collector capacitance.

## Fix

An rppd of about 100 ohm was placed across the driver coil (xrdl in top/pa_chain.sp). The least
K from 1 to 60 GHz is now above 6 in the high range and above 14 in the low range, with mu above
1 everywhere. The gain at 28 GHz fell by about 1.5 dB and stays above 25 dB from 22 to 30 GHz at
tt.
