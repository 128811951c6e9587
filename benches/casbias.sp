kapa cascode base bias: follower step response

.include passives/tline.sp
.include passives/coil.sp
.include blocks/pa_driver.sp
.include blocks/pa_out.sp
.include blocks/cas_bias.sp
.include blocks/bias_dac.sp
.include blocks/bias_mirror.sp
.include blocks/cal_comp.sp
.include top/pa_chain.sp

.param code=20

* supplies
vbias_src vbias_pin 0 {vbias}
rbias_src vbias_pin vbias 0.1
vcc_src vcc_pin 0 {vdd}
rcc_src vcc_pin vcc 0.1
vdig_src vdig_pin 0 {vdig}
rdig_src vdig_pin vdig 0.1
cbias_dec vbias 0 1n
ccc_dec vcc 0 1n
cdig_dec vdig 0 1n

* code near the calibrated one, high range, through kit buffers
vc0 c0 0 {vdig*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdig*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdig*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdig*(floor(code/32)-2*floor(code/64))}
vrs rs 0 {vdig}
xb0 b0 c0 vdig 0 sg13g2_buf_1
xb1 b1 c1 vdig 0 sg13g2_buf_1
xb2 b2 c2 vdig 0 sg13g2_buf_1
xb3 b3 c3 vdig 0 sg13g2_buf_1
xb4 b4 c4 vdig 0 sg13g2_buf_1
xb5 b5 c5 vdig 0 sg13g2_buf_1
xbrs range_sel rs vdig 0 sg13g2_buf_1

* device under test
xdut vbias vcas 0 cas_bias

* cascode load: the output stage with its bias, network and sense pair
xdac vdig b0 b1 b2 b3 b4 b5 idac 0 bias_dac
xmirror idac range_sel vb_out vb_drv vdig 0 bias_mirror
xdrv drv_in drv_out vb_drv 0 pa_driver
xld vcc drv_out coil l=150p
xstage nin coll vcas vb_out vb_out rep 0 pa_stage
rnin nin 0 50
xnet coll rf_out vcc 0 class_e_net
rload rf_out 0 50
xcomp vcc vdig clk rep iref range_sel dec valid 0 cal_comp
rclk clk 0 50
iref_src iref 0 dc 100u
riref_src iref 0 100meg

* estimated wire load
cwire_vcas vcas 0 20f

* reverse CB base current step, 0.8 mA, 1 ns edge, Norton source of 20 kohm
istep 0 vcas pulse(0 0.8m 100n 1n 1n 1 2)
rstep vcas 0 20k

.control
save v(vcas) v(xstage.xout.e1) v(xstage.xout.em1) v(vbias) v(xdut.ne) v(xdut.nc) i(vbias_src) @q.xdut.xqf.qnpn13g2[ic]
* Steps of up to 0.2 ns: at tt the five runs read the same DC figures to every digit as at the
* former 0.05 ns limit, the overshoot within 0.004 points and the settling within 0.02 ns, in a
* third of the CPU time.
tran 0.05n 400n 0 0.2n

* DC figures before the step
meas tran vcas_dc find v(vcas) at=95n
echo "vcas = $&vcas_dc"
meas tran vce_ce find v(xstage.xout.e1) at=95n
meas tran vem1 find v(xstage.xout.em1) at=95n
let vce_device = vce_ce - vem1
let vbe_cb = vcas_dc - vce_ce
echo "vce_device = $&vce_device"
echo "vbe_cb = $&vbe_cb"
meas tran vne find v(xdut.ne) at=95n
meas tran vnc find v(xdut.nc) at=95n
meas tran ivbias find i(vbias_src) at=95n
meas tran ifol find @q.xdut.xqf.qnpn13g2[ic] at=95n
let vce_fol = vnc - vne
let ifol_ma = 1000*ifol
let pvbias_mw = -1000*ivbias*v(vbias)[0]
echo "vce_fol = $&vce_fol"
echo "ifol_ma = $&ifol_ma"
echo "pvbias_mw = $&pvbias_mw"

* step figures
meas tran vfinal avg v(vcas) from=350n to=400n
meas tran vpeak max v(vcas) from=100n to=400n
let dv = vfinal - vcas_dc
let vcas_step_mv = 1000*dv
let overshoot_pct = 100*(vpeak - vfinal)/dv
echo "vcas_step_mv = $&vcas_step_mv"
echo "overshoot_pct = $&overshoot_pct"
let band = 0.02*dv
let err = abs(v(vcas) - vfinal)
meas tran tset when err=band cross=LAST
let settle_ns = 1e9*(tset - 100n)
echo "settle_ns = $&settle_ns"
.endc

.end
