# Input match

## Symptom

Before the input pad, S11 at rf_in was about −2.3 dB at 28 GHz, so about 59 % of the incident
power went back to the stage that drives kapa. With the 35 Ω pad and the 100 pH series coil,
the sparams bench at tt (high range, trimmed code) read an input return loss of 9.1 dB at
28 GHz, 6.8 dB at 26 GHz and 12.9 dB at 30 GHz: short of 10 dB over the lower half of the band.

## Cause

Seen from rf_in, the input is the DC block, the series coil, the pad and the driver's base:
about 34 to 38 Ω in series with a capacitive reactance that falls from −41 Ω at 26 GHz to
−17 Ω at 30 GHz (tt). The pad sets nearly all of the real part. The series resonance lay above
31 GHz, so the lower half of the band saw the base's capacitance.

## Fix

The series coil is 300 pH (it was 100 pH). The base's capacitance moves the resonance over the
corners, from about 27 GHz at slow_cold to 28.6 GHz at fast_cold, and at about 8 Ω of reactance
per GHz that spread, not the real part, sets the least return loss in the band. sparams was run
with 200, 250 and 300 pH at tt and with 270 pH at every corner. From the recorded S-parameters
of the 270 pH runs (the high range at four corners and the low range at tt and fast_cold), a
script outside the repository added series inductance, a shunt capacitor at rf_in, a larger DC
block or more pad resistance, and took the least return loss over all six: more inductance
alone gave 11.46 dB at +30 pH; a shunt capacitor as well (an L-section that lifts the 34 Ω
towards 50 Ω) 11.68 dB at best, and a larger DC block nothing, because both leave the
reactance's slope as it is. Another 6 Ω of pad gave 12.82 dB, but by the pad's share of the
input power it would cost about 0.7 dB of gain at every drive (an estimate, not simulated), and
with it PAE at slow_hot, where the margin is smallest.

sparams with the 300 pH coil (schematic cells except the four drawn blocks, `signoff sim` of
the working tree before commit, one run a corner):

| corner | least input return loss 26 to 30 GHz, high range | at | low range | gain_min_hi | gain_lo | k_hi |
|---|---|---|---|---|---|---|
| tt | 12.47 dB | 30 GHz | 13.25 dB | 22.92 dB | −5.66 dB | 12.0 |
| slow_hot | 12.67 dB | | 13.46 dB | 18.95 dB | −5.40 dB | 17.1 |
| slow_cold | 11.83 dB | | 12.45 dB | 24.14 dB | −5.03 dB | 10.3 |
| fast_cold | 11.51 dB | | 12.19 dB | 26.25 dB | −5.74 dB | 8.67 |

The gain at 28 GHz at tt went from 25.7 to 25.9 dB: the gains count the available power, so
the better match gives back some of what the pad reflected. The coil's loss (Q of 15 at
28 GHz, passives/coil.sp) is in these figures.

## Not done

The output is not matched for small signals: S22 is about −2.6 dB at 28 GHz at tt, because the
network is sized for the stage's large-signal load (class_e_net in top/pa_chain.sp). rl_out_hi is
printed beside rl_in_hi and is not judged.
