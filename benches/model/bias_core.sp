* kapa model: the bias core, placed as kapa_core places it (top/kapa_core.sp)
* The model decks need the bias nets, which kapa_core keeps inside, so its bias blocks and wire
* loads are repeated here.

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

