## Wiring sensitivity

Blocks: the wiring models of top/kapa_wiring.sp, every coil scaled together by 0.5 and 1.5
(runs of sparams and power28 at slow_hot and fast_cold by hand, with the chain of the final
drawing: TL0 24 deg, driver coil 130 pH, 160 ohm of damping). Power figures are settled.

| corner | scale | least gain 22 to 30 GHz | ripple | K | Psat | peak PAE |
|---|---|---|---|---|---|---|
| slow_hot | 0.5 | 16.7 dB | 2.02 dB | 17.0 | SENS_05SH |
| slow_hot | 1 | 16.5 dB | 2.75 dB | 14.4 | 8.33 dBm | 20.5 % |
| slow_hot | 1.5 | 15.8 dB | 3.97 dB | 11.0 | SENS_15SH |
| fast_cold | 0.5 | 23.4 dB | 3.63 dB | 7.1 | SENS_05FC |
| fast_cold | 1 | 23.6 dB | 3.82 dB | 6.7 | FC_NOMINAL |
| fast_cold | 1.5 | 23.9 dB | 4.05 dB | 5.4 | SENS_15FC |

The CB base bus is the most sensitive model. With it 2.5 um wide (11.3 pH) and 1.5 times its
value the chain's K fell to -3.1 at fast_cold, which is why it is now 5.7 um wide
(doc/notes/out-stage-short-wiring.md).
