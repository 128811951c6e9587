# Crossings

This page is written by scripts/crossings.py (`make crossings`), which runs each block's
shortest bench once at the corners of crossings/corners.toml on the netlists that
signoff/kapa.toml and the blocks' own configurations name (extracted where a block is
drawn), and copies what signoff printed. These runs are not part of CI.

## sparams

Blocks: pa_out and the RF chain. Run: `signoff sim crossings/kapa.toml sparams`, 30 s.

```
sparams x_slow_cold_high: zcoll_f1_re=18.317, zcoll_f1_im=24.126, zcoll_f2_re=28.997, zcoll_f2_im=168.99, zcoll_f3_re=152.18, zcoll_f3_im=-392.31, zcoll_f4_re=6.7589, zcoll_f4_im=-95.383, code_hi=35, gain_min_hi_db=23.482, gain28_hi_db=25.976, k_min_hi=10.156, mu_min_hi=1.0001, f_peak_hi_ghz=27.5, ripple_hi_db=2.5635, gain_out_hi_db=14.016, code_lo=37, gain28_lo_db=20.87, k_min_lo=16.549, mu_min_lo=1.0001, f_peak_lo_ghz=27.5, ripple_lo_db=2.5236, gain28_lo_rel_db=-5.1059
sparams x_fast_hot_low: zcoll_f1_re=17.754, zcoll_f1_im=21.633, zcoll_f2_re=29.498, zcoll_f2_im=169.46, zcoll_f3_re=289.82, zcoll_f3_im=-398.67, zcoll_f4_re=6.3326, zcoll_f4_im=-95.66, code_hi=15, gain_min_hi_db=19.747, gain28_hi_db=24.051, k_min_hi=13.457, mu_min_hi=1.0001, f_peak_hi_ghz=30, ripple_hi_db=4.8951, gain_out_hi_db=10.211, code_lo=17, gain28_lo_db=18.176, k_min_lo=21.659, mu_min_lo=1.0001, f_peak_lo_ghz=30, ripple_lo_db=4.7889, gain28_lo_rel_db=-5.8753
sparams x_ff_wcs: zcoll_f1_re=18.317, zcoll_f1_im=24.128, zcoll_f2_re=28.997, zcoll_f2_im=168.99, zcoll_f3_re=152.1, zcoll_f3_im=-392.28, zcoll_f4_re=6.7592, zcoll_f4_im=-95.383, code_hi=24, gain_min_hi_db=25.218, gain28_hi_db=28.879, k_min_hi=7.4798, mu_min_hi=1.0001, f_peak_hi_ghz=28.5, ripple_hi_db=3.6912, gain_out_hi_db=14.026, code_lo=26, gain28_lo_db=22.926, k_min_lo=12.752, mu_min_lo=1.0001, f_peak_lo_ghz=29, ripple_lo_db=3.5703, gain28_lo_rel_db=-5.9526
sparams x_ss_bcs: zcoll_f1_re=17.753, zcoll_f1_im=21.63, zcoll_f2_re=29.498, zcoll_f2_im=169.46, zcoll_f3_re=290, zcoll_f3_im=-398.62, zcoll_f4_re=6.3321, zcoll_f4_im=-95.66, code_hi=27, gain_min_hi_db=18.474, gain28_hi_db=22.106, k_min_hi=18.268, mu_min_hi=1.0001, f_peak_hi_ghz=29, ripple_hi_db=3.7176, gain_out_hi_db=7.2531, code_lo=28, gain28_lo_db=16.818, k_min_lo=28.723, mu_min_lo=1.0001, f_peak_lo_ghz=29, ripple_lo_db=3.6988, gain28_lo_rel_db=-5.2874
sparams x_low_vcc_high_vbias: zcoll_f1_re=18.134, zcoll_f1_im=23.023, zcoll_f2_re=29.278, zcoll_f2_im=169.23, zcoll_f3_re=208.14, zcoll_f3_im=-406.16, zcoll_f4_re=6.5755, zcoll_f4_im=-95.476, code_hi=20, gain_min_hi_db=24.549, gain28_hi_db=27.835, k_min_hi=8.9002, mu_min_hi=1.0001, f_peak_hi_ghz=28, ripple_hi_db=3.2856, gain_out_hi_db=12.697, code_lo=22, gain28_lo_db=22.392, k_min_lo=14.6, mu_min_lo=1.0001, f_peak_lo_ghz=28.5, ripple_lo_db=3.2355, gain28_lo_rel_db=-5.4428
row gain_hi, met on the schematic: 18.4735 dB (at least 8) at x_ss_bcs; 5 values from 18.474 to 25.218
row gain_lo, met on the schematic: -5.95263 dB (at least -6, at most 6) at x_ff_wcs; 5 values from -5.9526 to -5.1059
row k_hi, met on the schematic: 7.47981 (at least 1) at x_ff_wcs; 5 values from 7.4798 to 18.268
row k_lo, met on the schematic: 12.7522 (at least 1) at x_ff_wcs; 5 values from 12.752 to 28.723
```

