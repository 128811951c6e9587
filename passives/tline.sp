* Lumped transmission line

* Each of the 20 sections is deg/20 long, so a 90 degree line keeps sections of 4.5 degrees
* at 28 GHz (18 degrees, lambda/20, at 112 GHz).
* Series loss rises from a small DC part to its full value above about 3 GHz (rac bypassed by
* lac below that), then stays fixed: the line loses the same dB per section from 3 GHz up and
* its Q, 15 at 28 GHz, rises in proportion to frequency. A skin-effect line loses a little more
* at 2f0 to 4f0 (Q rising as the square root). The low DC part keeps the line from dropping
* the supply it feeds by several ohms, which a real metal line does not.
.subckt tline a b gnd z0=50 deg=90 q=15
.param w0 = {2*3.14159265*28e9}
.param lsec = {z0*deg*3.14159265/180/w0/20}
.param csec = {deg*3.14159265/180/(z0*w0)/20}
.param rtot = {w0*lsec/q}
.param rdc = {rtot/10}
.param rac = {0.9*rtot*(1+(3/28)**2)}
.param lac = {rac/(2*3.14159265*3e9)}

* end half-sections
ca a gnd {csec/2}
cb b gnd {csec/2}

* series sections
rd1 a p1 {rdc}
ra1 p1 m1 {rac}
la1 p1 m1 {lac}
l1 m1 n1 {lsec}
rd2 n1 p2 {rdc}
ra2 p2 m2 {rac}
la2 p2 m2 {lac}
l2 m2 n2 {lsec}
rd3 n2 p3 {rdc}
ra3 p3 m3 {rac}
la3 p3 m3 {lac}
l3 m3 n3 {lsec}
rd4 n3 p4 {rdc}
ra4 p4 m4 {rac}
la4 p4 m4 {lac}
l4 m4 n4 {lsec}
rd5 n4 p5 {rdc}
ra5 p5 m5 {rac}
la5 p5 m5 {lac}
l5 m5 n5 {lsec}
rd6 n5 p6 {rdc}
ra6 p6 m6 {rac}
la6 p6 m6 {lac}
l6 m6 n6 {lsec}
rd7 n6 p7 {rdc}
ra7 p7 m7 {rac}
la7 p7 m7 {lac}
l7 m7 n7 {lsec}
rd8 n7 p8 {rdc}
ra8 p8 m8 {rac}
la8 p8 m8 {lac}
l8 m8 n8 {lsec}
rd9 n8 p9 {rdc}
ra9 p9 m9 {rac}
la9 p9 m9 {lac}
l9 m9 n9 {lsec}
rd10 n9 p10 {rdc}
ra10 p10 m10 {rac}
la10 p10 m10 {lac}
l10 m10 n10 {lsec}
rd11 n10 p11 {rdc}
ra11 p11 m11 {rac}
la11 p11 m11 {lac}
l11 m11 n11 {lsec}
rd12 n11 p12 {rdc}
ra12 p12 m12 {rac}
la12 p12 m12 {lac}
l12 m12 n12 {lsec}
rd13 n12 p13 {rdc}
ra13 p13 m13 {rac}
la13 p13 m13 {lac}
l13 m13 n13 {lsec}
rd14 n13 p14 {rdc}
ra14 p14 m14 {rac}
la14 p14 m14 {lac}
l14 m14 n14 {lsec}
rd15 n14 p15 {rdc}
ra15 p15 m15 {rac}
la15 p15 m15 {lac}
l15 m15 n15 {lsec}
rd16 n15 p16 {rdc}
ra16 p16 m16 {rac}
la16 p16 m16 {lac}
l16 m16 n16 {lsec}
rd17 n16 p17 {rdc}
ra17 p17 m17 {rac}
la17 p17 m17 {lac}
l17 m17 n17 {lsec}
rd18 n17 p18 {rdc}
ra18 p18 m18 {rac}
la18 p18 m18 {lac}
l18 m18 n18 {lsec}
rd19 n18 p19 {rdc}
ra19 p19 m19 {rac}
la19 p19 m19 {lac}
l19 m19 n19 {lsec}
rd20 n19 p20 {rdc}
ra20 p20 m20 {rac}
la20 p20 m20 {lac}
l20 m20 b {lsec}

* shunt capacitance between sections
c1 n1 gnd {csec}
c2 n2 gnd {csec}
c3 n3 gnd {csec}
c4 n4 gnd {csec}
c5 n5 gnd {csec}
c6 n6 gnd {csec}
c7 n7 gnd {csec}
c8 n8 gnd {csec}
c9 n9 gnd {csec}
c10 n10 gnd {csec}
c11 n11 gnd {csec}
c12 n12 gnd {csec}
c13 n13 gnd {csec}
c14 n14 gnd {csec}
c15 n15 gnd {csec}
c16 n16 gnd {csec}
c17 n17 gnd {csec}
c18 n18 gnd {csec}
c19 n19 gnd {csec}
.ends tline
