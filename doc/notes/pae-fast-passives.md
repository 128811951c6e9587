# Peak PAE short at slow transistors with fast passives

## Symptom

At slow transistors (ss MOS, wcs HBT) with fast passives (bcs resistors and MIM capacitors),
every supply 5 % low and 85 °C, power28 on the extracted core read a peak PAE of 19.54 % at
−3 dBm of drive, against the 20 % of pae_hi, with 8.42 dBm of saturated power. At slow_hot,
whose passives are slow too, the same bench read 20.49 %. No locked corner pairs slow
transistors with fast passives, and the crossing runs of doc/crossings.md read S-parameters
only, at 27 °C and 1.5 V. The case is now the row pae_hi_fast_passives of
signoff/kapa_crossing.toml, at its corner slow_hot_fast_passives.

## Cause

The kit's MIM corner moves every cmim by 10 % (bcs 0.9, wcs 1.1 times typical), and its rppd
corner moves the sheet resistance by 10 %. power28 at the crossing with one family of passives
set back to wcs, on the design before the mend:

| resistors | capacitors | peak PAE | Psat | gain at 28 GHz (sparams) |
|---|---|---|---|---|
| bcs | bcs | 19.54 % | 8.42 dBm | 17.44 dB |
| wcs | bcs | 19.23 % | 8.22 dBm | 17.74 dB |
| bcs | wcs | 20.62 % | 8.53 dBm | 18.11 dB |

So the capacitors cost the point. With the cmims 10 % low the chain's response moves up.
Against slow_hot its gain peaks at 27.5 GHz instead of 25.5 GHz, its gain at 28 GHz falls from
18.4 to 17.4 dB (0.7 dB of it from the capacitors, by the table), and its least gain from 22 to
30 GHz from 16.5 to 13.5 dB. The driver then works harder for the same output: over the sweep its current rose from
4.54 to 6.86 mA, against 4.55 to 6.06 mA at slow_hot, and at −4.5 dBm of drive the stage drew
about 1.3 mW more from vcc for the same 8.1 dBm of output.

One cmim at a time at 1.22 times its area (its wcs value against the crossing's bcs), sparams
at the crossing, gain at 28 GHz against 17.44 dB: the low-pass's shunt cmim 18.12 dB, the
interstage's series cmim 17.70 dB, the output's series cmim 17.36 dB, the input's series cmim
17.41 dB. power28 at the crossing read 20.55 % with the shunt cmim so enlarged and 20.12 % with
the interstage cmim.

## Attempts

Each attempt was run with power28 (settled, every vcc current counted) at the crossing and, where
given, at slow_hot, and with sparams at the four locked corners. The ripple is the worst of the
four, against 3.82 dB (fast_cold) before; a change that made it more than a tenth worse would
not have been kept.

| # | change | peak PAE, crossing | peak PAE, slow_hot | worst ripple | outcome |
|---|---|---|---|---|---|
| 1 | driver damping 160 to 176 Ω | 19.78 % | not run | 3.97 dB (fast_cold) | short of 20 % |
| 2 | interstage cmim 218 to 256 fF | 20.08 % | 20.22 % | 3.88 dB (slow_cold) | met, with 0.1 point at the crossing, and slow_hot's ripple at 3.40 dB |
| 2b | the same and 176 Ω of damping | 20.32 % | 20.38 % | 4.02 dB (slow_cold) | not kept: less PAE at slow_hot than 3c and more ripple |
| 3a | low-pass shunt cmim 102 to 112 fF | 20.03 % | not run | 4.03 dB (fast_cold) | not kept |
| 3b | shunt cmim 112 fF, interstage cmim 240 fF | 20.46 % | 20.81 % | 3.51 dB (slow_cold) | met |
| 3c | shunt cmim 118 fF, interstage cmim 240 fF | 20.68 % | 20.95 % | 3.58 dB (fast_cold) | kept |

The larger interstage cmim moves the high-pass down, which lifts the low edge of the band at
the fast-capacitor corners and lowers the high edge at the slow ones. The larger shunt cmim
moves the low-pass's series resonance with TL1 from 83 to 77 GHz and brings the collector load
from 16.9 + j19.5 to 15.5 + j20.9 Ω at the crossing (17.2 + j20.8 to 15.7 + j22.2 Ω at tt),
which lifts the gain at 28 GHz at every corner. The three parts of the network (TL0, the
quarter-wave line and the low-pass) stay as they were apart from that one value.

## Fix

The interstage's series cmim is 12.6 um square (240 fF) and the low-pass's shunt cmim 8.8 um
square (118 fF). Both are in top/pa_chain.sp, outside the drawn core, so no layout changes. The
sparams figures of the fix at the locked corners (ripple 2.59 dB at tt, 3.06 dB at slow_hot,
3.46 dB at slow_cold and 3.58 dB at fast_cold) come from `signoff sim` runs of the same netlist
before the commit; the README and datasheet give the figures of the run that they name.
