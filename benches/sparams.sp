kapa S-parameters, both ranges, at the trimmed code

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

* bias: code and range through kit buffers, reference sink, comparator clock held low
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

* macro core between 50 ohm ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xcore rf_in rf_out vcc vbias vdig iref clk_cmp b0 b1 b2 b3 b4 b5 range_sel rep_off dec valid 0 kapa_core

* class-E network alone, driven from the collector side
inet 0 coll_t dc 0 ac 0
xnet coll_t out_t vcc_t 0 class_e_net
vnet_vcc vcc_t 0 0
rnet_load out_t 0 50

.control
set num_threads=1

* collector load of the network at f0 to 4f0
alter @inet[acmag] = 1
ac lin 4 28e9 112e9
let zc = v(coll_t)
let zre = real(zc)
let zim = imag(zc)
let re_1 = zre[0]
let im_1 = zim[0]
let re_2 = zre[1]
let im_2 = zim[1]
let re_3 = zre[2]
let im_3 = zim[2]
let re_4 = zre[3]
let im_4 = zim[3]
echo "zcoll_f1_re = $&re_1"
echo "zcoll_f1_im = $&im_1"
echo "zcoll_f2_re = $&re_2"
echo "zcoll_f2_im = $&im_2"
echo "zcoll_f3_re = $&re_3"
echo "zcoll_f3_im = $&im_3"
echo "zcoll_f4_re = $&re_4"
echo "zcoll_f4_im = $&im_4"
alter @inet[acmag] = 0

foreach range 1 0
  * trim the code by successive approximation on the operating point
  * A bit stays set while the replica side of the sense pair sits above the reference
  * side, that is while the replica current is still below its target.
  alterparam rsel = $range
  alterparam roff = 0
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

  * S-parameters from 1 to 60 GHz
  sp lin 119 1e9 60e9
  let s21_db = db(s_2_1)
  let det_re = real(s_1_1)*real(s_2_2) - imag(s_1_1)*imag(s_2_2) - real(s_1_2)*real(s_2_1) + imag(s_1_2)*imag(s_2_1)
  let det_im = real(s_1_1)*imag(s_2_2) + imag(s_1_1)*real(s_2_2) - real(s_1_2)*imag(s_2_1) - imag(s_1_2)*real(s_2_1)
  let loop = mag(s_1_2)*mag(s_2_1)
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + det_re^2 + det_im^2)/(2*loop)
  let k_min = vecmin(k)

  * the S-parameters for sparams_post.py: return losses, mu and |Delta|
  if $range = 1
    wrdata sparams_hi.txt s_1_1 s_2_1 s_1_2 s_2_2
  else
    wrdata sparams_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
  end

  * least gain in the band, gain at 28 GHz
  let freq = real(frequency)
  let outside = (freq lt 21.9e9) + (freq gt 30.1e9)
  let gain_band = vecmin(s21_db + 1000*outside)
  let at28 = 1000*(abs(freq - 28e9) gt 0.1e9)
  let gain28 = vecmin(s21_db + at28)

  * gain shape: peak, in-band ripple, largest gain outside 15 to 40 GHz
  let gain_peak = vecmax(s21_db)
  let at_peak = freq*(s21_db ge gain_peak)
  let f_peak_ghz = vecmax(at_peak)/1e9
  let ripple = vecmax(s21_db - 1000*outside) - gain_band
  let away = (freq lt 15e9) + (freq gt 40e9)
  let gain_away = vecmax(s21_db - 1000*(1 - away))

  if $range = 1
    echo "code_hi = $codev"
    echo "gain_min_hi_db = $&gain_band"
    echo "gain28_hi_db = $&gain28"
    echo "k_min_hi = $&k_min"
    echo "f_peak_hi_ghz = $&f_peak_ghz"
    echo "ripple_hi_db = $&ripple"
    echo "gain_out_hi_db = $&gain_away"
    set gain28_hi = "$&gain28"
  else
    echo "code_lo = $codev"
    echo "gain28_lo_db = $&gain28"
    echo "k_min_lo = $&k_min"
    echo "f_peak_lo_ghz = $&f_peak_ghz"
    echo "ripple_lo_db = $&ripple"
    let gain_rel = gain28 - $gain28_hi
    echo "gain28_lo_rel_db = $&gain_rel"
  end
end
.endc
.end
