# Operating point lost on the mirror's shorted npn dummies

## Symptom

In the CI run of commit d8f5c47, power28 at slow_hot with vcc at 1.575 V and with vbias at
2.625 V failed with "Transient op failed, timestep too small", with the trouble on
xcore.xmirror.x198. Gmin stepping and source stepping had failed before it. The operating-point
search read the failed trials as decisions and settled at code 31, where slow_hot's code lies
near 54, so vcb_peak and psat_vbias_hi had no value there and the configuration failed.

The same device stopped the operating point at tt, code 16, when pa_chain and kapa_core were
split into smaller subcircuits for the model's stage decks, although each split alone, and the
unsplit netlist, converged there.

## Cause

x198 and x199 are npn13G2 dummies of the drawn mirror with collector, base, emitter and
substrate on gnd. scripts/reduce_extracted.py, which makes the mirror's netlist for the macro's
benches, left out shorted MOS dummies but kept these. They carry no current, but ngspice printed
"The temperature limiting function received NaN" for their self-heating, and the solver then
failed to converge, or converged, depending on the order of the devices in the matrix.

## Fix

reduce_extracted.py now also leaves out every npn13G2 whose collector, base and emitter share
one net, as LVS compares them. With the same slow_hot deck at 1.575 V the operating point at
code 32 converged (comparator input 1.29995 V) where it had failed. The mirror's own
configuration still simulates its whole extraction with the dummies.

The split of pa_chain and kapa_core was withdrawn before the cause was found and was not tried
again. The model's stage decks (benches/model/stages.sp) place pa_chain's parts and values
themselves, with a comment saying so, so a slip in pa_chain alone shows as a difference between
the model and the chain. The planted fault coils_swapped was first judged on that difference
(model_err); it is now judged on the chain's own gain (gain_hi, from sparams), which it moves
from about 18 to about 5 dB at slow_hot.

## Still open

A search whose operating point fails reads the failure as a comparator decision. signoff voids
such a run of sparams and power28 on ngspice's error, and the model bench stops on any error in
its ngspice logs, so neither gives a figure from a wrong code.
