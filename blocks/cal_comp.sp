* kapa calibration comparator

.subckt cal_comp vcc vdig clk rep iref range_sel dec valid gnd

* sense pair unit: rppd w=6u l=6.65u, about 300 ohm, 40 um2
* Every segment of both sides is built from this unit, so the ratio holds
* over the rppd spread, vcc and temperature.

* replica side, upper 100 ohm (3 units in parallel)
xrh0 vcc taph gnd rppd w=6u l=6.65u b=0
xrh1 vcc taph gnd rppd w=6u l=6.65u b=0
xrh2 vcc taph gnd rppd w=6u l=6.65u b=0

* replica side, lower 112.5 ohm (2 units in parallel with one unit and a parallel pair in series)
* The low range reads the whole string, so its target is 100/212.5 = 47.1 % of the high range's,
* which holds the low range's gain at 28 GHz within 6 dB of the high range's with the emitter
* ballasted stage.
xrl0 taph rep gnd rppd w=6u l=6.65u b=0
xrl1 taph rep gnd rppd w=6u l=6.65u b=0
xrl2 taph nrl gnd rppd w=6u l=6.65u b=0
xrl3 nrl rep gnd rppd w=6u l=6.65u b=0
xrl4 nrl rep gnd rppd w=6u l=6.65u b=0

* reference side, 3 kohm (10 units in series)
xrr0 vcc nr1 gnd rppd w=6u l=6.65u b=0
xrr1 nr1 nr2 gnd rppd w=6u l=6.65u b=0
xrr2 nr2 nr3 gnd rppd w=6u l=6.65u b=0
xrr3 nr3 nr4 gnd rppd w=6u l=6.65u b=0
xrr4 nr4 nr5 gnd rppd w=6u l=6.65u b=0
xrr5 nr5 nr6 gnd rppd w=6u l=6.65u b=0
xrr6 nr6 nr7 gnd rppd w=6u l=6.65u b=0
xrr7 nr7 nr8 gnd rppd w=6u l=6.65u b=0
xrr8 nr8 nr9 gnd rppd w=6u l=6.65u b=0
xrr9 nr9 nroff gnd rppd w=6u l=6.65u b=0

* half-LSB offset, 27 ohm (11 units in parallel)
* It lifts the trip point by 0.9 %, which centres the SAR's truncation.
xro0 nroff iref gnd rppd w=6u l=6.65u b=0
xro1 nroff iref gnd rppd w=6u l=6.65u b=0
xro2 nroff iref gnd rppd w=6u l=6.65u b=0
xro3 nroff iref gnd rppd w=6u l=6.65u b=0
xro4 nroff iref gnd rppd w=6u l=6.65u b=0
xro5 nroff iref gnd rppd w=6u l=6.65u b=0
xro6 nroff iref gnd rppd w=6u l=6.65u b=0
xro7 nroff iref gnd rppd w=6u l=6.65u b=0
xro8 nroff iref gnd rppd w=6u l=6.65u b=0
xro9 nroff iref gnd rppd w=6u l=6.65u b=0
xro10 nroff iref gnd rppd w=6u l=6.65u b=0

* range switch: shorts the lower 112.5 ohm in the high range
* A PMOS is used because the segment sits near vcc, above the 1.2 V logic level.
* Its drop (about 10 ohm at 3 mA) lies below the sensed tap.
xmsw taph rsn rep vcc sg13_lv_pmos w=150u l=0.13u ng=30 as=30p ad=28.5p ps=172u pd=161.4u

* tap select, carries only comparator gate current
xmth ins rsn taph vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmtl ins range_sel rep vcc sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* match the reference side's 3 kohm source impedance
* The pair's kickback is then common to both inputs and recovers at the same rate.
xrin ins inr gnd rppd w=1u l=10.6u b=0

* range_sel inverter
xnrs rsn range_sel gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprs rsn range_sel vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input hold, equal on both sides
* 1.35 pF on each input keeps the two sense nodes at the same RC and soaks up what the
* StrongARM's kick couples back through the preamplifier's gate-drain capacitance.
xcinr vcc inr cap_cmim w=30u l=30u
xcinf vcc iref cap_cmim w=30u l=30u

* preamplifier bias, about 11 uA from vdig
* The loads below are 0.43 of this resistor, so their drop (0.33 to 0.43 V over the corners)
* does not move with the rppd spread.
xrpb vdig pbias gnd rppd w=0.5u l=135u b=0
xmpb pbias pbias gnd gnd sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail, about twice the bias current
xmpt ptail pbias gnd gnd sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* preamplifier ahead of the StrongARM, gain about 8
* The inputs sit at vcc - 0.3 V, close to vdig. A StrongARM pair driven there falls into
* triode before its latch devices turn on, so their mismatch reached the input almost
* unattenuated. The loads hang from vcc, so the pair below stays saturated at every corner.
* pair: 64 um2 each for 0.49 mV of Vt sigma, W/L 64 for weak inversion
xmpa1 pa1 iref ptail gnd sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xmpa2 pa2 inr ptail gnd sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
* loads: 30 kohm, 115 um2 each
xrpl1 vcc pa1 gnd rppd w=1u l=115u b=0
xrpl2 vcc pa2 gnd rppd w=1u l=115u b=0

* StrongARM, inputs crossed to keep the sense of dec
* tail: long and narrow, to keep the evaluation current small
xmtail tail clk gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pair: 8 um2 each, divided by the preamplifier's gain
xmin1 p pa2 tail gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmin2 q pa1 tail gnd sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* regeneration
* 2 um2 each for 2.8 mV (nmos) and 1.6 mV (pmos) of Vt sigma. At 0.5 um the kit's 2 nm
* length draw moves the current by less than 0.5 %.
xmn3 outn outp p gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 outp outn q gnd sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp5 outn outp vdig vdig sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp6 outp outn vdig vdig sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to vdig while clk is low
* 1 um2 each (2.2 mV of Vt sigma). The 50 ns low phase leaves time for the longer channel.
xmr1 outn clk vdig vdig sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 outp clk vdig vdig sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr3 p clk vdig vdig sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr4 q clk vdig vdig sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffers, one equal load on each StrongARM output
* A gate stack hung directly on the outputs loads them unequally and skews the
* decision by tens of millivolts.
xnon an outn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpon an outn vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnop ap outp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpop ap outp vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbn bn an gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbn bn an vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbp bp ap gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbp bp ap vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND latch: bn falls when the replica tap is below the reference tap
xnq1 q1 bn nq1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnq2 nq1 qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq1 q1 bn vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpq2 q1 qb vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1 qb bp nb1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb2 nb1 q1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb1 qb bp vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2 qb q1 vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* valid: one output has fallen
xnv1 vn bn nv1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnv2 nv1 bp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpv1 vn bn vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpv2 vn bp vdig vdig sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drivers for dec and valid
xnd1 decn q1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd1 decn q1 vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd2 dec decn gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd2 dec decn vdig vdig sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnv3 vp vn gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpv3 vp vn vdig vdig sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnv4 valid vp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpv4 valid vp vdig vdig sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire load
cwrep rep gnd 8f
cwiref iref gnd 8f
cwinr inr gnd 4f
cwpa1 pa1 gnd 3f
cwpa2 pa2 gnd 3f
cwclk clk gnd 3f

.ends cal_comp
