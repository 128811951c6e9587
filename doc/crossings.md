# Crossings

This page is written by scripts/crossings.py (`make crossings`), which runs each block's
shortest bench once at the corners of crossings/corners.toml on the netlists that
signoff/kapa.toml and the blocks' own configurations name (extracted where a block is
drawn), and copies what signoff printed. These runs are not part of CI.

## sparams

Blocks: pa_out and the RF chain. Run: `signoff sim crossings/kapa.toml sparams`, 23 s.

```
sparams x_slow_cold_high: zcoll_f1_re=26.254, zcoll_f1_im=19.2, zcoll_f2_re=17.18, zcoll_f2_im=117.84, zcoll_f3_re=1556.1, zcoll_f3_im=742.51, zcoll_f4_re=14.719, zcoll_f4_im=-158.25, code_hi=35, gain_min_hi_db=27.694, gain28_hi_db=28.663, k_min_hi=4.459, mu_min_hi=1.0001, f_peak_hi_ghz=26, ripple_hi_db=1.3576, gain_out_hi_db=25.309, code_lo=34, gain28_lo_db=23.84, k_min_lo=8.4516, mu_min_lo=1.0001, f_peak_lo_ghz=26.5, ripple_lo_db=1.0535, gain28_lo_rel_db=-4.8234
sparams x_fast_hot_low: zcoll_f1_re=25.688, zcoll_f1_im=20.221, zcoll_f2_re=17.519, zcoll_f2_im=118.35, zcoll_f3_re=586.64, zcoll_f3_im=748.26, zcoll_f4_re=14.009, zcoll_f4_im=-158.5, code_hi=15, gain_min_hi_db=25.136, gain28_hi_db=26.933, k_min_hi=10.564, mu_min_hi=1.0001, f_peak_hi_ghz=28.5, ripple_hi_db=1.8337, gain_out_hi_db=22.612, code_lo=14, gain28_lo_db=21.287, k_min_lo=20.02, mu_min_lo=1.0001, f_peak_lo_ghz=29, ripple_lo_db=1.7226, gain28_lo_rel_db=-5.6462
sparams x_ff_wcs: zcoll_f1_re=26.253, zcoll_f1_im=19.198, zcoll_f2_re=17.18, zcoll_f2_im=117.84, zcoll_f3_re=1557.3, zcoll_f3_im=741.88, zcoll_f4_re=14.72, zcoll_f4_im=-158.25, code_hi=23, gain_min_hi_db=29.962, gain28_hi_db=31.765, k_min_hi=3.3548, mu_min_hi=1.0001, f_peak_hi_ghz=27.5, ripple_hi_db=1.8206, gain_out_hi_db=27.135, code_lo=23, gain28_lo_db=26.091, k_min_lo=7.3105, mu_min_lo=1.0001, f_peak_lo_ghz=28, ripple_lo_db=1.812, gain28_lo_rel_db=-5.6735
sparams x_ss_bcs: zcoll_f1_re=25.686, zcoll_f1_im=20.222, zcoll_f2_re=17.519, zcoll_f2_im=118.35, zcoll_f3_re=586.07, zcoll_f3_im=747.97, zcoll_f4_re=14.008, zcoll_f4_im=-158.5, code_hi=27, gain_min_hi_db=23.238, gain28_hi_db=24.567, k_min_hi=12.172, mu_min_hi=1.0001, f_peak_hi_ghz=27.5, ripple_hi_db=1.3651, gain_out_hi_db=18.672, code_lo=25, gain28_lo_db=19.624, k_min_lo=20.985, mu_min_lo=1.0001, f_peak_lo_ghz=27.5, ripple_lo_db=1.2827, gain28_lo_rel_db=-4.9429
sparams x_low_vcc_high_vbias: zcoll_f1_re=26.251, zcoll_f1_im=19.797, zcoll_f2_re=17.37, zcoll_f2_im=118.1, zcoll_f3_re=971.2, zcoll_f3_im=860.5, zcoll_f4_re=14.419, zcoll_f4_im=-158.34, code_hi=19, gain_min_hi_db=29.216, gain28_hi_db=30.596, k_min_hi=4.1791, mu_min_hi=1.0001, f_peak_hi_ghz=27, ripple_hi_db=1.4588, gain_out_hi_db=24.957, code_lo=19, gain28_lo_db=25.547, k_min_lo=7.9278, mu_min_lo=1.0001, f_peak_lo_ghz=27.5, ripple_lo_db=1.4456, gain28_lo_rel_db=-5.0492
row gain_hi, met on the schematic: 23.2375 dB (at least 8) at x_ss_bcs; 5 values from 23.238 to 29.962
row gain_lo, met on the schematic: -5.67347 dB (at least -6, at most 6) at x_ff_wcs; 5 values from -5.6735 to -4.8234
row k_hi, met on the schematic: 3.35476 (at least 1) at x_ff_wcs; 5 values from 3.3548 to 12.172
row k_lo, met on the schematic: 7.31048 (at least 1) at x_ff_wcs; 5 values from 7.3105 to 20.985
```

