# kapa 28 GHz power amplifier

kapa is a two-stage 28 GHz power amplifier for the transmit channels of a phased-array chip on
IHP SG13G2. A common-emitter driver on npn13G2 feeds an output stage of 32 common-emitter units
under common-base devices, whose collector network is harmonically tuned. The output stage's
quiescent current is set at start-up by a successive-approximation search over a 6-bit current
DAC, which trims the current of a 1/4 replica of the output stage against your reference
current. The replica is switched off once the search is done. Two ranges are offered: the high
range for full output power, and a low range at 47.1 % of the high range's quiescent current
for about 5.3 dB less gain at 28 GHz (see Ranges).

## Function

The input feeds the driver's base through a series MIM capacitor, a 300 pH coil and a 35 Ω
rppd pad, which steadies the chain from its input. The coil resonates the base's capacitance
near 28 GHz, so the input is matched to 50 Ω: the input return loss is at least 11.1 dB from 26
to 30 GHz in the high range at every corner (sparams, extracted core, commit ae7a75d). The
driver's collector carries a 130 pH coil to vcc with 160 Ω of damping across it, and a high-pass interstage
(a series MIM capacitor and a 60 pH shunt coil) feeds the output stage's input. The output
network has a series line (TL0) that resonates out the collector capacitance, a quarter-wave
line from the TL0 node to the vcc bypass that shorts the second and fourth harmonics, and a
low-pass section (TL1, a shunt MIM capacitor, TL2 and a series MIM capacitor) into 50 Ω. The
lines and coils are lumped models with a Q of 15 at 28 GHz, outside the drawn core. The drawn
core's long conductors (the output stage's collector bus, CB base bus and in strap, and the
driver's base plate) are coils with their loss from their drawn geometry (top/kapa_wiring.sp),
in every RF figure below; the conductors inside the output stage have no inductance model.

The output stage runs as a harmonically tuned, saturated class-AB stage, not in class-E. The
collectors of the CB devices and the drawn stage's wiring hold about 195 fF, six times the
shunt capacitance that class-E allows at its 35 Ω load, and the class-E peak of 3.56 times vcc
would take the CB device's collector-base junction above its breakdown. TL0 resonates that
capacitance out, and the collector node sees 15.0 to 15.1 + j20.9 to j23.3 Ω at 28 GHz.

Each output unit has a 220 Ω emitter ballast, bypassed at 28 GHz by 0.5 pF, and a 1k base
feed, so the emitter stays near its DC level under drive and the unit's average current rises
with the drive. The bias path is a 6-bit PMOS current DAC on vdig, a diode-connected mirror with
one leg for the driver and one for the output stage in each range, and a cascode bias (divider,
Vbe multiplier and emitter follower) on vbias for the CB bases. The replica units take their
bases from their own feed, which a PMOS pass device joins to the output units' feed while the
search runs and an NMOS pull-down holds off once cal_done is asserted. The replica's current flows through a matched
rppd sense pair against the reference current, at about 300 mV under vcc, so the absolute
resistor value cancels. A static preamplifier and a StrongARM comparator weigh the two sides for
the search logic.

## Ports

| port | direction | supply | function |
|---|---|---|---|
| rf_in | input | | 28 GHz input, 50 Ω; the driver is held off from reset until cal_done, so a drive here during the search only leaks to rf_out |
| rf_out | output | | 28 GHz output into 50 Ω |
| vcc | supply | 1.5 V ±5 % | driver, output stage, replica and sense pair |
| vbias | supply | 2.5 V ±5 % | cascode base bias |
| vdig | supply | 1.2 V ±5 % | DAC, mirror reference, comparator, logic |
| iref | input | | reference current, 100 µA sunk to ground outside the macro |
| clk | input | vdig | calibration clock, 10 MHz |
| rst_n | input | vdig | low restarts the calibration |
| range_hi | input | vdig | 1 selects the high range; it is read after cal_done |
| cal_done | output | vdig | calibration finished |
| cal_err | output | vdig | a search ended at code 0 or 63 twice, or the comparator never decided |
| gnd | supply | | ground |

## Supplies and start-up

Bring vbias and vdig up first and vcc after them, and hold rst_n low until every supply is
within its range. From reset until cal_done, and again for each new search, the driver's base
is held at ground, so a drive at rf_in does not reach the output stage's bias while the search
weighs the replica: a drive of −3 dBm moves the replica current by −0.010 to −0.031 % (cal_drive, at the
four corners), where without the hold it fell by 27 % at tt and drove the search to the rail
(doc/notes/drive-during-search.md). During the search rf_out carries the drive's leak through
the off driver: −5.7 to −2.4 dBm at −3 dBm of drive. The benches ramp vbias and vdig from 0 to 1 µs
and vcc from 0.5 to 1.5 µs, and release rst_n at 2 µs. Note that another order (vdig from 0.3 to 1.3 µs, vcc from 1 to
2 µs) made the whole-macro simulation at slow_hot about 30 times slower over its first 4 µs,
and the cause of that was not found (doc/notes/top-ramp-order.md).

