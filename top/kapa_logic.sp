* kapa calibration logic

.subckt kapa_logic vdig gnd clk rst_n range_hi dec valid b0 b1 b2 b3 b4 b5 range_sel clk_cmp cal_done cal_err rep_off

* input buffers
xbuf_clk clk_int clk vdig gnd sg13g2_buf_2
xbuf_rst rst_int rst_n vdig gnd sg13g2_buf_1
xbuf_range range_int range_hi vdig gnd sg13g2_buf_1
xbuf_dec dec_int dec vdig gnd sg13g2_buf_1
xbuf_valid valid_int valid vdig gnd sg13g2_buf_1

* into the logic
* A single threshold keeps the bridges from passing an unknown state, which Icarus would
* count as a second clock edge. It sits at 45 % of vdig, not half: an input held high while
* vdig ramps crosses it slowly, and at half it did so at the start of the vcc ramp, where
* Icarus was advanced over a step that ngspice then retracted (doc/notes/cosim-time-reversal.md).
a_in [clk_int rst_int dec_int valid_int range_int] [d_clk d_rst d_dec d_valid d_range] logic_in
.model logic_in adc_bridge in_low={0.45*vdig} in_high={0.45*vdig} rise_delay=10p fall_delay=10p

* search logic in Icarus
a_sar [d_clk d_rst d_dec d_valid d_range]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_range_sel d_cmp_en d_done d_err] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cal.vvp"] delay=50p

* out of the logic
a_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_range_sel d_cmp_en d_done d_err]
+ [c5 c4 c3 c2 c1 c0 range_int_sel cmp_en done_int err_int] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

* code and range drivers
xbuf_b5 b5 c5 vdig gnd sg13g2_buf_1
xbuf_b4 b4 c4 vdig gnd sg13g2_buf_1
xbuf_b3 b3 c3 vdig gnd sg13g2_buf_1
xbuf_b2 b2 c2 vdig gnd sg13g2_buf_1
xbuf_b1 b1 c1 vdig gnd sg13g2_buf_1
xbuf_b0 b0 c0 vdig gnd sg13g2_buf_1
xbuf_range_sel range_sel range_int_sel vdig gnd sg13g2_buf_1

* comparator clock gate
* The latch in the gate takes cmp_en only while clk is low, so the gated clock carries
* whole high phases although cmp_en changes at the rising edge.
xgate gated clk_int cmp_en vdig gnd sg13g2_lgcp_1
xbuf_cmp clk_cmp gated vdig gnd sg13g2_buf_2

* status outputs
xbuf_done cal_done done_int vdig gnd sg13g2_buf_1
xbuf_err cal_err err_int vdig gnd sg13g2_buf_1

* replica off once calibration is done, on again from reset for a new search
xbuf_rep_off rep_off done_int vdig gnd sg13g2_buf_1

* estimated wire load
cw_b5 b5 gnd 3f
cw_b4 b4 gnd 3f
cw_b3 b3 gnd 3f
cw_b2 b2 gnd 3f
cw_b1 b1 gnd 3f
cw_b0 b0 gnd 3f
cw_range range_sel gnd 3f
cw_clk clk_cmp gnd 5f
cw_rep_off rep_off gnd 5f
.ends kapa_logic
