* kapa class-E cascode output stage

.subckt pa_out in out vcas vb rep gnd

* output units: npn13G2 Nx=2 CE under an Nx=1 CB, 375 uA each at 12.0 mA
* The kit draws each instance's area with sigma 10 %, so every unit is its own instance and
* its own base ballast. 160k drops about 80 mV at tt (about 3 Vt), which by estimate cuts a
* unit's current change for a 10 % area draw to about 2.4 %; with K = 32 and M = 8 the replica
* ratio then has sigma 2.4 % * sqrt(1/8 + 1/32), just under 1 %. The same resistor keeps RF out
* of vb. Each unit takes RF through its own 14 um cmim (294 fF).
* The ballast is split, 10k at the base and 150k behind it, because the long rppd holds about
* 15 fF to the substrate at each end; on the base, that capacitance cost about 6 dB of gain.
* The CE has two emitters, so its current peaks under drive (about 1.3 mA a unit) stay below
* the high-injection knee. The CB keeps one, since its collector capacitance detunes the
* class-E network.
xrb1 vb bm1 gnd rppd w=0.5u l=287u b=0
xrbn1 bm1 b1 gnd rppd w=0.5u l=20u b=0
xcin1 in b1 cap_cmim w=14u l=14u
xqe1 e1 b1 gnd gnd npn13G2 Nx=2
xqc1 out vcas e1 gnd npn13G2 Nx=1
xrb2 vb bm2 gnd rppd w=0.5u l=287u b=0
xrbn2 bm2 b2 gnd rppd w=0.5u l=20u b=0
xcin2 in b2 cap_cmim w=14u l=14u
xqe2 e2 b2 gnd gnd npn13G2 Nx=2
xqc2 out vcas e2 gnd npn13G2 Nx=1
xrb3 vb bm3 gnd rppd w=0.5u l=287u b=0
xrbn3 bm3 b3 gnd rppd w=0.5u l=20u b=0
xcin3 in b3 cap_cmim w=14u l=14u
xqe3 e3 b3 gnd gnd npn13G2 Nx=2
xqc3 out vcas e3 gnd npn13G2 Nx=1
xrb4 vb bm4 gnd rppd w=0.5u l=287u b=0
xrbn4 bm4 b4 gnd rppd w=0.5u l=20u b=0
xcin4 in b4 cap_cmim w=14u l=14u
xqe4 e4 b4 gnd gnd npn13G2 Nx=2
xqc4 out vcas e4 gnd npn13G2 Nx=1
xrb5 vb bm5 gnd rppd w=0.5u l=287u b=0
xrbn5 bm5 b5 gnd rppd w=0.5u l=20u b=0
xcin5 in b5 cap_cmim w=14u l=14u
xqe5 e5 b5 gnd gnd npn13G2 Nx=2
xqc5 out vcas e5 gnd npn13G2 Nx=1
xrb6 vb bm6 gnd rppd w=0.5u l=287u b=0
xrbn6 bm6 b6 gnd rppd w=0.5u l=20u b=0
xcin6 in b6 cap_cmim w=14u l=14u
xqe6 e6 b6 gnd gnd npn13G2 Nx=2
xqc6 out vcas e6 gnd npn13G2 Nx=1
xrb7 vb bm7 gnd rppd w=0.5u l=287u b=0
xrbn7 bm7 b7 gnd rppd w=0.5u l=20u b=0
xcin7 in b7 cap_cmim w=14u l=14u
xqe7 e7 b7 gnd gnd npn13G2 Nx=2
xqc7 out vcas e7 gnd npn13G2 Nx=1
xrb8 vb bm8 gnd rppd w=0.5u l=287u b=0
xrbn8 bm8 b8 gnd rppd w=0.5u l=20u b=0
xcin8 in b8 cap_cmim w=14u l=14u
xqe8 e8 b8 gnd gnd npn13G2 Nx=2
xqc8 out vcas e8 gnd npn13G2 Nx=1
xrb9 vb bm9 gnd rppd w=0.5u l=287u b=0
xrbn9 bm9 b9 gnd rppd w=0.5u l=20u b=0
xcin9 in b9 cap_cmim w=14u l=14u
xqe9 e9 b9 gnd gnd npn13G2 Nx=2
xqc9 out vcas e9 gnd npn13G2 Nx=1
xrb10 vb bm10 gnd rppd w=0.5u l=287u b=0
xrbn10 bm10 b10 gnd rppd w=0.5u l=20u b=0
xcin10 in b10 cap_cmim w=14u l=14u
xqe10 e10 b10 gnd gnd npn13G2 Nx=2
xqc10 out vcas e10 gnd npn13G2 Nx=1
xrb11 vb bm11 gnd rppd w=0.5u l=287u b=0
xrbn11 bm11 b11 gnd rppd w=0.5u l=20u b=0
xcin11 in b11 cap_cmim w=14u l=14u
xqe11 e11 b11 gnd gnd npn13G2 Nx=2
xqc11 out vcas e11 gnd npn13G2 Nx=1
xrb12 vb bm12 gnd rppd w=0.5u l=287u b=0
xrbn12 bm12 b12 gnd rppd w=0.5u l=20u b=0
xcin12 in b12 cap_cmim w=14u l=14u
xqe12 e12 b12 gnd gnd npn13G2 Nx=2
xqc12 out vcas e12 gnd npn13G2 Nx=1
xrb13 vb bm13 gnd rppd w=0.5u l=287u b=0
xrbn13 bm13 b13 gnd rppd w=0.5u l=20u b=0
xcin13 in b13 cap_cmim w=14u l=14u
xqe13 e13 b13 gnd gnd npn13G2 Nx=2
xqc13 out vcas e13 gnd npn13G2 Nx=1
xrb14 vb bm14 gnd rppd w=0.5u l=287u b=0
xrbn14 bm14 b14 gnd rppd w=0.5u l=20u b=0
xcin14 in b14 cap_cmim w=14u l=14u
xqe14 e14 b14 gnd gnd npn13G2 Nx=2
xqc14 out vcas e14 gnd npn13G2 Nx=1
xrb15 vb bm15 gnd rppd w=0.5u l=287u b=0
xrbn15 bm15 b15 gnd rppd w=0.5u l=20u b=0
xcin15 in b15 cap_cmim w=14u l=14u
xqe15 e15 b15 gnd gnd npn13G2 Nx=2
xqc15 out vcas e15 gnd npn13G2 Nx=1
xrb16 vb bm16 gnd rppd w=0.5u l=287u b=0
xrbn16 bm16 b16 gnd rppd w=0.5u l=20u b=0
xcin16 in b16 cap_cmim w=14u l=14u
xqe16 e16 b16 gnd gnd npn13G2 Nx=2
xqc16 out vcas e16 gnd npn13G2 Nx=1
xrb17 vb bm17 gnd rppd w=0.5u l=287u b=0
xrbn17 bm17 b17 gnd rppd w=0.5u l=20u b=0
xcin17 in b17 cap_cmim w=14u l=14u
xqe17 e17 b17 gnd gnd npn13G2 Nx=2
xqc17 out vcas e17 gnd npn13G2 Nx=1
xrb18 vb bm18 gnd rppd w=0.5u l=287u b=0
xrbn18 bm18 b18 gnd rppd w=0.5u l=20u b=0
xcin18 in b18 cap_cmim w=14u l=14u
xqe18 e18 b18 gnd gnd npn13G2 Nx=2
xqc18 out vcas e18 gnd npn13G2 Nx=1
xrb19 vb bm19 gnd rppd w=0.5u l=287u b=0
xrbn19 bm19 b19 gnd rppd w=0.5u l=20u b=0
xcin19 in b19 cap_cmim w=14u l=14u
xqe19 e19 b19 gnd gnd npn13G2 Nx=2
xqc19 out vcas e19 gnd npn13G2 Nx=1
xrb20 vb bm20 gnd rppd w=0.5u l=287u b=0
xrbn20 bm20 b20 gnd rppd w=0.5u l=20u b=0
xcin20 in b20 cap_cmim w=14u l=14u
xqe20 e20 b20 gnd gnd npn13G2 Nx=2
xqc20 out vcas e20 gnd npn13G2 Nx=1
xrb21 vb bm21 gnd rppd w=0.5u l=287u b=0
xrbn21 bm21 b21 gnd rppd w=0.5u l=20u b=0
xcin21 in b21 cap_cmim w=14u l=14u
xqe21 e21 b21 gnd gnd npn13G2 Nx=2
xqc21 out vcas e21 gnd npn13G2 Nx=1
xrb22 vb bm22 gnd rppd w=0.5u l=287u b=0
xrbn22 bm22 b22 gnd rppd w=0.5u l=20u b=0
xcin22 in b22 cap_cmim w=14u l=14u
xqe22 e22 b22 gnd gnd npn13G2 Nx=2
xqc22 out vcas e22 gnd npn13G2 Nx=1
xrb23 vb bm23 gnd rppd w=0.5u l=287u b=0
xrbn23 bm23 b23 gnd rppd w=0.5u l=20u b=0
xcin23 in b23 cap_cmim w=14u l=14u
xqe23 e23 b23 gnd gnd npn13G2 Nx=2
xqc23 out vcas e23 gnd npn13G2 Nx=1
xrb24 vb bm24 gnd rppd w=0.5u l=287u b=0
xrbn24 bm24 b24 gnd rppd w=0.5u l=20u b=0
xcin24 in b24 cap_cmim w=14u l=14u
xqe24 e24 b24 gnd gnd npn13G2 Nx=2
xqc24 out vcas e24 gnd npn13G2 Nx=1
xrb25 vb bm25 gnd rppd w=0.5u l=287u b=0
xrbn25 bm25 b25 gnd rppd w=0.5u l=20u b=0
xcin25 in b25 cap_cmim w=14u l=14u
xqe25 e25 b25 gnd gnd npn13G2 Nx=2
xqc25 out vcas e25 gnd npn13G2 Nx=1
xrb26 vb bm26 gnd rppd w=0.5u l=287u b=0
xrbn26 bm26 b26 gnd rppd w=0.5u l=20u b=0
xcin26 in b26 cap_cmim w=14u l=14u
xqe26 e26 b26 gnd gnd npn13G2 Nx=2
xqc26 out vcas e26 gnd npn13G2 Nx=1
xrb27 vb bm27 gnd rppd w=0.5u l=287u b=0
xrbn27 bm27 b27 gnd rppd w=0.5u l=20u b=0
xcin27 in b27 cap_cmim w=14u l=14u
xqe27 e27 b27 gnd gnd npn13G2 Nx=2
xqc27 out vcas e27 gnd npn13G2 Nx=1
xrb28 vb bm28 gnd rppd w=0.5u l=287u b=0
xrbn28 bm28 b28 gnd rppd w=0.5u l=20u b=0
xcin28 in b28 cap_cmim w=14u l=14u
xqe28 e28 b28 gnd gnd npn13G2 Nx=2
xqc28 out vcas e28 gnd npn13G2 Nx=1
xrb29 vb bm29 gnd rppd w=0.5u l=287u b=0
xrbn29 bm29 b29 gnd rppd w=0.5u l=20u b=0
xcin29 in b29 cap_cmim w=14u l=14u
xqe29 e29 b29 gnd gnd npn13G2 Nx=2
xqc29 out vcas e29 gnd npn13G2 Nx=1
xrb30 vb bm30 gnd rppd w=0.5u l=287u b=0
xrbn30 bm30 b30 gnd rppd w=0.5u l=20u b=0
xcin30 in b30 cap_cmim w=14u l=14u
xqe30 e30 b30 gnd gnd npn13G2 Nx=2
xqc30 out vcas e30 gnd npn13G2 Nx=1
xrb31 vb bm31 gnd rppd w=0.5u l=287u b=0
xrbn31 bm31 b31 gnd rppd w=0.5u l=20u b=0
xcin31 in b31 cap_cmim w=14u l=14u
xqe31 e31 b31 gnd gnd npn13G2 Nx=2
xqc31 out vcas e31 gnd npn13G2 Nx=1
xrb32 vb bm32 gnd rppd w=0.5u l=287u b=0
xrbn32 bm32 b32 gnd rppd w=0.5u l=20u b=0
xcin32 in b32 cap_cmim w=14u l=14u
xqe32 e32 b32 gnd gnd npn13G2 Nx=2
xqc32 out vcas e32 gnd npn13G2 Nx=1

