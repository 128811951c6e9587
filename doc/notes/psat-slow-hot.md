# Saturated power short at slow_hot

## Symptom

In the first cut, the 28 GHz sweep at slow_hot (ss, wcs, 1.425 V, 85 C) saturated at 7.6 dBm
with a peak PAE of 20.7 %, against 10.0 dBm and 29.5 % at tt and 11.9 dBm and 36.1 % at
fast_cold.

| corner | code | gain (dB) | P1dB (dBm) | Psat (dBm) | peak PAE (%) |
|---|---|---|---|---|---|
| tt | 20 | 27.1 | 7.3 | 10.0 | 29.5 |
| slow_hot | 53 | 22.9 | 4.1 | 7.6 | 20.7 |
| fast_cold | 3 | 31.3 | 9.2 | 11.9 | 36.1 |

## Cause

The power28 sweep was rerun at slow_hot and tt with the collector voltage, the current in the
first section of TL0, and the base, emitter and currents of output unit 1 saved. Each figure
below is taken over the last 20 periods of a drive step.

| quantity at Psat | slow_hot | tt |
|---|---|---|
| average output-stage current, quiescent to Psat (mA) | 12.1 to 13.4 | 12.2 to 17.0 |
| unit 1 base, DC level (V) | 0.797 to 0.73 | 0.835 to 0.80 |
| unit 1 base, 28 GHz amplitude (V) | 0.17 | 0.13 |
| collector swing (V) | 0.46 to 2.31 | 0.41 to 2.75 |
| CE Vce at the current peak (V) | 0.25 | 0.25 |
| fundamental collector current (mA) | 23.4 | 30.8 |

Three effects add up at slow_hot:

1. The 307 um rppd of each unit's base ballast holds about 15 fF to the substrate at each end.
   Thirty-two of them put about 0.5 pF on the bases, which divided the drive and cost about
   6 dB of gain (found in attempt 3 below). The driver was not compressed, but the bases saw
   only 0.17 V of swing.
2. With so little swing, the base pumps down under drive while the average base current
   stays near the ballast current, so the stage runs in class C and its average current
   rises by only 10 %. At tt, with a current gain near 760 against 300 at 85 C, the same
   160k drops 80 mV instead of 220 mV and the current rises by 40 %.
3. Once the drive is restored, each Nx=1 unit peaks near 1.3 mA, close to the model's
   high-injection knee (ikf of 2.25 mA a unit). The CB's Vbe rises at the peak, e1 falls to
   about 0.25 V and the CE saturates, so the fundamental current stops growing while the
   collector still has swing to spare.

The class-E load itself was not the limit. With a lower load resistance, the fundamental
current stayed at 23 mA and only the swing fell (attempt 2).

## Attempts

Each attempt was simulated with the power28 drive sweep at the trimmed code. Psat and PAE are
in dBm and %. An entry of "not run" means that the corner was not simulated for it.

| # | change | slow_hot Psat / PAE | tt Psat / PAE | outcome |
|---|---|---|---|---|
| 0 | first cut | 7.64 / 20.7 | 10.0 / 29.6 | reference |
| 1 | base ballast 80k in pa_out and in the mirror's output leg | 7.85 / 22.9 | 10.2 / 31.1 | little gain, and the tt transient stopped at 18 ns (timestep too small in unit 1); tt figures are from the steps before |
| 2 | class-E R scaled by 0.7 (TL0 56 ohm, low-pass retuned) | 6.04 / 13.4 | not run | worse, because the stage is current-limited |
| 2b | same R, low-pass retuned for less loss (0.95 dB against 1.07 dB) | 7.73 / 20.9 | not run | +0.1 dB, not kept |
| 3 | base ballast 20k in pa_out and in the mirror's output leg | 8.43 / 24.9 | 10.6 / 32.6 | small-signal gain rose from 22.9 to 28.9 dB, which exposed the ballast capacitance |
| 4 | ballast split into 150k and a 10k section at the base, 7 um cmim | 7.83 / 22.2 | not run | gain restored, but the base pumps down further under drive |
| 4b | as 4 with 10 um cmim | 8.38 / 23.6 | 10.6 / 32.0 | short of 8.5 dBm, limited by high injection in the Nx=1 units |
| 5 | as 4b with Nx=2 CB | 7.38 / 16.4 | not run | the CB's collector capacitance detunes the network |
| 5b | as 4b with Nx=2 CE and CB | 9.16 / 19.3 | 11.3 / 25.9 | power rises but the detuned network wastes current |
| 5c | as 4b with Nx=2 CE, mirror references Nx=2 | 9.50 / 26.0 | 11.35 / 33.7 | kept |

