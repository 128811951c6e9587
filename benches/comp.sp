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
* The replica side's higher drain voltage makes the mirror about 30:1. The ramp rises fast from
* 80 to 93 uA, then at 1.25 uA/us to 109 uA, where every corner and mismatch sample trips
* (97.5 uA at fast_cold to 104.1 uA at slow_hot, and within 1 uA of 98.5 uA over the samples),
* then fast again to 125 uA. So the replica passes about 2.4 to 3.75 mA, -21 % to +24 % of the
* designed trip, and a slip in the sense pair that moves the trip by up to about 20 % still
* trips inside the ramp and prints its figure, at a coarser step outside 93 to 109 uA.
iramp_src vcc ramp pwl(0 80u 1.2u 80u 2.0u 93u 14.8u 109u 20u 125u)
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
save @n.xmrep.nsg13_lv_nmos[ids]

* run until the first decision after the trip has been held into the clock's low half
stop when v(dec) > 0.6 when v(clk) < 0.1 when v(vdig) > 1.1
* Steps of up to 5 ns between the clock's edges: at tt, with two mismatch samples, the offsets
* read within 0.0005 points of the former 1 ns limit, in 16 % less CPU time.
tran 1n 20.5u 0 5n

* thresholds from the supply
let half = vecmax(v(vdig))/2
let edge = 0.1*vecmax(v(vdig))
let vdiff = v(xcomp.inr) - v(iref)
let vsense = v(vcc) - v(iref)
* replica current, and the reference string's current (the sink and its 100 Mohm leak)
let irep = @n.xmrep.nsg13_lv_nmos[ids]
let istring = 100u + v(iref)/100meg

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
meas tran irep_trip find irep at=$&t_edge
meas tran irep_prev find irep at=$&t_prev
meas tran istring_trip find istring at=$&t_edge
meas tran t_valid when v(valid)=$&half rise=1 td=$&t_edge
meas tran idig avg i(vdig_src) from=$&t_start to=$&t_dec

* figures
* The offset is the replica current at the trip, halfway between the last two decisions, against
* the trip that the sense pair's units set: the reference side's ten units and the half-LSB
* offset's eleven in parallel over the replica side's three in parallel, 3*(10 + 1/11) = 30.27
* times the string's current. The offset resistor and every unit's mismatch lie inside it, as
* they do for the calibration. offset_mv is the same trip read between the comparator's inputs.
let ratio = 3*(10 + 1/11)
let irep_mid = (irep_trip + irep_prev)/2
let offset_pct = 100*(irep_mid/(ratio*istring_trip) - 1)
let irep_trip_ma = 1000*irep_mid
let offset_mv = 1000*(vdiff_trip + vdiff_prev)/2
let step_mv = 1000*(vdiff_prev - vdiff_trip)
let decide_ns = 1e9*(t_dec - t_edge)
let valid_ns = 1e9*(t_valid - t_edge)
let idig_ua = -1e6*idig
echo "offset_mv = $&offset_mv"
echo "offset_pct = $&offset_pct"
echo "irep_trip_ma = $&irep_trip_ma"
echo "step_mv = $&step_mv"
echo "decide_ns = $&decide_ns"
echo "valid_ns = $&valid_ns"
echo "idig_ua = $&idig_ua"
.endc

.end
