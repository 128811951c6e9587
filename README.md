# kapa

kapa is a 28 GHz power-amplifier macro for the transmit channels of a phased-array chip on IHP
SG13G2. A common-emitter driver feeds a harmonically tuned class-E cascode output stage on
npn13G2. Its collector network is sized from the class-E equations: a series line TL0 for
collector tuning, an underdamped second-order low-pass (TL1, a shunt MIM capacitor and TL2) that
peaks the gain near 28 GHz, and a quarter-wave line from the TL0/low-pass node to the vcc bypass
that shorts the second and fourth harmonics behind TL0. The output-stage bias calibrates itself
at start-up: a successive-approximation search sets a 6-bit current DAC until a 1/4 replica of
the output stage draws as much current as the reference current, weighed by a StrongARM
comparator on a matched resistor pair.

## Block diagram

```
  vcc 1.5 V                   vcc 1.5 V --bypass-- QWT λ/4 --+             vbias 2.5 V
     |                                                        |                  |
   coil                                                       |          cas_bias: divider,
     |                                                        |          Vbe multiplier, follower
rf_in -C- L -[pa_driver]- C, L -[pa_out: CE under CB]--TL0--+--TL1--C--TL2--Cout-- rf_out
                 ^ vb_drv          ^ vb_out   ^ vcas     |  rep (8 replica units)
           [bias_mirror: driver leg | output leg x range]  v
                 ^ idac                        [cal_comp: sense pair, StrongARM, latch] <- iref
           [bias_dac: 6-bit PMOS, steered]                 | dec, valid
                 ^ code[5:0] (kit buffers)                 v
           [sar_cal (SystemVerilog), 10 MHz] --> range_sel, cmp_en (kit clock gate), cal_done, cal_err
```

## Results

RESULTS_TABLE

## Getting started

The project needs the `signoff` command of this machine, ngspice 45, Icarus Verilog and the IHP
SG13G2 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items, signoff/pending, which the test command prints at its end.

Two commands do all of the set-up on a fresh machine. The first runs the whole macro at the
typical corner (supply ramp, start-up calibration, then 28 GHz drive) and prints its output power
and calibration error. The second runs the tests: pytest on the measurement code, then
`signoff run` on every configuration in signoff/, then the open items.

```
make main
make test
```

While designing, run one bench at one corner, for example `make sim BENCH=cal CORNER=slow_cold`.
The benches are sparams, power28, casbias, cal, top, sar_tb and sar_reset. The corners are tt,
slow_hot, slow_cold and fast_cold.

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
| scripts/ | SAR build and logic-bench scripts |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | design review and design notes |
