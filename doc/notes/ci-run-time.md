# Run time of the whole sign-off

## Symptom

A CI run of `make test` did not finish within its 120 minutes. The macro's configuration had
printed its report, and the run was stopped in the configurations that came after it.

## Cause

`signoff run signoff/kapa.toml` was repeated alone in a clean clone on 8 cores. It took 47
minutes and 265 CPU-minutes. The wall time of each bench, summed over its runs, was:

| bench | runs | CPU-minutes | longest run |
|---|---|---|---|
| power28 | 9 | 86 | 13 min |
| cal | 34 | 76 | 2.7 min |
| comp | 34 | 50 | 1.6 min |
| top | 4 | 33 | 10.5 min |
| casbias | 20 | 10 | 1 min |
| sar_flow, sparams, sar_tb, sar_reset | 7 | 3 | 2 min |

The planted logic fault was judged on main_cal_tt, so its check ran the whole macro at tt once
more (8 minutes) after every other check had ended, on one core. The Makefile also ran the five
configurations one after another, so bias_dac's 30-sample run (10 minutes on 2 cores) never
overlapped the macro's.

## Fix

The comparator's current ramp now spans only 93 to 109 µA, where every corner and sample trips,
at the same slope as before, so its step and resolution are unchanged. The run ends at the
first decision past the trip. Each comp run now takes about a third of its former time, with the
same offsets to four digits at tt, slow_hot and fast_cold.

The logic fault is judged on logic_bench, which fails on it in seconds (206 failed checks out of
432), instead of on the whole macro.

`make signoff` starts every configuration at once and prints each report when it ends.

The CI run of commit 5eb8e23 took 36 minutes on 8 cores, 35 of them in the macro's
configuration, whose comp runs took 16 minutes in all against 50 before. The rest is set by
power28 and cal, which are not shortened, so the run is still above the aim of 30 minutes, and
on a machine with 2 cores it would take about two hours.

A 2 ps maximum step in power28 was tried and not kept. It halved the run time and left the
large-signal steps within 0.01 dB, but it moved the small-signal gain by 0.08 dB and the AM-PM
figure from 0.83 to 2.72 degrees at tt.

The first version of the side-by-side target named each configuration's target as phony and
gave it a pattern rule. make looks up no implicit rule for a phony target, so it printed
"Nothing to be done" for every configuration and the test command ended with exit 0 after
running pytest alone. The targets now come from a static pattern rule, which is explicit.

With the configurations running under `make -j -k`, the logic's place-and-route bench failed
with "No rule to make target ... 2_1_floorplan.sdc": the flow's own make inherited MAKEFLAGS,
and with them the parallel jobs and -k, which its top-level Makefile does not support. signoff
now runs with MAKEFLAGS, MFLAGS and MAKELEVEL removed from its environment.

The first CI run with the drawn pa_out in the macro (commit 367b3f4) did not finish power28 at
fast_cold: both of its runs there were stopped at 50 minutes, against 14 to 18 minutes at the
other corners, and top took 16 to 22 minutes a run against 10.5 before. A 3 ns piece of the
fast_cold run, with ngspice's rusage, spent 110 s on 4202 time points and 13663 iterations,
26 ms an iteration, while the schematic stage's took 26 s for the whole piece. The sparse
solver was reordering the matrix at every step, because its default relative pivot threshold
(1e-3) refused the pivots of the extracted stage at that corner. With pivrel=1e-5 the same
piece took 32 s (KLU took 29 s, but it breaks .noise and stays off) over the same time points
and iterations, and the two records agree within 1e-8. power28 sets it in its own deck.

The CI run of commit abff5fd took 89 minutes (526 CPU-minutes). The run of commit b9fde2c, with the model bench and its planted fault, took 81 minutes on
8 cores and 487 CPU-minutes. The macro's configuration spent 72 minutes in its rows and
8 minutes in its three planted faults, most of them in the model bench run again under the
fault coils_swapped. The model bench takes about 17 minutes a run, with its three decks side by
side and then the chain (about 44 CPU-minutes). The four power28 runs at 1.575 V and the run with
vbias at 2.625 V are queued behind the rows before them, so for the last 15 minutes of the rows
only one or two runs were left and six cores stood idle. The aim of 30 minutes is not met.
Without cutting the drive sweeps or the mismatch samples, the runs alone take about 61 minutes
on 8 fully loaded cores.

## The emitter-ballasted stage with settled readings

The CI run of commit d8161e6 took 59 minutes on 8 cores and about 350 CPU-minutes (the children's
user time that bash reported for `.ci/run`), with the crossings and a few single runs sharing
the machine for part of it. power28 now holds eleven steps of 3 to 8 ns (69 ns against 46 ns),
because the devices' self-heating settles with a time constant near 5 ns, and one run takes 15
to 20 minutes; its nine runs are the largest share. The top bench's drive now starts from
cal_done and lasts 30 ns, and the model bench takes about 5 minutes a run against 17 before,
on the emitter-ballasted stage. The aims of 60 minutes and 200 CPU-minutes on 8 cores are not
met: without cutting the power sweep's settled steps or the mismatch samples, the runs take
about 45 minutes of 8 fully loaded cores, and a machine with 2 cores would need about three
hours.