## casbias

Blocks: cas_bias. Run: `signoff sim crossings/kapa.toml casbias`, 212 s.

```
casbias x_slow_cold_high: vcas_dc=1.3656, vcas=1.3656, vce_ce=0.48986, vem1=0.075305, vce_device=0.41456, vbe_cb=0.87569, vne=1.3721, vnc=2.2097, ivbias=-0.0014411, ifol=0.0013155, vce_fol=0.83762, ifol_ma=1.3155, pvbias_mw=3.7826, vfinal=1.4606, vpeak=1.4609, vcas_step_mv=95.011, overshoot_pct=0.39574, tset=1.087e-07, settle_ns=8.6978
casbias x_fast_hot_low: vcas_dc=1.1935, vcas=1.1935, vce_ce=0.41945, vem1=0.080896, vce_device=0.33856, vbe_cb=0.77409, vne=1.1984, vnc=2.0149, ivbias=-0.0015267, ifol=0.0013622, vce_fol=0.81648, ifol_ma=1.3622, pvbias_mw=3.6258, vfinal=1.2796, vpeak=1.2802, vcas_step_mv=86.032, overshoot_pct=0.74391, tset=1.0653e-07, settle_ns=6.5301
casbias x_ff_wcs: vcas_dc=1.2817, vcas=1.2817, vce_ce=0.45974, vem1=0.085813, vce_device=0.37392, vbe_cb=0.82196, vne=1.2872, vnc=2.1132, ivbias=-0.0013534, ifol=0.0012201, vce_fol=0.82598, ifol_ma=1.2201, pvbias_mw=3.3832, vfinal=1.3762, vpeak=1.3766, vcas_step_mv=94.541, overshoot_pct=0.403, tset=1.0891e-07, settle_ns=8.9142
casbias x_ss_bcs: vcas_dc=1.2891, vcas=1.2891, vce_ce=0.44868, vem1=0.069127, vce_device=0.37955, vbe_cb=0.8404, vne=1.2953, vnc=2.1066, ivbias=-0.0016421, ifol=0.0014983, vce_fol=0.81129, ifol_ma=1.4983, pvbias_mw=4.1049, vfinal=1.375, vpeak=1.3756, vcas_step_mv=85.91, overshoot_pct=0.68444, tset=1.0639e-07, settle_ns=6.3906
casbias x_low_vcc_high_vbias: vcas_dc=1.364, vcas=1.364, vce_ce=0.49137, vem1=0.082449, vce_device=0.40892, vbe_cb=0.87262, vne=1.3697, vnc=2.2126, ivbias=-0.001571, ifol=0.0014286, vce_fol=0.84298, ifol_ma=1.4286, pvbias_mw=4.1236, vfinal=1.4492, vpeak=1.4497, vcas_step_mv=85.176, overshoot_pct=0.66803, tset=1.0695e-07, settle_ns=6.9539
casbias x_slow_cold_high temp=-20 vbias=2.375: vcas_dc=1.2904, vcas=1.2904, vce_ce=0.41495, vem1=0.075212, vce_device=0.33974, vbe_cb=0.87542, vne=1.2966, vnc=1.9822, ivbias=-0.0013072, ifol=0.0012442, vce_fol=0.6856, ifol_ma=1.2442, pvbias_mw=3.1045, vfinal=1.3881, vpeak=1.3884, vcas_step_mv=97.752, overshoot_pct=0.24961, tset=1.0925e-07, settle_ns=9.2522
casbias x_slow_cold_high temp=-20 vbias=2.625: vcas_dc=1.3656, vcas=1.3656, vce_ce=0.48986, vem1=0.075305, vce_device=0.41456, vbe_cb=0.87569, vne=1.3721, vnc=2.2097, ivbias=-0.0014411, ifol=0.0013155, vce_fol=0.83762, ifol_ma=1.3155, pvbias_mw=3.7826, vfinal=1.4606, vpeak=1.4609, vcas_step_mv=95.011, overshoot_pct=0.39574, tset=1.087e-07, settle_ns=8.6978
casbias x_slow_cold_high temp=85 vbias=2.375: vcas_dc=1.1971, vcas=1.1971, vce_ce=0.40978, vem1=0.079598, vce_device=0.33018, vbe_cb=0.78732, vne=1.2048, vnc=2.0039, ivbias=-0.0012879, ifol=0.0011618, vce_fol=0.79914, ifol_ma=1.1618, pvbias_mw=3.0585, vfinal=1.3058, vpeak=1.306, vcas_step_mv=108.65, overshoot_pct=0.19695, tset=1.1066e-07, settle_ns=10.659
casbias x_slow_cold_high temp=85 vbias=2.625: vcas_dc=1.2614, vcas=1.2614, vce_ce=0.47386, vem1=0.079683, vce_device=0.39418, vbe_cb=0.78758, vne=1.2694, vnc=2.2348, ivbias=-0.0014132, ifol=0.0012217, vce_fol=0.9654, ifol_ma=1.2217, pvbias_mw=3.7095, vfinal=1.3667, vpeak=1.3671, vcas_step_mv=105.28, overshoot_pct=0.3315, tset=1.0992e-07, settle_ns=9.9177
casbias x_fast_hot_low temp=-20 vbias=2.375: vcas_dc=1.2958, vcas=1.2958, vce_ce=0.43209, vem1=0.073934, vce_device=0.35816, vbe_cb=0.86373, vne=1.3005, vnc=1.985, ivbias=-0.0015728, ifol=0.0014909, vce_fol=0.6845, ifol_ma=1.4909, pvbias_mw=3.7352, vfinal=1.3732, vpeak=1.3738, vcas_step_mv=77.389, overshoot_pct=0.71586, tset=1.0582e-07, settle_ns=5.82
casbias x_fast_hot_low temp=-20 vbias=2.625: vcas_dc=1.3646, vcas=1.3646, vce_ce=0.50056, vem1=0.074043, vce_device=0.42652, vbe_cb=0.86403, vne=1.3695, vnc=2.2144, ivbias=-0.001731, ifol=0.0015696, vce_fol=0.84491, ifol_ma=1.5696, pvbias_mw=4.5436, vfinal=1.4402, vpeak=1.441, vcas_step_mv=75.659, overshoot_pct=1.0296, tset=1.0549e-07, settle_ns=5.4894
casbias x_fast_hot_low temp=85 vbias=2.375: vcas_dc=1.1935, vcas=1.1935, vce_ce=0.41945, vem1=0.080896, vce_device=0.33856, vbe_cb=0.77409, vne=1.1984, vnc=2.0149, ivbias=-0.0015267, ifol=0.0013622, vce_fol=0.81648, ifol_ma=1.3622, pvbias_mw=3.6258, vfinal=1.2796, vpeak=1.2802, vcas_step_mv=86.032, overshoot_pct=0.74391, tset=1.0653e-07, settle_ns=6.5301
casbias x_fast_hot_low temp=85 vbias=2.625: vcas_dc=1.252, vcas=1.252, vce_ce=0.47761, vem1=0.080997, vce_device=0.39661, vbe_cb=0.77439, vne=1.257, vnc=2.2475, ivbias=-0.0016752, ifol=0.0014281, vce_fol=0.99042, ifol_ma=1.4281, pvbias_mw=4.3972, vfinal=1.3357, vpeak=1.3366, vcas_step_mv=83.728, overshoot_pct=1.0666, tset=1.061e-07, settle_ns=6.0967
casbias x_ff_wcs temp=-20 vbias=2.375: vcas_dc=1.295, vcas=1.295, vce_ce=0.43355, vem1=0.083021, vce_device=0.35053, vbe_cb=0.86145, vne=1.3003, vnc=1.9847, ivbias=-0.0013063, ifol=0.0012365, vce_fol=0.68436, ifol_ma=1.2365, pvbias_mw=3.1023, vfinal=1.3859, vpeak=1.3862, vcas_step_mv=90.92, overshoot_pct=0.34426, tset=1.086e-07, settle_ns=8.6044
casbias x_ff_wcs temp=-20 vbias=2.625: vcas_dc=1.3615, vcas=1.3615, vce_ce=0.4998, vem1=0.083124, vce_device=0.41668, vbe_cb=0.86172, vne=1.3671, vnc=2.2147, ivbias=-0.0014355, ifol=0.0012996, vce_fol=0.84764, ifol_ma=1.2996, pvbias_mw=3.768, vfinal=1.4502, vpeak=1.4507, vcas_step_mv=88.656, overshoot_pct=0.53804, tset=1.0807e-07, settle_ns=8.0667
casbias x_ff_wcs temp=85 vbias=2.375: vcas_dc=1.1892, vcas=1.1892, vce_ce=0.4187, vem1=0.089605, vce_device=0.3291, vbe_cb=0.77046, vne=1.1947, vnc=2.0151, ivbias=-0.0012662, ifol=0.0011269, vce_fol=0.82038, ifol_ma=1.1269, pvbias_mw=3.0071, vfinal=1.2929, vpeak=1.2931, vcas_step_mv=103.71, overshoot_pct=0.2507, tset=1.1031e-07, settle_ns=10.312
casbias x_ff_wcs temp=85 vbias=2.625: vcas_dc=1.2462, vcas=1.2462, vce_ce=0.47549, vem1=0.089701, vce_device=0.38579, vbe_cb=0.77072, vne=1.252, vnc=2.248, ivbias=-0.0013878, ifol=0.0011802, vce_fol=0.99608, ifol_ma=1.1802, pvbias_mw=3.6428, vfinal=1.3467, vpeak=1.3471, vcas_step_mv=100.49, overshoot_pct=0.42593, tset=1.0952e-07, settle_ns=9.5215
casbias x_ss_bcs temp=-20 vbias=2.375: vcas_dc=1.2887, vcas=1.2887, vce_ce=0.41065, vem1=0.067068, vce_device=0.34358, vbe_cb=0.87801, vne=1.2942, vnc=1.9837, ivbias=-0.0015695, ifol=0.0014956, vce_fol=0.68957, ifol_ma=1.4956, pvbias_mw=3.7273, vfinal=1.3729, vpeak=1.3734, vcas_step_mv=84.282, overshoot_pct=0.54579, tset=1.0636e-07, settle_ns=6.3557
casbias x_ss_bcs temp=-20 vbias=2.625: vcas_dc=1.3667, vcas=1.3667, vce_ce=0.48838, vem1=0.067167, vce_device=0.42122, vbe_cb=0.87831, vne=1.3725, vnc=2.2104, ivbias=-0.0017335, ifol=0.0015848, vce_fol=0.83794, ifol_ma=1.5848, pvbias_mw=4.5502, vfinal=1.4488, vpeak=1.4495, vcas_step_mv=82.117, overshoot_pct=0.78668, tset=1.0601e-07, settle_ns=6.009
casbias x_ss_bcs temp=85 vbias=2.375: vcas_dc=1.1996, vcas=1.1996, vce_ce=0.40845, vem1=0.071784, vce_device=0.33666, vbe_cb=0.79118, vne=1.2065, vnc=2.0052, ivbias=-0.0015473, ifol=0.0013988, vce_fol=0.79871, ifol_ma=1.3988, pvbias_mw=3.6745, vfinal=1.2913, vpeak=1.2919, vcas_step_mv=91.706, overshoot_pct=0.57357, tset=1.0697e-07, settle_ns=6.9677
casbias x_ss_bcs temp=85 vbias=2.625: vcas_dc=1.2658, vcas=1.2658, vce_ce=0.47433, vem1=0.071873, vce_device=0.40245, vbe_cb=0.79148, vne=1.2729, vnc=2.2356, ivbias=-0.0017004, ifol=0.0014731, vce_fol=0.96269, ifol_ma=1.4731, pvbias_mw=4.4634, vfinal=1.355, vpeak=1.3557, vcas_step_mv=89.197, overshoot_pct=0.82066, tset=1.0654e-07, settle_ns=6.5415
casbias x_low_vcc_high_vbias temp=-20 vbias=2.375: vcas_dc=1.2926, vcas=1.2927, vce_ce=0.42033, vem1=0.082338, vce_device=0.338, vbe_cb=0.87232, vne=1.2981, vnc=1.984, ivbias=-0.0014266, ifol=0.0013546, vce_fol=0.68592, ifol_ma=1.3546, pvbias_mw=3.388, vfinal=1.38, vpeak=1.3803, vcas_step_mv=87.307, overshoot_pct=0.44899, tset=1.0738e-07, settle_ns=7.3781
casbias x_low_vcc_high_vbias temp=-20 vbias=2.625: vcas_dc=1.364, vcas=1.364, vce_ce=0.49137, vem1=0.082449, vce_device=0.40892, vbe_cb=0.87262, vne=1.3697, vnc=2.2126, ivbias=-0.001571, ifol=0.0014286, vce_fol=0.84298, ifol_ma=1.4286, pvbias_mw=4.1236, vfinal=1.4492, vpeak=1.4497, vcas_step_mv=85.176, overshoot_pct=0.66803, tset=1.0695e-07, settle_ns=6.9539
casbias x_low_vcc_high_vbias temp=85 vbias=2.375: vcas_dc=1.1942, vcas=1.1942, vce_ce=0.41065, vem1=0.087446, vce_device=0.32321, vbe_cb=0.78353, vne=1.2004, vnc=2.0101, ivbias=-0.0013943, ifol=0.00125, vce_fol=0.80978, ifol_ma=1.25, pvbias_mw=3.3113, vfinal=1.2912, vpeak=1.2916, vcas_step_mv=97.04, overshoot_pct=0.41735, tset=1.084e-07, settle_ns=8.3998
casbias x_low_vcc_high_vbias temp=85 vbias=2.625: vcas_dc=1.255, vcas=1.255, vce_ce=0.47117, vem1=0.087548, vce_device=0.38362, vbe_cb=0.78382, vne=1.2614, vnc=2.242, ivbias=-0.0015297, ifol=0.001312, vce_fol=0.98066, ifol_ma=1.312, pvbias_mw=4.0153, vfinal=1.3493, vpeak=1.3499, vcas_step_mv=94.282, overshoot_pct=0.63533, tset=1.0783e-07, settle_ns=7.8317
row casbias_stab, met on the schematic: 0.743909 % (at most 10) at x_fast_hot_low; 5 values from 0.39574 to 0.74391
row casbias_vce_cross, met on the schematic: 0.4084489 V (at least 0.405, at most 0.505) at x_ss_bcs temp=85 vbias=2.375; 20 values from 0.40845 to 0.50056
```

