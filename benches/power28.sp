kapa 28 GHz drive sweep, high range, at the trimmed code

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

* KLU, the sparse direct solver that orders the matrix once for its fill-in
* At fast_cold ngspice's own sparse solver first refused pivots in the extracted output stage
* (pivrel 1e-3, cured by 1e-5), and then, with the 35 ohm pad at the driver's input, chose an
* order with 35566 fill-ins against 8854: a 3 ns piece took 92 s against 17 s before the pad,
* and the whole run passed signoff's 50 minutes. KLU took 13 s over the same 3116 time points
* (6636 fill-ins), and the two records agree within 1e-8. This bench runs no .noise, which KLU
* does not serve.
.option pivrel=1e-5 klu

* supplies
vcc_src vcc_pin 0 {vdd}
rcc_src vcc_pin vcc 0.1
ccc_dec vcc 0 1n
vbias_src vbias_pin 0 {vbias}
rbias_src vbias_pin vbias 0.1
cbias_dec vbias 0 1n
vdig_src vdig_pin 0 {vdig}
rdig_src vdig_pin vdig 0.1
cdig_dec vdig 0 1n

* bias: code, range and replica switch through kit buffers, reference sink, comparator clock held low
vc0 c0 0 {vdig*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdig*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdig*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdig*(floor(code/32)-2*floor(code/64))}
vrs rs 0 {vdig*rsel}
xb0 b0 c0 vdig 0 sg13g2_buf_1
xb1 b1 c1 vdig 0 sg13g2_buf_1
xb2 b2 c2 vdig 0 sg13g2_buf_1
xb3 b3 c3 vdig 0 sg13g2_buf_1
xb4 b4 c4 vdig 0 sg13g2_buf_1
xb5 b5 c5 vdig 0 sg13g2_buf_1
xbrs range_sel rs vdig 0 sg13g2_buf_1
vro ro 0 {vdig*roff}
xbro rep_off ro vdig 0 sg13g2_buf_1
iref_src iref 0 dc 100u
vclk clk_src 0 0
rclk clk_src clk_cmp 50

* drive: 28 GHz carrier through 50 ohm, stepped with edges of about 18 ps
* Each step is held until the output power moves by less than 0.005 dB/ns. The stage's bias
* settles within about 1 ns, but the devices' self-heating (a thermal time constant near 5 ns
* in the kit's model) moves the output by up to 0.008 dB/ns 5 ns into a step, so the driven
* steps are held 6 to 8 ns. The post script prints each step's drift and time constant, and
* withholds a figure read at a step that moves more.
* The run ends at the first time point past end_ns (stop when, below), not on a stop time:
* the run at slow_hot with vbias at 2.625 V came within 4 fs of a 69 ns stop time after steps
* of 0.6 ps, and that last step and every cut of it failed to converge ("Timestep too small",
* time 6.9e-08, step 1.25e-24).
* Available power per step (dBm): -30 -24 -20 -16 -13.5 -11.5 -9.5 -7.5 -6 -4.5 -3
vcarrier carrier 0 sin(0 1 28e9)
* run time in ns, for the stop condition
brun run_ns 0 v = time*1e9

* end of the sweep
* A run with vdd above 1.25 vdig is one that the vcb_peak row adds at 1.575 V, which is read only
* up to 1 dB compression. It ends after the -6 dBm step, 60 ps before the next edge, where the
* envelope does not move yet. On the chain of the former drawn stage the latest step of 1 dB
* compression was -13.5 dBm (slow_hot); the redrawn stage has up to 2 dB less gain there, so the
* sweep keeps three more steps. Every corner moves vdd and vdig together and no row sets vdig. At
* fast_cold, whose own vdd is 1.575 V, both runs keep the whole sweep.
.param cut_sweep = {vdd > 1.25*vdig + 0.001}
bend end_ns 0 v = {cut_sweep ? 52.95 : 69}
bwhole whole_sweep 0 v = {1 - cut_sweep}
* The envelope is a sum of tanh steps (10 to 90 percent in about 18 ps), not a PWL source: a PWL
* corner is a breakpoint, where ngspice restarts its integration with a first-order step, and
* at 1.575 V at tt that restart failed to converge at the 45 ns corner ("Timestep too small",
* step 1.25e-24, on a CB device of the output stage), with 20, 100 or 200 ps edges alike.
benvelope envelope 0 v = 0.02 +
+ 0.009955*(1+tanh((time-3.01n)/8p)) +
+ 0.01167*(1+tanh((time-6.01n)/8p)) +
+ 0.018475*(1+tanh((time-10.01n)/8p)) +
+ 0.01675*(1+tanh((time-16.01n)/8p)) +
+ 0.0173*(1+tanh((time-22.01n)/8p)) +
+ 0.0218*(1+tanh((time-29.01n)/8p)) +
+ 0.0274*(1+tanh((time-37.01n)/8p)) +
+ 0.02515*(1+tanh((time-45.01n)/8p)) +
+ 0.02985*(1+tanh((time-53.01n)/8p)) +
+ 0.0355*(1+tanh((time-61.01n)/8p))
bsource source 0 v = v(carrier)*v(envelope)
rsource source rf_in 50