## casbias

Blocks: cas_bias. Run: `signoff sim crossings/kapa.toml casbias`, 143 s.

```
casbias x_slow_cold_high: vcas_dc=1.302, vcas=1.302, vce_ce=0.4264, vbe_cb=0.87558, vne=1.3083, vnc=2.2287, ivbias=-0.0013996, ifol=0.0012553, vce_fol=0.92044, ifol_ma=1.2553, pvbias_mw=3.6737, vfinal=1.398, vpeak=1.3984, vcas_step_mv=96.018, overshoot_pct=0.39888, tset=1.0877e-07, settle_ns=8.769
casbias x_fast_hot_low: vcas_dc=1.1383, vcas=1.1383, vce_ce=0.36423, vbe_cb=0.77405, vne=1.143, vnc=2.0313, ivbias=-0.001483, ifol=0.0013001, vce_fol=0.88834, ifol_ma=1.3001, pvbias_mw=3.5219, vfinal=1.2258, vpeak=1.2265, vcas_step_mv=87.512, overshoot_pct=0.77246, tset=1.0661e-07, settle_ns=6.6137
casbias x_ff_wcs: vcas_dc=1.2211, vcas=1.2211, vce_ce=0.39906, vbe_cb=0.822, vne=1.2264, vnc=2.1313, ivbias=-0.0013134, ifol=0.001163, vce_fol=0.90495, ifol_ma=1.163, pvbias_mw=3.2832, vfinal=1.3173, vpeak=1.3177, vcas_step_mv=96.277, overshoot_pct=0.40612, tset=1.091e-07, settle_ns=9.0966
casbias x_ss_bcs: vcas_dc=1.2316, vcas=1.2316, vce_ce=0.39162, vbe_cb=0.84001, vne=1.2376, vnc=2.1237, ivbias=-0.0015971, ifol=0.0014329, vce_fol=0.88609, ifol_ma=1.4329, pvbias_mw=3.9926, vfinal=1.3183, vpeak=1.3189, vcas_step_mv=86.677, overshoot_pct=0.70838, tset=1.0641e-07, settle_ns=6.411
casbias x_low_vcc_high_vbias: vcas_dc=1.2996, vcas=1.2996, vce_ce=0.4269, vbe_cb=0.87269, vne=1.3051, vnc=2.2319, ivbias=-0.0015251, ifol=0.001362, vce_fol=0.92682, ifol_ma=1.362, pvbias_mw=4.0031, vfinal=1.3856, vpeak=1.3862, vcas_step_mv=86.015, overshoot_pct=0.73708, tset=1.0695e-07, settle_ns=6.9464
casbias x_slow_cold_high temp=-20 vbias=2.375: vcas_dc=1.2402, vcas=1.2402, vce_ce=0.36479, vbe_cb=0.87537, vne=1.2462, vnc=1.9973, ivbias=-0.0012758, ifol=0.0011967, vce_fol=0.75101, ifol_ma=1.1967, pvbias_mw=3.0297, vfinal=1.3387, vpeak=1.3389, vcas_step_mv=98.54, overshoot_pct=0.23341, tset=1.0935e-07, settle_ns=9.3464
casbias x_slow_cold_high temp=-20 vbias=2.625: vcas_dc=1.302, vcas=1.302, vce_ce=0.4264, vbe_cb=0.87558, vne=1.3083, vnc=2.2287, ivbias=-0.0013996, ifol=0.0012553, vce_fol=0.92044, ifol_ma=1.2553, pvbias_mw=3.6737, vfinal=1.398, vpeak=1.3984, vcas_step_mv=96.018, overshoot_pct=0.39888, tset=1.0877e-07, settle_ns=8.769
casbias x_slow_cold_high temp=85 vbias=2.375: vcas_dc=1.1439, vcas=1.1439, vce_ce=0.35738, vbe_cb=0.78652, vne=1.1513, vnc=2.02, ivbias=-0.0012522, ifol=0.0011114, vce_fol=0.86868, ifol_ma=1.1114, pvbias_mw=2.9739, vfinal=1.2546, vpeak=1.2547, vcas_step_mv=110.65, overshoot_pct=0.12923, tset=1.1106e-07, settle_ns=11.059
casbias x_slow_cold_high temp=85 vbias=2.625: vcas_dc=1.2014, vcas=1.2014, vce_ce=0.41468, vbe_cb=0.78673, vne=1.2091, vnc=2.2529, ivbias=-0.0013714, ifol=0.0011651, vce_fol=1.0438, ifol_ma=1.1651, pvbias_mw=3.5997, vfinal=1.3086, vpeak=1.3089, vcas_step_mv=107.21, overshoot_pct=0.26677, tset=1.1024e-07, settle_ns=10.237
casbias x_fast_hot_low temp=-20 vbias=2.375: vcas_dc=1.243, vcas=1.243, vce_ce=0.37905, vbe_cb=0.86391, vne=1.2474, vnc=2.0008, ivbias=-0.0015329, ifol=0.0014305, vce_fol=0.75332, ifol_ma=1.4305, pvbias_mw=3.6405, vfinal=1.321, vpeak=1.3216, vcas_step_mv=78.002, overshoot_pct=0.8269, tset=1.0578e-07, settle_ns=5.779
casbias x_fast_hot_low temp=-20 vbias=2.625: vcas_dc=1.2995, vcas=1.2995, vce_ce=0.43535, vbe_cb=0.86418, vne=1.3042, vnc=2.2338, ivbias=-0.0016797, ifol=0.0014953, vce_fol=0.92962, ifol_ma=1.4952, pvbias_mw=4.409, vfinal=1.3759, vpeak=1.3768, vcas_step_mv=76.328, overshoot_pct=1.1883, tset=1.0544e-07, settle_ns=5.4367
casbias x_fast_hot_low temp=85 vbias=2.375: vcas_dc=1.1383, vcas=1.1383, vce_ce=0.36423, vbe_cb=0.77405, vne=1.143, vnc=2.0313, ivbias=-0.001483, ifol=0.0013001, vce_fol=0.88834, ifol_ma=1.3001, pvbias_mw=3.5219, vfinal=1.2258, vpeak=1.2265, vcas_step_mv=87.512, overshoot_pct=0.77246, tset=1.0661e-07, settle_ns=6.6137
casbias x_fast_hot_low temp=85 vbias=2.625: vcas_dc=1.1901, vcas=1.1901, vce_ce=0.41575, vbe_cb=0.77433, vne=1.1949, vnc=2.2659, ivbias=-0.0016239, ifol=0.0013584, vce_fol=1.071, ifol_ma=1.3584, pvbias_mw=4.2625, vfinal=1.2752, vpeak=1.2762, vcas_step_mv=85.154, overshoot_pct=1.1227, tset=1.0616e-07, settle_ns=6.157
casbias x_ff_wcs temp=-20 vbias=2.375: vcas_dc=1.2411, vcas=1.2411, vce_ce=0.37955, vbe_cb=0.86157, vne=1.2463, vnc=2.0008, ivbias=-0.0012723, ifol=0.0011854, vce_fol=0.75456, ifol_ma=1.1854, pvbias_mw=3.0215, vfinal=1.3332, vpeak=1.3335, vcas_step_mv=92.068, overshoot_pct=0.37255, tset=1.0868e-07, settle_ns=8.6828
casbias x_ff_wcs temp=-20 vbias=2.625: vcas_dc=1.2959, vcas=1.2959, vce_ce=0.43406, vbe_cb=0.86181, vne=1.3012, vnc=2.2344, ivbias=-0.0013922, ifol=0.0012374, vce_fol=0.93317, ifol_ma=1.2374, pvbias_mw=3.6543, vfinal=1.3857, vpeak=1.3863, vcas_step_mv=89.856, overshoot_pct=0.59317, tset=1.0812e-07, settle_ns=8.1162
casbias x_ff_wcs temp=85 vbias=2.375: vcas_dc=1.1333, vcas=1.1333, vce_ce=0.3629, vbe_cb=0.77038, vne=1.1386, vnc=2.0317, ivbias=-0.0012292, ifol=0.0010747, vce_fol=0.89312, ifol_ma=1.0747, pvbias_mw=2.9191, vfinal=1.2396, vpeak=1.2398, vcas_step_mv=106.33, overshoot_pct=0.20314, tset=1.1074e-07, settle_ns=10.745
casbias x_ff_wcs temp=85 vbias=2.625: vcas_dc=1.1837, vcas=1.1837, vce_ce=0.41306, vbe_cb=0.77063, vne=1.1892, vnc=2.2667, ivbias=-0.0013445, ifol=0.0011219, vce_fol=1.0775, ifol_ma=1.1219, pvbias_mw=3.529, vfinal=1.2866, vpeak=1.287, vcas_step_mv=102.96, overshoot_pct=0.38461, tset=1.0987e-07, settle_ns=9.8683
casbias x_ss_bcs temp=-20 vbias=2.375: vcas_dc=1.2398, vcas=1.2398, vce_ce=0.3618, vbe_cb=0.878, vne=1.2451, vnc=1.9983, ivbias=-0.001533, ifol=0.0014399, vce_fol=0.75316, ifol_ma=1.4399, pvbias_mw=3.6405, vfinal=1.3244, vpeak=1.3249, vcas_step_mv=84.624, overshoot_pct=0.58376, tset=1.0633e-07, settle_ns=6.3326
casbias x_ss_bcs temp=-20 vbias=2.625: vcas_dc=1.3039, vcas=1.3039, vce_ce=0.42572, vbe_cb=0.87823, vne=1.3095, vnc=2.2291, ivbias=-0.0016846, ifol=0.0015132, vce_fol=0.91962, ifol_ma=1.5132, pvbias_mw=4.4219, vfinal=1.3866, vpeak=1.3873, vcas_step_mv=82.665, overshoot_pct=0.86131, tset=1.0598e-07, settle_ns=5.9761
casbias x_ss_bcs temp=85 vbias=2.375: vcas_dc=1.1472, vcas=1.1472, vce_ce=0.35687, vbe_cb=0.79036, vne=1.1539, vnc=2.021, ivbias=-0.0015055, ifol=0.0013392, vce_fol=0.86709, ifol_ma=1.3392, pvbias_mw=3.5754, vfinal=1.2401, vpeak=1.2406, vcas_step_mv=92.823, overshoot_pct=0.54405, tset=1.0707e-07, settle_ns=7.0719
casbias x_ss_bcs temp=85 vbias=2.625: vcas_dc=1.2065, vcas=1.2065, vce_ce=0.41594, vbe_cb=0.7906, vne=1.2134, vnc=2.2534, ivbias=-0.0016512, ifol=0.0014057, vce_fol=1.04, ifol_ma=1.4057, pvbias_mw=4.334, vfinal=1.2969, vpeak=1.2976, vcas_step_mv=90.312, overshoot_pct=0.81163, tset=1.0662e-07, settle_ns=6.6163
casbias x_low_vcc_high_vbias temp=-20 vbias=2.375: vcas_dc=1.2409, vcas=1.2409, vce_ce=0.36842, vbe_cb=0.87243, vne=1.2461, vnc=1.9994, ivbias=-0.0013912, ifol=0.0013011, vce_fol=0.75333, ifol_ma=1.3011, pvbias_mw=3.304, vfinal=1.3289, vpeak=1.3293, vcas_step_mv=88.034, overshoot_pct=0.48504, tset=1.0739e-07, settle_ns=7.3885
casbias x_low_vcc_high_vbias temp=-20 vbias=2.625: vcas_dc=1.2996, vcas=1.2996, vce_ce=0.4269, vbe_cb=0.87269, vne=1.3051, vnc=2.2319, ivbias=-0.0015251, ifol=0.001362, vce_fol=0.92682, ifol_ma=1.362, pvbias_mw=4.0031, vfinal=1.3856, vpeak=1.3862, vcas_step_mv=86.015, overshoot_pct=0.73708, tset=1.0695e-07, settle_ns=6.9464
casbias x_low_vcc_high_vbias temp=85 vbias=2.375: vcas_dc=1.1397, vcas=1.1397, vce_ce=0.35647, vbe_cb=0.78326, vne=1.1457, vnc=2.0264, ivbias=-0.0013552, ifol=0.0011945, vce_fol=0.88063, ifol_ma=1.1945, pvbias_mw=3.2185, vfinal=1.2385, vpeak=1.2389, vcas_step_mv=98.794, overshoot_pct=0.37654, tset=1.0861e-07, settle_ns=8.6126
casbias x_low_vcc_high_vbias temp=85 vbias=2.625: vcas_dc=1.1938, vcas=1.1938, vce_ce=0.41031, vbe_cb=0.78351, vne=1.2, vnc=2.2602, ivbias=-0.0014838, ifol=0.0012496, vce_fol=1.0602, ifol_ma=1.2496, pvbias_mw=3.8947, vfinal=1.2898, vpeak=1.2904, vcas_step_mv=95.969, overshoot_pct=0.60957, tset=1.08e-07, settle_ns=7.997
row casbias_stab, met on the schematic: 0.772465 % (at most 10) at x_fast_hot_low; 5 values from 0.39888 to 0.77246
row casbias_vce_cross, met on the schematic: 0.3564677 V (at least 0.35, at most 0.45) at x_low_vcc_high_vbias temp=85 vbias=2.375; 20 values from 0.35647 to 0.43535
```