## comp

Blocks: cal_comp. Run: `signoff sim crossings/kapa.toml comp`, 70 s.

```
comp x_slow_cold_high: t_start=1.1602e-06, t_dec=7.4622e-06, t_edge=7.4601e-06, t_prev=7.3601e-06, vdiff_trip=-0.00035898, vdiff_prev=1.2034e-05, vsense_trip=0.32924, t_valid=7.4621e-06, idig=-1.5142e-05, offset_mv=-0.17347, offset_pct=-0.05269, step_mv=0.37102, decide_ns=2.033, valid_ns=2.009, idig_ua=15.142
comp x_fast_hot_low: t_start=1.1602e-06, t_dec=8.3629e-06, t_edge=8.3601e-06, t_prev=8.2601e-06, vdiff_trip=-0.00028656, vdiff_prev=2.4411e-05, vsense_trip=0.27518, t_valid=8.3629e-06, idig=-1.7082e-05, offset_mv=-0.13107, offset_pct=-0.047632, step_mv=0.31097, decide_ns=2.78, valid_ns=2.76, idig_ua=17.082
comp x_ff_wcs: t_start=1.1602e-06, t_dec=7.2622e-06, t_edge=7.2601e-06, t_prev=7.1601e-06, vdiff_trip=-0.00027717, vdiff_prev=9.6493e-05, vsense_trip=0.33093, t_valid=7.2621e-06, idig=-1.5728e-05, offset_mv=-0.090341, offset_pct=-0.027299, step_mv=0.37367, decide_ns=2.05, valid_ns=2.032, idig_ua=15.728
comp x_ss_bcs: t_start=1.1602e-06, t_dec=8.3629e-06, t_edge=8.3601e-06, t_prev=8.2601e-06, vdiff_trip=-0.00023856, vdiff_prev=6.9494e-05, vsense_trip=0.27291, t_valid=8.3629e-06, idig=-1.6253e-05, offset_mv=-0.084532, offset_pct=-0.030974, step_mv=0.30805, decide_ns=2.752, valid_ns=2.726, idig_ua=16.253
comp x_low_vcc_high_vbias: t_start=1.1602e-06, t_dec=7.7619e-06, t_edge=7.7601e-06, t_prev=7.6601e-06, vdiff_trip=-0.00021994, vdiff_prev=0.00011732, vsense_trip=0.3004, t_valid=7.7619e-06, idig=-1.6624e-05, offset_mv=-0.051311, offset_pct=-0.017081, step_mv=0.33727, decide_ns=1.8, valid_ns=1.781, idig_ua=16.624
row comp_offset_corners, met on the schematic: -0.0526901 % (at least -3, at most 3) at x_slow_cold_high; 5 values from -0.05269 to -0.017081
```

