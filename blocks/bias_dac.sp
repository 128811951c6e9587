* kapa bias DAC

.subckt bias_dac vdig b0 b1 b2 b3 b4 b5 idac gnd

* reference: rppd into a 12-unit PMOS diode, about 83 uA at tt
* Not self-biased, so it needs no start-up. Its spread with process,
* supply and temperature is removed by the calibration.
xrref vbp gnd gnd rppd w=1u l=36u b=0
xmref vbp vbp vdig vdig sg13_lv_pmos w=240u l=1u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u

* hold the gate line against switch kick
xcbp vdig vbp cap_cmim w=20u l=20u

* unit current source: w=20u l=1u, 6.9 uA at tt
* 20 um2 a unit keeps the unit current sigma near 1 % (Avt 2.2 mV um).
* Units of a bit share one instance, because the kit scales mismatch with w*l.
* The layout draws every unit apart in a common-centroid array, with dummy units around it and
* 22 inside it. A dummy has its gate, drain and source on vdig, and LVS drops such shorted
* devices, so the dummies have no instance here.

* base current, 32 units, always on
* The corners need 2.1 times as much DAC current at one end as at the other. A base of 32 units
* spans 32 to 95 LSB (3.0:1) and puts the slow, cold code further from the top rail than the
* fast, hot code from the bottom, because mismatch moves the code by more LSB where the LSB is
* the smaller share of the current.
xmbase idac vbp vdig vdig sg13_lv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.76u pd=652.16u

* binary units, steered between idac and gnd
* Steering keeps every source on, so the gate line sees no step when a bit moves.
xm0 d0 vbp vdig vdig sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm1 d1 vbp vdig vdig sg13_lv_pmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xm2 d2 vbp vdig vdig sg13_lv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u
xm3 d3 vbp vdig vdig sg13_lv_pmos w=160u l=1u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u
xm4 d4 vbp vdig vdig sg13_lv_pmos w=320u l=1u ng=16 as=66.8p ad=60.8p ps=366.68u pd=326.08u
xm5 d5 vbp vdig vdig sg13_lv_pmos w=640u l=1u ng=32 as=127.6p ad=121.6p ps=692.76u pd=652.16u

* steering switches, l=0.13u, width binary from 1u
* The on switch drops under 15 mV, which the output headroom can spare.
xso0 idac bn0 d0 vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsd0 gnd b0 d0 vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso1 idac bn1 d1 vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsd1 gnd b1 d1 vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso2 idac bn2 d2 vdig sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xsd2 gnd b2 d2 vdig sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xso3 idac bn3 d3 vdig sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsd3 gnd b3 d3 vdig sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xso4 idac bn4 d4 vdig sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xsd4 gnd b4 d4 vdig sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xso5 idac bn5 d5 vdig sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xsd5 gnd b5 d5 vdig sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* bit inverters for the output switches
xni0 bn0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi0 bn0 b0 vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni1 bn1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi1 bn1 b1 vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni2 bn2 b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi2 bn2 b2 vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni3 bn3 b3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpi3 bn3 b3 vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xni4 bn4 b4 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi4 bn4 b4 vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xni5 bn5 b5 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpi5 bn5 b5 vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias_dac
