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
