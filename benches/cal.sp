kapa calibration loop: SAR in Icarus with the transistor-level core

.include top/kapa.sp

* Gear integration
* The trapezoidal rule, taken for mismatch sample 6 on the base-ballasted stage
* (doc/notes/cal-ramp-timestep.md), stopped sample 24 of the emitter-ballasted stage at 5.46 us
* on a mirror reference as the DAC stepped. Gear passes both (doc/notes/cal-sample24-timestep.md).
* KLU: at tt, with two mismatch samples, every figure read the same to every digit as with
* ngspice's own sparse solver, in 22 % less CPU time.
.option method=gear klu

* supplies, vbias first and vcc last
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

* clock and reset through 50 ohm
* Clock edges sit 60 ns off the whole microseconds: an edge 25 ns into the vcc ramp stopped
* one mismatch sample with a time step too small.
vclk_src clk_src 0 pulse(0 {vdig} 60n 100p 100p 49.9n 100n)
rclk_src clk_src clk 50
vrst_src rst_src 0 pwl(0 0 2u 0 2.0001u {vdig})
rrst_src rst_src rst_n 50

* host logic on its own supply, so that pdc counts the macro alone
vhost_src host_pin 0 pwl(0 0 1u {vdig})
rhost_src host_pin vhost 0.1
chost_dec vhost 0 1n

* host: request the low range about 0.8 us after cal_done
* The request follows cal_done through an RC of about 1.2 us, so the high range is measured
* after every retry the search takes and the run ends as early as the calibration allows.
xhost_done done_buf cal_done vhost 0 sg13g2_buf_1
xhost_r1 done_buf done_rc 0 rppd w=0.5u l=276u b=0
xhost_c1 done_rc 0 cap_cmim w=75u l=75u
xhost_i1 req_a done_rc vhost 0 sg13g2_inv_1
xhost_i2 req_b req_a vhost 0 sg13g2_inv_1
xhost_i3 req_n req_b vhost 0 sg13g2_inv_1
rrange_src req_n range_hi 50

* host: end of the run about 2.5 us after cal_done, three times the request's RC
xhost_r2 done_buf end_rc 0 rppd w=0.5u l=828u b=0
xhost_c2 end_rc 0 cap_cmim w=75u l=75u

* macro with terminated rf ports
xkapa rf_in rf_out vcc vbias vdig iref clk rst_n range_hi cal_done cal_err 0 kapa
rf_in_term rf_in 0 50
rf_out_load rf_out 0 50

.control
* output-stage feed line
save l.xkapa.xcore.xchain.xnet.xtl0.l1#branch
save v(xkapa.b0) v(xkapa.b1) v(xkapa.b2) v(xkapa.b3) v(xkapa.b4) v(xkapa.b5)
+ v(xkapa.range_sel) v(cal_done) v(cal_err) v(rst_n) v(range_hi) v(vdig) v(end_rc)
+ i(vcc_src) i(vbias_src) i(vdig_src) v(vcc_pin) v(vbias_pin) v(vdig_pin)
+ v(xkapa.xcore.xchain.xout.xout.e1)

* run until the host's end of run, or to the worst case
* The worst case searches each range twice: 150 clock cycles after reset, done by 17.1 us.
stop when v(end_rc) > 0.6
tran 1n 21u 0 1n

* output-stage quiescent current and CE voltage
* TL0 carries the whole collector current of the output units, from the QWT to the collector.
let iq = -i(l.xkapa.xcore.xchain.xnet.xtl0.l1)
let vce = v(xkapa.xcore.xchain.xout.xout.e1)
let pdc = -(v(vcc_pin)*i(vcc_src) + v(vbias_pin)*i(vbias_src) + v(vdig_pin)*i(vdig_src))
let half = vecmax(v(vdig))/2
let t_end = time[length(time)-1]

* before calibration, reset code in the high range: from reset release to the first trial
* Each event below is looked for only once a min or max shows that it happened, so no measure
* fails when the calibration stalls.
meas tran t_rst when v(rst_n)=$&half rise=1
meas tran b4_max_hi max v(xkapa.b4) from=$&t_rst
if b4_max_hi gt half
  meas tran t_first_hi when v(xkapa.b4)=$&half rise=1 td=$&t_rst
  meas tran iq_pre_hi_a avg iq from=$&t_rst to=$&t_first_hi
  let iq_pre_hi_pct = 100*(iq_pre_hi_a/12m - 1)
  echo "iq_pre_hi_pct = $&iq_pre_hi_pct"
