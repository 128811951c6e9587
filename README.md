# kapa

kapa is a 28 GHz power-amplifier macro for the transmit channels of a phased-array chip on IHP
SG13G2. A common-emitter driver feeds a harmonically tuned cascode output stage on npn13G2,
whose collector network is sized from the class-E equations: a series line TL0 for collector
tuning, an underdamped second-order low-pass (TL1, a shunt MIM capacitor and TL2) that peaks the
gain near 28 GHz, and a quarter-wave line from the TL0/low-pass node to the vcc bypass that
shorts the second and fourth harmonics behind TL0. Each of the 32 output units carries a 220 Ω
emitter ballast bypassed at 28 GHz and a 1k base feed, so its average current rises with the
drive. The output-stage bias calibrates itself at start-up: a successive-approximation search
sets a 6-bit current DAC until a 1/4 replica of the output stage draws as much current as the
reference current, weighed by a StrongARM comparator, behind a preamplifier, on a matched
resistor pair. The replica is switched off once the search is done.

The stage runs as a harmonically tuned, saturated class-AB stage rather than in class-E. The
CB collectors and the drawn stage's wiring hold about 168 fF, five times the shunt capacitance
that class-E allows at its 35 ohm load, and a class-E peak of 3.56 times vcc would take the
CB's collector-base junction above its breakdown. TL0 resonates that capacitance out, so the
devices see about 47 ohm, and the quarter-wave line and the low-pass keep the harmonics off
the load.

## Block diagram

```
  vcc 1.5 V                   vcc 1.5 V --bypass-- QWT λ/4 --+             vbias 2.5 V
     |                                                        |                  |
   coil                                                       |          cas_bias: divider,
     |                                                        |          Vbe multiplier, follower
rf_in -C- L -[pa_driver]- C, L -[pa_out: 32 CE under CB]--TL0--+--TL1--C--TL2--Cout-- rf_out
                 ^ vb_drv          ^ vb_out   ^ vcas     |  rep (8 replica units on vb_rep)
           [bias_mirror: driver leg | output leg x range]  v
                                   +--[rep_switch, open after cal_done]--> vb_rep
                 ^ idac                  [cal_comp: sense pair, preamplifier, StrongARM, latch] <- iref
           [bias_dac: 6-bit PMOS, steered]                 | dec, valid
                 ^ code[5:0] (kit buffers)                 v
           [sar_cal (SystemVerilog), 10 MHz] --> range_sel, cmp_en (kit clock gate), cal_done, cal_err
```

## Results

The figures below come from the CI run of commit abff5fd (`.ci/run` in a clean clone on 8
cores). The four drawn blocks (pa_driver, pa_out, bias_mirror, bias_dac) ended in SIGNOFF PASS.
The macro's configuration (signoff/kapa.toml) ended
in SIGNOFF OPEN: every row is met except the three marked open below, which stand in
signoff/pending, and its three planted faults were caught. The whole run took 89 minutes. Every block of the
macro's benches is simulated from its extracted layout except cas_bias and cal_comp, which are
not drawn. The corners are tt (1.5/2.5/1.2 V at 27 °C), slow_hot (ss, wcs, −5 %, 85 °C),
slow_cold (ss, wcs, −5 %, −20 °C) and fast_cold (ff, bcs, +5 %, −20 °C). The aim of 30 minutes
for the whole run is not met (doc/notes/ci-run-time.md). doc/datasheet.md gives every figure
with its corner and source, and the plots.

