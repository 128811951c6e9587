# Supply current in the cal bench

## Symptom

Without decoupling at the supply pins, the average vdig current came out positive (17.5 mA into
the source) and pdc_hi_mw fell to 2.9 mW, against 24 mW with a smaller time step. The current of
vdig_src swung between +0.58 A and -0.40 A at each clock edge.

## Cause

The vdig net holds only the standard cells and a 0.1 ohm source resistor, so it has almost no
capacitance. The integration method then rings on that node, and the average of the ringing is
meaningless.

## Fix

Every supply pin has 1 nF of bench decoupling behind its 0.1 ohm source resistor. The power
figure averages the source currents over 1 us, so it includes the charge that the standard cells
draw at each edge.
