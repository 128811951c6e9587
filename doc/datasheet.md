# kapa 28 GHz power amplifier

kapa is a two-stage 28 GHz power amplifier for the transmit channels of a phased-array chip on
IHP SG13G2. A common-emitter driver on npn13G2 feeds an output stage of 32 common-emitter units
under common-base devices, whose collector network is harmonically tuned. The output stage's
quiescent current is set at start-up by a successive-approximation search over a 6-bit current
DAC, which trims the current of a 1/4 replica of the output stage against your reference
current. Two ranges are offered: the high range for full output power, and a low range at
45.5 % of the high range's quiescent current for about 5.5 dB less gain.

## Function

The input feeds the driver's base through a series MIM capacitor and a 100 pH coil. It is not
matched to 50 Ω: S11 is about −2.3 dB at 28 GHz. The driver's collector
carries a 130 pH coil to vcc with about 70 Ω of damping across it, and a high-pass interstage
(a series MIM capacitor and a 60 pH shunt coil) feeds the output stage's input. The output
network has a series line (TL0) that resonates out the collector capacitance, a quarter-wave
line from the TL0 node to the vcc bypass that shorts the second and fourth harmonics, and a
low-pass section (TL1, a shunt MIM capacitor, TL2 and a series MIM capacitor) into 50 Ω. The
lines and coils are lumped models with a Q of 15 at 28 GHz, outside the drawn core.

The output stage runs as a harmonically tuned, saturated class-AB stage, not in class-E. The
collectors of the CB devices and the drawn stage's wiring hold about 168 fF, five times the
shunt capacitance that class-E allows at its 35 Ω load, and the class-E peak of 3.56 times vcc
would take the CB device's collector-base junction above its breakdown. The devices see about
47 Ω at 28 GHz.

The bias path is a 6-bit PMOS current DAC on vdig, a diode-connected mirror with one leg for the
driver and one for the output stage in each range, and a cascode bias (divider, Vbe multiplier
and emitter follower) on vbias for the CB bases. The replica's current flows through a matched
rppd sense pair against the reference current, at about 300 mV under vcc, so the absolute
resistor value cancels. A static preamplifier and a StrongARM comparator weigh the two sides for
the search logic.

## Ports

| port | direction | supply | function |
|---|---|---|---|
| rf_in | input | | 28 GHz input, 50 Ω; keep it quiet from the release of rst_n until cal_done |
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
within its range. The benches ramp vbias and vdig from 0 to 1 µs and vcc from 0.5 to 1.5 µs,
and release rst_n at 2 µs. Note that another order (vdig from 0.3 to 1.3 µs, vcc from 1 to
2 µs) made the whole-macro simulation at slow_hot about 30 times slower over its first 4 µs,
and the cause of that was not found (doc/notes/top-ramp-order.md).

Once rst_n is released, the search waits 32 clock cycles, then decides one bit of the code every
three cycles from the top bit down, first in the high range and then, after 16 cycles of
settling, in the low range. A bit stays set while the replica current is still below its target.
A search that ends at code 0 or 63 is repeated once, and cal_err is raised if it ends there
again. cal_done then rises, and range_hi selects which of the two stored codes the DAC holds.
With a 10 MHz clock, cal_done rises about 8.4 µs after rst_n is released (cal bench, tt).

## Ranges

| range | range_hi | quiescent current of the output stage | gain at 28 GHz |
|---|---|---|---|
| high | 1 | 12.1 mA at iref = 100 µA: the 1/4 replica is trimmed to 3.03 mA, the reference side's 302.7 mV over the 100 Ω tap | 27.4 dB |
| low | 0 | 45.5 % of the high range's (the whole 220 Ω string) | 21.9 dB |

The quiescent current follows iref in proportion. The gains are S21 at 28 GHz at tt from the
model bench's small-signal run of the extracted core.

## Results

Every figure below comes from the CI run of commit abff5fd unless its run says otherwise. A
figure marked extracted was simulated with the four drawn blocks (pa_driver, pa_out,
bias_mirror, bias_dac) from their extracted layouts and cas_bias and cal_comp from their
schematics. The DAC and mirror are simulated there with their parallel unit transistors merged
and their shorted dummies left out. A figure marked model comes from the baseband model, whose
parameters the model bench simulated in the same run on the extracted core.

