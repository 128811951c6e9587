kapa driver alone: transducer gain at 28 GHz into the output stage's input

.include passives/coil.sp
.include blocks/pa_driver.sp

* supplies
vcc_src vcc_pin 0 {vdd}
rcc_src vcc_pin vcc 0.1
ccc_dec vcc 0 1n
vdig_src vdig_pin 0 {vdig}
rdig_src vdig_pin vdig 0.1
cdig_dec vdig 0 1n

* bias: the mirror's driver leg from the same kit parts
* Its PMOS source is held at 0.44 mA, as at the trimmed code at tt (sparams deck).
iref_drv vdig vb_drv dc 0.44m
rref_drv vdig vb_drv 100meg
xqref vb_drv vb_drv eref 0 npn13G2 Nx=1
xreref eref 0 0 rppd w=2u l=0.5u b=0
xcbref vb_drv 0 cap_cmim w=40u l=40u

* source: 50 ohm through the chain's DC block and series coil
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50
xcin rf_in n1 cap_cmim w=20u l=20u
xlin n1 nbase coil l=100p

* device under test
xdut nbase ndrv vb_drv 0 pa_driver

* load: vcc coil, damping and the interstage into the output stage's input
* At tt the output stage's input is 1.35 - j9.41 ohm at 28 GHz (sparams deck, trimmed code,
* schematic), which is 67 ohm across 592 fF. It stands here as an rppd across a cmim, the same
* at every corner.
xld vcc ndrv coil l=145p
xrdl vcc ndrv 0 rppd w=3.5u l=0.5u b=0
xcis ndrv nin cap_cmim w=12u l=12u
xlsh nin 0 coil l=100p
vload nin nload 0
xrin nload 0 0 rppd w=2.8u l=0.52u b=0
xcinp nin 0 cap_cmim w=19.7u l=19.7u
xcbyp vcc 0 cap_cmim w=75u l=75u

.control
set num_threads=1

* quiescent point
op
let idrv_q = -1000*i(vcc_src)
let vb_q = v(vb_drv)
echo "idrv_ma = $&idrv_q"
echo "vb_v = $&vb_q"

* power into the output stage's input over the power available from the source
* A source amplitude of 1 V behind 50 ohm makes 2.5 mW available.
ac lin 5 26e9 30e9
let pload = 0.5*(real(v(nin))*real(i(vload)) + imag(v(nin))*imag(i(vload)))
let transducer_db = 10*log10(pload/(1/(8*50)))
let freq = real(frequency)
let off28 = 1000*(abs(freq - 28e9) gt 0.1e9)
let gain28 = vecmin(transducer_db + off28)
echo "gt28_db = $&gain28"
.endc
.end
