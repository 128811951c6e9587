kapa cascode base bias: follower step response

.include blocks/cas_bias.sp

* supplies
vbias_src vbias 0 {vbias}
vcc_src vcc 0 {vdd}

* device under test
xdut vbias vcas 0 cas_bias

* cascode load: 20 CB units (16 output, 4 replica) over CE units
* The CE bases share one diode reference at 0.75 mA, the high-range unit current.
iref_ce 0 bce dc 0.75m
xqref bce bce 0 0 npn13G2 Nx=2
.subckt cascode_unit vcc vcas bce e
xqcb vcc vcas e 0 npn13G2 Nx=2
xqce e bce 0 0 npn13G2 Nx=2
.ends cascode_unit
xu1 vcc vcas bce e1 cascode_unit
xu2 vcc vcas bce e2 cascode_unit
xu3 vcc vcas bce e3 cascode_unit
xu4 vcc vcas bce e4 cascode_unit
xu5 vcc vcas bce e5 cascode_unit
xu6 vcc vcas bce e6 cascode_unit
xu7 vcc vcas bce e7 cascode_unit
xu8 vcc vcas bce e8 cascode_unit
xu9 vcc vcas bce e9 cascode_unit
xu10 vcc vcas bce e10 cascode_unit
xu11 vcc vcas bce e11 cascode_unit
xu12 vcc vcas bce e12 cascode_unit
xu13 vcc vcas bce e13 cascode_unit
xu14 vcc vcas bce e14 cascode_unit
xu15 vcc vcas bce e15 cascode_unit
xu16 vcc vcas bce e16 cascode_unit
xu17 vcc vcas bce e17 cascode_unit
xu18 vcc vcas bce e18 cascode_unit
xu19 vcc vcas bce e19 cascode_unit
xu20 vcc vcas bce e20 cascode_unit

* CB base bypass as placed in the output stage
xcbyp vcas 0 cap_cmim w=40u l=40u

* estimated wire load
cwire_vcas vcas 0 20f

* reverse CB base current step, 0.8 mA, 1 ns edge, Norton source of 20 kohm
istep 0 vcas pulse(0 0.8m 100n 1n 1n 1 2)
rstep vcas 0 20k

.control
save v(vcas) v(e1) v(vbias) v(xdut.ne) v(xdut.nc) i(vbias_src) @q.xdut.xqf.qnpn13g2[ic]
tran 0.05n 400n

* DC figures before the step
meas tran vcas_dc find v(vcas) at=95n
echo "vcas = $&vcas_dc"
meas tran vce_ce find v(e1) at=95n
let vbe_cb = vcas_dc - vce_ce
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