## The padded chain: the sparse solver's order, and KLU

The first CI run of commit 76712d7 (the 35 ohm pad at the driver's input, 130 ohm of damping,
the driver held off during the search, and top's drive cut from 30 to 15 ns) was stopped:
power28 at fast_cold ran past its 50 minutes, where the run of d8161e6 took 20. A 3 ns piece
of that run, with ngspice's rusage, took 92 s against 17 s for the same deck without the pad,
over the same 3116 time points and about 10080 iterations; the factor time alone was 72 s
against 4.6 s, because the sparse solver chose an order with 35566 fill-ins against 8854.
With pivrel at 1e-4 the same piece had 4588 fill-ins, but the piece at slow_hot then had 37522,
so the order of ngspice's own solver is left to chance by small changes of the circuit. KLU
orders the matrix for its fill-in once: the piece took 13 s (6636 fill-ins) and its record
agrees with the sparse solver's within 1e-8. power28 now runs on KLU. It runs no .noise,
which KLU does not serve. Under KLU one operating point of the trim at slow_cold converged only
by ngspice's transient fallback (signoff notes it); its code and every figure of that run agree
with the sparse solver's run of the same commit (psat 9.279 against 9.28 dBm, PAE 26.18 %).

Tried and not kept:

| change | run time | what moved | why not kept |
|---|---|---|---|
| reltol 1e-3 in power28 (tt) | 5.5 min against 9.9 | psat 10.39 against 10.21 dBm, AM-PM 0.05 against 0.60 deg | an error of 0.18 dB at saturation |
| DAC bench steps of 50 ns (tt) | 28 s of CPU against 38 s | the last codes had not settled: idac at code 63 0.11 uA lower, DNL 0.0110 against 0.0097 LSB | small gain for an unsettled reading |
| shorter power28 holds | | read 1 to 2 ns before each step's end, the records of d8161e6 already drift by 0.002 to 0.006 dB/ns | too near the 0.005 dB/ns bar |

The top bench's drive was cut from 30 to 15 ns: in the CI records of d8161e6 its output read
the same within 0.003 dB after 10, 15 and 30 ns at every corner.

The CI run of commit 66ac087 took 46 minutes on 8 cores and about 290 CPU-minutes (the
children's user time that bash reported for `.ci/run`), with nothing else on the machine.
power28 took 8 to 16 minutes a run on KLU against 16 to 22, and top 8 to 10 against 12 to 19.
The largest shares were power28 (nine runs), the cal bench (34 runs of about 2.2 minutes), top
and bias_dac's 30 samples (about 32 minutes). The aims of 30 minutes and 200 CPU-minutes are
not met.

The vcb_peak row runs power28 at vdd = 1.575 V at every corner, and at fast_cold, whose own
vdd is 1.575 V, signoff runs the same deck twice under two names. That run is about 13 minutes.

## Larger steps where nothing fast happens, KLU in the macro's co-simulations, and faults

Each change below was tried on one bench at tt (the macro's configuration for all but
dac_codes, which is bias_dac's own), against the same deck as before in the same conditions:

| bench | change | CPU time | what moved |
|---|---|---|---|
| dac_codes, 3 samples | maximum step 5 ns, was 1 ns (the step default) | 79 s against 147 s | DNL within 3e-6 LSB |
| dac_codes, 3 samples | maximum step 10 ns | | not kept: some 15 ns reading windows held no time point, and their measures failed |
| casbias, 5 runs | maximum step 0.2 ns, was 0.05 ns | 61 s against 193 s | DC figures the same to every digit, overshoot within 0.004 points, settling within 0.02 ns |
| casbias, 5 runs | maximum step 0.5 ns | 39 s | not kept: overshoot moved by 0.03 points and settling by 0.14 ns |
| cal, nominal and 2 samples | KLU | 404 s against 516 s | every figure the same to every digit |
| top | KLU | 356 s against 555 s | calibration the same to every digit, main 10.277 against 10.275 dBm |
| comp, nominal and 2 samples | maximum step 5 ns, was 1 ns | 97 s against 115 s | offsets within 0.0005 points |
| power28, tt and tt at 1.575 V | trapezoidal integration instead of Gear | not finished after 11.4 min, where Gear finished in 11 | not kept, stopped |

With KLU, the cal bench's operating point at time zero (every supply at 0 V) first reports a
singular matrix at the output stage's collector and converges by ngspice's dynamic gmin
stepping; the figures above are those of that run.

A profile of the cal run at tt with KLU (ngspice's rusage) spent 108 s of its 143 s in loading
the devices, over 25771 time points and 78520 iterations, and 22 s in factoring and solving. The
1 ns maximum step of the co-simulation stays (doc/notes/cosim-timestep.md), so the cal and top
benches are set by their device count and their simulated time.

The planted fault coils_swapped was judged on model_err, so its check ran the model bench once
more, about 9 CPU-minutes. It is now judged on gain_hi from sparams, whose four runs take about
a minute: the swapped coils move the chain's gain peak at slow_hot from 27.5 to 31.5 GHz and its least
gain from 22 to 30 GHz from 18.3 to 5.1 dB (to 5.7 dB once the input coil became 300 pH).

The CI run of commit 70de543, with these changes, took 37 minutes on 8 cores and about 230
CPU-minutes (228.5 minutes of the children's user time that bash reported for `.ci/run`), with
nothing else on the machine, and ended in SIGNOFF PASS in all five configurations. The macro's
rows took 35 minutes and its three planted faults 95 s, against 274 s. Summed over their runs,
power28 took 103 minutes, cal 75, top 30, dac_codes 23, comp 16 and casbias 3. The aim of about
200 CPU-minutes is not met: power28's nine runs are 45 % of the whole, and their drive steps are
held only as long as the 0.005 dB/ns bar needs (read 1 ns earlier, the CI records of 66ac087
drift by up to 0.0069 dB/ns). At fast_cold, whose own vdd is 1.575 V, the vcb_peak row makes
signoff run the same power28 deck a second time (15.5 minutes).

## The runs at 1.575 V end after compression, and the 2 ps step

The vcb_peak row reads power28 only at 1 dB compression, so its runs at 1.575 V now end after
the −6 dBm step, at 52.95 ns, where the whole sweep runs to 69 ns. signoff gives the deck no
name for such a run, only its parameters, and at fast_cold the corner's own vdd is 1.575 V. Every
corner moves vdd and vdig together (vdd is 1.25 vdig) and no row sets vdig, so the deck cuts the
sweep when vdd stands above 1.25 vdig. Both runs at fast_cold keep the whole sweep. The deck
writes a whole_sweep column, and on a cut sweep the post script prints the drift of the sweep,
the small-signal gain and the figures up to 1 dB compression, and no figure of saturation. A cut
sweep that ends before 1 dB compression fails with that reason.

The step of 1 dB compression at 1.575 V was read from single runs of `signoff sim` on the
extracted core, on a machine shared with other simulations, where a whole power28 run takes
about 30 CPU-minutes against 11 in CI:

| run | step of 1 dB compression (dBm) | P1dB (dBm) | vcb_max_v (V) | AM-PM (deg) | CPU time (s) |
|---|---|---|---|---|---|
| tt at 1.575 V, whole sweep | −16 | 2.690 | 0.9292 | 0.842 | about 1800 |
| tt at 1.575 V, cut at 21.95 ns | −16 | 2.689 | 0.9292 | 0.841 | 406 |
| tt at 1.575 V, cut at 28.95 ns | −16 | 2.688 | 0.9292 | 0.841 | 558 |
| slow_cold at 1.575 V, cut at 21.95 ns | −16 | 2.594 | 0.8414 | 0.575 | |
| slow_hot at 1.575 V, cut at 21.95 ns | −13.5 (1.01 dB) | 2.569 | 0.9645 | 0.697 | |

At slow_hot the gain had fallen by 1.01 dB at the last step of the record cut at 21.95 ns, so
that cut left no margin. The redrawn stage has up to 2 dB less gain at slow_hot, which moves
compression one to two steps later, so the sweep runs to the end of the −6 dBm step. The three
cut runs (tt, slow_hot and slow_cold) save about a quarter of their time, about 8 CPU-minutes of
a CI run.

A maximum step of 2 ps in place of 1 ps was tried again on power28 at tt (whole sweep) and not
kept. The run took 1869 s of CPU against about 1800 s, with 116322 time points against 116727, so
the step is set by the truncation error nearly everywhere. Where it is not, at the smallest
drives, the record moved: the small-signal gain from 21.38 to 21.25 dB, P1dB from 2.67 to
3.17 dBm and AM-PM from 0.79 to 2.90 degrees. Psat, peak PAE and the load agreed to every
printed digit. A step of 1.5 ps was not run to its end, because 2 ps saved no time.

## The CI run of 23be879

The CI run of commit 23be879, with the core's wiring models and the redrawn output stage, took
96 minutes and about 603 CPU-minutes on 8 cores, on a machine where six other power28 runs
shared the cores for its first hour. Its power28 runs took 20 to 47 minutes each, against about
11 before. How much of that comes from the wiring models' extra reactive nodes and how much
from the shared machine has not been measured on an idle machine.
