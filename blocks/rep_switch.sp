* kapa calibration switches: replica bias feed and driver mute

.subckt rep_switch vb_out vb_rep vb_drv rep_off vdig gnd

* pass device: vb_out to the replica units' base feed while rep_off is low
* The replica's base current crosses it. At 48 um it dropped 1 mV at slow_hot, which moved the
* replica ratio by 0.7 %, so it is three times that wide, for about 0.3 mV.
xmpass vb_rep rep_off vb_out vdig sg13_lv_pmos w=144u l=0.13u ng=24 as=27.2p ad=24.5p ps=171.4u pd=150.1u

* pull-down: holds the replica bases at gnd once calibration is done
xmoff vb_rep rep_off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver mute: holds the driver's base at gnd while the search runs (rep_off low)
* The units' base current rises under drive and sags vb_out, which the replica shares until
* cal_done; with the driver off, a drive at rf_in reaches the output stage only through the
* driver's base-collector capacitance. The mirror's driver leg sinks up to about 0.7 mA into it.
* rep_on: rep_off inverted, high while the search runs
xninv rep_on rep_off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpinv rep_on rep_off vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmmute vb_drv rep_on gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.7p ps=22.7u pd=10.7u

* estimated wire load
cwon rep_on gnd 2f
cwrep vb_rep gnd 5f

.ends rep_switch
