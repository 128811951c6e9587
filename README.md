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

Note that the code found at start-up is held until rst_n is asserted again. The DAC's reference
is not compensated, so the quiescent current then follows the die temperature and vdig, and a
change across the temperature range can take it outside ±6 % of its target. Assert rst_n to trim
again after either has moved.

The stage runs as a harmonically tuned, saturated class-AB stage rather than in class-E. The
CB collectors and the drawn stage's wiring hold about 195 fF, six times the shunt capacitance
that class-E allows at its 35 ohm load, and a class-E peak of 3.56 times vcc would take the
CB's collector-base junction above its breakdown. TL0 resonates that capacitance out, and the
quarter-wave line and the low-pass keep the harmonics off the load.

The drawn core's extraction gives capacitance only, so top/kapa_wiring.sp models each of its
conductors that carries 28 GHz current over more than about 20 um as a lossy coil from its drawn
length, width and height (scripts/wiring.py, microstrip equations), and every RF bench
instances it: the output stage's collector bus stores 36 pH as seen from its 16 columns, its CB
base bus 7.8 pH and its in strap 11 pH. An EM solve of the collector bus (`make em`, outside CI)
gives 1.18 times the formula's inductance with the same Q (doc/notes/core-wiring-model.md). The
output stage is drawn as two facing rows with the collector bus along the channel between them,
with TopMetal1 gnd strips between that bus and the in straps, and a 1 Ω rsil damps the
interstage's shunt coil; without them the chain was unstable near 15 GHz at fast_cold
(doc/notes/out-stage-short-wiring.md).

## Block diagram

```
  vcc 1.5 V                   vcc 1.5 V --bypass-- QWT λ/4 --+             vbias 2.5 V
     |                                                        |                  |
   coil                                                       |          cas_bias: divider,
     |                                                        |          Vbe multiplier, follower
rf_in -C-L-R-[pa_driver]- C, L -[pa_out: 32 CE under CB]--TL0--+--TL1--C--TL2--Cout-- rf_out
                 ^ vb_drv          ^ vb_out   ^ vcas     |  rep (8 replica units on vb_rep)
           [bias_mirror: driver leg | output leg x range]  v
                 +-----------------+--[rep_switch: vb_rep fed and vb_drv held at gnd
                                       until cal_done]--> vb_rep
                 ^ idac                  [cal_comp: sense pair, preamplifier, StrongARM, latch] <- iref
           [bias_dac: 6-bit PMOS, steered]                 | dec, valid
                 ^ code[5:0] (kit buffers)                 v
           [sar_cal (SystemVerilog), 10 MHz] --> range_sel, cmp_en (kit clock gate), cal_done, cal_err
```

## Results

The figures below come from `signoff sim` runs of each bench on commit ae7a75d: top, sparams,
power28, cal and cal_drive at the four corners, power28 at the crossing of
signoff/kapa_crossing.toml, and the model bench at tt. The CI run of commit cc77d0d, which
carries ae7a75d's circuit (`.ci/run` in a clean clone on 8 cores, 61 minutes), printed the same
figures to every digit given here, and the mismatch rows and casbias as the table says. It ended
with the four drawn blocks' configurations in SIGNOFF PASS, except pa_out's, SIGNOFF OPEN on its
replica ratio, the crossing's in SIGNOFF PASS, and the macro's in SIGNOFF FAIL only because
cal_hi_mc and cal_lo_mc, listed as open, were met: all 30 samples ran. Its three planted faults
were caught. Every block of the macro's benches is simulated from its extracted layout except
cas_bias, cal_comp and rep_switch, which are not drawn, with the core's wiring models of
top/kapa_wiring.sp in every RF bench. The corners are tt (1.5/2.5/1.2 V at 27 °C), slow_hot (ss,
wcs, −5 %, 85 °C), slow_cold (ss, wcs, −5 %, −20 °C) and fast_cold (ff, bcs, +5 %, −20 °C).
Every large-signal figure of power28 and top is read in steady state, where the output moves by
less than 0.005 dB/ns. doc/datasheet.md gives every figure with its corner and source.

