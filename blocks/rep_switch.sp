* kapa replica bias switch

.subckt rep_switch vb_out vb_rep rep_off vdig gnd

* pass device: vb_out to the replica units' base feed while rep_off is low
* The replica's base current crosses it. At 48 um it dropped 1 mV at slow_hot, which moved the
* replica ratio by 0.7 %, so it is three times that wide, for about 0.3 mV.
xmpass vb_rep rep_off vb_out vdig sg13_lv_pmos w=144u l=0.13u ng=24 as=27.2p ad=24.5p ps=171.4u pd=150.1u

* pull-down: holds the replica bases at gnd once calibration is done
xmoff vb_rep rep_off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
cwrep vb_rep gnd 5f

.ends rep_switch
