* kapa class-E cascode output stage

* output unit: npn13G2 Nx=2 CE under an Nx=1 CB, 375 uA at 12.0 mA
* The kit draws each instance's area with sigma 10 %, so every unit is its own instance with its
* own ballast. The ballast sits in the emitter: 220 ohm drops about 83 mV (3.2 Vt at tt), which
* cuts a unit's current change for a 10 % area draw to about 2.4 %. The 0.5 pF cmim bypasses it
* at 28 GHz, so the emitter stays near its DC level under drive and the average current can rise
* with the drive. A ballast in the base instead carried the base current, which rises sharply as
* the CE nears saturation at the current peak, and held the stage short of current under drive.
* The 1k base feed keeps the RF off vb and settles the base in well under a nanosecond.
* The CE has two emitters so that its current peaks under drive stay below the high-injection
* knee; the CB keeps one, because its collector capacitance detunes the class-E network.
* The CE's collector e, its base b and its emitter em are ports of the unit, so that each unit's
* nodes have names of their own in pa_out (e1, b1 and em1 for the first). The layout labels the
* same names, and a bench probes them alike on the schematic and on the flat extraction.
.subckt pa_unit in out vcas vb e b em gnd
xrb vb b gnd rppd w=0.5u l=1.7u b=0
xcin in b cap_cmim w=8.7u l=22.5u
xqe e b em gnd npn13G2 Nx=2
xre em gnd gnd rppd w=4u l=3.12u b=0
xcem em gnd cap_cmim w=8.7u l=37.3u
xqc out vcas e gnd npn13G2 Nx=1
.ends pa_unit

* replica unit: the output unit without its RF input and emitter bypass
.subckt pa_replica out vcas vb e b em gnd
xrb vb b gnd rppd w=0.5u l=1.7u b=0
xqe e b em gnd npn13G2 Nx=2
xre em gnd gnd rppd w=4u l=3.12u b=0
xqc out vcas e gnd npn13G2 Nx=1
.ends pa_replica

.subckt pa_out in out vcas vb vb_rep rep gnd

* output units, K = 32
xu1 in out vcas vb e1 b1 em1 gnd pa_unit
xu2 in out vcas vb e2 b2 em2 gnd pa_unit
xu3 in out vcas vb e3 b3 em3 gnd pa_unit
xu4 in out vcas vb e4 b4 em4 gnd pa_unit
xu5 in out vcas vb e5 b5 em5 gnd pa_unit
xu6 in out vcas vb e6 b6 em6 gnd pa_unit
xu7 in out vcas vb e7 b7 em7 gnd pa_unit
xu8 in out vcas vb e8 b8 em8 gnd pa_unit
xu9 in out vcas vb e9 b9 em9 gnd pa_unit
xu10 in out vcas vb e10 b10 em10 gnd pa_unit
xu11 in out vcas vb e11 b11 em11 gnd pa_unit
xu12 in out vcas vb e12 b12 em12 gnd pa_unit
xu13 in out vcas vb e13 b13 em13 gnd pa_unit
xu14 in out vcas vb e14 b14 em14 gnd pa_unit
xu15 in out vcas vb e15 b15 em15 gnd pa_unit
xu16 in out vcas vb e16 b16 em16 gnd pa_unit
xu17 in out vcas vb e17 b17 em17 gnd pa_unit
xu18 in out vcas vb e18 b18 em18 gnd pa_unit
xu19 in out vcas vb e19 b19 em19 gnd pa_unit
xu20 in out vcas vb e20 b20 em20 gnd pa_unit
xu21 in out vcas vb e21 b21 em21 gnd pa_unit
xu22 in out vcas vb e22 b22 em22 gnd pa_unit
xu23 in out vcas vb e23 b23 em23 gnd pa_unit
xu24 in out vcas vb e24 b24 em24 gnd pa_unit
xu25 in out vcas vb e25 b25 em25 gnd pa_unit
xu26 in out vcas vb e26 b26 em26 gnd pa_unit
xu27 in out vcas vb e27 b27 em27 gnd pa_unit
xu28 in out vcas vb e28 b28 em28 gnd pa_unit
xu29 in out vcas vb e29 b29 em29 gnd pa_unit
xu30 in out vcas vb e30 b30 em30 gnd pa_unit
xu31 in out vcas vb e31 b31 em31 gnd pa_unit
xu32 in out vcas vb e32 b32 em32 gnd pa_unit

* replica units, M = 8, on their own base feed so that they can be switched off
* With M/K = 1/4 the replica ratio has sigma 2.4 % * sqrt(1/8 + 1/32), about 1 %; with the
* resistors' own mismatch the 30-sample run gives about 1.3 %.
xr1 rep vcas vb_rep er1 br1 emr1 gnd pa_replica
xr2 rep vcas vb_rep er2 br2 emr2 gnd pa_replica
xr3 rep vcas vb_rep er3 br3 emr3 gnd pa_replica
xr4 rep vcas vb_rep er4 br4 emr4 gnd pa_replica
xr5 rep vcas vb_rep er5 br5 emr5 gnd pa_replica
xr6 rep vcas vb_rep er6 br6 emr6 gnd pa_replica
xr7 rep vcas vb_rep er7 br7 emr7 gnd pa_replica
xr8 rep vcas vb_rep er8 br8 emr8 gnd pa_replica

.ends pa_out