Every 28 GHz transient figure is read with gear integration, with the time step limited to 1 ps in
power28 and the model's decks and left to the truncation-error control in top. While a
base-collector junction is forward-biased, as the output stage's CEs are at their bias point, the
kit's npn13G2 model in ngspice gives lower output power and PAE at finer steps and does not
converge, so these figures hold at those steps. At finer steps slow_hot falls below the psat_hi
and pae_hi limits.

| row | bench.figure | limit | tt | worst (corner) | state |
|---|---|---|---|---|---|
| main_tt | top.pout_dbm at −3 dBm of drive | ≥ 8 dBm | 9.91 | | met |
| main | top.pout_dbm at −3 dBm of drive | ≥ 8 dBm | 9.91 | 8.34 (slow_hot), drift −0.0003 dB/ns | met |
| main_cal_tt, main_cal | top.iq_err_pct | ±6 % | +0.21 | +2.08 (slow_hot) | met |
| psat_hi | power28.psat_dbm | ≥ 8 dBm | 9.91 | 8.34 (slow_hot) | met |
| pae_hi | power28.pae_max_pct, every vcc current | ≥ 20 % | 26.2 | 20.95 (slow_hot) | met |
| pae_hi_fast_passives | power28.pae_max_pct at slow transistors with fast passives (bcs resistors and capacitors), −5 %, 85 °C | ≥ 20 % | | 20.68 (slow_hot_fast_passives) | met |
| psat_vbias_hi | power28.psat_dbm, vbias 2.625 V | ≥ 8 dBm | | 8.43 (slow_hot) | met |
| gain_hi | sparams.gain_min_hi_db | ≥ 8 dB | 21.4 | 16.8 (slow_hot) | met |
| gain_lo | sparams.gain28_lo_rel_db | ±6 dB | −5.30 | −5.43 (fast_cold) | met |
| flat_hi | sparams.ripple_hi_db, 22 to 30 GHz | ≤ 3 dB | 2.59 | 3.58 (fast_cold), 3.46 (slow_cold), 3.06 (slow_hot) | open |
| rl_in_hi | sparams.rl_in_min_hi_db, input return loss 26 to 30 GHz | ≥ 10 dB | 11.8 | 11.1 (fast_cold) | met |
| k_hi, k_lo | sparams.k_min_* | > 1 | 8.7, 14.8 | 5.7, 9.6 (fast_cold) | met |
| iq_ratio_lo | cal.iq_ratio_lo_pct | ≤ 50 % | 47.4 | 47.4 (tt) | met |
| cal_hi, cal_lo | cal.iq_err_*_pct | ±6 % | +0.21, +1.03 | +2.08 (slow_hot), +1.10 (slow_hot) | met |
| cal_hi_mc, cal_lo_mc | cal.iq_err_*_pct, 30 samples | ±6 % | −1.34 to +3.43, −3.14 to +5.18 (CI run of cc77d0d) | | met |
| cal_margin_cold, cal_margin_hot | cal.code_margin, trimmed code's least distance from code 0 or 63, 20 samples | ≥ 4 codes | | 7 (slow_cold), 7 (fast_cold at 85 °C) | met |
| cal_err_cold, cal_err_hot | cal.cal_err, the same samples | 0 | | 0 in all 40 samples | met |
| cal_drive | cal_drive.irep_change_pct, −3 dBm during the search | ±1 % | −0.018 | −0.031 (slow_hot) | met |
| pdc_hi | cal.pdc_hi_mw | ≤ 40 mW | 31.13 | | met |
| comp_offset | comp.offset_pct, replica current at the trip, 30 samples | ±3 % | −1.25 to +0.44 (CI run of c3528cf) | | met |
| model_err | model.pout_err_db, settled | ≤ 0.5 dB | 0.053 | | met |
| model_err_lo | model.pout_err_lo_db, settled | ≤ 0.5 dB | 0.054 | | met |
| vcb_peak | power28.vcb_max_v at P1dB, vcc 1.575 V | < 3.8 V | 0.98 | 1.05 (slow_hot) | met |
| ampm (stretch) | power28.ampm_max_deg | ≤ 5° | 0.36 | 0.51 (slow_cold) | met |
| casbias_vce_cross | casbias.vce_ce, CE collector level | 0.405 to 0.505 V | | 0.413 to 0.497 (CI run of c3528cf) | met |
| replica_ratio (pa_out) | pa_out.replica_err_pct, 30 samples | ±4 % | −4.10 to +2.35 (CI run of 29f3972) | | open |
| logic, reset and flow rows | sar_tb, sar_reset, sar_flow | as locked | | | met |