## cal_drive

Blocks: rep_switch's driver mute, with the chain and the bias core. Run: `signoff sim crossings/kapa.toml cal_drive`, 87 s.

```
cal_drive x_slow_cold_high: code_hi=35, t_on=1.0089e-09, irep_quiet=0.0030011, irep_early=0.0030006, irep_late=0.0030004, vbdrv_quiet=0.028219, out_rms=0.15282, irep_change_pct=-0.021359, irep_drift_pct_ns=-0.0064644, pout_search_dbm=-3.306
cal_drive x_fast_hot_low: code_hi=15, t_on=1.0089e-09, irep_quiet=0.0030082, irep_early=0.0030081, irep_late=0.0030081, vbdrv_quiet=0.035848, out_rms=0.080424, irep_change_pct=-0.0048534, irep_drift_pct_ns=-0.00066485, pout_search_dbm=-8.882
cal_drive x_ff_wcs: code_hi=24, t_on=1.0089e-09, irep_quiet=0.0030052, irep_early=0.003005, irep_late=0.003005, vbdrv_quiet=0.03042, out_rms=0.14027, irep_change_pct=-0.0083188, irep_drift_pct_ns=-0.00096498, pout_search_dbm=-4.0504
cal_drive x_ss_bcs: code_hi=27, t_on=1.0089e-09, irep_quiet=0.003008, irep_early=0.0030076, irep_late=0.0030075, vbdrv_quiet=0.033242, out_rms=0.089244, irep_change_pct=-0.016855, irep_drift_pct_ns=-0.001629, pout_search_dbm=-7.9781
cal_drive x_low_vcc_high_vbias: code_hi=20, t_on=1.0089e-09, irep_quiet=0.003005, irep_early=0.0030047, irep_late=0.0030046, vbdrv_quiet=0.026863, out_rms=0.13499, irep_change_pct=-0.011747, irep_drift_pct_ns=-0.0027288, pout_search_dbm=-4.3835
row cal_drive, met on the schematic: -0.0213591 % (at least -1, at most 1) at x_slow_cold_high; 5 values from -0.021359 to -0.0048534
```

