# The macro on the drawn output stage

## Failure
The first sparams run of the macro with pa_out's layout key in signoff/kapa.toml (tt, every
other part of the chain unchanged) gave 24.4 dB at 28 GHz against 28.3 dB with the schematic
stage, and a second peak of 24.2 dB at 15 GHz, as high as the band's own gain.

## Cause
The drawn stage holds far more capacitance than the estimates that stood in for it (8 fF on in
and on the collectors). Its extraction, summed over net pairs, holds about 155 fF on in (75 fF
to gnd and 78 fF to the units' bases, from the TopMetal1 straps that join the input cmims),
about 61 fF on the collectors (38 fF to gnd from the TopMetal2 out bus, 13 fF to the CE
collectors), and about 7 fF on each unit's base. Adding one of them at a time to the schematic
chain cost 1.9 dB at 28 GHz for the 155 fF on in and 0.6 dB for the 61 fF on the collectors;
the 155 fF also brought up the 15 GHz peak, since with the 100 pH shunt coil it tuned the
interstage lower. On the collector, the extra capacitance left the devices a capacitive load
(about 34 - j16 ohm at tt with TL0 at 26 degrees, taking 168 fF on the collector), which costs current for each volt of swing.

## Fix
The interstage and the network were retuned on the extracted stage, one sparams run at a time
(`signoff sim signoff/kapa.toml sparams --corner C` with the values under study):

- interstage shunt coil 100 to 60 pH and driver coil 145 to 130 pH: the 15 GHz peak falls to
  13 dB at tt and the gain peaks at 28 to 30 GHz. 40 to 50 pH gave up to 2 dB more gain at
  28 GHz, but lifted the high range more than the low range, so gain_lo came within 0.14 dB
  of its -6 dB limit at slow_hot; 60 pH with 130 pH leaves it 0.37 dB.
- TL0 26 to 30 degrees and TL2 30 to 15 degrees: the network shows 18 + j23 ohm at the
  collector, so the devices see about 47 - j6 ohm through the 168 fF there. A series line
  alone could not bring the collector's real part under about 24 ohm from the low-pass's
  24 - j12 ohm, so the low-pass was shortened. The third harmonic still sees 208 - j406 ohm.

Before and after at tt (sparams, extracted pa_out; these runs, not CI):

| | gain at 28 GHz | peak | ripple 22 to 30 GHz | largest outside 15 to 40 GHz | gain_lo |
|---|---|---|---|---|---|
| schematic stage, old tuning | 28.3 dB | 27 GHz | 1.4 dB | 22.9 dB | -5.31 dB |
| drawn stage, old tuning | 24.4 dB | 26 GHz | 1.6 dB | 24.0 dB | -5.38 dB |
| drawn stage, new tuning | 27.4 dB | 29 GHz | 2.6 dB | 13.2 dB | -5.51 dB |

Two steps of the search were run on power28 (extracted pa_out, 50 pH shunt coil, TL0 at 30
degrees). With TL2 at 30 degrees and a 130 pH driver coil, tt gave 10.20 dBm of unsettled
saturated power and 27.1 % peak PAE; with TL2 at 15 degrees and a 115 pH driver coil, 10.61 dBm
and 30.3 %. At slow_hot the second gave 8.71 dBm unsettled, against 8.79 dBm on the schematic
stage in the CI run of commit 5eb8e23. The
figures of the chosen tuning are those of the CI run that the README names.

## Probes on both views
The extraction is flat: signoff names the unit xu1's node e as xu1_e and its device xqe as
xu1_xqe, while the schematic has xu1.e and xu1.xqe, and signoff rewrites a probe to the flat
name only where the deck itself instantiates the drawn cell, which power28, cal and top do not.
The unit now brings its CE collector and base out as ports, which pa_out names e1 to e32 and
b1 to b32 (er1 and br1 for the replicas), and the layout labels the same names, so v(...xout.e1)
holds in both views. A device probe is different, and power28 no longer reads a device of the
stage. Two ways of keeping device probes failed:

- ngspice keeps an empty vector for a device that does not exist, so each replica and CE
  current was saved under both names and the bench tested length() of one of them. ngspice
  printed a warning for the empty vector ("is not available or has zero length"), inside a
  loop an error, and signoff voids a run on either.
- signoff's rewrite was reached by holding the path in front of xout in a variable. It
  renamed the device's inner model name too (xr1_xqc_qnpn13g2), so no probe held.

power28 now reads the replica current as the body current of the sense pair's three upper
resistors in cal_comp, through which every replica unit's collector current flows; on the
schematic and on the extraction it agreed with the sum of the replica devices' currents within
0.01 %. The CE turn-on is marked by the first unit's ideal junction current, exp(vbe/Vt) from
its base voltage b1, which neglects the device's base resistance and high injection; the
turn-on voltage is therefore an estimate (benches/power28_post.py says so).
