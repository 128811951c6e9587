* kapa class-E cascode output stage

.subckt pa_out in out vcas vb rep gnd

* output units: npn13G2 Nx=1 CE under its own CB, 375 uA each at 12.0 mA
* The kit draws each instance's area with sigma 10 %, so every unit is its own instance and
* its own base ballast. 160k drops about 80 mV at tt (about 3 Vt), which by estimate cuts a
* unit's current change for a 10 % area draw to about 2.4 %; with K = 32 and M = 8 the replica
* ratio then has sigma 2.4 % * sqrt(1/8 + 1/32), just under 1 %. The same resistor keeps RF out
* of vb. Each unit takes RF through its own 7 um cmim (73.5 fF), several times its base
* capacitance.
xrb1 vb b1 gnd rppd w=0.5u l=307u b=0
xcin1 in b1 cap_cmim w=7u l=7u
xqe1 e1 b1 gnd gnd npn13G2 Nx=1
xqc1 out vcas e1 gnd npn13G2 Nx=1
xrb2 vb b2 gnd rppd w=0.5u l=307u b=0
xcin2 in b2 cap_cmim w=7u l=7u
xqe2 e2 b2 gnd gnd npn13G2 Nx=1
xqc2 out vcas e2 gnd npn13G2 Nx=1
xrb3 vb b3 gnd rppd w=0.5u l=307u b=0
xcin3 in b3 cap_cmim w=7u l=7u
xqe3 e3 b3 gnd gnd npn13G2 Nx=1
xqc3 out vcas e3 gnd npn13G2 Nx=1
xrb4 vb b4 gnd rppd w=0.5u l=307u b=0
xcin4 in b4 cap_cmim w=7u l=7u
xqe4 e4 b4 gnd gnd npn13G2 Nx=1
xqc4 out vcas e4 gnd npn13G2 Nx=1
xrb5 vb b5 gnd rppd w=0.5u l=307u b=0
xcin5 in b5 cap_cmim w=7u l=7u
xqe5 e5 b5 gnd gnd npn13G2 Nx=1
xqc5 out vcas e5 gnd npn13G2 Nx=1
xrb6 vb b6 gnd rppd w=0.5u l=307u b=0
xcin6 in b6 cap_cmim w=7u l=7u
xqe6 e6 b6 gnd gnd npn13G2 Nx=1
xqc6 out vcas e6 gnd npn13G2 Nx=1
xrb7 vb b7 gnd rppd w=0.5u l=307u b=0
xcin7 in b7 cap_cmim w=7u l=7u
xqe7 e7 b7 gnd gnd npn13G2 Nx=1
xqc7 out vcas e7 gnd npn13G2 Nx=1
xrb8 vb b8 gnd rppd w=0.5u l=307u b=0
xcin8 in b8 cap_cmim w=7u l=7u
xqe8 e8 b8 gnd gnd npn13G2 Nx=1
xqc8 out vcas e8 gnd npn13G2 Nx=1
xrb9 vb b9 gnd rppd w=0.5u l=307u b=0
xcin9 in b9 cap_cmim w=7u l=7u
xqe9 e9 b9 gnd gnd npn13G2 Nx=1
xqc9 out vcas e9 gnd npn13G2 Nx=1
xrb10 vb b10 gnd rppd w=0.5u l=307u b=0
xcin10 in b10 cap_cmim w=7u l=7u
xqe10 e10 b10 gnd gnd npn13G2 Nx=1
xqc10 out vcas e10 gnd npn13G2 Nx=1
xrb11 vb b11 gnd rppd w=0.5u l=307u b=0
xcin11 in b11 cap_cmim w=7u l=7u
xqe11 e11 b11 gnd gnd npn13G2 Nx=1
xqc11 out vcas e11 gnd npn13G2 Nx=1
xrb12 vb b12 gnd rppd w=0.5u l=307u b=0
xcin12 in b12 cap_cmim w=7u l=7u
xqe12 e12 b12 gnd gnd npn13G2 Nx=1
xqc12 out vcas e12 gnd npn13G2 Nx=1
xrb13 vb b13 gnd rppd w=0.5u l=307u b=0
xcin13 in b13 cap_cmim w=7u l=7u
xqe13 e13 b13 gnd gnd npn13G2 Nx=1
xqc13 out vcas e13 gnd npn13G2 Nx=1
xrb14 vb b14 gnd rppd w=0.5u l=307u b=0
xcin14 in b14 cap_cmim w=7u l=7u
xqe14 e14 b14 gnd gnd npn13G2 Nx=1
xqc14 out vcas e14 gnd npn13G2 Nx=1
xrb15 vb b15 gnd rppd w=0.5u l=307u b=0
xcin15 in b15 cap_cmim w=7u l=7u
xqe15 e15 b15 gnd gnd npn13G2 Nx=1
xqc15 out vcas e15 gnd npn13G2 Nx=1
xrb16 vb b16 gnd rppd w=0.5u l=307u b=0
xcin16 in b16 cap_cmim w=7u l=7u
xqe16 e16 b16 gnd gnd npn13G2 Nx=1
xqc16 out vcas e16 gnd npn13G2 Nx=1
xrb17 vb b17 gnd rppd w=0.5u l=307u b=0
xcin17 in b17 cap_cmim w=7u l=7u
xqe17 e17 b17 gnd gnd npn13G2 Nx=1
xqc17 out vcas e17 gnd npn13G2 Nx=1
xrb18 vb b18 gnd rppd w=0.5u l=307u b=0
xcin18 in b18 cap_cmim w=7u l=7u
xqe18 e18 b18 gnd gnd npn13G2 Nx=1
xqc18 out vcas e18 gnd npn13G2 Nx=1
xrb19 vb b19 gnd rppd w=0.5u l=307u b=0
xcin19 in b19 cap_cmim w=7u l=7u
xqe19 e19 b19 gnd gnd npn13G2 Nx=1
xqc19 out vcas e19 gnd npn13G2 Nx=1
xrb20 vb b20 gnd rppd w=0.5u l=307u b=0
xcin20 in b20 cap_cmim w=7u l=7u
xqe20 e20 b20 gnd gnd npn13G2 Nx=1
xqc20 out vcas e20 gnd npn13G2 Nx=1
xrb21 vb b21 gnd rppd w=0.5u l=307u b=0
xcin21 in b21 cap_cmim w=7u l=7u
xqe21 e21 b21 gnd gnd npn13G2 Nx=1
xqc21 out vcas e21 gnd npn13G2 Nx=1
xrb22 vb b22 gnd rppd w=0.5u l=307u b=0
xcin22 in b22 cap_cmim w=7u l=7u
xqe22 e22 b22 gnd gnd npn13G2 Nx=1
xqc22 out vcas e22 gnd npn13G2 Nx=1
xrb23 vb b23 gnd rppd w=0.5u l=307u b=0
xcin23 in b23 cap_cmim w=7u l=7u
xqe23 e23 b23 gnd gnd npn13G2 Nx=1
xqc23 out vcas e23 gnd npn13G2 Nx=1
xrb24 vb b24 gnd rppd w=0.5u l=307u b=0
xcin24 in b24 cap_cmim w=7u l=7u
xqe24 e24 b24 gnd gnd npn13G2 Nx=1
xqc24 out vcas e24 gnd npn13G2 Nx=1
xrb25 vb b25 gnd rppd w=0.5u l=307u b=0
xcin25 in b25 cap_cmim w=7u l=7u
xqe25 e25 b25 gnd gnd npn13G2 Nx=1
xqc25 out vcas e25 gnd npn13G2 Nx=1
xrb26 vb b26 gnd rppd w=0.5u l=307u b=0
xcin26 in b26 cap_cmim w=7u l=7u
xqe26 e26 b26 gnd gnd npn13G2 Nx=1
xqc26 out vcas e26 gnd npn13G2 Nx=1
xrb27 vb b27 gnd rppd w=0.5u l=307u b=0
xcin27 in b27 cap_cmim w=7u l=7u
xqe27 e27 b27 gnd gnd npn13G2 Nx=1
xqc27 out vcas e27 gnd npn13G2 Nx=1
xrb28 vb b28 gnd rppd w=0.5u l=307u b=0
xcin28 in b28 cap_cmim w=7u l=7u
xqe28 e28 b28 gnd gnd npn13G2 Nx=1
xqc28 out vcas e28 gnd npn13G2 Nx=1
xrb29 vb b29 gnd rppd w=0.5u l=307u b=0
xcin29 in b29 cap_cmim w=7u l=7u
xqe29 e29 b29 gnd gnd npn13G2 Nx=1
xqc29 out vcas e29 gnd npn13G2 Nx=1
xrb30 vb b30 gnd rppd w=0.5u l=307u b=0
xcin30 in b30 cap_cmim w=7u l=7u
xqe30 e30 b30 gnd gnd npn13G2 Nx=1
xqc30 out vcas e30 gnd npn13G2 Nx=1
xrb31 vb b31 gnd rppd w=0.5u l=307u b=0
xcin31 in b31 cap_cmim w=7u l=7u
xqe31 e31 b31 gnd gnd npn13G2 Nx=1
xqc31 out vcas e31 gnd npn13G2 Nx=1
xrb32 vb b32 gnd rppd w=0.5u l=307u b=0
xcin32 in b32 cap_cmim w=7u l=7u
xqe32 e32 b32 gnd gnd npn13G2 Nx=1
xqc32 out vcas e32 gnd npn13G2 Nx=1

