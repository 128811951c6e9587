bias_dac code sweep: kit buffers drive the bits, the bias mirror's input loads the output

.include blocks/bias_mirror.sp

* supply
vdig_src vdig_pin 0 dc {vdig}
rdig_src vdig_pin vdig 0.1
cdig_dec vdig 0 1n

* code counter through 50 ohm into the kit's buffers, one step every 100 ns
* Bit k toggles every 2^k steps, so b0 has an edge at the start of every step.
.param step = 100n
.param start = 200n
vc0_src c0_src 0 pulse(0 {vdig} {start + step} 100p 100p {step - 100p} {2 * step})
vc1_src c1_src 0 pulse(0 {vdig} {start + 2 * step} 100p 100p {2 * step - 100p} {4 * step})
vc2_src c2_src 0 pulse(0 {vdig} {start + 4 * step} 100p 100p {4 * step - 100p} {8 * step})
vc3_src c3_src 0 pulse(0 {vdig} {start + 8 * step} 100p 100p {8 * step - 100p} {16 * step})
vc4_src c4_src 0 pulse(0 {vdig} {start + 16 * step} 100p 100p {16 * step - 100p} {32 * step})
vc5_src c5_src 0 pulse(0 {vdig} {start + 32 * step} 100p 100p {32 * step - 100p} {64 * step})
rc0_src c0_src c0 50
rc1_src c1_src c1 50
rc2_src c2_src c2 50
rc3_src c3_src c3 50
rc4_src c4_src c4 50
rc5_src c5_src c5 50
xbuf_b0 b0 c0 vdig 0 sg13g2_buf_1
xbuf_b1 b1 c1 vdig 0 sg13g2_buf_1
xbuf_b2 b2 c2 vdig 0 sg13g2_buf_1
xbuf_b3 b3 c3 vdig 0 sg13g2_buf_1
xbuf_b4 b4 c4 vdig 0 sg13g2_buf_1
xbuf_b5 b5 c5 vdig 0 sg13g2_buf_1

* high range, as the mirror runs during the high-range search
vrange_src range_src 0 dc {vdig}
rrange_src range_src range_in 50
xbuf_range range_sel range_in vdig 0 sg13g2_buf_1

* DAC into the mirror, with the core's estimated wire loads on the code and idac
xdac vdig b0 b1 b2 b3 b4 b5 idac 0 bias_dac
xmirror idac range_sel vb_out vb_drv vdig 0 bias_mirror
cw_idac idac 0 15f
cw_b0 b0 0 3f
cw_b1 b1 0 3f
cw_b2 b2 0 3f
cw_b3 b3 0 3f
cw_b4 b4 0 3f
cw_b5 b5 0 3f
cw_range range_sel 0 3f

.control
* idac is the drain current of the mirror's input diode
save v(b0) @n.xmirror.xmin.nsg13_lv_nmos[ids]
* Steps of up to 5 ns: every 15 ns reading window still holds time points (at 10 ns some held
* none), and three mismatch samples at tt read the same DNL within 3e-6 LSB as at the former
* 1 ns limit, in half the CPU time.
tran 1n 6.7u 0 5n

* each code from the b0 edge that starts its step, read over the step's last 15 ns
let idac = vector(64) * 0
let found = 1
let t_last = 0
let code = 0
while code < 64
  if code = 0
    meas tran t_edge when v(b0)=0.6 cross=1
    let t_read = t_edge - 20n
  else
    meas tran t_edge when v(b0)=0.6 cross=$&code
    let t_read = t_edge + 80n
    if t_edge < t_last + 50n
      let found = 0
    end
    let t_last = t_edge
  end
  let t_end = t_read + 15n
  meas tran i_code avg @n.xmirror.xmin.nsg13_lv_nmos[ids] from=$&t_read to=$&t_end
  let idac[code] = i_code
  let code = code + 1
end

* linearity, in LSB of the end-point line
let lsb = (idac[63] - idac[0]) / 63
let steps = (idac[1,63] - idac[0,62]) / lsb
let dnl = steps - 1
let inl = (idac - idac[0]) / lsb - vector(64)
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let step_min_lsb = vecmin(steps)
let idac_min_ua = 1e6 * idac[0]
let idac_max_ua = 1e6 * idac[63]
let lsb_ua = 1e6 * lsb

* figures, only when every step was found
if found = 1
  echo "dnl_max_lsb = $&dnl_max_lsb"
  echo "inl_max_lsb = $&inl_max_lsb"
  echo "step_min_lsb = $&step_min_lsb"
  echo "idac_min_ua = $&idac_min_ua"
  echo "idac_max_ua = $&idac_max_ua"
  echo "lsb_ua = $&lsb_ua"
else
  echo "code steps missing: the b0 edges were not found"
end
.endc

.end