Attempt 5c raised the gain at 28 GHz to 35.9 dB at fast_cold, where Rollett K fell to 1.05,
and moved the low-range gain at 28 GHz to -6.08 dB of the high range's. The chain was then
adjusted in S-parameter runs at fast_cold, the worst corner for both. The last four rows also
have the 14 um cmim and the 300 pH coil.

| change on top of 5c | K, fast_cold | low-range gain (dB) | outcome |
|---|---|---|---|
| none | 1.05 | -6.08 | fails the gain_lo row |
| 20 ohm rppd in every CE emitter | 1.00 (at 24.5 GHz) | -6.06 | the stage compresses, but the driver then sees a lighter load and the two cancel |
| cmim 14 um | 1.12 | -6.00 | kept |
| cmim 14 um, interstage coil 300 pH | 1.33 | -5.90 | kept |
| driver damping 133 ohm | 0.19 | -5.77 | unstable |
| driver damping 200 ohm | -0.76 | -5.61 | unstable |
| driver damping 200 ohm, 33 ohm input pad | 3.59 | -5.72 | kept |
| driver damping 290 ohm, 50 ohm input pad | 4.33 | -5.68 | not kept, the extra gain loss buys little |

These runs point to the output stage's current gain at 28 GHz, which falls with current
density, as the main term in the low-range gain. The Nx=2 CE runs at half the density of the
first cut, so the gain_lo margin stays about where it was (0.3 dB at tt, slow_hot and
fast_cold) rather than nearer the 4.7 dB budget.

## State

Attempt 5c is not in the committed design, which keeps the first-cut output stage. With
5c, the whole-macro top bench at slow_hot (calibration, then 40 ns of drive) had not finished
after 30 minutes, against about 8 minutes for the first cut, so the main rows could not be
shown with it within the run-time budget. The cause of the slower run was not found. The
figures of 5c below come from drive steps of 2 ns, which read the stage before its bias settles
(see the note on drive settling), so they overstate its saturated power.

Attempt 5c contains:

* In pa_out, each of the 32 output and 8 replica units has an Nx=2 CE under an Nx=1 CB, its
  160k ballast split as 150k plus 10k at the base, and a 14 um input cmim (294 fF). K and the
  replica ratio M/K = 1/4 are unchanged.
* In bias_mirror, the five output-leg references are Nx=2 copies of the CE, and the PMOS diode
  is 174 um wide (see the note Trim codes centred between the rails).
* In pa_chain, a 33 ohm rppd pad sits in series at the driver input, the driver damping is
  200 ohm and the interstage coil is 300 pH. The class-E network is unchanged.

A 30-sample mismatch run of the operating point at tt, with the stage near 12 mA, gives a sigma
of 1.44 % for the replica current against a quarter of the output current, and 1.29 % for the
first cut's units. A sigma taken from 30 samples is itself uncertain by about 13 %, so the
two are not told apart by this run. Both lie above the 1.0 % that the calibration budget
assumes for the replica ratio.