Once rst_n is released, the search waits 32 clock cycles, then decides one bit of the code every
three cycles from the top bit down, first in the high range and then, after 16 cycles of
settling, in the low range. A bit stays set while the replica current is still below its target.
A search that ends at code 0 or 63 is repeated once, and cal_err is raised if it ends there
again. cal_done then rises, and range_hi selects which of the two stored codes the DAC holds.
The DAC delivers (32 + code) LSB, a span of 3.0:1 against the 2.1:1 that the corners need, so
the trimmed code lies 8 codes or more from either rail at every corner, and 7 codes or more over
20 mismatch samples at slow_cold and at the fast, hot, high-supply end, where no sample raises
cal_err (cal_margin_cold, cal_margin_hot, cal_err_cold, cal_err_hot).
With a 10 MHz clock, cal_done rises about 8.4 µs after rst_n is released (cal bench, tt).

Note that the code found at start-up is held until rst_n is asserted again. The DAC's reference
is not compensated, so the quiescent current then follows the die temperature and vdig, and a
change across the temperature range can take it outside ±6 % of its target. Assert rst_n to trim
again after either has moved.

## Ranges

| range | range_hi | quiescent current of the output stage | gain at 28 GHz |
|---|---|---|---|
| high | 1 | 12.0 mA at iref = 100 µA: the 1/4 replica is trimmed to 3.0 mA, the reference side's 302.7 mV over the 100 Ω tap, and then switched off | 23.4 dB |
| low | 0 | 47.1 % of the high range's (the whole 212.5 Ω string) | 18.1 dB |

The calibration's target is set by iref through the sense pair's resistor ratio. No bench runs
iref other than 100 µA, so the figures hold at 100 µA only. The gains are S21 at 28 GHz at tt
from sparams on the extracted core of commit ae7a75d.

## Results

The figures below come from `signoff sim` runs of each bench on commit ae7a75d: top, sparams,
power28, cal and cal_drive at the four corners, power28 at the crossing of
signoff/kapa_crossing.toml, and the model bench at tt. The CI run of commit cc77d0d, which
carries ae7a75d's circuit, printed the same figures to every digit given here. The rows marked ¹
come from runs that were not repeated on ae7a75d, whose change to the chain (two cmims in the RF
path) carries no DC: the cal bench's 20-sample mismatch rows from commit d5dac02 and the
comparator's samples from the CI run of c3528cf. A figure marked extracted was simulated with
the four drawn blocks (pa_driver, pa_out, bias_mirror, bias_dac) from their extracted layouts,
the core's wiring models of top/kapa_wiring.sp, and cas_bias, cal_comp and rep_switch from their
schematics. The DAC and mirror are simulated there with their parallel unit transistors merged
and their shorted dummies left out. A figure marked model comes from the baseband model, whose
parameters the model bench simulated in the same run on the extracted core. Every large-signal
figure of power28, top and the model bench is read where the output moves by less than 0.005
dB/ns.

Every 28 GHz transient figure is read with gear integration, with the time step limited to 1 ps in
power28 and the model's decks and left to the truncation-error control in top. While a
base-collector junction is forward-biased, as the output stage's CEs are at their bias point, the
kit's npn13G2 model in ngspice gives lower output power and PAE at finer steps and does not
converge, so these figures hold at those steps. At finer steps slow_hot falls below the psat_hi
and pae_hi limits.

