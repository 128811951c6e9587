## Wiring sensitivity

Blocks: the wiring models of top/kapa_wiring.sp, every coil scaled together by 0.5 and 1.5
(runs of sparams and power28 at slow_hot and fast_cold by hand, with the chain of the final
drawing: TL0 24 deg, driver coil 130 pH, 160 ohm of damping). Power figures are settled; the
row at scale 1 is from the CI run of commit 23be879.

| corner | scale | least gain 22 to 30 GHz | ripple | K | Psat | peak PAE |
|---|---|---|---|---|---|---|
| slow_hot | 0.5 | 16.7 dB | 2.02 dB | 17.0 | 8.32 dBm | 19.6 % |
| slow_hot | 1 | 16.5 dB | 2.75 dB | 14.4 | 8.33 dBm | 20.5 % |
| slow_hot | 1.5 | 15.8 dB | 3.97 dB | 11.0 | 8.02 dBm | 19.8 % |
| fast_cold | 0.5 | 23.4 dB | 3.63 dB | 7.1 | no value | no value |
| fast_cold | 1 | 23.6 dB | 3.82 dB | 6.7 | 11.27 dBm | 27.5 % |
| fast_cold | 1.5 | 23.9 dB | 4.05 dB | 5.4 | 10.82 dBm | 26.5 % |

The CB base bus is the most sensitive model. With it 2.5 um wide (11.3 pH) and 1.5 times its
value the chain's K fell to -3.1 at fast_cold, which is why it is now 5.7 um wide
(doc/notes/out-stage-short-wiring.md).

The power28 run at fast_cold with the models at half their value had not finished after 50
minutes, on a machine shared with the CI run, and gives no figure. At half and at one and a
half times the models, peak PAE at slow_hot falls to 19.6 % and 19.8 %, under pae_hi's 20 %,
so that row holds only near the modelled wiring (signoff/pending).
