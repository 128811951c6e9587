* kapa analog core
.subckt kapa_core rf_in rf_out vcc vbias vdig iref clk_cmp b0 b1 b2 b3 b4 b5 range_sel rep_off dec valid gnd

* bias path
xdac vdig b0 b1 b2 b3 b4 b5 idac gnd bias_dac
xmirror idac range_sel vb_out vb_drv vdig gnd bias_mirror
xcascode vbias vcas gnd cas_bias
xrepsw vb_out vb_rep vb_drv rep_off vdig gnd rep_switch

* rf chain with the class-E network
xchain rf_in rf_out vcc vcas vb_drv vb_out vb_rep rep gnd pa_chain

* calibration comparator
xcomp vcc vdig clk_cmp rep iref range_sel dec valid gnd cal_comp

* estimated wire load
cw_idac idac gnd 15f
cw_vbout vb_out gnd 20f
cw_vbdrv vb_drv gnd 10f
cw_vcas vcas gnd 20f
cw_rep rep gnd 15f
cw_vbrep vb_rep gnd 10f
.ends kapa_core
