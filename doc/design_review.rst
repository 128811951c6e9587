Design review
=============

The plan was reviewed twice before design work, each time by reading the specification and the
plan side by side and working concrete cases through them. The table keeps each finding with its
failing case, its severity, the fix taken into the design, and the bench or run that covers it.
No limit was eased for any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A quarter-wave line at the collector shorts 2f0 and 4f0 there, so the collector keeps only
       odd harmonics and the output falls about 3 dB short of class-E (about 6.6 dBm at rf_out at
       tt), with at least 1.25 dB of line loss.
     - serious
     - The QWT hangs from the node between TL0 and the low-pass, so TL0 isolates the collector
       from the short. The network and feed loss budget is 1.6 dB.
     - power28 at every corner (psat_hi, pae_hi); sparams prints the collector's load impedance
       at f0 to 4f0.
   * - 2
     - A replica of one CE unit cannot track the output stage because the kit draws every
       npn13G2 instance's area with sigma 10 %, so the ratio error has sigma of 3 % or more.
     - serious
     - Output and replica CE devices are separate ballasted unit instances, sized for
       s·sqrt(1/M + 1/K) ≤ 1 %.
     - cal_hi_mc, cal_lo_mc (30 fixed-seed samples).
   * - 3
     - A keep-or-clear search truncates, so its error lies between 0 and −1 LSB, and a 6-bit DAC
       with a 1.4 % LSB cannot cover the 1.7:1 spread within codes 8 to 55.
     - minor
     - A ½-LSB offset on the reference side of the sense pair, and an LSB of about 1.8 % at tt
       on a base current of 32 LSB.
     - cal_hi, cal_lo at every corner; cal prints the final codes.
   * - 4
     - One replica string tapped for both ranges drops 0.75 V in the high range and saturates
       the replica's CB device at 1.425 V and −20 °C, so every compare reads low.
     - serious
     - In the high range an NMOS switch shorts the lower segment of the replica string, outside
       the sensed part.
     - cal_hi at slow_cold.
   * - 5
     - Scaling the whole DAC with range_sel also drops the driver to 40 %, and the low-range gain
       at 28 GHz falls 7 to 10 dB.
     - serious
     - range_sel scales only the output leg of the mirror and the replica, and the driver keeps
       its bias.
     - gain_lo at every corner.
   * - 6
     - The coil-fed CE driver sits at Vce = vcc, above BVCEO. With a high-impedance base its
       avalanche current reverses the base current and the bias runs away under drive.
     - serious
     - The driver base is fed from 300 Ω or less, and any ballast is an RF-bypassed emitter
       resistor.
     - power28 prints the driver's DC current change at P1dB at every corner.
   * - 7
     - A plain resistor divider lets the CE device's Vce move about 0.19 V over temperature, and
       the knee at slow_hot holds peak PAE near 20 %.
     - serious
     - The divider's lower leg holds diode-connected npn13G2 devices, so vcas tracks Vbe.
     - pae_hi at slow_hot; cal and casbias print the CE device's Vce.
   * - 8
     - Calibration runs blind at power-up when rst_n rises while a supply still ramps, and a
       target outside the DAC range ends silently at a rail.
     - serious
     - The SAR waits a settle count, decides only with valid, searches once more from a rail code
       and then raises cal_err. rst_n is released after the supplies are good.
     - top, with vbias first, vcc last and rst_n at the earliest allowed time.
   * - 9
     - vbias rising before vcc forward-biases every CB base-collector junction into vcc, limited
       only by the follower, at 5 to 8 mA.
     - serious
     - A collector resistor on the follower caps the fault current near 1 mA.
     - top prints the follower's largest current during the supply ramp.
   * - 10
     - A 28 GHz transient at 0.5 ps steps and the extra 1.575 V runs make CI too slow.
     - minor
     - One transient per drive sweep, fine steps only in the RF window, only measured nodes saved.
     - Bench run times in the sign-off log; the README gives the whole run time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix and state
     - Covered by
   * - 1
     - One diode in the cascode-bias divider cancels only the follower's Vbe, so vcas falls as
       Vbe rises. The CE device's Vce would reach about 0.20 V at slow_cold and about 0.62 V at
       85 °C with vbias at 2.625 V, which the locked corners, moving all supplies together,
       never show.
     - serious
     - Fixed. The lower leg is a Vbe multiplier (m = 2.58) under a divider ratio of 0.12, and
       CE Vce stays within 0.36 to 0.44 V with vbias and temperature crossed.
     - casbias_vce_cross (vbias 2.375 and 2.625 V, −20 and 85 °C, at every corner);
       psat_vbias_hi (slow_hot with vbias at 2.625 V).
   * - 2
     - In the low range each output unit runs at 40 % of its high-range current, so its base
       ballast drops only about a third of a thermal voltage and a 10 % area draw moves the
       unit current by about 4 %, against the replica-ratio budget of 1 %.
     - serious
     - Open and listed. The output stage has K = 32 and M = 8 units with 160 kΩ base ballast,
       and a mismatch run of the operating point gave a replica-ratio sigma near 1.3 %. The
       30-sample cal run lands far wider than that (−14 to +24 % in the low range), so a larger
       cause lies elsewhere in the loop and must be found before this case can be judged.
     - cal_lo_mc, precal_lo_mc (30 fixed-seed samples).
   * - 3
     - The binding rows are judged on the schematic, so a drawn core whose parasitics cost
       gain or power would pass unseen.
     - serious
     - Fixed. All four blocks are drawn and pass DRC, LVS and their own rows, and sparams,
       power28, cal and top run on all four extracted. The drawn output stage cost 3.9 dB at
       28 GHz until the interstage and the network were retuned for it
       (doc/notes/extracted-pa-out.md).
     - sparams, power28, cal and top at every corner, on the extracted core.
   * - 4
     - TL0 is about 93° long at 3f0, so it turns a high impedance at the TL0/low-pass node into
       a near short at the collector, where class-E needs an open.
     - serious
     - Fixed. TL1 (5°, 70 Ω) and the 100 fF shunt capacitor are series resonant at 84 GHz, so
       the node is shorted there and the collector sees about 68 − j344 Ω at 3f0 (tt).
     - sparams prints the collector's load impedance at f0 to 4f0.
   * - 5
     - A range switch below a fixed read tap leaves the replica side 120 mV under vcc in the low
       range against 300 mV on the reference side, so every compare reads low.
     - serious
     - Fixed. The comparator reads the upper tap (100 Ω) in the high range and the bottom of
       the full 250 Ω string in the low range, through PMOS switches that carry only gate
       current, so both sides sit about 300 mV under vcc in both ranges.
     - cal_lo at every corner, cal_lo_mc.

