kapa whole macro: supply ramp, start-up calibration, then 28 GHz drive

.include top/kapa.sp

.param pin_dbm = -3
.param rf_amp = {2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}
.param quiet_ns = 825
.param drive_ns = 15

* KLU: at tt the run read the same calibration to every digit and main within 0.002 dB as with
* ngspice's own sparse solver, in 36 % less CPU time.
.option klu

* supplies, vbias and vdig first and vcc last, as in the cal bench
* With vdig ramped from 0.3 to 1.3 us and vcc from 1 to 2 us, the first 4 us at slow_hot took
* 3308 s against 114 s with this order (doc/notes/top-ramp-order.md).
vbias_src vbias_pin 0 pwl(0 0 1u {vbias})
rbias_src vbias_pin vbias 0.1
vdig_src vdig_pin 0 pwl(0 0 1u {vdig})
rdig_src vdig_pin vdig 0.1
vcc_src vcc_pin 0 pwl(0 0 0.5u 0 1.5u {vdd})
rcc_src vcc_pin vcc 0.1

* supply decoupling
cbias_dec vbias 0 1n
cdig_dec vdig 0 1n
ccc_dec vcc 0 1n

* reference current sink
iref_src iref 0 dc 100u
riref_src iref 0 100meg

* reset released 0.5 us after vcc has settled
* Clock edges sit 60 ns off the whole microseconds, because an edge on the start of the vcc
* ramp stopped the fast_cold run with the follower at its largest fault current.
vclk_src clk_src 0 pulse(0 {vdig} 60n 100p 100p 49.9n 100n)
rclk_src clk_src clk 50
vrst_src rst_src 0 pwl(0 0 2u 0 2.0001u {vdig})
rrst_src rst_src rst_n 50
vrange_src range_src 0 dc {vdig}
rrange_src range_src range_hi 50

* drive timer: 1 V for every ns since cal_done
* The 1 Gohm leak only gives the operating point a DC path, and loses 0.1 % over a microsecond.
btimer 0 drive_timer i = 0.5m*(1 + tanh((v(cal_done) - {vdig/2})/20m))
ctimer drive_timer 0 1p
rtimer drive_timer 0 1g

* drive gate, quiet_ns after cal_done with a 20 ps edge
* In the CI run of d8161e6 the output settled with a time constant of 1.2 to 1.55 ns and read
* the same within 0.003 dB after 10, 15 and 30 ns of drive at every corner; a clock edge falls
* 25 ns into the drive and moved the output by up to 0.012 dB/ns there, so the reading at
* 15 ns sits between clock edges.
* The quiet stretch holds the quiescent-current window. It is not a whole number of clock
* periods, so that the edge falls midway between two clock edges. The bridges give the edge
* its own breakpoints; a smooth function of the timer was stepped over in one 1 ns step.
a_gate_in [drive_timer] [drive_on] gate_in
.model gate_in adc_bridge in_low={quiet_ns} in_high={quiet_ns} rise_delay=10p fall_delay=10p
a_gate_out [drive_on] [drive_gate] gate_out
.model gate_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p

* share of the drive time done, counted from the gate, which ends the run at 1
* The gate can follow the timer by up to one 1 ns step, so the drive is timed on its own.
bdrive_clock 0 drive_time i = 1m*v(drive_gate)
cdrive_time drive_time 0 1p
rdrive_time drive_time 0 1g
bdrive_end drive_end 0 v = v(drive_time)/{drive_ns}

* 28 GHz drive from 50 ohm
brf_src rf_emf 0 v = {rf_amp}*v(drive_gate)*sin(2*3.141592653589793*28e9*time)
rrf_src rf_emf rf_in 50

xkapa rf_in rf_out vcc vbias vdig iref clk rst_n range_hi cal_done cal_err 0 kapa
rload rf_out 0 50

.control
* output-stage feed line and the cascode follower
save l.xkapa.xcore.xchain.xnet.xtl0.l1#branch
save @q.xkapa.xcore.xcascode.xqf.qnpn13g2[ic]
save v(rf_out) v(rf_emf) v(cal_done) v(cal_err) v(drive_gate) v(drive_end)
save v(xkapa.b0) v(xkapa.b1) v(xkapa.b2) v(xkapa.b3) v(xkapa.b4) v(xkapa.b5)

* run until drive_ns of drive, or to the worst case
* The worst case searches each range twice and is done by 17.1 us; raise the stop time with
* quiet_ns and drive_ns.
stop when v(drive_end) > 1
tran 1n 18.2u 0 1n
let t_end = time[length(time)-1]
let t_end_us = 1e6*t_end

* follower current over the supply ramp
let ifollow = @q.xkapa.xcore.xcascode.xqf.qnpn13g2[ic]
meas tran ifollow_ramp max ifollow from=0 to=2.5u
let ifollow_max_ma = 1000*ifollow_ramp
echo "ifollow_max_ma = $&ifollow_max_ma"

* end of calibration and start of the drive
* Each event is looked for only once a max shows that it happened, so no measure fails when
* the calibration stalls.
let t_done = 0
let t_drive = 0
meas tran done_max max v(cal_done)
if done_max gt 0.6
  meas tran t_done when v(cal_done)=0.6 rise=1
  meas tran gate_max max v(drive_gate)
  if gate_max gt 0.5
    meas tran t_drive when v(drive_gate)=0.5 rise=1
  end
end

if t_drive gt 0
  * quiescent current in the second half of the quiet stretch
  * TL0 carries the whole collector current of the output units, from the QWT to the collector.
  let iq = -i(l.xkapa.xcore.xchain.xnet.xtl0.l1)
  let iq_from = t_done + (t_drive - t_done)/2
  let iq_to = t_drive - 10n
  meas tran iq_cal avg iq from=$&iq_from to=$&iq_to
  let iq_err_pct = 100*(iq_cal/12m - 1)

  * calibration state and code, just before the drive
  meas tran err_end find v(cal_err) at=$&iq_to
  let cal_err_end = err_end gt 0.6
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran level find v(xkapa.b$bit) at=$&iq_to
    let code = code + weight*(level gt 0.6)
    let weight = 2*weight
  end
  let t_done_us = 1e6*t_done
  let drive_run_ns = 1e9*(t_end - t_drive)

  echo "iq_err_pct = $&iq_err_pct"
  echo "code = $&code"
  echo "t_done_us = $&t_done_us"
  echo "cal_err = $&cal_err_end"
  echo "drive_run_ns = $&drive_run_ns"
else
  * no figure after calibration, so that every row that needs one fails
  echo "top: calibration unfinished: cal_done or the drive did not follow by $&t_end_us us"
end

* rf record for the post script, with the share of the drive time done
wrdata top_rf.txt v(rf_out) v(rf_emf) v(drive_end)
.endc

.end
