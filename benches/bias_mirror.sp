kapa bias mirror alone: output-stage and driver currents in both ranges at one DAC code

.include passives/tline.sp
.include passives/coil.sp
.include blocks/pa_driver.sp
.include blocks/pa_out.sp
.include blocks/cas_bias.sp
.include blocks/bias_dac.sp
.include blocks/bias_mirror.sp
.include blocks/cal_comp.sp
.include top/pa_chain.sp

* the high range's trimmed code at tt (sparams bench, schematic)
.param code=25 rsel=1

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

* code and range through kit buffers, as the logic drives them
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

* DAC into the mirror under test
xdac vdig b0 b1 b2 b3 b4 b5 idac 0 bias_dac
xdut idac range_sel vb_out vb_drv vdig 0 bias_mirror

* driver on vb_drv: 50 ohm source through the chain's DC block and coil, vcc coil with damping
rsrc rf_in 0 50
xcin rf_in n1 cap_cmim w=20u l=20u
xlin n1 nbase coil l=100p
xdrv nbase ndrv vb_drv 0 pa_driver
xld vcc ndrv coil l=115p
xrdl vcc ndrv 0 rppd w=2u l=0.5u b=0

* output stage on vb_out with its cascode bias and the interstage's shunt coil at its input
* The collectors reach vcc through the class-E network into 50 ohm, the replica through the
* comparator's sense pair.
xcas vbias vcas 0 cas_bias
xlsh nin 0 coil l=100p
xout nin coll vcas vb_out vb_out rep 0 pa_stage
xnet coll rf_out vcc 0 class_e_net
rload rf_out 0 50
xcomp vcc vdig clk rep iref range_sel dec valid 0 cal_comp
rclk clk 0 50
iref_src iref 0 dc 100u
riref_src iref 0 100meg

.control
set num_threads=1

* operating point in each range at the same code
* TL0 carries the whole collector current of the output units, the driver's coil its collector's.
* The DAC's output is the channel current of its base source and of its six output switches.
foreach range 1 0
  alterparam rsel = $range
  reset
  op
  let idac = @n.xdac.xmbase.nsg13_lv_pmos[ids] + @n.xdac.xso0.nsg13_lv_pmos[ids]
  let idac = idac + @n.xdac.xso1.nsg13_lv_pmos[ids] + @n.xdac.xso2.nsg13_lv_pmos[ids]
  let idac = idac + @n.xdac.xso3.nsg13_lv_pmos[ids] + @n.xdac.xso4.nsg13_lv_pmos[ids]
  let idac = idac + @n.xdac.xso5.nsg13_lv_pmos[ids]
  let iq = -i(l.xnet.xtl0.l1)
  let idrv = i(l.xld.ls)
  let idac_ua = 1e6*idac
  let iq_ma = 1000*iq
  let idrv_ma = 1000*idrv
  let iq_gain = iq/idac
  let idrv_gain = idrv/idac
  let vb = v(vb_out)
  if $range = 1
    echo "idac_hi_ua = $&idac_ua"
    echo "iq_hi_ma = $&iq_ma"
    echo "iq_hi_per_idac = $&iq_gain"
    echo "idrv_hi_ma = $&idrv_ma"
    echo "idrv_hi_per_idac = $&idrv_gain"
    echo "vb_out_hi_v = $&vb"
    set iq_hi = "$&iq"
  else
    echo "idac_lo_ua = $&idac_ua"
    echo "iq_lo_ma = $&iq_ma"
    echo "iq_lo_per_idac = $&iq_gain"
    echo "idrv_lo_ma = $&idrv_ma"
    echo "vb_out_lo_v = $&vb"

    * low range over high range at the same code
    let ratio = 100*iq/$iq_hi
    echo "lo_hi_pct = $&ratio"
  end
end
.endc
.end
