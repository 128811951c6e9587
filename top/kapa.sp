* kapa macro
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
.include top/kapa_logic.sp

.subckt kapa rf_in rf_out vcc vbias vdig iref clk rst_n range_hi cal_done cal_err gnd
xcore rf_in rf_out vcc vbias vdig iref clk_cmp b0 b1 b2 b3 b4 b5 range_sel rep_off dec valid gnd kapa_core
xlogic vdig gnd clk rst_n range_hi dec valid b0 b1 b2 b3 b4 b5 range_sel clk_cmp cal_done cal_err rep_off kapa_logic
.ends kapa
