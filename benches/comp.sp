kapa calibration comparator: input offset from a slow replica ramp

.include blocks/cal_comp.sp

* supplies
vcc_src vcc_pin 0 pwl(0 0 0.5u {vdd})
rcc_src vcc_pin vcc 0.1
vdig_src vdig_pin 0 pwl(0 0 0.5u {vdig})
rdig_src vdig_pin vdig 0.1
ccc_dec vcc 0 1n
cdig_dec vdig 0 1n

* reference current sink
iref_src iref 0 dc 100u
riref_src iref 0 100meg

* replica current through a 28:1 NMOS mirror
* The replica side's higher drain voltage makes the mirror about 30:1, so the 93 to 109 uA ramp
* passes 2.79 to 3.27 mA. The trip lay between 97.5 uA (fast_cold) and 104.1 uA (slow_hot) at
* the corners and within 1 uA of 98.5 uA over the mismatch samples. A sample that does not trip
* inside the ramp prints no offset.
iramp_src vcc ramp pwl(0 93u 1.5u 93u 14.3u 109u)
rramp_src vcc ramp 100meg
xmramp ramp ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrep rep ramp 0 0 sg13_lv_nmos w=112u l=1u ng=28 as=22.48p ad=21.28p ps=131.2u pd=122.6u

* replica collectors and wiring on rep
crep_load rep 0 60f

* clock at 10 MHz through 50 ohm and the macro's clock buffer
vclk_src clk_src 0 pulse(0 {vdig} 60n 100p 100p 49.9n 100n)
rclk_src clk_src clk_in 50
xbuf_clk clk clk_in vdig 0 sg13g2_buf_2

* high range through the macro's range buffer
vrange_src range_src 0 {vdig}
rrange_src range_src range_in 50
xbuf_range range_sel range_in vdig 0 sg13g2_buf_1

* comparator, loaded by the logic's input buffers
xcomp vcc vdig clk rep iref range_sel dec valid 0 cal_comp
xbuf_dec dec_buf dec vdig 0 sg13g2_buf_1
xbuf_valid valid_buf valid vdig 0 sg13g2_buf_1
cw_dec dec 0 3f
cw_valid valid 0 3f

.control
save v(clk) v(dec) v(valid) v(xcomp.inr) v(iref) v(vcc) v(vdig) i(vdig_src)

* run until the first decision after the trip has been held into the clock's low half
stop when v(dec) > 0.6 when v(clk) < 0.1 when v(vdig) > 1.1
* Steps of up to 5 ns between the clock's edges: at tt, with two mismatch samples, the offsets
* read within 0.0005 points of the former 1 ns limit, in 16 % less CPU time.
tran 1n 14.5u 0 5n

* thresholds from the supply
let half = vecmax(v(vdig))/2
let edge = 0.1*vecmax(v(vdig))
let vdiff = v(xcomp.inr) - v(iref)
let vsense = v(vcc) - v(iref)

* find the trip, once the supplies are up
* dec rises when the replica tap has fallen below the reference tap.
meas tran t_start when v(clk)=$&half rise=10
meas tran t_dec when v(dec)=$&half rise=1 td=$&t_start

* find the deciding clock edge and the one before it
* The foot of the edge is taken, before the tail conducts and kicks the inputs.
meas tran t_edge when v(clk)=$&edge rise=last to=$&t_dec
let t_before = t_edge - 10n
meas tran t_prev when v(clk)=$&edge rise=last to=$&t_before

* read the inputs at both edges
meas tran vdiff_trip find vdiff at=$&t_edge
meas tran vdiff_prev find vdiff at=$&t_prev
meas tran vsense_trip find vsense at=$&t_edge
meas tran t_valid when v(valid)=$&half rise=1 td=$&t_edge
meas tran idig avg i(vdig_src) from=$&t_start to=$&t_dec

* figures
* The offset is the replica input less the reference input at the trip, halfway between the
* last two decisions. The sense level is the reference side's drop from vcc.
let offset_mv = 1000*(vdiff_trip + vdiff_prev)/2
let offset_pct = 100*(vdiff_trip + vdiff_prev)/2/vsense_trip
let step_mv = 1000*(vdiff_prev - vdiff_trip)
let decide_ns = 1e9*(t_dec - t_edge)
let valid_ns = 1e9*(t_valid - t_edge)
let idig_ua = -1e6*idig
echo "offset_mv = $&offset_mv"
echo "offset_pct = $&offset_pct"
echo "step_mv = $&step_mv"
echo "decide_ns = $&decide_ns"
echo "valid_ns = $&valid_ns"
echo "idig_ua = $&idig_ua"
.endc

.end
