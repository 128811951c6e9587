# Gain peaking below the band

## Symptom

With the Nx=2 output units, the sparams bench at tt showed S21 peaking at 24 GHz (32.7 dB), a
second peak of 30.4 dB at 10 GHz, and an input return loss of only 2 dB at 22 GHz. The ripple
from 22 to 30 GHz was 3.7 dB at tt and 4.8 dB at slow_hot.

## Cause

A scratch copy of the sparams deck printed the node voltages along the chain. Two sections
set the shape:

* The interstage's 200 pH shunt coil resonated with the output stage's input capacitance
  (about 1.2 pF through the units' cmims) at 10 GHz, where the devices have 9 to 10 dB more
  gain a stage than at 28 GHz.
* The driver's 150 pH coil, with the interstage, peaked the driver's gain at 24 to 26 GHz.

A shunt resistor across the interstage flattened the gain, but it made the low range's gain
at 28 GHz 7.1 to 7.4 dB below the high range's. With a fixed resistive load the output stage
is driven as a transconductance, which falls with the low range's current; the lightly
loaded interstage had partly made up for that.

## Fix

The interstage is a 216 fF series cmim, a 12 ohm series rppd and a 100 pH shunt coil, and the
driver's coil is 115 pH. The series resistor lowers the section's Q without loading the
output stage's input, so the low range detunes it less. TL0 was set afterwards for power (see
the note on collector loading). The sparams bench then gives, on the schematic:

| corner | peak (GHz) | ripple 22 to 30 GHz (dB) | largest gain outside 15 to 40 GHz (dB) | least gain in band (dB) |
|---|---|---|---|---|
| tt | 28.5 | 2.1 | 21.8 | 24.0 |

The largest gain outside 15 to 40 GHz now lies just above 40 GHz on the falling slope; at
10 GHz the gain is about 6 dB.
