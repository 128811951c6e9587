# Kickback on the comparator inputs

## Symptom

The first StrongARM had only 96 fF on each input. At the start of evaluation, both inputs dropped by about 90 mV, and the difference between them moved by more than the 9 mV signal within the first 0.5 ns.

## Cause

The input pair is 16 um2 a device for matching, so its channel charge is large. The two inputs are fed from very different source impedances: the reference tap sits under 3 kohm of the sense string, while the replica tap sits under 100 or 250 ohm and a tap switch. The common kick therefore recovered at two different rates, and the difference during regeneration was set by the kick, not by the sense pair.

## Fix

Both inputs now hold 1.35 pF of cap_cmim to vcc, and a 2.75 kohm rppd sits between the tap switches and the replica input. The two inputs then see about the same RC, so the kick stays common-mode. The sense network settles in about 4 ns, well inside the 50 ns reset phase.

The StrongARM now sits behind a static preamplifier (see comparator-offset.md), so its kick
reaches the inputs only through the preamplifier's gate-drain capacitance. The hold capacitors
and the matched source resistance stay as they are.