The code-margin and cal_err rows come from commit d5dac02, which resized the DAC's base and
reference (doc/notes/dac-range-rails.md): from `signoff sim` runs over 20 mismatch samples at
slow_cold and at fast_cold with 85 °C, which its CI run repeated to every printed digit.
cal_hi_mc and cal_lo_mc come from the CI run of cc77d0d, where all 30 samples ran; in the CI run
of d5dac02 samples 26 and 27 had stopped during the vcc ramp on a time step too small, whose
cause is not traced (cal_mc_timestep in signoff/pending). The cal bench's corner figures on
ae7a75d equal d5dac02's to every printed digit.

flat_hi and replica_ratio stand open in signoff/pending, with the settled margins at slow_hot (0.34 dB of Psat and 0.95 point of PAE at
a 1 ps step, against the 0.5 dB and 2 points aimed at) and the conductors inside pa_out that have
no inductance model. The driver damping that keeps the gain within 3 dB at every corner (79 Ω)
took the gain that the stage needs to reach its peak PAE at slow_hot, so the chain keeps 160 Ω,
and the ripple is 3.58 dB at fast_cold, 3.46 dB at slow_cold and 3.06 dB at slow_hot
(doc/notes/out-stage-short-wiring.md). With every wiring model at half or one and a half times
its value, peak PAE at slow_hot was 19.6 % and 19.8 % (doc/crossings.md) before the interstage
and shunt cmims were enlarged, so pae_hi may hold only near the modelled wiring; that was not
run since.

The MIM capacitors' corner moves the chain's response by their ±10 %. With slow transistors and
fast passives (bcs resistors and capacitors), every supply 5 % low and 85 °C, a corner that no
locked row reaches, the former cmims gave a peak PAE of 19.5 %. The interstage's series cmim
(240 fF) and the low-pass's shunt cmim (118 fF) are sized for that crossing, where power28 now
reads 20.68 % and 8.55 dBm; signoff/kapa_crossing.toml judges it as pae_hi_fast_passives
(doc/notes/pae-fast-passives.md).

Each output unit carries its ballast in the emitter (220 Ω, bypassed by 0.5 pF at 28 GHz) with a
1k base feed, so its average current rises with the drive and its bias settles within about a
nanosecond (doc/notes/output-dc-feed.md compares four feeds). A 35 Ω rppd in series at the
driver's base steadies the chain from its input, where it burns only the drive. The replica is
switched off once cal_done is asserted, so PAE counts every current that the macro draws from
vcc; the all-supply efficiency beside it is 21.7 % at tt and 17.5 % at slow_hot. power28 holds
each of its eleven drive steps 3 to 8 ns and prints each step's drift: the largest was
−0.0025 dB/ns (slow_cold). The top bench switches its drive on 825 ns after cal_done and reads
the output after 15 ns, where it has settled with a time constant of 1.9 to 2.1 ns.

From reset until cal_done, and for each new search, rep_switch holds the driver's base at
ground, so a drive at rf_in cannot pull the output units' shared base feed, and with it the
replica, while the search weighs the replica (cal_drive; doc/notes/drive-during-search.md).