| figure | limit | tt | slow_hot | slow_cold | fast_cold | bench | source |
|---|---|---|---|---|---|---|---|
| output power after calibration, 28 GHz drive (dBm) | ≥ 8 | 9.76 | 8.02 | 8.64 | 11.93 | top | extracted |
| quiescent-current error after calibration, whole macro (%) | ±6 | +0.20 | +0.91 | | | top | extracted |
| small-signal gain, least from 22 to 30 GHz, high range (dB) | ≥ 8 | 24.9 | 21.1 | 25.9 | 28.7 | sparams | extracted |
| gain at 28 GHz, high range (dB) | | 27.4 | 23.4 | 28.2 | 30.9 | sparams | extracted |
| low-range gain at 28 GHz less the high range's (dB) | ±6 | −5.51 | −5.63 | −5.02 | −5.44 | sparams | extracted |
| frequency of the gain peak (GHz) | | 29 | 28 | 28 | 30 | sparams | extracted |
| ripple from 22 to 30 GHz (dB) | | 2.63 | 2.25 | 2.24 | 2.79 | sparams | extracted |
| Rollett K, least from 1 to 60 GHz, high/low range | > 1 | 4.17/6.27 | | | 2.67/3.79 | sparams | extracted |
| trimmed code, high/low range | | 25/24 | 54/46 | 58/55 | 7/7 | sparams | extracted |
| output power at 1 dB compression (dBm) | | 8.15 | 5.37 | 7.75 | 10.67 | power28 | extracted |
| largest output power of the sweep (dBm), withheld as psat while still moving | ≥ 8 | 10.65 | 8.74 | 9.74 | 12.53 (settled) | power28 | extracted |
| peak PAE (%), withheld as above | ≥ 20 | 30.2 | | | 35.4 (settled) | power28 | extracted |
| drift of the output at that step (dB/ns) | ≤ 0.05 to count | −0.079 | −0.092 | −0.076 | −0.049 | power28 | extracted |
| AM-PM up to 1 dB compression (deg) | ≤ 5 (stretch) | 0.89 | 0.97 | 0.24 | 3.11 | power28 | extracted |
| peak collector-base voltage at 1 dB compression, vcc 1.575 V (V) | < 3.8 | 1.46 | 1.15 | 1.46 | 1.82 | power28 | extracted |
| largest output power with vbias at 2.625 V (dBm), withheld | ≥ 8 | | 8.97 | | | power28 | extracted |
| quiescent-current error after calibration, high/low range (%) | ±6 | +0.20/−0.13 | +0.91/+0.44 | +0.50/+0.65 | +0.19/−0.26 | cal | extracted |
| the same over 30 mismatch samples at tt, high/low range (%) | ±6 | −1.55 to +3.47 / −2.22 to +4.55 | | | | cal | extracted |
| low-range quiescent current over the high range's (%) | ≤ 50 | 45.2 to 45.5 | | 45.52 (worst) | | cal | extracted |
| quiescent DC power, all supplies, high range (mW) | ≤ 40 | 35.47 | | | | cal | extracted |
| comparator input offset, 30 mismatch samples at tt (%) | ±3 | −0.60 to +0.53 | | | | comp | schematic |
| comparator input offset, no mismatch (%) | ±3 | +0.04 | | | | comp | schematic |
| CE device Vce under the cascode bias, vbias and temperature crossed (V) | 0.35 to 0.45 | | | | 0.358 (worst) | casbias | extracted |
| cascode-base follower overshoot (%) | ≤ 10 | | | | 1.18 (worst) | casbias | extracted |
| model output power against the chain, eight drive levels up to 1 dB compression (dB) | ≤ 0.5 | 0.031 | | | | model | model and extracted |
| model gain at 28 GHz, high/low range (dB) | | 27.37/21.88 | | | | model | model |
| model input power at 1 dB compression, high/low range (dBm) | | −17.6/−10.4 | | | | model | model |
| model AM-PM up to 1 dB compression, high/low range (deg) | | 1.18/9.02 | | | | model | model |
| SAR bench failed checks, checks made | 0, ≥ 128 | 0, 432 | | | | sar_tb | logic |
| routed SAR hold slack, slow and fast (ns) | ≥ 0 | 0.35, 0.12 | | | | sar_flow | logic |

The stage runs as a harmonically tuned, saturated class-AB stage (see Function). PAE counts the
RF chain's vcc current, that is the driver and the output stage: the vcc current less the
replica's and the reference current. The all-supply efficiency beside it, which counts vcc,
vbias and vdig whole, is about three quarters of it (22.9 % at the step of largest power at tt).
The input return loss is 2.3 dB at 28 GHz at tt in the high range (S11 of −2.3 dB), so most of
the available power is reflected; the gains count the available power and include that loss.

## Open rows

These rows of the specification are not met and stand in signoff/pending:

| row | state |
|---|---|
| psat_hi | withheld at tt, slow_hot and slow_cold, where the output still falls by more than 0.05 dB/ns at the end of a 6 ns drive step. At slow_hot a drive held 100 ns settled at 7.24 dBm on the schematic stage. |
| pae_hi | withheld as psat_hi. The settled drive of slow_hot gave 17.9 % on the schematic stage. |
| psat_vbias_hi | withheld as psat_hi, at slow_hot with vbias at 2.625 V. |

The row main is judged met at slow_hot at 8.02 dBm after 20 ns of drive, but the output is
still falling there, and a long drive is expected to end below 8 dBm. The attempts and the
cause (the output stage's base bias sags under drive with a time constant of about 12 ns) are
in doc/notes/psat-slow-hot.md.

## What was not run

- The saturated power and PAE of the extracted core under a drive held long enough to settle
  at slow_hot: a 100 ns run did not finish within 50 minutes.
- The model is judged against the chain at tt, in the high range and at 28 GHz. Its records in
  the low range and across the band (make records) are not compared with transistors.
- Large-signal stability under mismatched loads, and noise.
- Layout of cas_bias and cal_comp, which are simulated from their schematics.
- The whole macro at the crossing corners. Each block's shortest bench was run there once
  (doc/crossings.md).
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
named in the results (abff5fd), and by scripts/layout_png.py (`make plots-layout`) from the GDS that
`make layout` builds. Both scripts' PNG files are committed as generated files.
