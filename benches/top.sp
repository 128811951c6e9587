kapa whole macro: supply ramp, start-up calibration, then 28 GHz drive

.include top/kapa.sp

.param pin_dbm = -3
.param rf_amp = {2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}
.param rf_start = 18u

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

* 28 GHz drive from 50 ohm, switched on after the longest calibration
* A search that ends at a rail runs once more; one range searching twice ends near 17 us.
* The output is read over the last 10 periods of 20 ns of drive, because the stage's bias
* shifts under drive with a time constant of about 12 ns; the post script withholds the power
* while it still moves by more than 0.05 dB/ns.
vrf_src rf_src 0 sin(0 {rf_amp} 28g {rf_start})
rrf_src rf_src rf_in 50

xkapa rf_in rf_out vcc vbias vdig iref clk rst_n range_hi cal_done cal_err 0 kapa
rload rf_out 0 50

.control
* output-stage feed line and the cascode follower
save l.xkapa.xcore.xchain.xnet.xtl0.l1#branch
save @q.xkapa.xcore.xcascode.xqf.qnpn13g2[ic]
save v(rf_out) v(rf_src) v(cal_done) v(cal_err)
save v(xkapa.b0) v(xkapa.b1) v(xkapa.b2) v(xkapa.b3) v(xkapa.b4) v(xkapa.b5)
tran 1n 18.02u 0 1n

* end of calibration, which must come before the drive
let t_done = 1
meas tran t_done when v(cal_done)=0.6 rise=1
let t_last = 18u - 0.5u
if t_done > t_last
  echo "top: calibration did not finish before the drive"
  quit 1
end

* quiescent current after calibration
* TL0 carries the whole collector current of the output units, from the QWT to the collector.
let iq = -i(l.xkapa.xcore.xchain.xnet.xtl0.l1)
let iq_from = t_done + 0.3u
let iq_to = 18u - 50n
meas tran iq_cal avg iq from=$&iq_from to=$&iq_to
let iq_err_pct = 100*(iq_cal/12m - 1)

* follower current over the supply ramp
let ifollow = @q.xkapa.xcore.xcascode.xqf.qnpn13g2[ic]
meas tran ifollow_ramp max ifollow from=0 to=2.5u
let ifollow_max_ma = 1000*ifollow_ramp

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

echo "iq_err_pct = $&iq_err_pct"
echo "ifollow_max_ma = $&ifollow_max_ma"
echo "code = $&code"
echo "t_done_us = $&t_done_us"
echo "cal_err = $&cal_err_end"

* rf record for the post script
wrdata top_rf.txt v(rf_out) v(rf_src)
.endc

.end
