# Whole-macro bench slow at slow_hot

## Symptom

The top bench did not finish at slow_hot within its 50 minutes in CI, while tt, slow_cold and
fast_cold took about 17 minutes and the cal bench at slow_hot took about 2 minutes.

## Cause

The slow interval is the supply ramp, not the 28 GHz drive. Run alone on the same slow_hot
netlist, the first 4 us took 3308 s of CPU (143231 time points) with the top bench's ramps
(vdig from 0.3 to 1.3 us, vcc from 1 to 2 us, reset released at 1.95 us), and 114 s with the cal
bench's ramps (vbias and vdig from 0 to 1 us, vcc from 0.5 to 1.5 us, reset released at 2 us).
The same ramps without the RF source's delayed sine were not run to the end, so the node that
forces the small steps has not been located.

## Fix

The top bench takes the cal bench's ramps, which still bring vbias up before vcc and release
reset after every supply has settled. The cause of the small steps under the old order is still
open, and it matters because a host may ramp the supplies that way.

## Result

With the new ramps, `signoff sim signoff/kapa.toml top --corner slow_hot` took 1012 s, and
calibration ended at 10.36 us with code 55 and a quiescent-current error of +0.84 % (schematic
pa_out, extracted driver, DAC and mirror).
