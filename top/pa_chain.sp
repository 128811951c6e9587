* kapa RF chain

* long conductors of the drawn core, which its extraction leaves without inductance
.include kapa_wiring.sp

* class-E output network
.subckt class_e_net coll out vcc gnd

* collector bus of the drawn stage, from the CB collectors to its out port
xwbus coll nbus wire_out_bus

* TL0: collector tuning
* Class-E sizing gives R = 0.5768*(Vcc - Vknee)^2/P = 35 ohm and theta0 = arctan(1.371*35/80)
* = 31 deg for a shunt capacitance of 72 fF. The CB collectors hold about 107 fF (sparams
* bench, tt) and the drawn stage's out wiring about 88 fF more (its extraction, with the
* shield strips beside the out bus), six times the 33 fF that class-E allows at 35 ohm, so
* TL0 instead resonates that capacitance out. With the collector bus's 36 pH in front of it,
* the network shows 17.2 + j20.8 ohm at the collectors at tt. Node A is shorted at 2f0 to 4f0,
* so the collector sees TL0's own input and the bus there. TL0 was swept over 19 to 28 deg with
* the wiring model on the redrawn stage before its via arrays and strips: 22 deg gave 8.65 dBm
* of settled Psat at slow_hot and 28 deg 8.18 dBm. On the final drawing 24 deg gave 0.5 dB more
* gain at 28 GHz at slow_hot than 22 deg, which the stage needs to reach its peak PAE at the
* largest drive (doc/notes/out-stage-short-wiring.md).
xtl0 nbus na gnd tline z0=80 deg=24

* QWT to the vcc bypass: DC feed, short at 2f0 and 4f0 behind TL0
xqwt na vcc gnd tline z0=60 deg=90
xcvcc vcc gnd cap_cmim w=75u l=75u

* low-pass: TL1, shunt cmim, TL2
* TL1 (36 pH) with the shunt cmim is series resonant near 3f0 (w3^2*L1*C = 1), which lowers
* node A's impedance there. At f0 the section with TL2 and Cout matches 50 ohm to a lower
* resistance at node A than a quarter wave at 3f0 (30 deg) gave; it is underdamped and peaks the
* gain. The shunt cmim is 118 fF (resonance at 77 GHz) and brings the collector to 15.7 + j22.2
* ohm at tt: with 102 fF (83 GHz) the MIM capacitors' 10 % low corner took peak PAE at slow
* transistors, 85 C and low supplies to 19.5 %, and 118 fF with the 240 fF interstage cmim gives
* 20.7 % there and 21.0 % at slow_hot (doc/notes/pae-fast-passives.md).
xtl1 na nb gnd tline z0=70 deg=5
xcsh nb gnd cap_cmim w=8.8u l=8.8u
xtl2 nb nc gnd tline z0=100 deg=15
xcout nc out cap_cmim w=8.6u l=8.6u

* estimated wire load
cwcoll coll gnd 4f
cwna na gnd 3f
cwnb nb gnd 2f
cwout out gnd 4f

.ends class_e_net

* input section: DC block, series match and pad, from rf_in to the driver's base
* The driver's base, behind the pad, is about 35 - j(1/wC) ohm. The series coil resonates it near
* 28.5 GHz: with 100 pH the input return loss was 6.8 dB at 26 GHz and 9.1 dB at 28 GHz (tt);
* 300 pH centres it, and the spread of the base's capacitance over the corners (resonance from
* about 27 GHz at slow_cold to 28.6 GHz at fast_cold) sets the least return loss in 26 to 30 GHz
* (doc/notes/input-match.md).
.subckt pa_input rf_in nbase gnd
xcin rf_in n1 cap_cmim w=20u l=20u
xlin n1 npad coil l=300p

* input pad, about 35 ohm in series with the driver's base
* It steadies the chain from the input side, where it burns only the drive, so the driver's
* load damping can be light (pa_drvload): with 57 ohm of damping and no pad, 60 % of the
* driver's 28 GHz power went into the damping. With 200 ohm of damping it took 4.1 dB of gain at
* 28 GHz (tt); with the damping at 130 ohm the chain's gain at 28 GHz at tt was 25.7 dB, against
* 25.8 dB before the pad (with the 100 pH coil).
xrpad npad nplate gnd rppd w=10u l=1.07u b=0

* the drawn driver's base plate
xwdb nplate nbase wire_drv_base

* estimated wire load
cwn1 n1 gnd 3f
cwpad npad gnd 2f
.ends pa_input

