# Co-simulation stops at a clock edge

## Symptom

The cal bench stopped with "Timestep too small ... cause unrecorded" at a rising edge of the
10 MHz clock, while rst_n was still low and the logic changed no output. The time was always a
breakpoint of the clock source (or of a supply ramp that ended on a clock edge). The same deck
with the d_cosim instance replaced by plain XSPICE buffers ran through, so the failure needs the
co-simulation instance in the circuit.

## Cause

The d_cosim model declares itself irreversible, so ngspice can't back the logic out of a rejected
step. When the analog step ahead of a source breakpoint was large (5 ns or 10 ns maximum step),
the step that landed on the breakpoint was cut repeatedly down to the minimum. A maximum step of
1 ns never failed in the runs made (tt, with stand-in and transistor-level cores). The exact
mechanism inside ngspice was not traced.

## Fix

The bench runs `tran 1n 17u 0 1n`. The clock also starts 25 ns after time zero, so its edges never
coincide with the supply-ramp and reset breakpoints, which lie on whole microseconds. If the
failure comes back, reduce the maximum step first, and keep clock edges off other breakpoints.

## A clock edge on the start of the vcc ramp

The top bench at fast_cold stopped with "Timestep too small" at 1.025 us on the cascode-bias
follower, where a rising clock edge fell 25 ns after the start of the vcc ramp, with the follower
at its largest fault current (4.6 mA). Moving the clock's first edge to 60 ns, so that no edge
lies near a ramp corner, let the run through with the same supply sequence.
