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
near 28 GHz, so the input is matched to 50 Ω: the input return loss is at least 11.5 dB from 26
to 30 GHz in the high range at every corner (sparams, extracted core, CI run of 7a0970f). The
driver's collector carries a 130 pH coil to vcc with 130 Ω of damping across it, and a high-pass interstage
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
capacitance out, and the collector node sees 16.3 to 16.7 + j19.5 to j22.0 Ω at 28 GHz.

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
weighs the replica: a drive of −3 dBm moves the replica current by −0.005 to −0.033 % (cal_drive, at the
four corners), where without the hold it fell by 27 % at tt and drove the search to the rail
(doc/notes/drive-during-search.md). During the search rf_out carries the drive's leak through
the off driver: −6.3 to −3.3 dBm at −3 dBm of drive. The benches ramp vbias and vdig from 0 to 1 µs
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
| high | 1 | 12.0 mA at iref = 100 µA: the 1/4 replica is trimmed to 3.0 mA, the reference side's 302.7 mV over the 100 Ω tap, and then switched off | 23.0 dB |
| low | 0 | 47.1 % of the high range's (the whole 212.5 Ω string) | 17.7 dB |

The calibration's target is set by iref through the sense pair's resistor ratio. No bench runs
iref other than 100 µA, so the figures hold at 100 µA only. The gains are S21 at 28 GHz at tt
from sparams on the extracted core, in the CI run of c3528cf.

## Results

Every figure below comes from the CI run of commit 23be879. A figure marked extracted was
simulated with the four drawn blocks (pa_driver, pa_out, bias_mirror, bias_dac) from their
extracted layouts, the core's wiring models of top/kapa_wiring.sp, and cas_bias, cal_comp and
rep_switch from their schematics. The DAC and mirror are simulated there with their parallel
unit transistors merged and their shorted dummies left out. A figure marked model comes from
the baseband model, whose parameters the model bench simulated in the same run on the
extracted core. Every large-signal figure of power28, top and the model bench is read where the
output moves by less than 0.005 dB/ns.

Every 28 GHz transient figure is read with gear integration, with the time step limited to 1 ps in
power28 and the model's decks and left to the truncation-error control in top. While a
base-collector junction is forward-biased, as the output stage's CEs are at their bias point, the
kit's npn13G2 model in ngspice gives lower output power and PAE at finer steps and does not
converge, so these figures hold at those steps. At finer steps slow_hot falls below the psat_hi
and pae_hi limits.