| row | bench.figure | limit | tt | worst (corner) | state |
|---|---|---|---|---|---|
| main_tt | top.pout_dbm | ≥ 8 dBm | 9.76 | | met |
| main | top.pout_dbm | ≥ 8 dBm | 9.76 | 8.02 (slow_hot), read after 20 ns of drive and still falling by 0.018 dB/ns | met, see below |
| main_cal_tt | top.iq_err_pct | ±6 % | +0.20 | | met |
| main_cal | top.iq_err_pct | ±6 % | +0.20 | +0.91 (slow_hot) | met |
| psat_hi | power28.psat_dbm | ≥ 8 dBm | withheld (10.65 unsettled) | withheld (8.74 unsettled, slow_hot); 12.53 at fast_cold | open |
| pae_hi | power28.pae_max_pct, vcc less replica and reference | ≥ 20 % | withheld (30.2 unsettled) | withheld at slow_hot and slow_cold; 35.4 at fast_cold | open |
| gain_hi | sparams.gain_min_hi_db | ≥ 8 dB | 24.9 | 21.1 (slow_hot) | met |
| gain_lo | sparams.gain28_lo_rel_db | ±6 dB | −5.51 | −5.63 (slow_hot) | met |
| iq_ratio_lo | cal.iq_ratio_lo_pct | ≤ 50 % | 45.2 to 45.5 over the corners | 45.52 (slow_cold) | met |
| cal_hi, cal_lo | cal.iq_err_*_pct | ±6 % | +0.20, −0.13 | +0.91 (slow_hot), +0.65 (slow_cold) | met |
| cal_hi_mc | cal.iq_err_hi_pct, 30 samples | ±6 % | −1.55 to +3.47 | | met |
| cal_lo_mc | cal.iq_err_lo_pct, 30 samples | ±6 % | −2.22 to +4.55 | | met |
| pdc_hi | cal.pdc_hi_mw | ≤ 40 mW | 35.47 | | met |
| comp_offset | comp.offset_pct, 30 samples | ±3 % | −0.60 to +0.53 | | met |
| k_hi, k_lo | sparams.k_min_* | > 1 | 4.17, 6.27 | 2.67, 3.79 (fast_cold) | met |
| model_err | model.pout_err_db | ≤ 0.5 dB | 0.031 (at −29.6 dBm of drive) | | met |
| vcb_peak | power28.vcb_max_v at P1dB, vcc 1.575 V | < 3.8 V | 1.46 | 1.82 (fast_cold) | met |
| ampm (stretch) | power28.ampm_max_deg | ≤ 5° | 0.89 | 3.11 (fast_cold) | met |
| psat_vbias_hi | power28.psat_dbm, vbias 2.625 V | ≥ 8 dBm | | withheld (8.97 unsettled, slow_hot) | open |
| logic, reset and flow rows | sar_tb, sar_reset, sar_flow | as locked | | | met |

The trimmed codes (high/low) are 25/24 at tt, 54/46 at slow_hot, 58/55 at slow_cold and 7/7 at
fast_cold (sparams). S21 peaks at 29 GHz at tt (28 GHz at slow_hot and slow_cold, 30 GHz at
fast_cold) with an in-band ripple of 2.2 to 2.8 dB, and the largest gain outside 15 to 40 GHz
lies 9.5 to 11.7 dB under the least gain in the band. The input return loss is only 2.3 dB at
28 GHz; the gains count the available power, so they include that loss.