* replica units: the same unit and ballast with no RF, M/K = 1/4
xrrb1 vb rb1 gnd rppd w=0.5u l=307u b=0
xqre1 re1 rb1 gnd gnd npn13G2 Nx=1
xqrc1 rep vcas re1 gnd npn13G2 Nx=1
xrrb2 vb rb2 gnd rppd w=0.5u l=307u b=0
xqre2 re2 rb2 gnd gnd npn13G2 Nx=1
xqrc2 rep vcas re2 gnd npn13G2 Nx=1
xrrb3 vb rb3 gnd rppd w=0.5u l=307u b=0
xqre3 re3 rb3 gnd gnd npn13G2 Nx=1
xqrc3 rep vcas re3 gnd npn13G2 Nx=1
xrrb4 vb rb4 gnd rppd w=0.5u l=307u b=0
xqre4 re4 rb4 gnd gnd npn13G2 Nx=1
xqrc4 rep vcas re4 gnd npn13G2 Nx=1
xrrb5 vb rb5 gnd rppd w=0.5u l=307u b=0
xqre5 re5 rb5 gnd gnd npn13G2 Nx=1
xqrc5 rep vcas re5 gnd npn13G2 Nx=1
xrrb6 vb rb6 gnd rppd w=0.5u l=307u b=0
xqre6 re6 rb6 gnd gnd npn13G2 Nx=1
xqrc6 rep vcas re6 gnd npn13G2 Nx=1
xrrb7 vb rb7 gnd rppd w=0.5u l=307u b=0
xqre7 re7 rb7 gnd gnd npn13G2 Nx=1
xqrc7 rep vcas re7 gnd npn13G2 Nx=1
xrrb8 vb rb8 gnd rppd w=0.5u l=307u b=0
xqre8 re8 rb8 gnd gnd npn13G2 Nx=1
xqrc8 rep vcas re8 gnd npn13G2 Nx=1

* CB base bypass, 16.9 pF in two plates
xcas1 vcas gnd cap_cmim w=75u l=75u
xcas2 vcas gnd cap_cmim w=75u l=75u

* estimated wire load
cwin in gnd 8f
cwout out gnd 8f
cwvb vb gnd 10f
cwvcas vcas gnd 8f
cwrep rep gnd 4f

.ends pa_out