* macro core into 50 ohm
xcore rf_in rf_out vcc vbias vdig iref clk_cmp b0 b1 b2 b3 b4 b5 range_sel rep_off dec valid 0 kapa_core
rload rf_out 0 50

.control
set num_threads=1

* trim the code by successive approximation on the operating point
* A bit stays set while the replica side of the sense pair sits above the reference
* side, that is while the replica current is still below its target.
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
echo "code_hi = $codev"

* supply currents, output, collector, feed line and drive
save v(rf_out) v(source) v(envelope) v(run_ns) v(end_ns) v(whole_sweep) i(vcc_src) i(vbias_src) i(vdig_src)
save v(xcore.xchain.coll) v(xcore.vcas) v(xcore.xchain.ndrv) v(xcore.xchain.nbase)
save l.xcore.xchain.xnet.xtl0.l1#branch
save @q.xcore.xchain.xdrv.xq.qnpn13g2[ic]

* every output unit's CE base and collector, by the names that pa_out gives them in both views
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  save v(xcore.xchain.xout.xout.e{$unit}) v(xcore.xchain.xout.xout.b{$unit})
end

* replica current, from the body current of the sense pair's upper resistors in cal_comp
* Every replica unit's collector current flows through them. The units' own devices are named
* xr1/xqc on the schematic and xr1_xqc on the flat extraction, so a probe of them serves one
* view only.
save @n.xcore.xcomp.xrh0.nr1[ibody] @n.xcore.xcomp.xrh1.nr1[ibody] @n.xcore.xcomp.xrh2.nr1[ibody]

stop when v(run_ns) > v(end_ns)
tran 1p 70n 0 1p

* replica current, drawn from vcc through the sense pair
let irep = -(@n.xcore.xcomp.xrh0.nr1[ibody] + @n.xcore.xcomp.xrh1.nr1[ibody] + @n.xcore.xcomp.xrh2.nr1[ibody])

* largest collector-base voltage over the CE units at each instant
let vcb_ce = v(xcore.xchain.xout.xout.e1) - v(xcore.xchain.xout.xout.b1)
foreach unit 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let vcb_unit = v(xcore.xchain.xout.xout.e{$unit}) - v(xcore.xchain.xout.xout.b{$unit})
  let vcb_ce = vcb_ce + (vcb_unit - vcb_ce)*(vcb_unit gt vcb_ce)
end
let vcb_cb = v(xcore.xchain.coll) - v(xcore.vcas)
let vcb_drv = v(xcore.xchain.ndrv) - v(xcore.xchain.nbase)

* currents: driver, collector into the network, supplies
let idrv = @q.xcore.xchain.xdrv.xq.qnpn13g2[ic]
let icoll = -l.xcore.xchain.xnet.xtl0.l1#branch
let ivcc = -i(vcc_src)
let ivbias = -i(vbias_src)
let ivdig = -i(vdig_src)
let vcoll = v(xcore.xchain.coll)
let vbe_ce = v(xcore.xchain.xout.xout.b1)

wrdata power28.txt v(rf_out) v(source) v(envelope) ivcc irep idrv vcb_ce vcb_cb vcb_drv vcoll icoll vbe_ce ivbias ivdig v(whole_sweep)
.endc
.end
