# Operating point lost when the chain was split into subcircuits

## Symptom

For the model bench, pa_chain was split into an input stage (match and driver), an interstage
(driver load and high-pass) and the output stage, and kapa_core's bias blocks were moved into a
subcircuit of their own, so that the model's stage decks could place the same parts. The
circuit was unchanged. With both splits in place the whole chain's operating point at tt failed
at code 16 in the high range, a trial of the first search step: gmin stepping, source stepping
and the transient operating point all stopped, on an npn13G2 of the drawn mirror. The
search then read the failed points as "replica above target" and settled at code 14 instead
of 25.

## Cause

ngspice orders the matrix by the order in which it meets the devices, so the split changes the
pivot sequence and nothing else. Each split alone converged at code 16 (within 10 s, the same
comparator input to eight digits), and so did the unsplit netlist. The operating point of the
extracted core is therefore close to the edge of what the solver's default continuation
reaches at some codes. Which node sets that edge was not found.

## Fix

The splits were withdrawn, so the benches keep the netlist on which every corner and mismatch
sample of CI converged. The model's stage decks (benches/model/stages.sp) place pa_chain's
parts and values themselves, with a comment saying so. A slip in pa_chain that the stage decks
do not share then shows as a difference between the model and the chain, which the planted
fault coils_swapped uses.

## Still open

A search whose operating point fails reads the failure as a comparator decision. The benches'
operating-point searches (sparams, power28, model) then settle at a wrong code without an
error, and their figures rest on it. The model bench's ngspice logs are read for failures and
the bench stops on one. The other benches' logs are read by signoff.
