# Output power read before the bias settled

## Symptom

The top bench at slow_hot read 8.26 dBm at -3 dBm of available input power when the output was
taken over the 10 periods that end 1.5 ns after the drive starts. With 40 ns of drive, the same
run read 7.97 dBm at 2 ns, 7.23 dBm at 4 ns and 6.95 dBm from 8 ns on.

## Cause

Under large drive the output units' average base current rises, and the per-unit base ballast
(160 kΩ) and the mirror's output leg let the bias node fall, so the quiescent point moves down
with a time constant of about 2 ns. A reading within the first few nanoseconds of a drive step
sees the stage at its small-signal bias and overstates the saturated power by more than 1 dB.

## Fix

The top bench drives for 12 ns and reads the last 10 periods. A drive sweep must hold each step
at least that long before its reading.

## Later

The 12 ns settling came from the base ballast, which is now in the emitter
(doc/notes/output-dc-feed.md). The bias settles within about 1 ns, and what remains is the
devices' self-heating, with a thermal time constant near 5 ns in the kit's model. power28 and
top now hold each drive until the output moves by less than 0.005 dB/ns, print the drift and a
time constant, and withhold a figure that moves more.
