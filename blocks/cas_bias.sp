* kapa cascode base bias

.subckt cas_bias vbias vcas gnd

* divider top and series arm, r = R2/(R1+R2) = 0.152
xr1 vbias nd gnd rppd w=2u l=19.31u b=0
xr2 nd nm gnd rppd w=2u l=3.46u b=0

* Vbe multiplier, m = 1 + Ra/Rb = 2.68
* m*(1-r) is set above 2 so that the multiplier's own current rise when hot
* (more headroom under vbias) is cancelled, and CE Vce stays flat from -20 to 85 C.
* The CE collector sits about 63 mV higher than with r = 0.12 and m = 2.58, most of the 83 mV
* that the emitter ballast takes. The rise is taken from vbias through r with m*(1-r) kept at
* 2.27, because a larger m alone widened the collector's spread over vbias and temperature.
xqm nm nb gnd gnd npn13G2 Nx=1
xra nm nb gnd rppd w=1u l=172.1u b=0
xrb nb gnd gnd rppd w=1u l=102.6u b=0

* emitter follower with its collector limit
xrc vbias nc gnd rppd w=4u l=4.2u b=0
xqf nc nd ne gnd npn13G2 Nx=2

* standing current, about 1.2 mA, above the reverse CB base current at full drive
xrpd ne gnd gnd rppd w=4u l=15.5u b=0

* output damping
xrdmp ne vcas gnd rppd w=4u l=0.8u b=0

* estimated wire load
cwvcas vcas gnd 10f
cwnd nd gnd 3f

.ends cas_bias
