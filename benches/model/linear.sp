kapa model: S-parameters and the replica current against the code, both ranges

.include $ROOT/passives/tline.sp
.include $ROOT/passives/coil.sp
.include $ROOT/top/pa_chain.sp
.include $ROOT/top/kapa_core.sp
.include $ROOT/benches/model/supplies.sp

.param code=32 rsel=1 roff=0

* macro core between 50 ohm ports
vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xcore rf_in rf_out vcc vbias vdig iref clk_cmp b0 b1 b2 b3 b4 b5 range_sel rep_off dec valid 0 kapa_core

.control
set num_threads=1
foreach range 1 0
  alterparam rsel = $range
  alterparam roff = 0

  * replica current and the comparator's input difference at every fourth code
  * The replica current is drawn from vcc through the upper resistors of the sense pair.
  foreach codev 0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60 63
    alterparam code = $codev
    reset
    op
    let irep = -(@n.xcore.xcomp.xrh0.nr1[ibody] + @n.xcore.xcomp.xrh1.nr1[ibody] + @n.xcore.xcomp.xrh2.nr1[ibody])
    let dv = v(xcore.xcomp.ins) - v(iref)
    echo "sweep $range $codev $&irep $&dv"
  end

  * trim the code by successive approximation on the operating point
  set trimmed = 0
  foreach weight 32 16 8 4 2 1
    let trial = $trimmed + $weight
    set trialv = "$&trial"
    alterparam code = $trialv
    reset
    op
    if v(xcore.xcomp.ins) > v(iref)
      set trimmed = $trialv
    end
  end
  alterparam code = $trimmed

  * switch the replica off, as the logic does once calibration is done
  alterparam roff = 1
  reset
  echo "trimmed $range $trimmed"

  * S-parameters from 1 to 60 GHz
  sp lin 119 1e9 60e9
  if $range = 1
    wrdata sparams_hi.txt s_1_1 s_2_1 s_1_2 s_2_2
  else
    wrdata sparams_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
end
.endc
.end
