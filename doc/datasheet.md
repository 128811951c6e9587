# kapa 28 GHz power amplifier

kapa is a two-stage 28 GHz power amplifier for the transmit channels of a phased-array chip on
IHP SG13G2. A common-emitter driver on npn13G2 feeds an output stage of 32 common-emitter units
under common-base devices, whose collector network is harmonically tuned. The output stage's
quiescent current is set at start-up by a successive-approximation search over a 6-bit current
DAC, which trims the current of a 1/4 replica of the output stage against your reference
current. Two ranges are offered: the high range for full output power, and a low range at
45.5 % of the high range's quiescent current for about 5.5 dB less gain.

## Function

The input is matched to 50 Ω by a series MIM capacitor and a coil. The driver's collector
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
| rf_in | input | | 28 GHz input, 50 Ω |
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
With a 10 MHz clock the calibration takes about 10 µs.

## Ranges

| range | range_hi | quiescent current of the output stage | gain at 28 GHz |
|---|---|---|---|
| high | 1 | 12.1 mA at iref = 100 µA: the 1/4 replica is trimmed to 3.03 mA, the reference side's 302.7 mV over the 100 Ω tap | 27.4 dB |
| low | 0 | 45.5 % of the high range's (the whole 220 Ω string) | 21.9 dB |

The quiescent current follows iref in proportion. The gains are S21 at 28 GHz at tt from the
model bench's small-signal run of the extracted core.

## Results

RESULTS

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
named in the results, and by scripts/layout_png.py (`make plots-layout`) from the GDS that
`make layout` builds. Both scripts' PNG files are committed as generated files.
