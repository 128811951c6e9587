# Saturated power short at slow_hot

## Symptom

At slow_hot (ss, wcs, 1.425 V, 85 C) the 28 GHz sweep saturates at 7.6 dBm with a peak PAE of
20.7 %, against 10.0 dBm and 29.5 % at tt and 11.9 dBm and 36 % at fast_cold. The small-signal
gain is 22.9 dB, so the drive is not the limit: output power is flat from -9.5 to -6 dBm of
available input power.

| corner | code | gain (dB) | P1dB (dBm) | Psat (dBm) | peak PAE (%) |
|---|---|---|---|---|---|
| tt | 20 | 27.1 | 7.3 | 10.0 | 29.5 |
| slow_hot | 53 | 22.9 | 4.1 | 7.6 | 20.7 |
| fast_cold | 3 | 31.3 | 9.2 | 11.9 | 36.1 |

## Cause

Not yet confirmed. At 85 C the npn13G2 current gain falls to about 250, so each output unit's
160k base ballast already drops about 0.2 V at the quiescent point. The ballast also limits the
average base current that the stage can draw under drive, and with it the collector current at
full swing. The lower supply (1.425 V) and the knee of the cascode take the rest.

## Fix

Open. The candidates are a smaller ballast with more output and replica units (which keeps the
replica ratio sigma under 1 %), a lower class-E load resistance, or an RF-bypassed path that
lets the average base current rise under drive. None of them has been simulated yet.