The power bench withholds the saturated power and PAE while the output still moves by more than
0.05 dB/ns at the end of a drive step. In this run it moved by 0.076 to 0.110 dB/ns at tt,
slow_hot and slow_cold, so psat_hi and pae_hi have no figure there. At fast_cold (0.049 dB/ns)
they read 12.53 dBm and 35.4 %. The top bench reads main at slow_hot as 8.02 dBm after 20 ns of
drive, inside its own 0.05 dB/ns bar, so signoff judges main met, but the output is still
falling: in attempt 6 of doc/notes/psat-slow-hot.md a drive held for 100 ns fell by another
0.6 dB after 20 ns and settled at 7.24 dBm and 17.9 % PAE (schematic stage). Expect main to fall
below 8 dBm at slow_hot under a long drive. The cure (a base feed of far lower DC impedance that
keeps the replica's matching) is not built.

The baseband model (model/) is fitted on the driver and the output stage driven apart
(benches/model/stages.sp) and judged against the whole chain at eight other drive levels, 3 dB
apart from its own 1 dB compression point down. In this run its output power lies within
0.031 dB of the chain's, whose gain at the top level had fallen by 0.96 dB. The planted faults
are caught: the search reading the comparator the wrong way round fails logic_bench, the
reference side's half-LSB offset drawn as one unit fails comp_offset_corners, the driver and
interstage coils swapped in the chain fail model_err, and a missing emitter via in the driver's
layout fails LVS. Each block's shortest bench was also run once at five crossing corners outside
CI (doc/crossings.md, with commit 7622350's netlists), where every row judged was met; the closest is casbias_vce_cross at 0.356 V against 0.35 V, at the crossing of low vcc and
high vbias (x_low_vcc_high_vbias), at 85 °C with vbias at 2.375 V.

## Getting started

The project needs the `signoff` command of this machine, ngspice 45, Icarus Verilog, Magic,
KLayout, Netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items, signoff/pending, which the test command prints at its end.

Two commands do all of the set-up on a fresh machine. The first runs the whole macro at the
typical corner (supply ramp, start-up calibration, then 28 GHz drive) and prints its output power
and calibration error. The second runs the tests: pytest on the measurement code, then
`signoff run` on every configuration in signoff/, all at once, then the open items.

```
make main
make test
```

While designing, run one bench at one corner, for example `make sim BENCH=cal CORNER=slow_cold`.
The benches are sparams, power28, casbias, comp, cal, top, model, sar_tb and sar_reset. The corners are
tt, slow_hot, slow_cold and fast_cold. `make layout` builds the GDS of the drawn blocks from
their Magic scripts into build/gds, `make plots-layout` draws their pictures into doc/, and
`make crossings` runs each block's shortest bench at the crossing corners of crossings/ and
records what signoff printed in doc/crossings.md. After `make test`, `make records` writes the
model's records for the datasheet into build/records (AM-AM and AM-PM in both ranges, gain
against frequency, and the calibration code against the spread of the replica current), and
`make plots` draws the datasheet's plots into doc/ from those records and from power28's run at
tt. None of these runs is part of `make test` apart from the layout build.

All four core blocks (pa_driver, pa_out, bias_mirror and bias_dac) are drawn, and each passes
DRC, LVS and its own row in its own configuration (signoff/pa_out.toml and so on). The macro's
benches simulate all four from their layouts; the interstage and the collector network were
retuned for the drawn output stage (doc/notes/extracted-pa-out.md). The DAC and the mirror are
simulated there with their parallel unit transistors merged and their shorted dummies left out
(scripts/reduce_extracted.py on the extraction that signoff makes), because every unit cost three
times the run time in the RF transients; their own configurations simulate every unit.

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
| rst_n | input | vdig | low restarts the calibration; release it once every supply is within range |
| range_hi | input | vdig | 1 selects the high range; read only after cal_done |
| cal_done | output | vdig | calibration finished |
| cal_err | output | vdig | a search ended at code 0 or 63 twice, or the comparator never decided |
| gnd | supply | | ground |

## Repository

| folder | contents |
|---|---|
| blocks/ | leaf subcircuits: pa_driver, pa_out, cas_bias, bias_dac, bias_mirror, cal_comp |
| passives/ | lumped line and coil models, Q = 15 at 28 GHz |
| top/ | pa_chain (RF chain and class-E network), kapa_core (analog core), kapa_logic (co-simulated SAR and kit cells), kapa (the macro) |
| rtl/ | sar_cal.sv, the calibration search |
| benches/ | ngspice decks, their Python measurements and the logic testbenches |
| layout/ | one Magic Tcl script for each drawn block |
| scripts/ | SAR build, logic-bench, layout, extraction and crossing scripts |
| signoff/ | the sign-off configurations (the macro and each drawn block), the locked limits and the open items |
| crossings/ | the crossing corners and the configurations that run them |
| model/ | the scikit-rf baseband model, its command bench and its record writer |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet, design review, design notes, plots and pictures of the drawn blocks |
