# Output stage drawn for short wiring

## Symptom

With the wiring model of doc/notes/core-wiring-model.md in the chain, the former drawing of
pa_out put its units 100 to 293 um from the out port on one TopMetal2 line, about 89 pH as
seen from its columns. Its settled Psat at slow_hot fell from 8.64 dBm to 8.56 dBm and its
peak PAE to 21.9 %, with TL0 shortened from 30 to 19 deg to absorb the bus, and the gain
peaked 2 GHz lower.

## Arrangements compared

Every figure below is from power28 (settled, drift under 0.005 dB/ns) and sparams, with the
extracted core and the wiring model in the chain.

| arrangement | bus model | TL0 | slow_hot Psat | slow_hot peak PAE | ripple at tt |
|---|---|---|---|---|---|
| former drawing, out port at the end of one long bus | 89 pH | 19 deg | 8.56 dBm | 21.9 % | 2.2 dB |
| redrawn, bus along the channel, single via cuts | 36 pH | 19 deg | | | 1.69 dB |
| the same | 36 pH | 22 deg | 8.65 dBm | 21.3 % | |
| the same | 36 pH | 28 deg | 8.18 dBm | 21.2 % | 2.53 dB |

The redrawn stage stacks each unit's CB and CE under its input cmim in two facing rows, with
the collectors rising into one TopMetal2 bus along the channel between the rows
(out-stage-floorplan.md). The farthest unit sits 197 um from the port, and the bus stores what
36 pH at the port would. The run at 25 deg stopped on a failed operating point and gave no
figure.

## Instability near 15 GHz

The redrawn stage made the chain unstable at fast_cold in the high range: the least K was
-36 to -39 (TL0 19 to 25 deg), with |S22| above 1 from 15 to 17 GHz, where the former drawing
had K = 8.7. The same happened with every wiring model scaled to 1 %, and with TL0 at 30 deg,
so the drawing itself was the cause. The impedance into the CB collectors, with the network
cut away, had a real part of -9 to -16 ohm from 10 to 16 GHz against -2 to -7 ohm on the former
drawing. With the stage's input held at AC ground it was near zero, so the negative resistance
came back through the input. The extraction showed why: the out bus coupled 3.6 fF into in and
1.4 fF into the bases, against 0.07 fF and none before, because the bus now runs 6 um from the
in straps. The interstage's shunt coil resonates with the stage's input near 16 GHz, where
that node is at its highest impedance.

Two changes cure it:

| change | least K at fast_cold, high range |
|---|---|
| redrawn stage, TL0 25 deg | -39 |
| with via arrays and TopMetal1 gnd strips between the riser pads and the in straps | -11 |
| and 1 ohm (rsil) in series with the interstage's shunt coil | 8.8 |

Without the strips, even 2 ohm left K at 0.3. The strips bring the out-to-in coupling to
1.3 fF and add about 40 fF to out.

## CB base bus

With every wiring model at 1.5 times its value the chain's least K fell to -4.2 at fast_cold,
and the CB base bus alone at 1.5 times gave -3.1 (sparams, 79 ohm of driver damping). An
inductance at the CB bases makes a cascode's collector resistance negative, and the check of
the model against the GDS had put that bus near 17 pH against its 11.3 pH. The bus is now
5.7 um of Metal3 instead of 2.5 um, 7.8 pH. With it, K at fast_cold was 14.1 at its model,
10.2 at 1.5 times and -1.6 at twice. A resistor in series with the bypass made it worse (K of
-17 at 1.5 times with 1 ohm), because it adds to the impedance at the bases.

## Gain flatness

The gain peak moves from 24 GHz at slow_cold to 26.5 GHz at fast_cold, so the ripple from 22
to 30 GHz is set by the low edge at fast_cold and by the high edge at slow_cold. sparams at
both corners (the redrawn stage with strips, 1 ohm damping and the 2.5 um CB base bus):

| TL0 | driver coil | driver damping | ripple fast_cold | ripple slow_cold | least gain fast_cold |
|---|---|---|---|---|---|
| 19 deg | 130 pH | 131 ohm | 2.96 dB | | 21.7 dB |
| 21 deg | 140 pH | 131 ohm | 2.20 dB | 3.75 dB | 23.0 dB |
| 21 deg | 135 pH | 95 ohm | 2.33 dB | 3.00 dB | 21.9 dB |
| 21 deg | 135 pH | 79 ohm | 2.02 dB | 2.52 dB | 21.1 dB |
| 23 deg | 130 pH | 95 ohm | 3.14 dB | 3.43 dB | 21.8 dB |

79 ohm of damping gave the flattest gain, but with the via arrays drawn as wide as the metal
allows it left 14.9 dB of gain at 28 GHz at slow_hot, and power28 there read 7.03 dBm and
14.7 % at -3 dBm of drive, still 3 dB short of saturation. 131 ohm on the same drawing read
7.68 dBm and 17.1 %. Narrower via arrays gave back 1 dB of gain (out-stage-floorplan.md).

## Result

Damping of 79 ohm gave the flattest gain, but it took the gain that the stage needs to reach
its peak PAE within the largest drive (-3 dBm available) at slow_hot. power28 at slow_hot on
the final drawing (narrower via arrays, strips, 5.7 um CB base bus), settled:

| TL0 | driver coil | driver damping | gain at -30 dBm | Psat | peak PAE |
|---|---|---|---|---|---|
| 21 deg | 135 pH | 131 ohm | 16.56 dB | 8.11 dBm | 18.8 % |
| 24 deg | 130 pH | 190 ohm | 18.29 dB | 8.37 dBm | 20.8 % |
| 24 deg | 130 pH | 160 ohm | 18.01 dB | 8.33 dBm | 20.5 % |

With the widest via arrays and 79 ohm (TL0 21 deg, 135 pH) the stage read 7.03 dBm and 14.7 %
at -3 dBm, still 3 dB short of saturation. 190 ohm left 10.0 dB of input return loss at
fast_cold, on the limit of rl_in_hi. The chain keeps TL0 at 24 deg, the driver coil at 130 pH
and 160 ohm of damping. sparams on the final drawing:

| corner | least gain 22 to 30 GHz | ripple | K | gain_lo | input return loss |
|---|---|---|---|---|---|
| tt | 20.8 dB | 2.80 dB | 10.1 | -5.47 dB | 11.5 dB |
| slow_hot | 16.5 dB | 2.75 dB | 14.4 | -5.29 dB | 11.7 dB |
| slow_cold | 20.7 dB | 3.24 dB | 8.8 | -4.88 dB | 11.2 dB |
| fast_cold | 23.6 dB | 3.82 dB | 6.7 | -5.34 dB | 10.7 dB |

The ripple misses flat_hi at fast_cold and slow_cold, and Psat and PAE at slow_hot clear their
limits by 0.33 dB and 0.5 point, short of the 0.5 dB and 2 points aimed at. Both stand in
signoff/pending. The CI run named in the README gives the signed-off figures.