| figure | limit | tt | slow_hot | slow_cold | fast_cold | bench | source |
|---|---|---|---|---|---|---|---|
| output power after calibration, −3 dBm of drive (dBm) | ≥ 8 | 9.91 | 8.34 | 8.99 | 11.19 | top | extracted |
| drift of that output at the reading (dB/ns) | ≤ 0.005 to count | −0.0004 | −0.0003 | +0.0001 | −0.0001 | top | extracted |
| quiescent-current error after calibration, whole macro (%) | ±6 | +0.21 | +2.08 | +1.40 | −0.45 | top | extracted |
| small-signal gain, least from 22 to 30 GHz, high range (dB) | ≥ 8 | 21.4 | 16.8 | 21.0 | 24.4 | sparams | extracted |
| gain at 28 GHz, high range (dB) |  | 23.4 | 18.8 | 23.1 | 27.6 | sparams | extracted |
| low-range gain at 28 GHz less the high range's (dB) | ±6 | −5.30 | −5.30 | −4.89 | −5.43 | sparams | extracted |
| frequency of the gain peak (GHz) |  | 26 | 25.5 | 24.5 | 26.5 | sparams | extracted |
| ripple from 22 to 30 GHz, high range (dB) | ≤ 3 | 2.59 | 3.06 | 3.46 | 3.58 | sparams | extracted |
| Rollett K, least from 1 to 60 GHz, high/low range | > 1 | 8.69/14.76 | 12.31/22.36 | 7.47/12.98 | 5.72/9.64 | sparams | extracted |
| mu, least from 5 to 60 GHz, high/low range | > 1 | 1.016/1.016 | 1.020/1.020 | 1.020/1.020 | 1.012/1.012 | sparams | extracted |
| \|Δ\|, largest from 5 to 60 GHz, high/low range | < 1 | 0.562/0.562 | 0.570/0.570 | 0.571/0.571 | 0.557/0.557 | sparams | extracted |
| input return loss, least from 26 to 30 GHz, high/low range (dB) | ≥ 10 (high) | 11.8/12.1 | 12.0/12.3 | 11.5/11.8 | 11.1/11.4 | sparams | extracted |
| input return loss at 28 GHz, high/low range (dB) |  | 13.9/14.5 | 13.8/14.5 | 13.0/13.6 | 12.5/13.0 | sparams | extracted |
| output return loss (S22), least from 26 to 30 GHz / at 28 GHz, high range (dB) |  | 1.8/3.1 | 2.2/3.7 | 2.3/3.8 | 1.4/2.6 | sparams | extracted |
| trimmed code, high/low range |  | 24/26 | 43/42 | 50/50 | 10/12 | cal | extracted |
| saturated output power (dBm) | ≥ 8 | 9.91 | 8.34 | 9.00 | 11.19 | power28 | extracted |
| peak PAE, every vcc current (%) | ≥ 20 | 26.21 | 20.95 | 24.63 | 28.29 | power28 | extracted |
| the same with fast passives (bcs resistors and capacitors) (%) | ≥ 20 | | 20.68 | | | power28 | extracted |
| drive at peak PAE (dBm) |  | −7.5 | −4.5 | −7.5 | −9.5 | power28 | extracted |
| efficiency of all supplies at its peak (%) |  | 21.7 | 17.5 | 20.5 | 23.4 | power28 | extracted |
| largest drift of any drive step (dB/ns) | ≤ 0.005 to count | −0.0014 | −0.0020 | −0.0025 | −0.0012 | power28 | extracted |
| small-signal gain at −30 dBm of drive (dB) |  | 23.10 | 18.48 | 22.66 | 27.17 | power28 | extracted |
| output power at 1 dB compression (dBm) |  | 4.58 | 4.09 | 4.43 | 5.03 | power28 | extracted |
| collector peak over vcc at saturated power |  | 1.76 | 1.66 | 1.72 | 1.87 | power28 | extracted |
| collector voltage where the CE turns on (V) |  | 1.94 | 2.04 | 1.95 | 1.93 | power28 | extracted |
| load at the collector node, 28 GHz (Ω) |  | 15.1+j22.2 | 15.1+j23.3 | 15.1+j23.2 | 15.0+j20.9 | power28 | extracted |
| network efficiency at saturated power (%) |  | 73.5 | 73.5 | 73.6 | 73.3 | power28 | extracted |
| AM-PM up to 1 dB compression (deg) | ≤ 5 (stretch) | 0.36 | 0.42 | 0.51 | 0.33 | power28 | extracted |
| peak collector-base voltage at 1 dB compression, vcc 1.575 V (V) | < 3.8 | 0.98 | 1.05 | 0.95 | 0.91 | power28 | extracted |
| saturated output power with vbias at 2.625 V (dBm) | ≥ 8 | | 8.43 | | | power28 | extracted |
| quiescent-current error after calibration, high/low range (%) | ±6 | +0.21/+1.03 | +2.08/+1.10 | +1.40/+0.82 | −0.45/+0.23 | cal | extracted |
| the same over 30 mismatch samples at tt, high/low range (%) | ±6 | −1.34 to +3.43 / −3.14 to +5.18 (CI run of cc77d0d) | | | | cal | extracted |
| quiescent-current error before calibration, at the reset code 32, high/low range (%) |  | +12.3/+10.2 | −12.3/−11.9 | −18.8/−19.8 | +44.2/+40.4 | cal | extracted |
| the same over 20 mismatch samples, high/low range (%) |  | | | −21.3 to −16.3 / −23.7 to −17.4 | +46.7 to +55.5 / +41.0 to +51.2 at 85 °C | cal¹ | extracted |
| trimmed code's least distance from code 0 or 63, both ranges, 20 mismatch samples | ≥ 4 | | | 7 | 7 at 85 °C | cal¹ | extracted |
| cal_err in the same samples | 0 | | | 0 | 0 at 85 °C | cal¹ | extracted |
| low-range quiescent current over the high range's (%) | ≤ 50 | 47.4 | 46.6 | 46.8 | 47.4 | cal | extracted |
| quiescent DC power, all supplies, high range, replica off (mW) | ≤ 40 | 31.13 | 29.41 | 29.23 | 33.46 | cal | extracted |
| comparator offset: replica current at the trip against the sense pair's ratio, 30 mismatch samples at tt (%) | ±3 | −1.25 to +0.44 | | | | comp¹ | schematic |
| model output power against the chain, eight settled drive levels up to 1 dB compression, high/low range (dB) | ≤ 0.5 | 0.053/0.054 | | | | model | model and extracted |

