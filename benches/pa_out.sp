kapa output stage alone: replica current against a quarter of the output current

.include passives/tline.sp
.include passives/coil.sp
.include blocks/pa_out.sp
.include blocks/cas_bias.sp
.include blocks/bias_dac.sp
.include blocks/bias_mirror.sp
.include top/pa_chain.sp

* the high range's trimmed code at tt (sparams bench, schematic)
.param code=25

* supplies
* The output collectors and the replica draw from sources of their own, so that each current
* is read from its source.
vout_src vout_pin 0 {vdd}
rout_src vout_pin vcc_out 0.1
cout_dec vcc_out 0 1n
vrep_src vrep_pin 0 {vdd}
rrep_src vrep_pin vcc_rep 0.1
crep_dec vcc_rep 0 1n
vbias_src vbias_pin 0 {vbias}
rbias_src vbias_pin vbias 0.1
cbias_dec vbias 0 1n
vdig_src vdig_pin 0 {vdig}
rdig_src vdig_pin vdig 0.1
cdig_dec vdig 0 1n

* code and high range through kit buffers, as the logic drives them
vc0 c0 0 {vdig*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdig*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdig*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdig*(floor(code/32)-2*floor(code/64))}
xb0 b0 c0 vdig 0 sg13g2_buf_1
xb1 b1 c1 vdig 0 sg13g2_buf_1
xb2 b2 c2 vdig 0 sg13g2_buf_1
xb3 b3 c3 vdig 0 sg13g2_buf_1
xb4 b4 c4 vdig 0 sg13g2_buf_1
xb5 b5 c5 vdig 0 sg13g2_buf_1
xbrs range_sel vdig vdig 0 sg13g2_buf_1

* bias: the DAC into the mirror for vb, the cascode bias for vcas
xdac vdig b0 b1 b2 b3 b4 b5 idac 0 bias_dac
xmirror idac range_sel vb_out vb_drv vdig 0 bias_mirror
xcas vbias vcas 0 cas_bias

* device under test, its input on the interstage's shunt coil
xlsh nin 0 coil l=100p
xdut nin coll vcas vb_out vb_out rep 0 pa_stage

* output units into the class-E network and 50 ohm
xnet coll rf_out vcc_out 0 class_e_net
rload rf_out 0 50

* replica into the sense pair's upper 100 ohm, the range switch closed (about 10 ohm)
xrh0 vcc_rep taph 0 rppd w=6u l=6.65u b=0
xrh1 vcc_rep taph 0 rppd w=6u l=6.65u b=0
xrh2 vcc_rep taph 0 rppd w=6u l=6.65u b=0
xmsw taph 0 rep vcc_rep sg13_lv_pmos w=150u l=0.13u ng=30 as=30p ad=28.5p ps=172u pd=161.4u

.control
set num_threads=1

* quiescent operating point
op
let iout = -i(vout_src)
let irep = -i(vrep_src)
let iout_ma = 1000*iout
let irep_ma = 1000*irep
let err = 100*(irep/(iout/4) - 1)
let vrep = v(rep)
let vcoll = v(coll)
echo "iout_ma = $&iout_ma"
echo "irep_ma = $&irep_ma"
echo "v_rep = $&vrep"
echo "v_coll = $&vcoll"
echo "replica_err_pct = $&err"
.endc
.end
