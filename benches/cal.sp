kapa calibration loop: SAR in Icarus with the transistor-level core

.include top/kapa.sp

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

* clock, reset and range request through 50 ohm
* Clock edges sit 60 ns off the whole microseconds: an edge 25 ns into the vcc ramp stopped
* one mismatch sample with a time step too small.
vclk_src clk_src 0 pulse(0 {vdig} 60n 100p 100p 49.9n 100n)
rclk_src clk_src clk 50
vrst_src rst_src 0 pwl(0 0 2u 0 2.0001u {vdig})
rrst_src rst_src rst_n 50
vrange_src range_src 0 pwl(0 {vdig} 11.6u {vdig} 11.6001u 0)
rrange_src range_src range_hi 50

* macro with terminated rf ports
xkapa rf_in rf_out vcc vbias vdig iref clk rst_n range_hi cal_done cal_err 0 kapa
rf_in_term rf_in 0 50
rf_out_load rf_out 0 50

.control
* output-stage feed line
save l.xkapa.xcore.xchain.xnet.xtl0.l1#branch
save v(xkapa.b0) v(xkapa.b1) v(xkapa.b2) v(xkapa.b3) v(xkapa.b4) v(xkapa.b5)
+ v(xkapa.range_sel) v(cal_done) v(cal_err)
+ i(vcc_src) i(vbias_src) i(vdig_src) v(vcc_pin) v(vbias_pin) v(vdig_pin)
+ v(xkapa.xcore.xchain.xout.e1)
tran 1n 13u 0 1n

* output-stage quiescent current and CE voltage
* TL0 carries the whole collector current of the output units, from the QWT to the collector.
let iq = -i(l.xkapa.xcore.xchain.xnet.xtl0.l1)
let vce = v(xkapa.xcore.xchain.xout.e1)

* before calibration, reset code in each range
meas tran iq_pre_hi_a avg iq from=1.6u to=1.95u
meas tran t_lo when v(xkapa.range_sel)=0.6 fall=1 td=2u
let t_lo_from = t_lo + 0.8u
let t_lo_to = t_lo + 1.5u
meas tran iq_pre_lo_a avg iq from=$&t_lo_from to=$&t_lo_to

* after calibration, each range
meas tran iq_hi avg iq from=11u to=11.5u
meas tran iq_lo avg iq from=12.3u to=12.8u
meas tran vce_ce avg vce from=11u to=11.5u
let pdc = -(v(vcc_pin)*i(vcc_src) + v(vbias_pin)*i(vbias_src) + v(vdig_pin)*i(vdig_src))
meas tran pdc_hi avg pdc from=11u to=11.5u

* final codes from the buffered bits
let code_hi = 0
let code_lo = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran bit_hi find v(xkapa.b$bit) at=11.25u
  meas tran bit_lo find v(xkapa.b$bit) at=12.5u
  let code_hi = code_hi + weight*(bit_hi gt 0.6)
  let code_lo = code_lo + weight*(bit_lo gt 0.6)
  let weight = 2*weight
end
meas tran done_end find v(cal_done) at=12.9u
meas tran err_end find v(cal_err) at=12.9u

* figures
let iq_err_hi_pct = 100*(iq_hi/12m - 1)
let iq_err_lo_pct = 100*(iq_lo/4.8m - 1)
let iq_pre_hi_pct = 100*(iq_pre_hi_a/12m - 1)
let iq_pre_lo_pct = 100*(iq_pre_lo_a/4.8m - 1)
let iq_ratio_lo_pct = 100*iq_lo/iq_hi
let pdc_hi_mw = 1000*pdc_hi
let cal_done_end = done_end gt 0.6
let cal_err_end = err_end gt 0.6
echo "code_hi = $&code_hi"
echo "code_lo = $&code_lo"
echo "iq_err_hi_pct = $&iq_err_hi_pct"
echo "iq_err_lo_pct = $&iq_err_lo_pct"
echo "iq_pre_hi_pct = $&iq_pre_hi_pct"
echo "iq_pre_lo_pct = $&iq_pre_lo_pct"
echo "iq_ratio_lo_pct = $&iq_ratio_lo_pct"
echo "pdc_hi_mw = $&pdc_hi_mw"
echo "vce_ce = $&vce_ce"
echo "cal_done = $&cal_done_end"
echo "cal_err = $&cal_err_end"
.endc

.end