## cal

Blocks: bias_dac, bias_mirror, cal_comp and the search together. Run: `signoff sim crossings/kapa.toml cal`, 324 s.

```
cal x_slow_cold_high: t_rst=2.0001e-06, b4_max_hi=1.2944, t_first_hi=5.5604e-06, iq_pre_hi_a=0.011626, iq_pre_hi_pct=-3.1157, sel_min_lo=-0.015563, t_lo=7.0604e-06, b4_max_lo=1.2944, t_first_lo=8.8604e-06, iq_pre_lo_a=0.0053808, iq_pre_lo_pct=-4.7156, done_max=1.2605, t_done=1.036e-05, req_min=-2.6444e-07, t_req=1.1375e-05, sel_min_req=-0.00012472, t_sel=1.166e-05, iq_hi=0.012082, iq_lo=0.005702, vce_ce=0.49116..0.49116, pdc_hi=0.03254, bit_hi=7.1176e-09..1.2598, bit_lo=6.7025e-09..1.2598, code_hi=35, code_lo=37, iq_err_hi_pct=0.68408, iq_err_lo_pct=0.97161, iq_ratio_lo_pct=47.194, pdc_hi_mw=32.54, t_done_us=10.36 and 2 more
cal x_fast_hot_low: t_rst=2.0001e-06, b4_max_hi=1.159, t_first_hi=5.5603e-06, iq_pre_hi_a=0.014871, iq_pre_hi_pct=23.921, sel_min_lo=-0.0083693, t_lo=7.0604e-06, b4_max_lo=1.159, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0068377, iq_pre_lo_pct=21.083, done_max=1.14, t_done=1.036e-05, req_min=3.9755e-06, t_req=1.1062e-05, sel_min_req=-0.00016189, t_sel=1.136e-05, iq_hi=0.012084, iq_lo=0.0056798, vce_ce=0.42834..0.42834, pdc_hi=0.029819, bit_hi=4.7568e-06..1.1398, bit_lo=4.6649e-06..1.1398, code_hi=15, code_lo=17, iq_err_hi_pct=0.70092, iq_err_lo_pct=0.5789, iq_ratio_lo_pct=47.002, pdc_hi_mw=29.819, t_done_us=10.36 and 2 more
cal x_ff_wcs: t_rst=2.0001e-06, b4_max_hi=1.2234, t_first_hi=5.5603e-06, iq_pre_hi_a=0.013199, iq_pre_hi_pct=9.989, sel_min_lo=-0.0073879, t_lo=7.0603e-06, b4_max_lo=1.2003, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0060456, iq_pre_lo_pct=7.0568, done_max=1.2, t_done=1.036e-05, req_min=2.1925e-07, t_req=1.1386e-05, sel_min_req=-0.00015543, t_sel=1.166e-05, iq_hi=0.012056, iq_lo=0.0056414, vce_ce=0.46504..0.46504, pdc_hi=0.030777, bit_hi=5.4059e-07..1.1998, bit_lo=5.4059e-07..1.1998, code_hi=24, code_lo=26, iq_err_hi_pct=0.46667, iq_err_lo_pct=-0.10111, iq_ratio_lo_pct=46.793, pdc_hi_mw=30.777, t_done_us=10.36 and 2 more
cal x_ss_bcs: t_rst=2.0001e-06, b4_max_hi=1.2351, t_first_hi=5.5604e-06, iq_pre_hi_a=0.012772, iq_pre_hi_pct=6.4314, sel_min_lo=-0.016382, t_lo=7.0604e-06, b4_max_lo=1.2002, t_first_lo=8.8604e-06, iq_pre_lo_a=0.0059777, iq_pre_lo_pct=5.8548, done_max=1.2006, t_done=1.036e-05, req_min=-3.4357e-06, t_req=1.1049e-05, sel_min_req=-0.00011909, t_sel=1.126e-05, iq_hi=0.012154, iq_lo=0.005726, vce_ce=0.45182..0.45182, pdc_hi=0.03176, bit_hi=1.1654e-08..1.1998, bit_lo=7.46e-09..1.1998, code_hi=27, code_lo=28, iq_err_hi_pct=1.2863, iq_err_lo_pct=1.398, iq_ratio_lo_pct=47.111, pdc_hi_mw=31.76, t_done_us=10.36 and 2 more
cal x_low_vcc_high_vbias: t_rst=2.0001e-06, b4_max_hi=1.2917, t_first_hi=5.5603e-06, iq_pre_hi_a=0.013898, iq_pre_hi_pct=15.815, sel_min_lo=-0.014383, t_lo=7.0604e-06, b4_max_lo=1.26, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0063847, iq_pre_lo_pct=13.062, done_max=1.2603, t_done=1.036e-05, req_min=-2.4644e-07, t_req=1.1206e-05, sel_min_req=-0.00012658, t_sel=1.146e-05, iq_hi=0.012064, iq_lo=0.005664, vce_ce=0.49845..0.49845, pdc_hi=0.030401, bit_hi=2.396e-08..1.2598, bit_lo=2.396e-08..1.2598, code_hi=20, code_lo=22, iq_err_hi_pct=0.535, iq_err_lo_pct=0.30014, iq_ratio_lo_pct=46.949, pdc_hi_mw=30.401, t_done_us=10.36 and 2 more
row iq_ratio_lo, met on the schematic: 47.1936 % (at most 50) at x_slow_cold_high; 5 values from 46.793 to 47.194
row cal_hi, met on the schematic: 1.28633 % (at least -6, at most 6) at x_ss_bcs; 5 values from 0.46667 to 1.2863
row cal_lo, met on the schematic: 1.39801 % (at least -6, at most 6) at x_ss_bcs; 5 values from -0.10111 to 1.398
row precal_hi, measured on the schematic: -3.11567 % (no limit) at x_slow_cold_high; 5 values from -3.1157 to 23.921
row precal_lo, measured on the schematic: -4.71562 % (no limit) at x_slow_cold_high; 5 values from -4.7156 to 21.083
row pdc_hi, met on the schematic: 32.5401 mW (at most 40) at x_slow_cold_high; 5 values from 29.819 to 32.54
```

