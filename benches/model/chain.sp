kapa model: the whole chain at the drive levels that the model is judged on, in one range

.include $ROOT/passives/tline.sp
.include $ROOT/passives/coil.sp
.include $ROOT/top/pa_chain.sp
.include $ROOT/top/kapa_core.sp
.include $ROOT/benches/model/supplies.sp

.param code=32 rsel=1 roff=0
* KLU: ngspice's own sparse solver can choose a pivot order that costs several times the
* factor time on this circuit (doc/notes/ci-run-time.md, power28 with the input pad).
.option pivrel=1e-5 klu

* drive: 28 GHz carrier through 50 ohm, stepped with 20 ps edges
vcarrier carrier 0 sin(0 1 28e9)
venvelope envelope 0 pwl(ENVELOPE)
bsource source 0 v = v(carrier)*v(envelope)
rsource source rf_in 50

* macro core into 50 ohm
xcore rf_in rf_out vcc vbias vdig iref clk_cmp b0 b1 b2 b3 b4 b5 range_sel rep_off dec valid 0 kapa_core
rload rf_out 0 50

.control
set num_threads=1
alterparam rsel = RANGE

* trim the code by successive approximation on the operating point
* A bit stays set while the replica side of the sense pair sits above the reference side, that
* is while the replica current is still below its target.
set codev = 0
foreach weight 32 16 8 4 2 1
  let trial = $codev + $weight
  set trialv = "$&trial"
  alterparam code = $trialv
  reset
  op
  if v(xcore.xcomp.ins) > v(iref)
    set codev = $trialv
  end
end
alterparam code = $codev

* switch the replica off, as the logic does once calibration is done
alterparam roff = 1
reset
echo "code = $codev"

save v(envelope) v(source) v(rf_out)
tran 1p TSTOP 0 1p
wrdata RECORD v(envelope) v(source) v(rf_out)
.endc
.end
