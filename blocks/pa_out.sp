* kapa class-E cascode output stage

* output unit: npn13G2 Nx=2 CE under an Nx=1 CB, 375 uA at 12.0 mA
* The kit draws each instance's area with sigma 10 %, so every unit is its own instance with its
* own base ballast. 160k drops about 80 mV at tt (about 3 Vt), which cuts a unit's current change
* for a 10 % area draw to about 2.4 %. The ballast is split, 10k at the base and 150k behind it,
* because the long rppd holds about 15 fF to the substrate at each end, which on the base cost
* about 6 dB of gain. The CE has two emitters so that its current peaks under drive (about
* 1.3 mA) stay below the high-injection knee; the CB keeps one, because its collector capacitance
* detunes the class-E network.
* The CE's collector e and its base b are ports of the unit, so that each unit's pair has a name
* of its own in pa_out (e1 and b1 for the first). The layout labels the same names, and a bench
* probes them alike on the schematic and on the flat extraction.
.subckt pa_unit in out vcas vb e b gnd
xrb vb bm gnd rppd w=0.5u l=287u b=0
xrbn bm b gnd rppd w=0.5u l=20u b=0
xcin in b cap_cmim w=14u l=14u
xqe e b gnd gnd npn13G2 Nx=2
xqc out vcas e gnd npn13G2 Nx=1
.ends pa_unit

* replica unit: the output unit without its RF input
.subckt pa_replica out vcas vb e b gnd
xrb vb bm gnd rppd w=0.5u l=287u b=0
xrbn bm b gnd rppd w=0.5u l=20u b=0
xqe e b gnd gnd npn13G2 Nx=2
xqc out vcas e gnd npn13G2 Nx=1
.ends pa_replica

.subckt pa_out in out vcas vb rep gnd

* output units, K = 32
xu1 in out vcas vb e1 b1 gnd pa_unit
xu2 in out vcas vb e2 b2 gnd pa_unit
xu3 in out vcas vb e3 b3 gnd pa_unit
xu4 in out vcas vb e4 b4 gnd pa_unit
xu5 in out vcas vb e5 b5 gnd pa_unit
xu6 in out vcas vb e6 b6 gnd pa_unit
xu7 in out vcas vb e7 b7 gnd pa_unit
xu8 in out vcas vb e8 b8 gnd pa_unit
xu9 in out vcas vb e9 b9 gnd pa_unit
xu10 in out vcas vb e10 b10 gnd pa_unit
xu11 in out vcas vb e11 b11 gnd pa_unit
xu12 in out vcas vb e12 b12 gnd pa_unit
xu13 in out vcas vb e13 b13 gnd pa_unit
xu14 in out vcas vb e14 b14 gnd pa_unit
xu15 in out vcas vb e15 b15 gnd pa_unit
xu16 in out vcas vb e16 b16 gnd pa_unit
xu17 in out vcas vb e17 b17 gnd pa_unit
xu18 in out vcas vb e18 b18 gnd pa_unit
xu19 in out vcas vb e19 b19 gnd pa_unit
xu20 in out vcas vb e20 b20 gnd pa_unit
xu21 in out vcas vb e21 b21 gnd pa_unit
xu22 in out vcas vb e22 b22 gnd pa_unit
xu23 in out vcas vb e23 b23 gnd pa_unit
xu24 in out vcas vb e24 b24 gnd pa_unit
xu25 in out vcas vb e25 b25 gnd pa_unit
xu26 in out vcas vb e26 b26 gnd pa_unit
xu27 in out vcas vb e27 b27 gnd pa_unit
xu28 in out vcas vb e28 b28 gnd pa_unit
xu29 in out vcas vb e29 b29 gnd pa_unit
xu30 in out vcas vb e30 b30 gnd pa_unit
xu31 in out vcas vb e31 b31 gnd pa_unit
xu32 in out vcas vb e32 b32 gnd pa_unit

* replica units, M = 8
* With M/K = 1/4 the replica ratio has sigma 2.4 % * sqrt(1/8 + 1/32), about 1 %.
xr1 rep vcas vb er1 br1 gnd pa_replica
xr2 rep vcas vb er2 br2 gnd pa_replica
xr3 rep vcas vb er3 br3 gnd pa_replica
xr4 rep vcas vb er4 br4 gnd pa_replica
xr5 rep vcas vb er5 br5 gnd pa_replica
xr6 rep vcas vb er6 br6 gnd pa_replica
xr7 rep vcas vb er7 br7 gnd pa_replica
xr8 rep vcas vb er8 br8 gnd pa_replica

* CB base bypass, 16.9 pF in two plates
xcas1 vcas gnd cap_cmim w=75u l=75u
xcas2 vcas gnd cap_cmim w=75u l=75u

.ends pa_out