## pa_driver

Blocks: pa_driver. Run: `signoff sim crossings/pa_driver.toml pa_driver`, 2 s.

```
pa_driver x_slow_cold_high: idrv_ma=4.5042, vb_v=0.93441, gt28_db=3.9133
pa_driver x_fast_hot_low: idrv_ma=4.5669, vb_v=0.81829, gt28_db=4.1497
pa_driver x_ff_wcs: idrv_ma=4.5891, vb_v=0.87621, gt28_db=5.4768
pa_driver x_ss_bcs: idrv_ma=4.446, vb_v=0.89, gt28_db=3.0907
pa_driver x_low_vcc_high_vbias: idrv_ma=4.5324, vb_v=0.9218, gt28_db=5.2328
row driver_gt28, met: 3.09065 dB (at least 0.15) at x_ss_bcs; 5 values from 3.0907 to 5.4768
```

## dac_codes

Blocks: bias_dac. Run: `signoff sim crossings/bias_dac.toml dac_codes`, 193 s.

```
dac_codes x_slow_cold_high: t_edge=3.0013e-07..6.5001e-06, i_code=0.00023151..0.00052762, dnl_max_lsb=0.0065469, inl_max_lsb=0.085429, step_min_lsb=0.99345, idac_min_ua=231.51, idac_max_ua=527.62, lsb_ua=4.7002
dac_codes x_fast_hot_low: t_edge=3.0012e-07..6.5001e-06, i_code=0.00028634..0.00065152, dnl_max_lsb=0.014564, inl_max_lsb=0.21867, step_min_lsb=0.98544, idac_min_ua=286.34, idac_max_ua=651.52, lsb_ua=5.7965
dac_codes x_ff_wcs: t_edge=3.0012e-07..6.5001e-06, i_code=0.0002488..0.00056813, dnl_max_lsb=0.0082521, inl_max_lsb=0.1228, step_min_lsb=0.99175, idac_min_ua=248.79, idac_max_ua=568.13, lsb_ua=5.0688
dac_codes x_ss_bcs: t_edge=3.0014e-07..6.5001e-06, i_code=0.00026228..0.00059638, dnl_max_lsb=0.011927, inl_max_lsb=0.17255, step_min_lsb=0.98807, idac_min_ua=262.28, idac_max_ua=596.38, lsb_ua=5.3033
dac_codes x_low_vcc_high_vbias: t_edge=3.0012e-07..6.5001e-06, i_code=0.00026927..0.00061386, dnl_max_lsb=0.0076152, inl_max_lsb=0.10665, step_min_lsb=0.99238, idac_min_ua=269.27, idac_max_ua=613.86, lsb_ua=5.4696
```