At saturated power the stage runs as a saturated class-AB stage (power28 in the same runs): the
collector peaks at 1.66 to 1.87 times vcc, the CE turns on with the collector at 1.93 to
2.04 V, and the network shows 15.0 to 15.1 + j20.9 to j23.3 Ω at the collector node. The trimmed
codes (high/low) are 24/26 at tt, 43/42 at slow_hot, 50/50 at slow_cold and 10/12 at fast_cold.
S21 peaks at 24.5 to 26.5 GHz. The input return loss is at least 11.1 dB from 26 to 30 GHz in the
high range at every corner (11.8 dB at tt, 13.9 dB at 28 GHz). The output is not matched for
small signals: its return loss (S22) is 1.4 to 2.3 dB from 26 to 30 GHz, because the network is
sized for the stage's large-signal load. mu, from 5 to 60 GHz, is at least 1.012 (fast_cold).

The CI run took far longer than the specification's 30 minutes and the 150 CPU-minutes aimed at:
power28's runs took 20 to 47 minutes each on a machine shared with other simulations for its
first half, against about 11 minutes before the wiring models (doc/notes/ci-run-time.md). The
runs at 1.575 V that vcb_peak adds end after the −6 dBm drive step. The CI run of 29f3972
(`.ci/run` in a clean clone on 8 cores, with nothing else running, the crossing's configuration
included) took 58 minutes of wall time; its CPU time was not measured. It has not been run on 2 cores, where the 603 CPU-minutes
of the run of 23be879 would take far longer than CI's 120 minutes.

The baseband model (model/) is fitted on the driver and the output stage driven apart
(benches/model/stages.sp). Its network is the cascade in scikit-rf of the driver's, the
interstage's and the output stage's own two-ports (benches/model/blocks.sp), and it is judged
against the whole chain in both ranges at eight settled drive levels up to 1 dB compression.
The chain and the model's decks instance the same sections of pa_chain and the same wiring.
The planted faults are caught: the search reading the comparator the wrong way round fails
logic_bench, the reference side's half-LSB offset drawn as one unit fails comp_offset_corners,
the driver and interstage coils swapped in the chain fail gain_hi (5.3 dB at slow_hot, sparams
before CI), and a missing emitter via in the driver's layout fails LVS. Each block's shortest
bench was run once at five crossing corners outside CI (doc/crossings.md) on commit 66ac087's
design, before the output stage was redrawn; they were not rerun.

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
The benches are sparams, power28, casbias, comp, cal, cal_drive, top, model, sar_tb and sar_reset. The corners are
tt, slow_hot, slow_cold and fast_cold; signoff/kapa_crossing.toml runs power28 at its corner
slow_hot_fast_passives (`signoff sim signoff/kapa_crossing.toml power28`). `make layout` builds the GDS of the drawn blocks from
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
| rf_in | input | | 28 GHz input, 50 Ω; the driver is held off from reset until cal_done, so a drive here during the search only leaks to rf_out |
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
| blocks/ | leaf subcircuits: pa_driver, pa_out, cas_bias, bias_dac, bias_mirror, cal_comp, rep_switch |
| passives/ | lumped line and coil models, Q = 15 at 28 GHz |
| top/ | pa_chain (RF chain and class-E network), kapa_core (analog core), kapa_logic (co-simulated SAR and kit cells), kapa (the macro) |
| rtl/ | sar_cal.sv, the calibration search |
| benches/ | ngspice decks, their Python measurements and the logic testbenches |
| layout/ | one Magic Tcl script for each drawn block |
| scripts/ | SAR build, logic-bench, layout, extraction and crossing scripts |
| signoff/ | the sign-off configurations (the macro, the macro at one crossing of the ranges, and each drawn block), the part that the macro's two share, the locked limits and the open items |
| crossings/ | the crossing corners and the configurations that run them |
| model/ | the scikit-rf baseband model, its command bench and its record writer |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet, design review, design notes, plots and pictures of the drawn blocks |