## comp

Blocks: cal_comp. Run: `signoff sim crossings/kapa.toml comp`, 33 s.

```
comp x_slow_cold_high: t_start=1.1602e-06, t_dec=7.4622e-06, t_edge=7.4601e-06, t_prev=7.3601e-06, vdiff_trip=-0.00034857, vdiff_prev=2.2409e-05, vsense_trip=0.32924, t_valid=7.4621e-06, idig=-1.5142e-05, offset_mv=-0.16308, offset_pct=-0.049533, step_mv=0.37098, decide_ns=2.038, valid_ns=2.014, idig_ua=15.142
comp x_fast_hot_low: t_start=1.1602e-06, t_dec=8.3629e-06, t_edge=8.3601e-06, t_prev=8.2601e-06, vdiff_trip=-0.00027982, vdiff_prev=3.1129e-05, vsense_trip=0.27518, t_valid=8.3629e-06, idig=-1.7082e-05, offset_mv=-0.12435, offset_pct=-0.045187, step_mv=0.31095, decide_ns=2.786, valid_ns=2.766, idig_ua=17.082
comp x_ff_wcs: t_start=1.1602e-06, t_dec=7.2622e-06, t_edge=7.2601e-06, t_prev=7.1601e-06, vdiff_trip=-0.00027027, vdiff_prev=0.00010338, vsense_trip=0.33093, t_valid=7.2622e-06, idig=-1.5727e-05, offset_mv=-0.083443, offset_pct=-0.025214, step_mv=0.37365, decide_ns=2.054, valid_ns=2.036, idig_ua=15.727
comp x_ss_bcs: t_start=1.1602e-06, t_dec=8.3629e-06, t_edge=8.3601e-06, t_prev=8.2601e-06, vdiff_trip=-0.00022799, vdiff_prev=8.0028e-05, vsense_trip=0.27291, t_valid=8.3629e-06, idig=-1.6252e-05, offset_mv=-0.073982, offset_pct=-0.027109, step_mv=0.30802, decide_ns=2.763, valid_ns=2.736, idig_ua=16.252
comp x_low_vcc_high_vbias: t_start=1.1602e-06, t_dec=7.7619e-06, t_edge=7.7601e-06, t_prev=7.6601e-06, vdiff_trip=-0.00020856, vdiff_prev=0.00012867, vsense_trip=0.3004, t_valid=7.7619e-06, idig=-1.6624e-05, offset_mv=-0.039945, offset_pct=-0.013297, step_mv=0.33723, decide_ns=1.808, valid_ns=1.788, idig_ua=16.624
row comp_offset_corners, met on the schematic: -0.049533 % (at least -3, at most 3) at x_slow_cold_high; 5 values from -0.049533 to -0.013297
```

