* kapa core supplies and static bias inputs

* supplies
vcc_src vcc_pin 0 {vdd}
rcc_src vcc_pin vcc 0.1
ccc_dec vcc 0 1n
vbias_src vbias_pin 0 {vbias}
rbias_src vbias_pin vbias 0.1
cbias_dec vbias 0 1n
vdig_src vdig_pin 0 {vdig}
rdig_src vdig_pin vdig 0.1
cdig_dec vdig 0 1n

* code, range and replica switch through kit buffers, reference sink, comparator clock held low
vc0 c0 0 {vdig*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdig*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdig*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdig*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdig*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdig*(floor(code/32)-2*floor(code/64))}
vrs rs 0 {vdig*rsel}
xb0 b0 c0 vdig 0 sg13g2_buf_1
xb1 b1 c1 vdig 0 sg13g2_buf_1
xb2 b2 c2 vdig 0 sg13g2_buf_1
xb3 b3 c3 vdig 0 sg13g2_buf_1
xb4 b4 c4 vdig 0 sg13g2_buf_1
xb5 b5 c5 vdig 0 sg13g2_buf_1
xbrs range_sel rs vdig 0 sg13g2_buf_1
vro ro 0 {vdig*roff}
xbro rep_off ro vdig 0 sg13g2_buf_1
iref_src iref 0 dc 100u
vclk clk_src 0 0
rclk clk_src clk_cmp 50
