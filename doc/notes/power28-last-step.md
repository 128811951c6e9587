# power28 stopped on its last time step

## Symptom

In the CI runs of commits 76712d7 and d6cee61, power28 at slow_hot with vbias at 2.625 V (the
psat_vbias_hi row) ended with "doAnalyses: TRAN: Timestep too small; time = 6.9e-08,
timestep = 1.25e-24: trouble with xcore.xchain.xout.xu25_xqc", which voids the run, so the row
had no value. It did so with ngspice's sparse solver and with KLU alike. Every other power28
run of those commits ended.

## Cause

The record's last accepted point lay at 68.9999961 ns, 3.9 fs before the 69 ns stop time,
after steps of about 0.6 ps. The last step, 150 times shorter than the one before it, did not
converge, nor did any cut of it. The same deck with the stop time at 69.1 ns or 69.0003 ns
ended cleanly, so the failure is the chance of where the steps land before the stop time, not
a state of the circuit.

## Fix

power28 and cal_drive end at the first time point past their run time (stop when, on a node
that carries the time in ns), with the stop time of the analysis 1 ns later, so no step is cut
short to land on it. Removing the last pwl point at 69 ns, tried first, did not help. The
rerun at slow_hot ended at all three of its settings and gave psat_vbias_hi 8.80 dBm; psat_hi
and pae_hi read as before (8.631 dBm, 22.15 %).

## A failed restart at an envelope corner

The CI run of commit 7a0970f (the 300 pH input coil) stopped power28 at tt with vcc at
1.575 V: "Timestep too small" at exactly 45 ns, step 1.25e-24, on a CB device of the output
stage (xu25_xqc), so vcb_peak had no value at tt. 45 ns is a corner of the envelope's PWL
source, the start of the step from −7.5 to −6 dBm. A PWL corner is a breakpoint, where ngspice
cuts the step and restarts the integration at first order; that restart failed to converge.
The same deck failed at the same time with its edges lengthened to 100 and 200 ps (the corner
stays), and with itl4 raised from 10 to 50.

The envelope is now a sum of tanh steps (time constant 8 ps, about 18 ps from 10 to 90 %),
which sets no breakpoint. That deck ran through; its figures were psat 10.69 dBm, peak PAE
27.98 % and vcb_max 1.131 V, every step settled within 0.0020 dB/ns.

power28_post.py took the end of each step as the first moving point of each edge, but started
a new edge whenever a moving point lay 50 ps after the edge's first one, so an edge longer than
50 ps counted as two steps ("a drive step is shorter than the measuring window"). An edge is
now a run of moving points with no gap over 50 ps, and a test checks edges of 0.02, 8 and
20 ps time constant.
