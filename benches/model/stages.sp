kapa model: driver and output stage driven apart on one bias core

.include $ROOT/passives/tline.sp
.include $ROOT/passives/coil.sp
.include $ROOT/top/pa_chain.sp
.include $ROOT/benches/model/supplies.sp

* The driver's output impedance is high, so the stages meet at ndrv as a Norton pair: each side
* sees a source EMF e = v + rnorton*i behind rnorton (1 kohm, also written out in the control
* section), where i flows into the interstage.
.param code=32 rsel=1 roff=0 rnorton=1k
.param zl_r=1.5 zl_c=600f zl_l=1f drive2=10 ac1=0 ac2=0
.option pivrel=1e-5

* bias core as in kapa_core
xdac vdig b0 b1 b2 b3 b4 b5 idac 0 bias_dac
xmirror idac range_sel vb_out vb_drv vdig 0 bias_mirror
xcascode vbias vcas 0 cas_bias
xrepsw vb_out vb_rep vb_drv rep_off vdig 0 rep_switch
xcomp vcc vdig clk_cmp rep iref range_sel dec valid 0 cal_comp
cw_idac idac 0 15f
cw_vbout vb_out 0 20f
cw_vbdrv vb_drv 0 10f
cw_vcas vcas 0 20f
cw_rep rep 0 15f
cw_vbrep vb_rep 0 10f

* drive: 28 GHz carrier stepped with 20 ps edges
vcarrier carrier 0 sin(0 1 28e9)
venvelope envelope 0 pwl(ENVELOPE)

* The two paths below repeat pa_chain's parts and values, so a slip in pa_chain alone shows as
* a difference between the model and the chain.

* driver from 50 ohm into its load and the interstage, ended in the output stage's input impedance
bsrc1 src1 0 v = v(carrier)*v(envelope)
vac1 src1 src1a dc 0 ac {ac1}
rsrc1 src1a in1 50
xcin1 in1 n1 cap_cmim w=20u l=20u
xlin1 n1 npad1 coil l=100p
xrpad1 npad1 nbase1 0 rppd w=10u l=1.07u b=0
xdrv1 nbase1 drv1 vb_drv 0 pa_driver
vidrv drv1 ndrv1 0
xld1 vcc ndrv1 coil l=130p
xrdl1 vcc ndrv1 0 rppd w=3.5u l=1.5u b=0
xcis1 ndrv1 nin1 cap_cmim w=12u l=12u
xlsh1 nin1 0 coil l=60p
cwn1 n1 0 3f
cwpad1 npad1 0 2f
cwdrv1 ndrv1 0 5f
cwnin1 nin1 0 5f
rzl nin1 nzl1 {zl_r}
lzl nzl1 nzl2 {zl_l}
czl nzl2 0 {zl_c}

* output stage from a Norton source into the driver's load and the interstage, 50 ohm load
bsrc2 src2 0 v = {drive2}*v(carrier)*v(envelope)
vac2 src2 src2a dc 0 ac {ac2}
xblk2 src2a src2b cap_cmim w=75u l=75u
rsrc2 src2b src2c {rnorton}
vidrv2 src2c ndrv2 0
xld2 vcc ndrv2 coil l=130p
xrdl2 vcc ndrv2 0 rppd w=3.5u l=1.5u b=0
xcis2 ndrv2 nin2 cap_cmim w=12u l=12u
xlsh2 nin2 0 coil l=60p
cwdrv2 ndrv2 0 5f
cwnin2 nin2 0 5f
vin2 nin2 nin2a 0
xout nin2a coll2 vcas vb_out vb_rep rep 0 pa_out
xnet coll2 out2 vcc 0 class_e_net
xcbyp vcc 0 cap_cmim w=75u l=75u
rload out2 0 50

.control
set num_threads=1
alterparam rsel = RANGE

* trim the code by successive approximation on the operating point
* A bit stays set while the replica side of the sense pair sits above the reference side, that
* is while the replica current is still below its target.
set codev = 0
foreach weight 32 16 8 4 2 1
  let trial = $codev + $weight
  set trialv = "$&trial"
  alterparam code = $trialv
  reset
  op
  if v(xcomp.ins) > v(iref)
    set codev = $trialv
  end
end
alterparam code = $codev

* switch the replica off, as the logic does once calibration is done
alterparam roff = 1
echo "code = $codev"

* output stage's input impedance at 28 GHz, then the driver's small-signal Norton EMF
alterparam ac2 = 1
reset
ac lin 1 28e9 28e9
let zin = v(nin2)/i(vin2)
let zin_re = real(zin)
let zin_im = imag(zin)
let w0 = 2*pi*28e9
let c_val = 1
let l_val = 1e-15
if zin_im < 0
  let c_val = -1/(w0*zin_im)
else
  let l_val = zin_im/w0
end
echo "zin_re = $&zin_re"
echo "zin_im = $&zin_im"
set rv = "$&zin_re"
set cv = "$&c_val"
set lv = "$&l_val"
alterparam zl_r = $rv
alterparam zl_c = $cv
alterparam zl_l = $lv
alterparam ac2 = 0
alterparam ac1 = 1
reset
ac lin 1 28e9 28e9
let emf = v(ndrv1) + 1e3*i(vidrv)
let drive = mag(emf)
echo "drive2 = $&drive"
set dv = "$&drive"
alterparam drive2 = $dv
alterparam ac1 = 0
reset

save v(envelope) v(src1) v(ndrv1) i(vidrv) v(ndrv2) i(vidrv2) v(out2) v(nin1) v(nin2)
tran 1p TSTOP 0 1p
let emf1 = v(ndrv1) + 1e3*i(vidrv)
let emf2 = v(ndrv2) + 1e3*i(vidrv2)
wrdata RECORD v(envelope) v(src1) emf1 emf2 v(out2)
.endc
.end