The block's row, dac_dnl_mc, is taken over mismatch samples, which these nominal runs leave out,
so signoff judges no row here and the figures above are the nominal ones.

## bias_mirror

Blocks: bias_mirror. Run: `signoff sim crossings/bias_mirror.toml bias_mirror`, 8 s.

```
bias_mirror x_slow_cold_high: idac_hi_ua=349.36, iq_hi_ma=10.71, iq_hi_per_idac=30.655, idrv_hi_ma=4.028, idrv_hi_per_idac=11.53, vb_out_hi_v=0.93827, idac_lo_ua=349.36, iq_lo_ma=4.9489, iq_lo_per_idac=14.165, idrv_lo_ma=4.0282, vb_out_lo_v=0.87377, lo_hi_pct=46.21
bias_mirror x_fast_hot_low: idac_hi_ua=432.44, iq_hi_ma=13.718, iq_hi_per_idac=31.723, idrv_hi_ma=5.1681, idrv_hi_per_idac=11.951, vb_out_hi_v=0.83816, idac_lo_ua=432.44, iq_lo_ma=6.2964, iq_lo_per_idac=14.56, idrv_lo_ma=5.1685, vb_out_lo_v=0.76321, lo_hi_pct=45.898
bias_mirror x_ff_wcs: idac_hi_ua=376.1, iq_hi_ma=12.173, iq_hi_per_idac=32.366, idrv_hi_ma=4.5886, idrv_hi_per_idac=12.201, vb_out_hi_v=0.89491, idac_lo_ua=376.09, iq_lo_ma=5.566, iq_lo_per_idac=14.8, idrv_lo_ma=4.589, vb_out_lo_v=0.82161, lo_hi_pct=45.725
bias_mirror x_ss_bcs: idac_hi_ua=395.7, iq_hi_ma=11.766, iq_hi_per_idac=29.735, idrv_hi_ma=4.4271, idrv_hi_per_idac=11.188, vb_out_hi_v=0.89366, idac_lo_ua=395.7, iq_lo_ma=5.4982, iq_lo_per_idac=13.895, idrv_lo_ma=4.4274, vb_out_lo_v=0.82963, lo_hi_pct=46.728
bias_mirror x_low_vcc_high_vbias: idac_hi_ua=406.54, iq_hi_ma=12.811, iq_hi_per_idac=31.512, idrv_hi_ma=4.7871, idrv_hi_per_idac=11.775, vb_out_hi_v=0.94265, idac_lo_ua=406.54, iq_lo_ma=5.8754, iq_lo_per_idac=14.452, idrv_lo_ma=4.7875, vb_out_lo_v=0.87382, lo_hi_pct=45.863
row mirror_lo_hi, met: 45.7251 % (at least 44, at most 51) at x_ff_wcs; 5 values from 45.725 to 46.728
```