* replica units: the same unit and ballast with no RF, M/K = 1/4
xrrb1 vb rbm1 gnd rppd w=0.5u l=287u b=0
xrrbn1 rbm1 rb1 gnd rppd w=0.5u l=20u b=0
xqre1 re1 rb1 gnd gnd npn13G2 Nx=2
xqrc1 rep vcas re1 gnd npn13G2 Nx=1
xrrb2 vb rbm2 gnd rppd w=0.5u l=287u b=0
xrrbn2 rbm2 rb2 gnd rppd w=0.5u l=20u b=0
xqre2 re2 rb2 gnd gnd npn13G2 Nx=2
xqrc2 rep vcas re2 gnd npn13G2 Nx=1
xrrb3 vb rbm3 gnd rppd w=0.5u l=287u b=0
xrrbn3 rbm3 rb3 gnd rppd w=0.5u l=20u b=0
xqre3 re3 rb3 gnd gnd npn13G2 Nx=2
xqrc3 rep vcas re3 gnd npn13G2 Nx=1
xrrb4 vb rbm4 gnd rppd w=0.5u l=287u b=0
xrrbn4 rbm4 rb4 gnd rppd w=0.5u l=20u b=0
xqre4 re4 rb4 gnd gnd npn13G2 Nx=2
xqrc4 rep vcas re4 gnd npn13G2 Nx=1
xrrb5 vb rbm5 gnd rppd w=0.5u l=287u b=0
xrrbn5 rbm5 rb5 gnd rppd w=0.5u l=20u b=0
xqre5 re5 rb5 gnd gnd npn13G2 Nx=2
xqrc5 rep vcas re5 gnd npn13G2 Nx=1
xrrb6 vb rbm6 gnd rppd w=0.5u l=287u b=0
xrrbn6 rbm6 rb6 gnd rppd w=0.5u l=20u b=0
xqre6 re6 rb6 gnd gnd npn13G2 Nx=2
xqrc6 rep vcas re6 gnd npn13G2 Nx=1
xrrb7 vb rbm7 gnd rppd w=0.5u l=287u b=0
xrrbn7 rbm7 rb7 gnd rppd w=0.5u l=20u b=0
xqre7 re7 rb7 gnd gnd npn13G2 Nx=2
xqrc7 rep vcas re7 gnd npn13G2 Nx=1
xrrb8 vb rbm8 gnd rppd w=0.5u l=287u b=0
xrrbn8 rbm8 rb8 gnd rppd w=0.5u l=20u b=0
xqre8 re8 rb8 gnd gnd npn13G2 Nx=2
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