| corner | code hi / lo | gain_ss (dB) | Psat (dBm) | peak PAE (%) | P1dB (dBm) | K hi / lo | gain_min 22-30 GHz (dB) | gain28 lo rel (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 25 / 22 | 27.3 | 11.59 | 34.2 | 8.99 | 5.90 / 15.7 | 25.8 | -5.73 |
| slow_hot | 55 / 43 | 21.8 | 9.85 | 26.8 | 7.39 | 8.70 / 24.0 | 20.3 | -5.68 |
| fast_cold | 7 / 6 | 32.6 | 13.18 | 38.8 | 9.96 | 3.64 / 9.61 | 31.1 | -5.69 |
| slow_cold | 58 / 52 | 26.1 | 10.76 | 31.6 | 8.01 | 5.42 / 13.4 | 24.6 | -5.28 |

The peak collector-base voltage at P1dB with a 1.575 V supply is 1.92 V at fast_cold, 1.59 V
at slow_cold, 1.57 V at tt and 1.43 V at slow_hot. AM-PM up to P1dB stays below 1.4 degrees
at the four corners.

At slow_hot the output power reaches 9.78 dBm at -7.5 dBm of available input and 9.85 dBm at
the last step (-6 dBm), so the sweep ends on the flat part of the curve.

With the power28 bench that holds each step for 8 ns, attempt 5c gives the figures below. The
run at tt with the 1.575 V supply stopped at 80 ns with "timestep too small" in the CE of unit
1, so its collector-base voltage is missing there. Under the hardest drive the Nx=2 CE saturates
deeply (its Vce fell to about 0.16 V in a 2 ns sweep of the Nx=2 CE at slow_hot), which is a
likely cause of both this stop and the slow top-bench run, but it was not traced.

| corner | Psat (dBm) | peak PAE (%) | P1dB (dBm) | gain_ss (dB) | vcb at 1.575 V (V) |
|---|---|---|---|---|---|
| tt | 10.87 | 32.6 | 7.83 | 27.1 | not measured |
| slow_hot | 8.96 | 24.4 | 4.92 | 21.6 | 1.18 |

## Attempt 6: Nx=2 units with the retuned network, read in steady state

The Nx=2 output units of attempt 5c were taken into the design, written as one unit
subcircuit, with the low range raised to 45.5 % (half reference in the mirror), the interstage
and driver coil retuned for the gain shape (note on gain shape) and TL0 at 26 degrees, so the
devices see about 41 ohm. A short sweep at slow_hot on the drawn driver, mirror and DAC, with
6 ns steps, read 9.01 dBm and 22.8 % PAE at -9.5 dBm of drive. Its reading still fell by
0.2 dB/ns at the end of every step.

One drive level of -9.5 dBm held for 100 ns at slow_hot (schematic netlists, code 55) gave:

| time after the drive starts (ns) | 2 | 5 | 10 | 20 | 40 | 60 | 100 |
|---|---|---|---|---|---|---|---|
| output power (dBm) | 10.24 | 9.42 | 8.64 | 7.85 | 7.35 | 7.26 | 7.24 |
| RF chain vcc current (mA) | 28.3 | 25.4 | 23.3 | 21.6 | 20.6 | 20.4 | 20.4 |

In steady state the stage delivers 7.24 dBm at 17.9 % PAE, short of both rows. The bias
settles with a time constant of about 12 ns: each unit's 160k ballast charges the base node,
which holds the 294 fF input cmim and the device's own capacitance. Under drive the average base
current rises and the ballast drop pulls the base down, so the average collector current rises
only from 12 to about 14.5 mA; the stage runs out of current, as in attempt 0. The drive steps
of every earlier attempt were far shorter than this settling, so their figures overstate the
saturated power by 1 to 2 dB.

The power28 bench now prints the drift of the output power at the step of saturated power, and
the row psat_settled holds it within 0.05 dB/ns. A cure must let the average current rise
under drive, with a base feed whose DC impedance is far lower than 160k, and restore the
replica's matching by other means (more unit instances, or ballast in the emitter with an RF
bypass). That is not built yet.

## Attempt 7: the network retuned on the drawn stage

When the macro took pa_out from its layout, the drawn stage's 61 fF on the collectors left the
devices a capacitive load (doc/notes/extracted-pa-out.md), which costs current for each volt
of swing, and the stage is current-limited at slow_hot. TL0 went from 26 to 30 degrees and TL2
from 30 to 15 degrees, so the network shows 18 + j23 ohm and the devices about 47 - j6 ohm.
power28 with 6 ns steps, extracted pa_out, `signoff sim signoff/kapa.toml power28` on commit
367b3f4 before its CI run:

| corner | unsettled Psat (dBm) | drift there (dB/ns) | unsettled peak PAE (%) | P1dB (dBm) |
|---|---|---|---|---|
| tt | 10.65 | -0.078 | 30.2 | 8.15 |
| slow_hot | 8.74 | -0.092 | 23.0 | 5.37 |

At slow_hot that is 0.05 dB under the schematic stage's 8.79 dBm with the old network, so the
retune recovers what the layout took, and no more. The top bench at slow_hot read 8.02 dBm
after 20 ns of drive, still falling by 0.018 dB/ns. A top run with 100 ns of drive at slow_hot
(the transient taken to 18.1 us) did not finish within signoff's 50 minutes while CI ran beside
it, so the settled figure of the extracted core is not known; attempt 6's held drive fell by
another 0.6 dB after 20 ns. The output stage still runs short of
current as the bias settles; the cure named under attempt 6 is not built.

## Attempt 8: emitter ballast with an RF bypass