## cal

Blocks: bias_dac, bias_mirror, cal_comp and the search together. Run: `signoff sim crossings/kapa.toml cal`, 138 s.

```
cal x_slow_cold_high: t_rst=2.0001e-06, b4_max_hi=1.2941, t_first_hi=5.5604e-06, iq_pre_hi_a=0.011667, iq_pre_hi_pct=-2.7733, sel_min_lo=-0.013606, t_lo=7.0604e-06, b4_max_lo=1.2941, t_first_lo=8.8604e-06, iq_pre_lo_a=0.0053783, iq_pre_lo_pct=-1.3976, done_max=1.2608, t_done=1.036e-05, req_min=-2.3114e-07, t_req=1.1375e-05, sel_min_req=-0.0044797, t_sel=1.166e-05, iq_hi=0.012062, iq_lo=0.0055014, vce_ce=0.42701..0.42701, pdc_hi=0.037166, bit_hi=7.1175e-09..1.2598, bit_lo=6.4722e-09..1.2598, code_hi=35, code_lo=34, iq_err_hi_pct=0.51258, iq_err_lo_pct=0.85933, iq_ratio_lo_pct=45.611, pdc_hi_mw=37.166, t_done_us=10.36 and 2 more
cal x_fast_hot_low: t_rst=2.0001e-06, b4_max_hi=1.159, t_first_hi=5.5603e-06, iq_pre_hi_a=0.014975, iq_pre_hi_pct=24.788, sel_min_lo=-0.0065931, t_lo=7.0604e-06, b4_max_lo=1.1558, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0068587, iq_pre_lo_pct=25.744, done_max=1.1404, t_done=1.036e-05, req_min=4.3366e-06, t_req=1.1062e-05, sel_min_req=-0.0037485, t_sel=1.136e-05, iq_hi=0.012089, iq_lo=0.0054475, vce_ce=0.37274..0.37274, pdc_hi=0.034047, bit_hi=4.7568e-06..1.1398, bit_lo=4.6627e-06..1.1398, code_hi=15, code_lo=14, iq_err_hi_pct=0.74258, iq_err_lo_pct=-0.12883, iq_ratio_lo_pct=45.061, pdc_hi_mw=34.047, t_done_us=10.36 and 2 more
cal x_ff_wcs: t_rst=2.0001e-06, b4_max_hi=1.2234, t_first_hi=5.5603e-06, iq_pre_hi_a=0.013341, iq_pre_hi_pct=11.174, sel_min_lo=-0.0056075, t_lo=7.0603e-06, b4_max_lo=1.2003, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0060612, iq_pre_lo_pct=11.123, done_max=1.2005, t_done=1.036e-05, req_min=1.6433e-07, t_req=1.1386e-05, sel_min_req=-0.0055649, t_sel=1.166e-05, iq_hi=0.011978, iq_lo=0.0054393, vce_ce=0.40434..0.40434, pdc_hi=0.034968, bit_hi=5.5089e-07..1.1998, bit_lo=5.5089e-07..1.1998, code_hi=23, code_lo=23, iq_err_hi_pct=-0.18192, iq_err_lo_pct=-0.27878, iq_ratio_lo_pct=45.41, pdc_hi_mw=34.968, t_done_us=10.36 and 2 more
cal x_ss_bcs: t_rst=2.0001e-06, b4_max_hi=1.2351, t_first_hi=5.5604e-06, iq_pre_hi_a=0.012687, iq_pre_hi_pct=5.7218, sel_min_lo=-0.01343, t_lo=7.0604e-06, b4_max_lo=1.2002, t_first_lo=8.8604e-06, iq_pre_lo_a=0.0059464, iq_pre_lo_pct=9.0188, done_max=1.2007, t_done=1.036e-05, req_min=-3.4402e-06, t_req=1.1049e-05, sel_min_req=-0.0028913, t_sel=1.126e-05, iq_hi=0.011983, iq_lo=0.0054708, vce_ce=0.39419..0.39419, pdc_hi=0.035896, bit_hi=1.1654e-08..1.1998, bit_lo=7.7079e-09..1.1998, code_hi=27, code_lo=25, iq_err_hi_pct=-0.13967, iq_err_lo_pct=0.29862, iq_ratio_lo_pct=45.654, pdc_hi_mw=35.896, t_done_us=10.36 and 2 more
cal x_low_vcc_high_vbias: t_rst=2.0001e-06, b4_max_hi=1.2917, t_first_hi=5.5603e-06, iq_pre_hi_a=0.014068, iq_pre_hi_pct=17.237, sel_min_lo=-0.009495, t_lo=7.0604e-06, b4_max_lo=1.26, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0064036, iq_pre_lo_pct=17.401, done_max=1.2608, t_done=1.036e-05, req_min=-2.9094e-07, t_req=1.1206e-05, sel_min_req=-0.0043515, t_sel=1.146e-05, iq_hi=0.011975, iq_lo=0.0054466, vce_ce=0.43397..0.43397, pdc_hi=0.034333, bit_hi=2.5353e-08..1.2598, bit_lo=2.5353e-08..1.2598, code_hi=19, code_lo=19, iq_err_hi_pct=-0.20942, iq_err_lo_pct=-0.14516, iq_ratio_lo_pct=45.483, pdc_hi_mw=34.333, t_done_us=10.36 and 2 more
row iq_ratio_lo, met on the schematic: 45.6537 % (at most 50) at x_ss_bcs; 5 values from 45.061 to 45.654
row cal_hi, met on the schematic: 0.742583 % (at least -6, at most 6) at x_fast_hot_low; 5 values from -0.20942 to 0.74258
row cal_lo, met on the schematic: 0.859327 % (at least -6, at most 6) at x_slow_cold_high; 5 values from -0.27878 to 0.85933
row precal_hi, measured on the schematic: -2.77333 % (no limit) at x_slow_cold_high; 5 values from -2.7733 to 24.788
row precal_lo, measured on the schematic: -1.39758 % (no limit) at x_slow_cold_high; 5 values from -1.3976 to 25.744
row pdc_hi, met on the schematic: 37.166 mW (at most 40) at x_slow_cold_high; 5 values from 34.047 to 37.166
```

