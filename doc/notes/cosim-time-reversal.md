# Icarus time reversal at the start of the vcc ramp

## Symptom

Under some mismatch draws the cal bench logged one line

```
Error: time reversal (5.00198e-07->5.001948875e-07) in Icarus Shim VPI!
```

near 0.5 µs, where the vcc ramp starts, and logged it again to every digit on a rerun. The run
still calibrated, but signoff voids any run that logs a simulator error, so cal_hi_mc and
cal_lo_mc would fail on such a draw. The crossing of ss MOS and wcs HBT with bcs resistors and
capacitors at −20 °C, vdd 1.575 V, vbias 2.625 V and vdig 1.26 V logged it in every run, so
every cal row was void there.

## Cause

The logic's inputs enter Icarus through an adc_bridge with a single threshold. Every input that
is high while vdig ramps (the clock's high phase, range_hi, the host's request) follows vdig
through its kit buffer, so it crosses the threshold slowly, at about 1.2 mV/ns. With the
threshold at half of vdig, that crossing comes when the ramp passes half its final value, which
is 0.5 µs at every corner, because vdig ramps from 0 to its full value in 1 µs. That is the
breakpoint at the start of the vcc ramp, and the clock is high from 0.46 to 0.51 µs, so the
clock and range inputs both crossed within 0.2 ns of it.

After a breakpoint ngspice restarts at first order with steps of a fraction of a picosecond and
lets them grow again, so the bridge events and Icarus' 1 ps ticks fell among steps of only a few
picoseconds. In every failing run Icarus had been advanced to 500.196 to 500.201 ns and ngspice
then kept a time point 3 to 4 ps earlier, which the shim reports as time reversal. Where
exactly the crossing falls depends on microvolts of the buffers' output, so the error comes
and goes with the mismatch draw and the corner. The code path inside ngspice that retracted the
step was not traced.

## Fix

The adc_bridge threshold in top/kapa_logic.sp is 45 % of vdig. Inputs held high now cross it at
0.45 µs, while the clock is low (0.41 to 0.46 µs) and 50 ns ahead of the vcc ramp, away from
every breakpoint of the benches' sources. The clock's first edge above the threshold is a
real edge at 0.46 µs. The ramps, clock, corners and samples of the benches are unchanged.

If the error comes back, check first where the inputs that follow vdig cross the bridge
threshold, and keep that instant off the breakpoints of the supply ramps and the clock.

## Runs

These runs were made on commit bda70ed with the threshold changed, that is on the former output
stage with its base ballast, before the emitter-ballast stage. The CI run named in the README
ran every cal row and the 30 samples on the present design.

Each draw below was run from the run.sp and cells.spice of a `signoff sim` run folder of the cal
bench at tt, with `.option seed=` changed and the run stopped at 0.8 µs (`stop when time > 0.8u`
ahead of the deck's `tran`, so the steps up to there are those of the full run). The crossing
was the same deck with its header set to that corner.

Before the fix, 12 of 302 draws (seeds 31 to 332) logged the error:

| seed | printed before the fix |
|---|---|
| 59 | time reversal (5.00196e-07->5.001925695e-07) |
| 65 | time reversal (5.00199e-07->5.001949254e-07) |
| 145 | time reversal (5.00198e-07->5.001948875e-07) |
| 172 | time reversal (5.00199e-07->5.001954652e-07) |
| 184 | time reversal (5.00197e-07->5.001937165e-07) |
| 222 | time reversal (5.00197e-07->5.001932878e-07) |
| 248 | time reversal (5.00198e-07->5.001938188e-07) |
| 271 | time reversal (5.00199e-07->5.001958015e-07) |
| 288 | time reversal (5.00198e-07->5.00194585e-07) |
| 304 | time reversal (5.00201e-07->5.00197202e-07) |
| 319 | time reversal (5.00199e-07->5.001950927e-07) |
| 331 | time reversal (5.002e-07->5.001962002e-07) |
| crossing | time reversal (5.00213e-07->5.002113229e-07) |

With the fix, none of these 12 seeds logged an error, and none of seeds 31 to 130 did either
(two of them, 59 and 65, had failed before). Before the fix, about one draw in 25 failed at
tt.

The crossing with the fix ran to the end (217 s) with no error and calibrated to code 20 (high)
and 19 (low), −0.27 % and −0.36 % from target, with cal_done = 1 and cal_err = 0.

Changing the d_cosim delay (10 ps or 1 ns) or the bridge delays (1 ps or 100 ps) also cleared
some of these draws and not others (the crossing still failed with 100 ps), because they only
move the steps around the same breakpoint. They were not kept.

CI's own draws were run with the fix by `signoff sim signoff/kapa.toml cal --corner tt
--samples 30`. The run was stopped after the nominal run and samples 1 to 17 had ended, for
lack of time, so samples 18 to 30 were not run with the fix. None of those that ended logged an
error, and every one calibrated with cal_err = 0:

| run | code_hi | code_lo | cal_hi | cal_lo |
|---|---|---|---|---|
| tt | 25 | 24 | +0.20 % | −0.13 % |
| sample 1 | 25 | 25 | +0.27 % | +0.50 % |
| sample 2 | 31 | 29 | +1.43 % | +2.03 % |
| sample 3 | 25 | 27 | −1.04 % | −0.48 % |
| sample 4 | 26 | 24 | −0.35 % | −1.64 % |
| sample 5 | 24 | 23 | −1.31 % | −1.51 % |
| sample 6 | 23 | 25 | +1.88 % | +2.78 % |
| sample 7 | 27 | 25 | +0.11 % | −0.19 % |
| sample 8 | 25 | 24 | −0.51 % | −0.62 % |
| sample 9 | 30 | 28 | +1.98 % | +2.20 % |
| sample 10 | 26 | 26 | +1.29 % | +1.07 % |
| sample 11 | 26 | 25 | −0.08 % | −0.08 % |
| sample 12 | 23 | 23 | −0.37 % | −0.58 % |
| sample 13 | 26 | 25 | +1.69 % | +1.72 % |
| sample 14 | 25 | 25 | +0.11 % | −0.27 % |
| sample 15 | 26 | 24 | +3.47 % | +4.55 % |
| sample 16 | 26 | 22 | +1.24 % | +0.93 % |
| sample 17 | 26 | 25 | −1.55 % | −2.22 % |

The nominal run gives the codes (25 and 24) and errors of the last CI run, sample 6 gives the
+1.88 % and +2.78 % of cal-ramp-timestep.md, and samples 15 and 17 give exactly the extremes of
the last CI run's spread (−1.55 to +3.47 % high, −2.22 to +4.55 % low). The per-sample codes of
CI's run are not recorded, so the codes themselves were compared only where these figures
match. The top bench at tt, which shares the logic,
calibrated to code 25 with +0.20 % and logged no error.