Review of the first landed design
---------------------------------

The whole macro was rerun from a fresh clone and its waveforms and netlists were read. Each
case below was measured on that design. The last column names the run that covers the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Repair and state
     - Covered by
   * - 1
     - cal_comp alone, with the kit's mismatch, trips between −62 and +33 mV over nine draws
       (about 28 mV sigma, 9 % of current at the 300 mV sense level), almost all of it from the
       0.26 µm² latch and reset devices, whose inputs sit in triode near vdig.
     - serious
     - Fixed at the cause, with ports and search sequence unchanged. A static preamplifier
       (NMOS 64/1 µm pair, 30 kΩ rppd loads to vcc, gain about 8) stands ahead of the
       StrongARM, whose devices are 0.5 µm long. Over 30 fixed-seed samples the input offset
       is −1.82 to +1.61 mV (sigma 0.85 mV, 0.28 % of current), schematic, in the CI run of
       commit 5eb8e23.
     - comp bench, row comp_offset (30 samples) and its nominal run at every corner;
       cal_hi_mc, cal_lo_mc.
   * - 2
     - The cal bench read its windows at fixed times, so a sample whose high-range search
       retried reported the low range's reset-code current as the high range's error.
     - serious
     - Fixed. Every window of the cal and top benches comes from range_sel and cal_done, the
       runs cover a repeated search, and a calibration that does not finish prints the reason
       and no figure, so its rows fail.
     - cal (30 samples), top at every corner.
   * - 3
     - The base ballast's drop scales with 1/β, so the output stage starves under drive at
       slow_hot.
     - serious
     - Fixed later (the review of the output stage under a held drive, rows 1 and 2). At the
       time: open and listed. The Nx=2 CE units of attempt 5c are in the design, written as one unit
       subcircuit. A drive level held for 100 ns at slow_hot settles at 7.24 dBm and 17.9 % PAE:
       the bias settles with a time constant of about 12 ns, which every earlier reading (2 to
       8 ns steps) missed by 1 to 2 dB. power28 and top now withhold the power while the output
       still moves by more than 0.05 dB/ns. The cure (a base feed of far lower DC impedance,
       with the replica's matching restored by other means) is not built. The long top run at
       slow_hot came from its supply ramp, not from the drive: with the cal bench's ramps the
       run took 9 minutes in the CI run of commit 5eb8e23 and read 7.76 dBm there (schematic
       pa_out). Attempt 7 retuned the network for the drawn stage; in the CI run of commit
       71a644d top reads 8.02 dBm at slow_hot after 20 ns of drive, still falling by
       0.018 dB/ns. signoff judges main met on that reading, so it no longer stands in the
       open items, which hold no row that nothing fails under. The README and the datasheet
       say that a held drive is expected to fall below 8 dBm there. psat_hi, pae_hi and
       psat_vbias_hi stay open.
     - power28 (psat_hi, pae_hi, psat_vbias_hi), top (main, main_tt) at every corner;
       doc/notes/psat-slow-hot.md, attempts 6 and 7.
   * - 4
     - S21 peaked at 22.6 to 24.4 GHz, with 2.9 to 5.1 dB of ripple from 22 to 30 GHz and a
       second peak of 25 to 31 dB at 9 to 10 GHz.
     - serious
     - Fixed. The interstage's shunt coil had resonated with the output stage's input at
       10 GHz. A 216 fF series cmim and 70 Ω of driver damping, with a 60 pH shunt coil, a
       130 pH driver coil, TL0 at 30° and TL2 at 15° retuned for the drawn output stage, put
       the peak at 28 to 30 GHz with 2.2 to 2.8 dB of ripple over the four corners, on the
       extracted core (CI run of commit 71a644d). The largest gain outside 15 to 40 GHz
       (11.7 to 18.6 dB) lies 9.5 to 11.8 dB under the least gain in the band.
     - sparams prints the peak frequency, the in-band ripple and the largest gain outside 15
       to 40 GHz at every corner.
   * - 5
     - The stage runs as an overdriven class-AB stage, not class-E: collector 0.41 to 2.67 V,
       1.57 V when the current turns on, load 27 + j27 Ω.
     - serious
     - Stated, and the load moved where it gains power. The CB collectors hold about 107 fF
       (sparams bench, tt) and the drawn stage's wiring about 61 fF more, five times the 33 fF
       that class-E allows at 35 Ω, and a class-E peak of 3.56·vcc would put about 4.4 V
       across the CB's collector-base junction at 1.575 V, above BVCBO. TL0 (30°) resonates
       the capacitance out: the network shows 18 + j23 Ω and the devices about 47 Ω. The stage
       runs as a harmonically tuned, saturated class-AB stage.
     - power28 prints the collector's peak over vcc, its voltage at current turn-on and the
       fundamental load; sparams prints the collector's load at f0 to 4f0.
   * - 6
     - power28's PAE counted only the vcc current less the replica and the reference.
     - minor
     - Fixed. PAE counts the RF chain's vcc current (driver and output stage); pae_all_max_pct
       beside it counts vcc, vbias and vdig whole. Switching the replica off after calibration
       was studied by estimate (doc/notes/replica-power.md) and not built at the time; it was
       built later (the review of the output stage under a held drive, row 3).
     - power28.
   * - 7
     - gain_lo held by 0.07 dB at slow_hot while iq_ratio_lo had ten points to spare.
     - minor
     - Fixed. The low range's target is 45.5 % of the high range's (sense string 100/220 Ω),
       with a half reference in the mirror's low-range leg. gain_lo is −4.8 to −5.4 dB over
       the four corners, and iq_ratio_lo 45.2 to 45.5 %.
     - gain_lo, iq_ratio_lo at every corner; bias_mirror's own row mirror_lo_hi.
   * - 8
     - vcb_peak was read at P1dB alone; the sweep's largest is 1.46 V at saturation.
     - minor
     - Fixed. power28 prints vcb_max_v at P1dB (the row) and vcb_sweep_max_v over the sweep.
     - power28.
   * - 9
     - Codes were not kept clear of the rails.
     - minor
     - The trimmed codes are 7 to 58 (high) and 7 to 55 (low) over the four corners, at least
       five codes from each rail, and 20 to 29 (high) and 18 to 29 (low) over the 30 mismatch samples at tt in the CI run
       of commit 71a644d (extracted core).
     - sparams, cal and top print the codes at every corner and sample.

Review of the drawn core and the model
--------------------------------------

The macro was rerun with every core block extracted, and the model was compared with it. Each
case below was measured in a run that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Repair and state
     - Covered by
   * - 1
     - power28 at slow_hot with vcc at 1.575 V and with vbias at 2.625 V stopped with
       "Transient op failed" on a shorted npn13G2 dummy of the drawn mirror (CI run of commit
       d8f5c47), and the operating-point search settled at code 31 instead of about 54. The
       same device stopped the operating point at tt when the chain's netlist was split into
       smaller subcircuits.
     - serious
     - Fixed. The mirror's reduced netlist for the macro leaves out every npn13G2 whose
       collector, base and emitter share one net, as it already did for shorted MOS
       (doc/notes/op-netlist-order.md). The split was withdrawn.
     - power28 at slow_hot at 1.575 V (vcb_peak) and with vbias at 2.625 V, which ran in the
       CI run of commit b9fde2c; the model bench stops on any ngspice error.
   * - 2
     - In the CI run of commit b9fde2c, mismatch sample 6 of the cal bench stopped at 1.06 µs
       with a time step too small on a replica CB device, while vcc ramped under a risen vbias.
     - serious
     - Fixed. The cal bench integrates by the trapezoidal rule, with which the same sample
       calibrated to +1.88 % and +2.78 % (doc/notes/cal-ramp-timestep.md).
     - cal_hi_mc, cal_lo_mc (30 samples) and cal at every corner.
   * - 3
     - The input return loss is 2.3 dB at 28 GHz at tt (S11 of −2.3 dB, model bench's
       small-signal run, extracted core), so about 59 % of the available power is reflected.
       The gain, power and PAE figures count the available power, so they are not flattered,
       but a driver that needs a matched load is not served.
     - minor
     - Stated in the datasheet and not repaired. No row of the specification bounds S11.
     - sparams and the model bench write S11 in both ranges.
   * - 4
     - A model judged on the drive levels that it was fitted on proves nothing.
     - serious
     - The model is fitted on the driver and the output stage driven apart (benches/model/
       stages.sp) and judged against the whole chain at eight other drive levels, set 3 dB
       apart from its own 1 dB compression point down. The chain's own compression at the top
       level is printed beside the error. A planted slip in the chain alone (the driver and
       interstage coils swapped) failed model_err; it is now judged on gain_hi, which sparams
       reads from the chain itself in seconds, where the model bench took minutes.
     - model_err; the fault coils_swapped, judged on gain_hi.

Review of the output stage under a held drive
---------------------------------------------

The output stage was held at one drive level for 100 ns at slow_hot and tt (extracted core,
commit bda70ed), and the calibration co-simulation was rerun under other mismatch draws. Each
case below was measured on the landed design. The last column names the run that covers the
repair.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Repair and state
     - Covered by
   * - 1
     - The top bench read main at slow_hot as 8.02 dBm after 20 ns of drive, inside its
       0.05 dB/ns bar. Held on, the same drive settled at 7.91 dBm, so the row was met by an
       unsettled reading. Psat and PAE at slow_hot cleared 8 dBm and 20 % by 0.03 dB and 0.1
       point in steady state.
     - serious
     - Fixed. power28 holds each drive step until the output moves by less than 0.005 dB/ns
       (3 to 8 ns, because the devices' self-heating has a time constant near 5 ns), prints
       each step's drift and time constant, and withholds every figure read at a step that
       moves more. The top bench switches its drive on 825 ns after cal_done, holds it 15 ns
       (its output settles with a time constant of 1.1 to 1.6 ns, and a clock edge falls
       25 ns into the drive) and withholds pout_dbm above the same bar. The model bench still
       reads 2 ns steps.
     - psat_hi, pae_hi, psat_vbias_hi, main and main_tt, with psat_drift_db_ns,
       sweep_drift_db_ns and pout_drift_db_ns printed beside them.
   * - 2
     - Under drive each unit's base sat 84 to 142 mV lower than at rest (slow_hot) while vb_out
       moved by 3 to 7 mV. The base current rose 1.4 to 2.5 times as the CE saturated at the
       current peak, and the 160k base ballast carried it, so the stage's average current rose
       by only 8 to 11 % and settled with a time constant of about 12 ns.
     - serious
     - Fixed. The ballast is a 220 Ω emitter resistor bypassed by 0.5 pF, with a 1k base feed,
       in the units and in the mirror's references. The average current now rises with the
       drive and the bias settles within about 1 ns. Four feeds were compared on their settled
       power, PAE, replica ratio and K (doc/notes/output-dc-feed.md). The cascode bias was
       raised by 55 to 63 mV to give back most of the 83 mV that the ballast takes, and
       casbias_vce_cross moved with it, no wider.
     - psat_hi and pae_hi at every corner; replica_ratio in signoff/pa_out.toml;
       casbias_vce_cross.
   * - 3
     - The replica drew 3 mA from vcc for as long as the macro ran, and power28's PAE left it
       out.
     - serious
     - Fixed. PAE counts every current that the macro draws from vcc, with the all-supply
       efficiency printed beside it. The replica units have their own base feed through
       rep_switch, which the logic opens once cal_done is asserted and closes from reset for a
       new search. Switching the replica off moves the output stage's quiescent current by
       about +1.2 % at tt (the replica's base current no longer loads vb_out), which the
       calibration rows include.
     - pae_hi (power28 prints irep_psat_ma, the replica current under drive); pdc_hi; cal_hi,
       cal_hi_mc and main_cal, read after cal_done with the replica off.
   * - 4
     - With the new stage the low range's gain at 28 GHz fell to 5.93 dB under the high
       range's at fast_cold (sparams, extracted), 0.07 dB inside gain_lo.
     - serious
     - Fixed. The sense string's lower segment is 112.5 Ω, so the low range's target is 47.1 %
       of the high range's instead of 45.5 %. gain_lo then lies between −5.0 and −5.5 dB.
     - gain_lo and iq_ratio_lo at every corner.
   * - 5
     - About one cal run in 25 under mismatch draws other than CI's (12 of seeds 31 to 332),
       and every cal run at the crossing of ss and wcs devices with bcs passives at −20 °C and
       1.575 V, logged "time reversal ... in Icarus Shim VPI!" at 0.5 µs, which voids the run.
     - serious
     - Fixed. Inputs held high while vdig ramps crossed the bridge threshold at half of vdig,
       which falls on the breakpoint at the start of the vcc ramp. The threshold is 45 % of
       vdig, so they cross 50 ns earlier, while the clock is low (doc/notes/
       cosim-time-reversal.md). The 12 failing seeds and seeds 31 to 130 then ran clean.
     - cal_hi_mc and cal_lo_mc; the cal crossings (doc/crossings.md).
   * - 6
     - A 28 GHz drive of −3 dBm applied while the search runs sags vb_out by 33 mV at tt
       (0.8946 to 0.8617 V), because the output units' rising base current comes out of the
       mirror's fixed current, and the replica current falls by 27 %. Even at code 63 the
       replica reads 9.5 % under its trip point, so the search ends at the rail twice, raises
       cal_err, and leaves the stage at +44 % once the drive stops. With the former base
       ballast the same drive cost the replica 5.2 %. At −10 dBm the replica falls by 1.7 %,
       about two codes. (Fixed-code transients at codes 26, 36 and 63, tt, drawn pa_out.)
     - serious
     - Fixed. rep_switch holds the driver's base at gnd through an NMOS while rep_off is low,
       from reset until cal_done and for each new search, so the drive reaches the output
       stage only through the off driver and vb_out stays put: −3 dBm at rf_in moves the
       replica current by −0.005 to −0.033 % during the search (doc/notes/drive-during-search.md).
       A beta-helper follower on vb_out, the other cure, was not built.
     - cal_drive at every corner.
   * - 7
     - The replica switch's 48 µm pass device dropped up to 0.99 mV at slow_hot, which moved
       the replica ratio to 4.030 and, with the current shift of switching the replica off
       (+0.17 to +1.14 %), put the high range's calibrated error at +2.59 % at slow_hot on the
       operating point.
     - minor
     - Fixed in part. The pass device is 144 µm wide, for about a third of that drop. The shift
       from switching the replica off remains and one-sided, and the calibration rows include
       it.
     - cal_hi, cal_lo, cal_hi_mc, cal_lo_mc and main_cal.
   * - 8
     - The trimmed codes at slow_cold are 59 in both ranges, four codes from the rail, where
       the review of the first landed design (row 9) stated at least five.
     - minor
     - Fixed. The DAC's base is 32 units and its reference diode 12, a span of 3.0:1. Over 20
       mismatch samples the codes stay 7 codes or more from either rail at slow_cold and at
       fast_cold with 85 °C, with cal_err low (cal bench).
     - cal_margin_cold, cal_margin_hot, cal_err_cold and cal_err_hot.
   * - 9
     - In the CI run of commit d8161e6, mismatch sample 24 of the cal bench stopped at 5.46 µs,
       while the search stepped the DAC, with a time step too small on a reference npn13G2 of
       the drawn mirror. cal_hi_mc and cal_lo_mc had no value from it, and every other row of
       the macro was met.
     - serious
     - Fixed. The cal bench integrates by Gear's method again, which passes sample 24 and the
       sample 6 that the trapezoidal rule had been taken for
       (doc/notes/cal-sample24-timestep.md).
     - cal_hi_mc and cal_lo_mc (30 samples) and cal at every corner.
   * - 10
     - The whole CI run took 89 minutes and 526 CPU-minutes on 8 cores, against CI's limit of
       120 minutes, and could not finish on 2 cores.
     - serious
     - Improved, not met. The CI run of commit d8161e6 took 59 minutes and about 350
       CPU-minutes, although power28's settled steps take 69 ns against 46 ns: the model bench
       runs in about 5 minutes against 17 and the top bench's drive starts from cal_done.
       The CI run of commit 66ac087 took 46 minutes and about 290 CPU-minutes: power28 runs
       on KLU (8 to 16 minutes a run against 16 to 22) and top's drive lasts 15 ns (8 to 10
       minutes a run against 12 to 19), while the input pad had first made the sparse
       solver's order at fast_cold five times slower. The CI run of commit 70de543 took 37
       minutes and about 230 CPU-minutes: larger maximum steps where nothing fast happens
       (dac_codes, casbias, comp), KLU in the cal and top co-simulations, and the fault
       coils_swapped judged on gain_hi from sparams instead of a second model bench run. The
       aims of 30 minutes, and of 200 CPU-minutes, are not met; power28's nine settled sweeps
       are 45 % of the CPU time (doc/notes/ci-run-time.md).
     - The README's run time.
   * - 11
     - Peak PAE at slow_hot cleared pae_hi by 0.19 point with every vcc current counted, not
       by the 2 points aimed at. At its peak the driver drew a third of the vcc current, and
       about 60 % of its 28 GHz power went into its 57 Ω load damping (power28, CI run of
       d8161e6).
     - serious
     - Fixed. A 35 Ω rppd in series at the driver's base steadies the chain from its input, so
       the damping is 130 Ω. Lower driver bias and a lower output-stage target were tried and
       gave no PAE or less (doc/notes/psat-slow-hot.md, attempts 9 to 11). In the CI run
       of commit 66ac087 peak PAE at slow_hot is 22.15 % and Psat 8.63 dBm; gain_lo keeps
       0.29 dB (−5.71 dB at fast_cold) and K is at least 8.0. At the crossing x_ff_wcs
       (doc/crossings.md) gain_lo keeps only 0.05 dB (−5.95 dB), against 0.25 dB before the
       pad. A higher low-range target, or damping between 57 and 130 Ω, are the ways open to
       win it back; neither was run. The input return loss at 28 GHz rose from 2.3 to 9.1 dB
       at tt.
     - pae_hi, psat_hi, gain_hi, gain_lo, k_hi and k_lo at every corner.
   * - 12
     - The input was matched only by the pad: S11 was −9.1 dB at 28 GHz and −6.8 dB at 26 GHz
       at tt, so the stage that drives kapa, a phase shifter in a phased array, saw up to a
       fifth of its power come back.
     - serious
     - Fixed. The input's series coil is 300 pH (was 100 pH) and centres the series resonance
       of the pad and the driver's base near 28 GHz; the spread of the base's capacitance over
       the corners then sets the least return loss (doc/notes/input-match.md). The new row
       rl_in_hi asks for 10 dB from 26 to 30 GHz in the high range; sparams prints the low
       range's (rl_in_lo) and the output's from S22 (rl_out_hi) beside it. Gain, PAE and Psat
       at slow_hot moved by less than 0.02 dB and 0.01 point (power28 at slow_hot on the
       working tree).
     - rl_in_hi at every corner; rl_in_lo and rl_out_hi printed.
   * - 13
     - benches/model/stages.sp repeated pa_chain's parts by hand, so a slip in the chain
       reached the model only through that copy, and the model's gain against frequency was
       the chain's own S21.
     - serious
     - Fixed. pa_chain is built from sections (pa_input, pa_drvload, pa_interstage) that the
       chain, the stage deck and a new blocks deck all instance. The blocks deck measures the
       driver (with its input and load), the interstage and the output stage with its network
       as two-ports on one bias core, and the model's network is their cascade in
       scikit-rf; the bench prints the cascade's largest difference from the chain's S21 from
       22 to 30 GHz in both ranges. The planted fault coils_swapped is judged on gain_hi,
       which the chain itself fails.
     - model_err and model_err_lo; the fault coils_swapped.
   * - 14
     - The model was fitted and judged on drive steps of 2 ns, before the stages' bias had
       settled, only the high range was judged, and five of its eight judged levels lay within
       0.4 dB of a fit level.
     - serious
     - Fixed. Each drive step of the stage and chain decks is held 2.5 to 5 ns and its drift
       over the last nanosecond is printed; a sweep with a step that moves by more than
       0.005 dB/ns is withheld. The chain is judged in both ranges at the eight levels halfway
       (in dB) between neighbouring fit levels up to 1 dB compression, at least 1 dB from
       every fit level, in output power (model_err, model_err_lo) and in AM-PM against the
       first judged level (printed).
     - model_err, model_err_lo, and pytest for the holds, the judged levels and the drift.
   * - 15
     - Three slips in the model bench's parsing passed every test: the S-parameters
       conjugated, the two EMF columns swapped, and the first judged level's error reported
       instead of the worst.
     - minor
     - Fixed. Each slip, applied to a copy of model/bench.py, fails at least one test in
       tests/test_kapa_model.py (known S-parameters with signed imaginary parts, a stage
       record with known gains per column, and worst errors at every position).
     - pytest.
   * - 16
     - comp read its offset between the comparator's inputs, inside the half-LSB offset
       resistor, so the planted fault comp_offset_one_unit (that resistor as one unit) failed
       its row only through a missing figure, and could have passed at fast_cold.
     - serious
     - Fixed. comp reads the replica current at the trip against the trip that the sense
       pair's units set (30.27 times the reference current), with the offset resistor inside
       the figure, over a ramp that reaches −21 % to +24 % of it. With the fault, the runs at
       fast_cold print +8.8 to +9.4 % (doc/notes/comparator-offset.md).
     - comp_offset and comp_offset_corners; the fault comp_offset_one_unit.
   * - 17
     - sparams printed mu from 1 GHz, where the DC blocks leave S21 near −80 dB and mu near 1
       says nothing; the datasheet said that the quiescent current follows iref in proportion
       with no run at another iref; plot_power.png drew withheld readings like settled ones;
       and `make main` printed nothing for most of its run.
     - minor
     - Fixed. sparams_post.py prints the least mu and the largest |Δ| from 5 to 60 GHz in both
       ranges (mu_hi, mu_lo). The iref sentence is replaced by the statement that the
       figures hold at 100 µA. plot_power.png rings any withheld step in red and says so in
       its title. `make main` says what it runs and about how long before it starts, and
       reports each step as it ends.
     - mu_hi and mu_lo printed; the datasheet; the plots; the Makefile.

Review of the drawn stage's wiring
----------------------------------

The wiring of the drawn core was modelled from its geometry (doc/notes/core-wiring-model.md),
the output stage was redrawn for short wiring, and each finding was measured with sparams and
power28 on the extracted core with the wiring model in the chain. A helper that had no part in
the redraw checked the wiring model against the GDS, conductor by conductor (rows 6 and 7).
The last column names the run that covers the repair.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Repair and state
     - Covered by
   * - 1
     - The extraction gives capacitance only, so no bench saw the inductance of the drawn
       core's long conductors. pa_out joined its 20 columns on one TopMetal2 line that ran
       293 um to the out port, about 120 pH, which took 2.7 dB of Psat and 10 points of PAE at
       slow_hot once it was added as a line.
     - serious
     - Fixed. scripts/wiring.py writes top/kapa_wiring.sp, a coil with its loss for each
       conductor over 20 um that carries RF current at a port of pa_out or pa_driver, from its
       drawn length, width and height (microstrip equations of Hammerstad and Jensen). The
       chain's sections instance it, so power28, sparams, top, cal and the model's decks see
       the same wiring.
     - Every RF row; tests/test_wiring.py checks the netlist against the script and the
       formula against known strips.
   * - 2
     - The out port sat at the end of the collector bus, 100 to 293 um from the units.
     - serious
     - Fixed. The stage is redrawn as two facing rows with the bus along the channel between
       them: the farthest unit sits 197 um from the port and the bus stores 36 pH against
       89 pH. Two arrangements are compared in doc/notes/out-stage-short-wiring.md. TL0 is
       24 deg.
     - psat_hi, pae_hi, psat_vbias_hi, flat_hi.
   * - 3
     - The redrawn stage made the chain unstable at fast_cold: K of -36 to -39 with |S22|
       above 1 from 15 to 17 GHz. The out bus, 6 um from the in straps, coupled 3.6 fF into
       in, and the interstage resonance near 16 GHz closed the loop.
     - serious
     - Fixed. TopMetal1 gnd strips between the riser pads and the in straps bring the coupling
       to 1.2 fF, and 1 ohm (rsil) in series with the interstage's shunt coil damps the
       resonance. The least K over the four corners is 6.7 (fast_cold, sparams).
     - k_hi and k_lo at every corner.
   * - 4
     - With the wiring at 1.5 times its model the chain's K fell to -4.2 at fast_cold. The CB
       base bus alone at 1.5 times gave -3.1, and the check of row 7 put it near 1.5 times its
       model.
     - serious
     - Fixed. The bus is 5.7 um wide instead of 2.5 um, 7.8 pH against 11.3 pH. With every
       model at 1.5 times, K at fast_cold is 5.4 on the final chain; the bus alone at twice its
       model gave -1.6 (79 ohm of driver damping).
     - The sensitivity run of doc/crossings.md; k_hi.
   * - 5
     - The riser of each column, each unit's emitter island and each base tie were single via
       cuts, 20 to 30 ohm a unit at Magic's typical 9 ohm a cut, which no bench sees because
       the extraction gives capacitance only.
     - serious
     - Fixed. Via arrays give about 2.8, 3.7 and 1.8 ohm. Arrays as wide as the metal
       allows cost 1.2 dB of gain at slow_hot through their capacitance, so they are drawn
       narrower (doc/notes/out-stage-floorplan.md). The resistance of the arrays is not
       simulated.
     - DRC and LVS of signoff/pa_out.toml; the cut counts, read from the GDS.
   * - 6
     - The check of the model against the GDS found the out bus at 38 to 46 pH with its joins
       and return (model 36 pH), the CB base bus near 17 pH (model 11.3 pH), each unit's
       emitter line with its straps at 14 to 16 pH with no model, about 2 pH of coupling
       between the out bus and the in strap through their shared gnd return, 3 to 5 pH in the
       gnd port's joins, and the in strap's bar 1.5 to 2 pH high.
     - serious
     - Open in part. The sensitivity run at 0.5 and 1.5 times every model covers the out bus
       and the CB base bus, which is now wider (row 4). The conductors inside pa_out have no
       model, because an extracted netlist holds kit devices, resistors and capacitors only,
       and stand in signoff/pending.
     - doc/crossings.md; signoff/pending (wiring_in_block).
   * - 7
     - pa_driver's base plate model was not checked against the GDS.
     - minor
     - Open. It is 1.7 pH, and the sensitivity run scales it with the rest.
     - doc/crossings.md.
   * - 8
     - The out bus's model had not been checked by an electromagnetic solve.
     - minor
     - Checked. Palace on a gmsh mesh of the drawn bus over a Metal1 sheet gives 128.3 pH and
       Q 12.9 end to end against 108.6 pH and Q 12.8 from the formula, 1.18 times, inside
       the sensitivity run.
     - `make em`, outside CI; em/pa_out_bus.json.
   * - 9
     - The specification's "gain flat from 22 to 30 GHz" had no row; S21's ripple was 2.3 to
       3.7 dB.
     - serious
     - Open (signoff/pending). flat_hi requires at most 3 dB at every corner. 79 ohm of driver
       damping gave 1.4 to 2.5 dB at the four corners, but the stage then fell short of
       psat_hi and pae_hi at slow_hot. With 160 ohm the ripple is 2.8 dB at tt and slow_hot,
       3.2 dB at slow_cold and 3.8 dB at fast_cold (sparams).
     - flat_hi at every corner.
   * - 10
     - gain_lo was 0.26 dB inside its limit at fast_cold, and 0.05 to 0.09 dB at the crossing
       of ff devices with wcs passives.
     - minor
     - Fixed at the corners: gain_lo lies between -4.88 and -5.47 dB, at least 0.53 dB inside
       (sparams). The crossings were not rerun with the redrawn stage.
     - gain_lo at every corner.
   * - 11
     - With the redrawn stage and its wiring, the trim search at slow_hot stopped on singular
       matrices inside a unit's base feed in some runs and ended at a wrong code.
     - serious
     - Fixed. rshunt is 1e9 ohm instead of 1e12 ohm (doc/notes/op-singular-ballast.md).
     - Every run at slow_hot.
   * - 12
     - The whole CI run took 217 CPU-minutes.
     - minor
     - Open. The runs that vcb_peak adds at 1.575 V end after the -6 dBm step. A 2 ps time
       step saved no time and moved P1dB by 0.5 dB, so it was not kept. The CI run of 23be879
       took 96 minutes and about 603 CPU-minutes, on a machine shared with other simulations
       for its first hour (doc/notes/ci-run-time.md).
     - The CI run named in the README.
   * - 13
     - doc/plot_sparams.png predated the input match.
     - minor
     - Fixed. Every plot is drawn from the CI run that its caption names.
     - doc/datasheet.md.
   * - 14
     - The redrawn stage's 30 replica-ratio samples reach -4.13 %, against +-4 %.
     - serious
     - Open (signoff/pending). The extracted devices have the schematic's sizes, and over
       120 samples sigma is 1.19 % against 1.05 % on the former drawing.
     - replica_ratio in signoff/pa_out.toml.
   * - 15
     - With the wiring model and the redrawn stage, settled Psat and peak PAE at slow_hot fell
       to 8.11 dBm and 18.8 % (TL0 21 deg, 131 ohm of driver damping), because the stage no
       longer reached its peak efficiency within the largest drive.
     - serious
     - Fixed against the limits, open against the margin aimed at. TL0 is 24 deg and the
       damping 160 ohm, for 1.5 dB more gain at 28 GHz at slow_hot: 8.33 dBm and 20.5 %, 0.33 dB
       and 0.5 point inside psat_hi and pae_hi, against the 0.5 dB and 2 points aimed at
       (signoff/pending).
     - psat_hi, pae_hi and psat_vbias_hi at slow_hot.
   * - 16
     - In the CI run of commit 23be879, casbias gave no figure: signoff read the bench's probe
       of the CE collector inside pa_stage, v(xout.xout.e1), as a name of the flat extraction
       (xout.xout_e1), because the section's instance and pa_out's carried the same name.
     - serious
     - Fixed. The bench names the section xstage; run alone at tt, casbias_vce_cross reads
       0.415 to 0.495 V. The whole CI run was not repeated.
     - casbias_vce_cross.
   * - 17
     - In the same run, mismatch sample 10 of the cal bench stopped at 0.86 µs, during the vcc
       ramp, with a time step too small on a replica CB device of the drawn output stage.
     - serious
     - Not traced. In the CI run of cc77d0d every sample ran; signoff/pending keeps the stop
       as cal_mc_timestep.
     - cal_hi_mc and cal_lo_mc.
   * - 18
     - The documents gave slow_hot's Psat and PAE margins without their 1 ps gear step; finer
       steps give less on the kit's npn13G2 model.
     - minor
     - Fixed. The README and datasheet state the step.
     - doc/datasheet.md, Results.
   * - 19
     - Slow transistors with fast passives, 85 °C and low supplies: peak PAE 19.5 %, as the
       MIMs' low corner moved the interstage and low-pass up.
     - minor
     - Fixed: interstage cmim 240 fF, shunt cmim 118 fF; 20.7 %.
     - pae_hi_fast_passives (signoff/kapa_crossing.toml).