## pa_out

Blocks: pa_out. Run: `signoff sim crossings/pa_out.toml pa_out`, 4 s.

```
pa_out x_slow_cold_high: iout_ma=10.714, irep_ma=2.6785, v_rep=1.244, v_coll=1.5642, replica_err_pct=-0.00045502
pa_out x_fast_hot_low: iout_ma=13.724, irep_ma=3.4309, v_rep=1.0646, v_coll=1.4112, replica_err_pct=-0.0023561
pa_out x_ff_wcs: iout_ma=12.178, irep_ma=3.0444, v_rep=1.1286, v_coll=1.4877, replica_err_pct=-0.0017893
pa_out x_ss_bcs: iout_ma=11.771, irep_ma=2.9428, v_rep=1.1856, v_coll=1.4881, replica_err_pct=-0.00030446
pa_out x_low_vcc_high_vbias: iout_ma=12.816, irep_ma=3.204, v_rep=1.0547, v_coll=1.4121, replica_err_pct=-0.0015588
```

The block's row, replica_ratio, is taken over mismatch samples, which these nominal runs leave out,
so signoff judges no row here and the figures above are the nominal ones.

## Wiring sensitivity

Blocks: the wiring models of top/kapa_wiring.sp, every coil scaled together by 0.5 and 1.5
(runs of sparams and power28 at slow_hot and fast_cold by hand, with the chain of the final
drawing: TL0 24 deg, driver coil 130 pH, 160 ohm of damping). Power figures are settled; the
row at scale 1 is from the CI run of commit 23be879.

| corner | scale | least gain 22 to 30 GHz | ripple | K | Psat | peak PAE |
|---|---|---|---|---|---|---|
| slow_hot | 0.5 | 16.7 dB | 2.02 dB | 17.0 | 8.32 dBm | 19.6 % |
| slow_hot | 1 | 16.5 dB | 2.75 dB | 14.4 | 8.33 dBm | 20.5 % |
| slow_hot | 1.5 | 15.8 dB | 3.97 dB | 11.0 | 8.02 dBm | 19.8 % |
| fast_cold | 0.5 | 23.4 dB | 3.63 dB | 7.1 | no value | no value |
| fast_cold | 1 | 23.6 dB | 3.82 dB | 6.7 | 11.27 dBm | 27.5 % |
| fast_cold | 1.5 | 23.9 dB | 4.05 dB | 5.4 | 10.82 dBm | 26.5 % |

The CB base bus is the most sensitive model. With it 2.5 um wide (11.3 pH) and 1.5 times its
value the chain's K fell to -3.1 at fast_cold, which is why it is now 5.7 um wide
(doc/notes/out-stage-short-wiring.md).

The power28 run at fast_cold with the models at half their value had not finished after 50
minutes, on a machine shared with the CI run, and gives no figure. At half and at one and a
half times the models, peak PAE at slow_hot falls to 19.6 % and 19.8 %, under pae_hi's 20 %,
so that row holds only near the modelled wiring (signoff/pending).