¹ The cal bench's 20 mismatch samples at slow_cold and at fast_cold with 85 °C come from
`signoff sim` runs on commit d5dac02, which resized the DAC's base and reference
(doc/notes/dac-range-rails.md), and which its CI run repeated to every printed digit. The cal bench's corner figures of ae7a75d equal those of d5dac02 to every
printed digit. The comparator's samples come from the CI run of c3528cf; cal_comp has not
changed since.

Figures that this table leaves out (the cascode bias, the drive during the search, the logic
and its flow) are in the CI run's report, build/signoff/kapa/report.json, and in the README's
table.

The cal bench's mismatch figures differ from those of earlier runs while its corner figures
are unchanged to two decimals: rep_switch gained three devices, which moves the order of the
fixed-seed draws (not traced device by device).

The output stage runs as a harmonically tuned, saturated class-AB stage (see Function). PAE
counts every current that the macro draws from vcc; the replica is off once cal_done is
asserted, and power28 prints its current under drive (under 0.5 µA). The gains count the
available power and include the input's mismatch loss.

## Open rows

flat_hi is open: S21's ripple from 22 to 30 GHz is 3.58 dB at fast_cold, 3.46 dB at slow_cold
and 3.06 dB at slow_hot, against 3 dB. replica_ratio of signoff/pa_out.toml is open: one of 30
samples lies at −4.10 %, against ±4 % (CI run of 29f3972). Psat and PAE at slow_hot clear their limits by 0.34 dB
and 0.95 point at a 1 ps step, and peak PAE at slow transistors with fast passives by 0.68 point
(pae_hi_fast_passives in signoff/kapa_crossing.toml; doc/notes/pae-fast-passives.md). With the
wiring models at half or one and a half times their value, PAE at slow_hot fell to 19.6 % and
19.8 % before the interstage and shunt cmims were enlarged (doc/crossings.md); that was not run
since. In the CI run of d5dac02, mismatch samples 26 and 27 of the cal bench stopped at 1.01 µs
and 0.91 µs, during the vcc ramp, on a time step too small at a replica CB device; in the CI run
of cc77d0d all 30 ran, and the cause is not traced. signoff/pending lists these with the
conductors inside pa_out that have no inductance model.

## What was not run

- The whole calibration with a drive on rf_in: cal_drive holds the trimmed code with the
  replica on and reads how far the replica current moves; the co-simulated search has not been
  run with a drive.
- The model is judged against the chain at tt and at 28 GHz, and its network against the
  chain's S21 from 22 to 30 GHz. Its gain at compression across the band (make records) is not
  compared with transistors.
- Another iref than 100 µA: the figures hold at 100 µA only.
- Large-signal stability under mismatched loads, and noise.
- Layout of cas_bias and cal_comp, which are simulated from their schematics.
- The whole macro at the crossing corners. Each block's shortest bench was run there once
  (doc/crossings.md), on the design before the output stage was redrawn, and not since; of
  the crossings, only power28 at slow transistors with fast passives, 85 °C and low supplies
  is run again, in signoff/kapa_crossing.toml.
- The via arrays' resistance: the extraction gives capacitance only.
- A supply ramp other than vbias and vdig first and vcc last (see Supplies and start-up).
- The second output network for 7 to 15 GHz.

## Plots

![S-parameters](plot_sparams.png)

![Output power, gain and PAE](plot_power.png)

![AM-PM](plot_ampm.png)

![Collector waveform](plot_collector.png)

![Calibration](plot_calibration.png)

![pa_out layout](layout_pa_out.png)

![pa_driver layout](layout_pa_driver.png)

![bias_mirror layout](layout_bias_mirror.png)

![bias_dac layout](layout_bias_dac.png)

The plots are drawn by scripts/datasheet_plots.py (`make plots`) from the model bench's and
power28's `signoff sim` runs at tt on commit ae7a75d, named in the results, and by
scripts/layout_png.py (`make plots-layout`) from the GDS that `make layout` builds. Both
scripts' PNG files are committed as generated files.