* The cells of bench model
* pa_driver, extracted by Magic
.subckt pa_driver in out vb gnd
.ends pa_driver
* pa_out, extracted by Magic
.subckt pa_out in out vcas vb rep gnd
.ends pa_out
* bias_dac, extracted by the project
* bias_dac
.subckt bias_dac vdig b0 b1 b2 b3 b4 b5 idac gnd
.ends bias_dac
* bias_mirror
.subckt bias_mirror idac range_sel vb_out vb_drv vdig gnd
.ends bias_mirror
* cas_bias
.subckt cas_bias vbias vcas gnd
.ends cas_bias
* cal_comp
.subckt cal_comp vcc vdig clk rep iref range_sel dec valid gnd
.ends cal_comp
