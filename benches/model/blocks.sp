kapa model: the S-parameters of the chain's blocks apart, both ranges

.include $ROOT/passives/tline.sp
.include $ROOT/passives/coil.sp
.include $ROOT/top/pa_chain.sp
.include $ROOT/benches/model/supplies.sp

.param code=32 rsel=1 roff=0

.include $ROOT/benches/model/bias_core.sp

* The chain's own sections and blocks between 50 ohm ports, on one bias core. The blocks meet
* in the chain where no DC crosses but the driver's collector feed, which pa_drvload carries,
* so each block keeps its bias: port 2 sits at vdd, so no DC flows through its 50 ohm.
* driver: the input section, the driver and its load, from rf_in to the driver's collector
vp1 in_d 0 dc 0 ac 1 portnum 1 z0 50
xin_d in_d nbase_d 0 pa_input
xdrv_d nbase_d ndrv_d vb_drv 0 pa_driver
xdl_d ndrv_d vcc 0 pa_drvload
vp2 ndrv_d 0 dc {vdd} ac 0 portnum 2 z0 50

* interstage: the high-pass from the driver's collector to the output stage's input
vp3 a_i 0 dc 0 ac 0 portnum 3 z0 50
xis_i a_i b_i 0 pa_interstage
vp4 b_i 0 dc 0 ac 0 portnum 4 z0 50

* output stage with its network, from its input to rf_out
vp5 nin_o 0 dc 0 ac 0 portnum 5 z0 50
xout_o nin_o coll_o vcas vb_out vb_rep rep 0 pa_stage
xnet_o coll_o out_o vcc 0 class_e_net
xcbyp_o vcc 0 cap_cmim w=75u l=75u
vp6 out_o 0 dc 0 ac 0 portnum 6 z0 50

.control
set num_threads=1
foreach range 1 0
  alterparam rsel = $range
  alterparam roff = 0

  * trim the code by successive approximation on the operating point
  * A bit stays set while the replica side of the sense pair sits above the reference side,
  * that is while the replica current is still below its target.
  set trimmed = 0
  foreach weight 32 16 8 4 2 1
    let trial = $trimmed + $weight
    set trialv = "$&trial"
    alterparam code = $trialv
    reset
    op
    if v(xcomp.ins) > v(iref)
      set trimmed = $trialv
    end
  end
  alterparam code = $trimmed

  * switch the replica off, as the logic does once calibration is done
  alterparam roff = 1
  reset
  echo "blocks trimmed $range $trimmed"

  * S-parameters from 1 to 60 GHz, every block's own two ports
  sp lin 119 1e9 60e9
  if $range = 1
    wrdata blocks_hi.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4 s_5_5 s_6_5 s_5_6 s_6_6
  else
    wrdata blocks_lo.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4 s_5_5 s_6_5 s_5_6 s_6_6
  end
end
.endc
.end