## pa_driver

Blocks: pa_driver. Run: `signoff sim crossings/pa_driver.toml pa_driver`, 1 s.

```
pa_driver x_slow_cold_high: idrv_ma=4.5042, vb_v=0.93441, gt28_db=3.9133
pa_driver x_fast_hot_low: idrv_ma=4.5669, vb_v=0.81829, gt28_db=4.1497
pa_driver x_ff_wcs: idrv_ma=4.5891, vb_v=0.87621, gt28_db=5.4768
pa_driver x_ss_bcs: idrv_ma=4.446, vb_v=0.89, gt28_db=3.0907
pa_driver x_low_vcc_high_vbias: idrv_ma=4.5324, vb_v=0.9218, gt28_db=5.2328
row driver_gt28, met: 3.09065 dB (at least 0.15) at x_ss_bcs; 5 values from 3.0907 to 5.4768
```

## dac_codes

Blocks: bias_dac. Run: `signoff sim crossings/bias_dac.toml dac_codes`, 169 s.

```
dac_codes x_slow_cold_high: t_edge=3.0013e-07..6.5001e-06, i_code=0.00023151..0.00052762, dnl_max_lsb=0.0065263, inl_max_lsb=0.085425, step_min_lsb=0.99347, idac_min_ua=231.51, idac_max_ua=527.62, lsb_ua=4.7002
dac_codes x_fast_hot_low: t_edge=3.0012e-07..6.5001e-06, i_code=0.00028634..0.00065152, dnl_max_lsb=0.014578, inl_max_lsb=0.21873, step_min_lsb=0.98542, idac_min_ua=286.34, idac_max_ua=651.52, lsb_ua=5.7965
dac_codes x_ff_wcs: t_edge=3.0012e-07..6.5001e-06, i_code=0.0002488..0.00056813, dnl_max_lsb=0.0082672, inl_max_lsb=0.12286, step_min_lsb=0.99173, idac_min_ua=248.79, idac_max_ua=568.13, lsb_ua=5.0688
dac_codes x_ss_bcs: t_edge=3.0014e-07..6.5001e-06, i_code=0.00026228..0.00059639, dnl_max_lsb=0.011897, inl_max_lsb=0.17243, step_min_lsb=0.9881, idac_min_ua=262.28, idac_max_ua=596.39, lsb_ua=5.3033
dac_codes x_low_vcc_high_vbias: t_edge=3.0012e-07..6.5001e-06, i_code=0.00026927..0.00061385, dnl_max_lsb=0.0076114, inl_max_lsb=0.1067, step_min_lsb=0.99239, idac_min_ua=269.27, idac_max_ua=613.85, lsb_ua=5.4696
```

