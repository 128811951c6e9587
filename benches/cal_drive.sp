kapa drive at rf_in while the bias search runs: replica current at the trimmed code

* The search weighs the replica against iref with the replica fed from vb_out, which the
* output units share. The bench holds the replica on, as it is until cal_done, applies the
* largest drive of the top bench, and prints how far the replica current moves.

.include passives/tline.sp
.include passives/coil.sp
.include blocks/pa_driver.sp
.include blocks/pa_out.sp
.include blocks/cas_bias.sp
.include blocks/bias_dac.sp
.include blocks/bias_mirror.sp
.include blocks/cal_comp.sp
.include blocks/rep_switch.sp
.include top/pa_chain.sp
.include top/kapa_core.sp

.param code=32 rsel=1 roff=0

* pivots down to 1e-5 of their column's largest entry
* At fast_cold the sparse solver's default (1e-3) refused pivots in the extracted output stage
* and reordered the matrix at every step: a 3 ns run took 110 s against 32 s with 1e-5, over
* the same 4202 time points and 13663 iterations, and the two records agree within 1e-8.
.option pivrel=1e-5

* supplies and static bias inputs, as the model benches have them
.include benches/model/supplies.sp

* drive: -3 dBm available from 50 ohm, switched on 1 ns into the run with a 20 ps edge
vcarrier carrier 0 sin(0 1 28e9)
venvelope envelope 0 pwl(0n 0 1n 0 1.02n 0.4477)
* run time in ns: the run ends at the first time point past 6 ns, not on a stop time, where
* power28 once failed to converge on a last step of a few fs
brun run_ns 0 v = time*1e9
bsource source 0 v = v(carrier)*v(envelope)
rsource source rf_in 50

* macro core into 50 ohm
xcore rf_in rf_out vcc vbias vdig iref clk_cmp b0 b1 b2 b3 b4 b5 range_sel rep_off dec valid 0 kapa_core
rload rf_out 0 50

.control
set num_threads=1

* trim the code by successive approximation on the operating point, as power28 does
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
reset
echo "code_hi = $codev"

* the replica stays on: the search is still running when the drive arrives
save @n.xcore.xcomp.xrh0.nr1[ibody] @n.xcore.xcomp.xrh1.nr1[ibody] @n.xcore.xcomp.xrh2.nr1[ibody]
save v(envelope) v(rf_out) v(xcore.vb_out) v(xcore.vb_drv) v(run_ns)
stop when v(run_ns) > 6
tran 1p 7n 0 1p

* replica current, drawn from vcc through the sense pair, before the drive and over the
* last two nanoseconds of it, one nanosecond at a time
let irep = -(@n.xcore.xcomp.xrh0.nr1[ibody] + @n.xcore.xcomp.xrh1.nr1[ibody] + @n.xcore.xcomp.xrh2.nr1[ibody])
meas tran t_on when v(envelope)=0.2 rise=1
let t_end = time[length(time)-1]
let t_quiet = t_on - 0.5n
let t_mid = t_end - 1n
let t_early = t_end - 2n
meas tran irep_quiet avg irep from=0.2n to=$&t_quiet
meas tran irep_early avg irep from=$&t_early to=$&t_mid
meas tran irep_late avg irep from=$&t_mid to=$&t_end
meas tran vbdrv_quiet avg v(xcore.vb_drv) from=0.2n to=$&t_quiet
meas tran out_rms rms v(rf_out) from=$&t_mid to=$&t_end
let irep_change_pct = 100*(irep_late/irep_quiet - 1)
let irep_drift_pct_ns = 100*(irep_late - irep_early)/irep_quiet
let pout_search_dbm = 10*log10(out_rms*out_rms/50/1m)
echo "irep_change_pct = $&irep_change_pct"
echo "irep_drift_pct_ns = $&irep_drift_pct_ns"
echo "pout_search_dbm = $&pout_search_dbm"
.endc
.end
