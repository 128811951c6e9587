* kapa bias mirror

.subckt bias_mirror idac range_sel vb_out vb_drv vdig gnd

* input diode, 0.58 to 0.75 V over the code span at tt, under the DAC's 1.0 V compliance
xmin idac idac gnd gnd sg13_lv_nmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* split: I_dac/2 into the PMOS diode, then x2.5 to the driver leg and x4.4 to the output leg
* The output source is left |Vds| of about 0.2 V at slow_cold, where the references' Vbe is
* largest, so the PMOS are wide enough to stay saturated near 0.1 V. Their static ratio error is
* removed by the calibration.
xmsplit vgp idac gnd gnd sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xmp0 vgp vgp vdig vdig sg13_lv_pmos w=174u l=0.5u ng=16 as=33.3p ad=29.6p ps=202.1u pd=179.6u
xmpdrv vb_drv vgp vdig vdig sg13_lv_pmos w=400u l=0.5u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u
xmpout vb_out vgp vdig vdig sg13_lv_pmos w=710u l=0.5u ng=71 as=126p ad=119p ps=765.2u pd=723.8u

* driver leg: diode-connected npn13G2 Nx=1 at 1/10 of the driver's Nx=10
* Its emitter rppd is ten times the driver's ballast, and its 1/gm plus that stays near 150 ohm.
xqdrv vb_drv vb_drv edrv gnd npn13G2 Nx=1
xredrv edrv gnd gnd rppd w=2u l=0.5u b=0

* output leg, high range: two copies of the pa_out unit's CE with its emitter ballast (ratio 16)
* The pa_out units then run at the references' Vbe and ballast drop, so the ratio holds over
* temperature apart from the references' higher Vce and self-heating.
xqout1 vb_out bout1 eout1 gnd npn13G2 Nx=2
xrbout1 vb_out bout1 gnd rppd w=0.5u l=1.7u b=0
xreout1 eout1 gnd gnd rppd w=4u l=3.12u b=0
xqout2 vb_out bout2 eout2 gnd npn13G2 Nx=2
xrbout2 vb_out bout2 gnd rppd w=0.5u l=1.7u b=0
xreout2 eout2 gnd gnd rppd w=4u l=3.12u b=0

* output leg, low range: two more copies and a half copy switched in, ratio 32/4.5
* The sense pair sets the low range's target at 47.1 % of the high range's, and 2/4.5 = 44 %
* keeps the low-range code within about two codes of the high range's. The half copy is an
* Nx=1 device behind twice the ballast, two units in series, at the units' current density and
* ballast drop. The switches sit in the base feed and carry base current alone; with range_sel
* high the pull-down holds each spare reference off.
xqout3 vb_out bout3 eout3 gnd npn13G2 Nx=2
xrbout3 sout3 bout3 gnd rppd w=0.5u l=1.7u b=0
xreout3 eout3 gnd gnd rppd w=4u l=3.12u b=0
xmsw3 sout3 range_sel vb_out vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff3 bout3 range_sel gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqout4 vb_out bout4 eout4 gnd npn13G2 Nx=2
xrbout4 sout4 bout4 gnd rppd w=0.5u l=1.7u b=0
xreout4 eout4 gnd gnd rppd w=4u l=3.12u b=0
xmsw4 sout4 range_sel vb_out vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff4 bout4 range_sel gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqout5 vb_out bout5 eout5 gnd npn13G2 Nx=1
xrbout5 sout5 bmout5 gnd rppd w=0.5u l=1.7u b=0
xrbout6 bmout5 bout5 gnd rppd w=0.5u l=1.7u b=0
xreout5 eout5 emout5 gnd rppd w=4u l=3.12u b=0
xreout6 emout5 gnd gnd rppd w=4u l=3.12u b=0
xmsw5 sout5 range_sel vb_out vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff5 bout5 range_sel gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bypass against RF, sized for settling well inside one 100 ns SAR cycle
xcbout vb_out gnd cap_cmim w=20u l=20u
xcbdrv vb_drv gnd cap_cmim w=40u l=40u

.ends bias_mirror