The block's row, dac_dnl_mc, is taken over mismatch samples, which these nominal runs leave out,
so signoff judges no row here and the figures above are the nominal ones.

## bias_mirror

Blocks: bias_mirror. Run: `signoff sim crossings/bias_mirror.toml bias_mirror`, 6 s.

```
bias_mirror x_slow_cold_high: idac_hi_ua=349.36, iq_hi_ma=10.741, iq_hi_per_idac=30.744, idrv_hi_ma=4.028, idrv_hi_per_idac=11.53, vb_out_hi_v=0.9421, idac_lo_ua=349.36, iq_lo_ma=4.9456, iq_lo_per_idac=14.156, idrv_lo_ma=4.0282, vb_out_lo_v=0.87547, lo_hi_pct=46.045
bias_mirror x_fast_hot_low: idac_hi_ua=432.44, iq_hi_ma=13.797, iq_hi_per_idac=31.904, idrv_hi_ma=5.1681, idrv_hi_per_idac=11.951, vb_out_hi_v=0.81102, idac_lo_ua=432.44, iq_lo_ma=6.3143, iq_lo_per_idac=14.602, idrv_lo_ma=5.1685, vb_out_lo_v=0.75023, lo_hi_pct=45.767
bias_mirror x_ff_wcs: idac_hi_ua=376.09, iq_hi_ma=12.282, iq_hi_per_idac=32.657, idrv_hi_ma=4.5886, idrv_hi_per_idac=12.201, vb_out_hi_v=0.8481, idac_lo_ua=376.09, iq_lo_ma=5.578, iq_lo_per_idac=14.831, idrv_lo_ma=4.589, vb_out_lo_v=0.79992, lo_hi_pct=45.415
bias_mirror x_ss_bcs: idac_hi_ua=395.7, iq_hi_ma=11.699, iq_hi_per_idac=29.566, idrv_hi_ma=4.4271, idrv_hi_per_idac=11.188, vb_out_hi_v=0.9339, idac_lo_ua=395.7, iq_lo_ma=5.4708, iq_lo_per_idac=13.825, idrv_lo_ma=4.4274, vb_out_lo_v=0.84811, lo_hi_pct=46.761
bias_mirror x_low_vcc_high_vbias: idac_hi_ua=406.54, iq_hi_ma=12.945, iq_hi_per_idac=31.842, idrv_hi_ma=4.7871, idrv_hi_per_idac=11.775, vb_out_hi_v=0.90726, idac_lo_ua=406.54, iq_lo_ma=5.8898, iq_lo_per_idac=14.488, idrv_lo_ma=4.7875, vb_out_lo_v=0.85727, lo_hi_pct=45.499
row mirror_lo_hi, met: 45.4154 % (at least 44, at most 51) at x_ff_wcs; 5 values from 45.415 to 46.761
```

## pa_out

Blocks: pa_out. Run: `signoff sim crossings/pa_out.toml pa_out`, 3 s.

```
pa_out x_slow_cold_high: iout_ma=10.75, irep_ma=2.6875, v_rep=1.2429, v_coll=1.5646, replica_err_pct=0.00042225
pa_out x_fast_hot_low: iout_ma=13.8, irep_ma=3.4499, v_rep=1.0625, v_coll=1.4116, replica_err_pct=-0.0039365
pa_out x_ff_wcs: iout_ma=12.295, irep_ma=3.0737, v_rep=1.1248, v_coll=1.4881, replica_err_pct=-0.0028495
pa_out x_ss_bcs: iout_ma=11.696, irep_ma=2.924, v_rep=1.1877, v_coll=1.4887, replica_err_pct=0.00097081
pa_out x_low_vcc_high_vbias: iout_ma=12.947, irep_ma=3.2367, v_rep=1.0506, v_coll=1.4124, replica_err_pct=-0.0012495
```

The block's row, replica_ratio, is taken over mismatch samples, which these nominal runs leave out,
so signoff judges no row here and the figures above are the nominal ones.
