# Line model dropped the collector supply

## Symptom

In the first 28 GHz drive sweep the output stage saturated near 9.4 dBm at tt. The collector
sat about 0.14 V below vcc at full drive, although no resistor lies in its DC path.

## Cause

The first lumped line put its whole series loss in a fixed resistor per section, sized for a Q
of 15 at 28 GHz. That resistance is also the line's DC resistance. The quarter-wave feed (60 ohm)
and TL0 (80 ohm, 31 degrees) then carried the collector current through about 9 ohm, which took
0.16 V from a 1.5 V supply and about 2.5 mW from the PA. A metal line of that length has a DC
resistance far below its 28 GHz loss resistance, because of the skin effect.

## Fix

Each section of passives/tline.sp now keeps a tenth of its loss as a DC resistor and puts the
rest in a resistor bypassed by an inductor below about 3 GHz. The Q stays 15 at 28 GHz. The coil
model in passives/coil.sp follows the same scheme. Saturated power at tt rose by about 0.6 dB to
10.0 dBm.