* driver's load section: its vcc coil and damping, which also feed its collector
.subckt pa_drvload ndrv vcc gnd

* driver's vcc coil, resonant near 28 GHz with the interstage
xld vcc ndrv coil l=130p

* driver load damping, about 160 ohm across the coil
* It flattens the gain from 22 to 30 GHz and, with the input pad, holds K above 1; without
* either the chain has K < 0 near 22 GHz. With the redrawn stage, 79 ohm gave 1.4 to 2.5 dB of
* ripple at the four corners, but at slow_hot the stage then read only 7.0 dBm and 14.7 % at
* the largest drive (widest via arrays). On the final drawing 131 ohm read 8.11 dBm and 18.8 %
* (TL0 21 deg, 135 pH), and 190 ohm 8.37 dBm and 20.8 % but left 10.0 dB of input return loss
* at fast_cold. 160 ohm reads 8.33 dBm and 20.5 %, with 3.8 dB of ripple at fast_cold
* (doc/notes/out-stage-short-wiring.md).
xrdl vcc ndrv gnd rppd w=3.5u l=1.9u b=0

* estimated wire load
cwdrv ndrv gnd 5f
.ends pa_drvload

* interstage section: the high-pass from the driver's collector into the output stage's input
.subckt pa_interstage ndrv nin gnd
* The shunt coil with the output stage's input capacitance (about 1.2 pF through the units'
* cmims) peaked the gain at 10 GHz with 200 pH; 100 pH and a 216 fF series cmim moved the
* peak near 28 GHz on the schematic. The drawn stage adds about 155 fF on in, which with 100 pH
* left a second peak of 24 dB at 15 GHz and cost 1.9 dB at 28 GHz; 60 pH moves it down to 13 dB
* at tt. Less than 60 pH lifts the high range's gain more than the low range's, and gain_lo
* then has under 0.3 dB left at slow_hot. A resistor in series here flattened the gain too, but
* it took most of the drive, because the output stage's input is only about 1.4 ohm in series
* with -j9.4 ohm. The series cmim is 240 fF rather than 218 fF, so that the MIM capacitors' 10 %
* low corner moves the high-pass less far above 22 GHz (doc/notes/pae-fast-passives.md).
xcis ndrv nis cap_cmim w=12.6u l=12.6u
xlsh nis nrsh coil l=60p

* shunt coil damping, about 1 ohm in series
* The drawn stage's out wiring couples 1 to 4 fF into in and the bases, and the interstage
* resonance near 16 GHz turns that into a negative output resistance: at fast_cold the chain's
* least K was -11, with |S22| above 1 from 15 to 17 GHz. 1 ohm lifted it to 8.8 at the same
* settings and cost 0.7 dB of the least gain from 22 to 30 GHz
* (doc/notes/out-stage-short-wiring.md).
xrsh nrsh gnd gnd rsil w=12u l=0.5u b=0

* in strap of the drawn stage, from its in port to the units' input cmims
xwin nis nin wire_out_strap

* estimated wire load
cwnin nis gnd 5f
.ends pa_interstage

* The output stage: the drawn pa_out with its CB base bus and that bus's bypass
* The bypass sits at pa_out's vcas port, at the right end of the rows, beside the out port: two
* 75 um cmims, 16.9 pF, j0.34 ohm at 28 GHz, so the CB bases stay grounded for RF against their
* own bus. The bus, Metal3 over Metal1 along both rows, is lumped at the port (kapa_wiring.sp).
.subckt pa_stage in out vcas vb vb_rep rep gnd
xout in out nvcas vb vb_rep rep gnd pa_out
xwcas nvcas vcas wire_out_vcas
xcas1 vcas gnd cap_cmim w=75u l=75u
xcas2 vcas gnd cap_cmim w=75u l=75u
.ends pa_stage

* The chain is its three sections, the driver, the output stage and its network. The model's
* decks (benches/model/stages.sp and blocks.sp) instance the same sections, blocks and network,
* so a slip in one reaches both.
.subckt pa_chain rf_in rf_out vcc vcas vb_drv vb_out vb_rep rep gnd
xin rf_in nbase gnd pa_input
xdrv nbase ndrv vb_drv gnd pa_driver
xdl ndrv vcc gnd pa_drvload
xis ndrv nin gnd pa_interstage
xout nin coll vcas vb_out vb_rep rep gnd pa_stage
xnet coll rf_out vcc gnd class_e_net

* local vcc bypass
xcbyp vcc gnd cap_cmim w=75u l=75u
.ends pa_chain
