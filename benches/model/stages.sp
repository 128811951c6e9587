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
* KLU: ngspice's own sparse solver can choose a pivot order that costs several times the
* factor time on this circuit (doc/notes/ci-run-time.md, power28 with the input pad).
.option pivrel=1e-5 klu

.include $ROOT/benches/model/bias_core.sp

* drive: 28 GHz carrier stepped with 20 ps edges
vcarrier carrier 0 sin(0 1 28e9)
venvelope envelope 0 pwl(ENVELOPE)

* The two paths below instance pa_chain's own sections (pa_input, pa_drvload, pa_interstage),
* so a slip in the chain reaches the model too.

* driver from 50 ohm into its load and the interstage, ended in the output stage's input impedance
bsrc1 src1 0 v = v(carrier)*v(envelope)
vac1 src1 src1a dc 0 ac {ac1}
rsrc1 src1a in1 50
xin1 in1 nbase1 0 pa_input
xdrv1 nbase1 drv1 vb_drv 0 pa_driver
vidrv drv1 ndrv1 0
xdl1 ndrv1 vcc 0 pa_drvload
xis1 ndrv1 nin1 0 pa_interstage
rzl nin1 nzl1 {zl_r}
lzl nzl1 nzl2 {zl_l}
czl nzl2 0 {zl_c}

* output stage from a Norton source into the driver's load and the interstage, 50 ohm load
bsrc2 src2 0 v = {drive2}*v(carrier)*v(envelope)
vac2 src2 src2a dc 0 ac {ac2}
xblk2 src2a src2b cap_cmim w=75u l=75u
rsrc2 src2b src2c {rnorton}
vidrv2 src2c ndrv2 0
xdl2 ndrv2 vcc 0 pa_drvload
xis2 ndrv2 nin2 0 pa_interstage
vin2 nin2 nin2a 0
xout nin2a coll2 vcas vb_out vb_rep rep 0 pa_stage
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