end

* before calibration, reset code in the low range: second half of the range settling
meas tran sel_min_lo min v(xkapa.range_sel) from=$&t_rst
if sel_min_lo lt half
  meas tran t_lo when v(xkapa.range_sel)=$&half fall=1 td=$&t_rst
  let t_lo_settled = t_lo + 20n
  meas tran b4_max_lo max v(xkapa.b4) from=$&t_lo_settled
  if b4_max_lo gt half
    meas tran t_first_lo when v(xkapa.b4)=$&half rise=1 td=$&t_lo
    let t_pre_lo_from = (t_lo + t_first_lo)/2
    meas tran iq_pre_lo_a avg iq from=$&t_pre_lo_from to=$&t_first_lo
    let iq_pre_lo_pct = 100*(iq_pre_lo_a/5.6471m - 1)
    echo "iq_pre_lo_pct = $&iq_pre_lo_pct"
  end
end

* after calibration: the high range until the request, the low range once range_sel follows
let t_done = 0
let t_req = 0
let t_sel = 0
meas tran done_max max v(cal_done) from=$&t_rst
if done_max gt half
  meas tran t_done when v(cal_done)=$&half rise=1 td=$&t_rst
  meas tran req_min min v(range_hi) from=$&t_done
  if req_min lt half
    meas tran t_req when v(range_hi)=$&half fall=1 td=$&t_done
    meas tran sel_min_req min v(xkapa.range_sel) from=$&t_req
    if sel_min_req lt half
      meas tran t_sel when v(xkapa.range_sel)=$&half fall=1 td=$&t_req
    end
  end
end
let finished = (t_sel gt 0) * (t_end gt t_sel)

if finished
  * windows: the second half of each settled stretch
  let t_hi_from = (t_done + t_req)/2
  let t_lo_from = (t_sel + t_end)/2
  let t_hi_mid = (t_hi_from + t_req)/2
  let t_lo_mid = (t_lo_from + t_end)/2
  meas tran iq_hi avg iq from=$&t_hi_from to=$&t_req
  meas tran iq_lo avg iq from=$&t_lo_from
  meas tran vce_ce avg vce from=$&t_hi_from to=$&t_req
  meas tran pdc_hi avg pdc from=$&t_hi_from to=$&t_req

  * trimmed codes from the buffered bits
  let code_hi = 0
  let code_lo = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    meas tran bit_hi find v(xkapa.b$bit) at=$&t_hi_mid
    meas tran bit_lo find v(xkapa.b$bit) at=$&t_lo_mid
    let code_hi = code_hi + weight*(bit_hi gt half)
    let code_lo = code_lo + weight*(bit_lo gt half)
    let weight = 2*weight
  end

  * figures, against 12 mA high and 12 mA * 100/212.5 low (the sense string's ratio)
  let iq_err_hi_pct = 100*(iq_hi/12m - 1)
  let iq_err_lo_pct = 100*(iq_lo/5.6471m - 1)
  let iq_ratio_lo_pct = 100*iq_lo/iq_hi
  let pdc_hi_mw = 1000*pdc_hi
  let t_done_us = 1e6*t_done

  * least distance of either trimmed code from code 0 or 63
  let top_hi = 63 - code_hi
  let top_lo = 63 - code_lo
  compose margins values $&code_hi $&code_lo $&top_hi $&top_lo
  let code_margin = vecmin(margins)
  echo "code_hi = $&code_hi"
  echo "code_lo = $&code_lo"
  echo "code_margin = $&code_margin"
  echo "iq_err_hi_pct = $&iq_err_hi_pct"
  echo "iq_err_lo_pct = $&iq_err_lo_pct"
  echo "iq_ratio_lo_pct = $&iq_ratio_lo_pct"
  echo "pdc_hi_mw = $&pdc_hi_mw"
  echo "vce_ce = $&vce_ce"
  echo "t_done_us = $&t_done_us"
else
  * no figure after calibration, so that every row that needs one fails
  let t_end_us = 1e6*t_end
  echo "calibration unfinished: cal_done, the range_hi request or range_sel did not follow by $&t_end_us us"
end

* status at the end of the run
let last = length(time) - 1
let cal_done_end = v(cal_done)[last] gt half
let cal_err_end = v(cal_err)[last] gt half
echo "cal_done = $&cal_done_end"
echo "cal_err = $&cal_err_end"
.endc

.end