The units' ballast moved from the base into the emitter: 220 ohm, bypassed at 28 GHz by
0.5 pF, with a 1k base feed (doc/notes/output-dc-feed.md compares this feed with three
others). The replica is switched off once calibration is done, and the cascode bias was raised
by about 60 mV. power28 now holds every step until the output moves by less than 0.005 dB/ns.
At slow_hot, with the extracted stage (power28 in the CI run of commit d8161e6, eleven steps
of 3 to 8 ns), the sweep settled at every step (largest drift −0.0022 dB/ns) and gave
8.55 dBm of saturated power and 20.19 % of peak PAE with every vcc current counted. A run of
the same design with ten steps (without the −24 dBm step) gave 8.31 dBm at −6 dBm of drive,
against 8.03 dBm for the base ballast, and the average chain current now rises with the drive.
psat_hi and psat_vbias_hi are met with about 0.5 dB to spare. pae_hi is met by 0.2 point, short
of the 2 points aimed at: the driver's current rises from 4.6 to 9.3 mA over the sweep, and a
lighter driver load (100 ohm of damping) brought K under 1 at fast_cold, so it was not kept.

## Attempts 9 to 11: where the PAE goes at slow_hot

At the peak PAE of attempt 8 (slow_hot, −6 dBm of drive, power28 record of the CI run of
d8161e6), vcc delivered 22.6 mA: 14.6 mA to the output stage, 7.6 mA to the driver and
0.5 mA to the rest. The driver's damping rppd measures 57 ohm at DC (an op of the kit's rppd
at tt), not the 70 ohm that its comment gave. The interstage shows the driver about 112 ohm
in parallel, so about 60 % of the driver's 28 GHz power went into the damping.

Each run below is power28 at slow_hot alone (`signoff sim`, extracted pa_driver, pa_out,
bias_mirror and bias_dac), with sparams for gain and K: at slow_hot and fast_cold for 9, at
slow_hot and tt for 10, and at all four corners for 11. gain_lo is the worst over those corners.

| attempt | change | Psat (dBm) | peak PAE (%) | gain_lo worst (dB) | K fast_cold | outcome |
|---|---|---|---|---|---|---|
| 8 | as landed (CI run of d8161e6) | 8.55 | 20.19 | −5.52 (tt) | 4.36 | |
| 9a | driver leg of the mirror at 75 % (PMOS 300 um) | 8.49 | 20.29 | −5.48 (fast_cold) | 7.13 | no gain: the PAE peak moves to a higher drive, where the driver draws as much |
| 9b | driver leg at 60 % | 8.43 | 20.28 | −5.46 (fast_cold) | 9.67 | as 9a |
| 9c | driver leg at 50 % | 8.38 | 20.28 | −5.44 (fast_cold) | 12.03 | as 9a |
| 10a | output-stage target at 80 % (iref 80 uA) | 8.22 | 19.15 | −5.96 (slow_hot) | | worse: the stage starts lower and does not gain the current back |
| 10b | output-stage target at 65 % | 7.73 | 17.83 | −6.47 (tt) | | fails gain_lo, and the tt code falls to 0 |
| 11a | damping 200 ohm, 35 ohm pad in series at the driver's base | 8.70 | 22.77 | −5.82 (fast_cold) | 5.35 | more PAE, but gain_lo keeps 0.18 dB |
| 11b | damping 130 ohm, 35 ohm pad | 8.63 | 22.16 | −5.71 (fast_cold) | 7.99 | kept |

The pad steadies the chain from its input, where it burns only the drive, so the damping at the
driver's output can be light; without the pad, 200 ohm of damping left K at −2.3 at fast_cold.
Attempt 11b meets pae_hi by 2.16 points and psat_hi by 0.63 dB at slow_hot, and costs 0.8 dB
of the least gain from 22 to 30 GHz at slow_hot (19.1 to 18.3 dB, against the 8 dB limit). The
driver's current now rises from 4.5 to 7.0 mA over the sweep, against 4.5 to 9.1 mA before.

In the CI run of commit 66ac087 (attempt 11b with the driver held off during the search, which
does not act once cal_done is asserted), power28 at slow_hot gave 8.63 dBm of saturated power
and 22.15 % of peak PAE, psat_vbias_hi 8.80 dBm, and main 8.63 dBm after 15 ns of drive.
At the crossing corners (doc/crossings.md, same design), gain_lo came to −5.95 dB at x_ff_wcs,
0.05 dB inside its limit, against −5.75 dB before the pad; attempt 11b's margin on gain_lo is
thinner there than at the four corners of CI.