| figure | limit | tt | slow_hot | slow_cold | fast_cold | bench | source |
|---|---|---|---|---|---|---|---|
| output power after calibration, −3 dBm of drive (dBm) | ≥ 8 | 9.97 | 8.32 | 9.07 | 11.27 | top | extracted |
| drift of that output at the reading (dB/ns) | ≤ 0.005 to count | −0.0001 | +0.0002 | +0.0006 | +0.0002 | top | extracted |
| quiescent-current error after calibration, whole macro (%) | ±6 | +1.43 | +1.66 | +1.48 | −0.23 | top | extracted |
| small-signal gain, least from 22 to 30 GHz, high range (dB) | ≥ 8 | 20.8 | 16.5 | 20.7 | 23.6 | sparams | extracted |
| gain at 28 GHz, high range (dB) |  | 23.1 | 18.4 | 22.6 | 27.2 | sparams | extracted |
| low-range gain at 28 GHz less the high range's (dB) | ±6 | −5.47 | −5.29 | −4.88 | −5.50 | sparams | extracted |
| frequency of the gain peak (GHz) |  | 26 | 25.5 | 25 | 26.5 | sparams | extracted |
| ripple from 22 to 30 GHz, high range (dB) | ≤ 3 | 2.80 | 2.75 | 3.24 | 3.82 | sparams | extracted |
| Rollett K, least from 1 to 60 GHz, high/low range | > 1 | 10.07/16.84 | 14.39/25.25 | 8.82/14.69 | 6.71/11.00 | sparams | extracted |
| mu, least from 5 to 60 GHz, high/low range | > 1 | 1.016/1.016 | 1.020/1.020 | 1.020/1.020 | 1.012/1.012 | sparams | extracted |
| \|Δ\|, largest from 5 to 60 GHz, high/low range | < 1 | 0.562/0.562 | 0.570/0.570 | 0.572/0.572 | 0.557/0.557 | sparams | extracted |
| input return loss, least from 26 to 30 GHz, high/low range (dB) | ≥ 10 (high) | 11.5/11.8 | 11.7/12.1 | 11.2/11.5 | 10.7/11.0 | sparams | extracted |
| input return loss at 28 GHz, high/low range (dB) |  | 13.6/14.3 | 13.8/14.6 | 12.9/13.5 | 11.8/12.3 | sparams | extracted |
| output return loss (S22), least from 26 to 30 GHz / at 28 GHz, high range (dB) |  | 1.7/2.8 | 2.1/3.3 | 2.1/3.3 | 1.4/2.4 | sparams | extracted |
| trimmed code, high/low range |  | 24/26 | 43/42 | 50/50 | 10/12 | cal¹ | extracted |
| saturated output power (dBm) | ≥ 8 | 9.97 | 8.33 | 9.07 | 11.27 | power28 | extracted |
| peak PAE, every vcc current (%) | ≥ 20 | 25.73 | 20.48 | 24.44 | 27.53 | power28 | extracted |
| drive at peak PAE (dBm) |  | −6.0 | −4.5 | −6.0 | −9.5 | power28 | extracted |
| efficiency of all supplies at its peak (%) |  | 21.6 | 17.3 | 20.6 | 23.0 | power28 | extracted |
| largest drift of any drive step (dB/ns) | ≤ 0.005 to count | −0.0012 | −0.0021 | −0.0019 | −0.0013 | power28 | extracted |
| small-signal gain at −30 dBm of drive (dB) |  | 22.73 | 18.01 | 22.19 | 26.76 | power28 | extracted |
| output power at 1 dB compression (dBm) |  | 4.30 | 3.71 | 4.06 | 4.68 | power28 | extracted |
| collector peak over vcc at saturated power |  | 1.71 | 1.60 | 1.67 | 1.81 | power28 | extracted |
| collector voltage where the CE turns on (V) |  | 1.88 | 1.96 | 1.88 | 1.85 | power28 | extracted |
| load at the collector node, 28 GHz (Ω) |  | 16.6+j20.9 | 16.7+j22.0 | 16.7+j21.9 | 16.3+j19.5 | power28 | extracted |
| network efficiency at saturated power (%) |  | 75.3 | 75.4 | 75.5 | 74.9 | power28 | extracted |
| AM-PM up to 1 dB compression (deg) | ≤ 5 (stretch) | 0.34 | 0.43 | 0.39 | 0.52 | power28 | extracted |
| peak collector-base voltage at 1 dB compression, vcc 1.575 V (V) | < 3.8 | 0.94 | 1.03 | 0.87 | 0.88 | power28 | extracted |
| saturated output power with vbias at 2.625 V (dBm) | ≥ 8 | | 8.46 | | | power28 | extracted |
| quiescent-current error after calibration, high/low range (%) | ±6 | +0.21/+1.03 | +2.08/+1.10 | +1.40/+0.82 | −0.45/+0.23 | cal¹ | extracted |
| the same over 30 mismatch samples at tt, high/low range (%) | ±6 | −1.34 to +3.43 / −3.14 to +5.18, 28 of 30 samples (samples 26 and 27 stopped; CI run of d5dac02) | | | | cal | extracted |
| quiescent-current error before calibration, at the reset code 32, high/low range (%) |  | +12.3/+10.2 | −12.3/−11.9 | −18.8/−19.8 | +44.2/+40.4 | cal¹ | extracted |
| the same over 20 mismatch samples, high/low range (%) |  | | | −21.3 to −16.3 / −23.7 to −17.4 | +46.7 to +55.5 / +41.0 to +51.2 at 85 °C | cal¹ | extracted |
| trimmed code's least distance from code 0 or 63, both ranges, 20 mismatch samples | ≥ 4 | | | 7 | 7 at 85 °C | cal¹ | extracted |
| cal_err in the same samples | 0 | | | 0 | 0 at 85 °C | cal¹ | extracted |
| low-range quiescent current over the high range's (%) | ≤ 50 | 47.4 | 46.6 | 46.8 | 47.4 | cal¹ | extracted |
| quiescent DC power, all supplies, high range, replica off (mW) | ≤ 40 | 31.13 | 29.41 | 29.23 | 33.46 | cal¹ | extracted |
| comparator offset: replica current at the trip against the sense pair's ratio, 30 mismatch samples at tt (%) | ±3 | −1.25 to +0.44 | | | | comp | schematic |
| model output power against the chain, eight settled drive levels up to 1 dB compression, high/low range (dB) | ≤ 0.5 | 0.038/0.051 | | | | model | model and extracted |

¹ The DAC's base and reference were resized after that CI run (doc/notes/dac-range-rails.md).
These figures come from the cal bench on the extracted core of commit d5dac02, which resized
them, in `signoff sim` runs that its CI run repeated to every printed digit. The other benches'
figures were not brought over from that CI run. The calibrated current moved by at most 1.2 % of
target at any corner (tt), under one code step.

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

flat_hi is open: S21's ripple from 22 to 30 GHz is 3.82 dB at fast_cold and 3.24 dB at
slow_cold, against 3 dB. replica_ratio of signoff/pa_out.toml is open: one of 30 samples lies at
−4.13 %, against ±4 %. Psat and PAE at slow_hot clear their limits by 0.33 dB and 0.48 point
at a 1 ps step, and with the wiring models at half or one and a half times their value PAE there
falls to 19.6 % and 19.8 % (doc/crossings.md). In the CI run of d5dac02, mismatch samples 26 and 27 of
the cal bench stopped at 1.01 µs and 0.91 µs, during the vcc ramp, on a time step too small at a
replica CB device, so cal_hi_mc and cal_lo_mc are open. signoff/pending lists these
with the conductors inside pa_out that have no inductance model.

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
  (doc/crossings.md), on the design before the output stage was redrawn, and not since.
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

The plots are drawn by scripts/datasheet_plots.py (`make plots`) from the records of the CI run
named in the results (23be879), and by scripts/layout_png.py (`make plots-layout`) from the GDS that
`make layout` builds. Both scripts' PNG files are committed as generated files.
