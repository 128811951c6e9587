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
     - A ½-LSB offset on the reference side of the sense pair, and an LSB of about 1.8 % on a
       base current of about 48 LSB.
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
     - Not built yet. Once the core is drawn, sparams, power28, cal and top run with the
       extracted netlists of pa_driver, pa_out, bias_mirror and bias_dac.
     - On the list of open items until the layout exists.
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
