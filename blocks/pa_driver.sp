* kapa CE driver

.subckt pa_driver in out vb gnd

* driver: one npn13G2 Nx=10 at about 5 mA (0.5 mA an emitter, 30 mA model limit at the peaks)
xq out in e gnd npn13G2 Nx=10

* emitter ballast, about 10 ohm, bypassed at RF
* It holds the driver current against self-heating (7.5 mW in one device) and the area draw.
xre e gnd gnd rppd w=20u l=0.5u b=0
xce e gnd cap_cmim w=50u l=50u

* base feed from vb_drv
* Kept low (about 100 ohm here, under 300 ohm with the mirror's diode) because the driver sits at
* Vce = vcc, above BVCEO: avalanche reverses its base current under drive.
xrf vb in gnd rppd w=5u l=1.7u b=0

.ends pa_driver
