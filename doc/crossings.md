# Crossings

This page is written by scripts/crossings.py (`make crossings`), which runs each block's
shortest bench once at the corners of crossings/corners.toml on the netlists that
signoff/kapa.toml and the blocks' own configurations name (extracted where a block is
drawn), and copies what signoff printed. These runs are not part of CI.

## sparams

Blocks: pa_out and the RF chain. Run: `signoff sim crossings/kapa.toml sparams`, 33 s.

```
sparams x_slow_cold_high: zcoll_f1_re=18.317, zcoll_f1_im=24.126, zcoll_f2_re=28.997, zcoll_f2_im=168.99, zcoll_f3_re=152.18, zcoll_f3_im=-392.31, zcoll_f4_re=6.7589, zcoll_f4_im=-95.383, code_hi=35, gain_min_hi_db=26.094, gain28_hi_db=28.394, k_min_hi=2.7237, mu_min_hi=1.0001, f_peak_hi_ghz=28, ripple_hi_db=2.3004, gain_out_hi_db=15.465, code_lo=34, gain28_lo_db=23.387, k_min_lo=4.3294, mu_min_lo=1.0001, f_peak_lo_ghz=28, ripple_lo_db=2.3639, gain28_lo_rel_db=-5.0067
sparams x_fast_hot_low: zcoll_f1_re=17.754, zcoll_f1_im=21.633, zcoll_f2_re=29.498, zcoll_f2_im=169.46, zcoll_f3_re=289.82, zcoll_f3_im=-398.67, zcoll_f4_re=6.3326, zcoll_f4_im=-95.66, code_hi=15, gain_min_hi_db=23.126, gain28_hi_db=25.381, k_min_hi=5.3013, mu_min_hi=1.0001, f_peak_hi_ghz=30.5, ripple_hi_db=2.9291, gain_out_hi_db=13.485, code_lo=14, gain28_lo_db=19.524, k_min_lo=9.9266, mu_min_lo=1.0001, f_peak_lo_ghz=30.5, ripple_lo_db=2.8822, gain28_lo_rel_db=-5.8561
sparams x_ff_wcs: zcoll_f1_re=18.317, zcoll_f1_im=24.128, zcoll_f2_re=28.997, zcoll_f2_im=168.99, zcoll_f3_re=152.1, zcoll_f3_im=-392.28, zcoll_f4_re=6.7592, zcoll_f4_im=-95.383, code_hi=23, gain_min_hi_db=28.024, gain28_hi_db=31.127, k_min_hi=1.6579, mu_min_hi=1.0001, f_peak_hi_ghz=29, ripple_hi_db=3.3206, gain_out_hi_db=16.759, code_lo=23, gain28_lo_db=25.326, k_min_lo=2.8219, mu_min_lo=1.0001, f_peak_lo_ghz=29.5, ripple_lo_db=3.447, gain28_lo_rel_db=-5.8006
sparams x_ss_bcs: zcoll_f1_re=17.753, zcoll_f1_im=21.63, zcoll_f2_re=29.498, zcoll_f2_im=169.46, zcoll_f3_re=290, zcoll_f3_im=-398.62, zcoll_f4_re=6.3321, zcoll_f4_im=-95.66, code_hi=27, gain_min_hi_db=21.247, gain28_hi_db=23.439, k_min_hi=5.5843, mu_min_hi=1.0001, f_peak_hi_ghz=29, ripple_hi_db=2.3508, gain_out_hi_db=9.5852, code_lo=25, gain28_lo_db=18.26, k_min_lo=12.424, mu_min_lo=1.0001, f_peak_lo_ghz=29.5, ripple_lo_db=2.2562, gain28_lo_rel_db=-5.179
sparams x_low_vcc_high_vbias: zcoll_f1_re=18.134, zcoll_f1_im=23.023, zcoll_f2_re=29.278, zcoll_f2_im=169.23, zcoll_f3_re=208.14, zcoll_f3_im=-406.16, zcoll_f4_re=6.5755, zcoll_f4_im=-95.476, code_hi=19, gain_min_hi_db=27.233, gain28_hi_db=29.701, k_min_hi=2.621, mu_min_hi=1.0001, f_peak_hi_ghz=29, ripple_hi_db=2.5706, gain_out_hi_db=15.166, code_lo=19, gain28_lo_db=24.492, k_min_lo=3.9629, mu_min_lo=1.0001, f_peak_lo_ghz=29, ripple_lo_db=2.6243, gain28_lo_rel_db=-5.2098
row gain_hi, met on the schematic: 21.2473 dB (at least 8) at x_ss_bcs; 5 values from 21.247 to 28.024
row gain_lo, met on the schematic: -5.85613 dB (at least -6, at most 6) at x_fast_hot_low; 5 values from -5.8561 to -5.0067
row k_hi, met on the schematic: 1.6579 (at least 1) at x_ff_wcs; 5 values from 1.6579 to 5.5843
row k_lo, met on the schematic: 2.82194 (at least 1) at x_ff_wcs; 5 values from 2.8219 to 12.424
```

## casbias

Blocks: cas_bias. Run: `signoff sim crossings/kapa.toml casbias`, 493 s.

```
casbias x_slow_cold_high: vcas_dc=1.302, vcas=1.302, vce_ce=0.42639, vbe_cb=0.87558, vne=1.3083, vnc=2.2287, ivbias=-0.0013996, ifol=0.0012553, vce_fol=0.92044, ifol_ma=1.2553, pvbias_mw=3.6737, vfinal=1.398, vpeak=1.3984, vcas_step_mv=96.019, overshoot_pct=0.39367, tset=1.0882e-07, settle_ns=8.8228
casbias x_fast_hot_low: vcas_dc=1.1383, vcas=1.1383, vce_ce=0.36423, vbe_cb=0.77405, vne=1.143, vnc=2.0313, ivbias=-0.001483, ifol=0.0013001, vce_fol=0.88834, ifol_ma=1.3001, pvbias_mw=3.5219, vfinal=1.2258, vpeak=1.2265, vcas_step_mv=87.512, overshoot_pct=0.76561, tset=1.0666e-07, settle_ns=6.6613
casbias x_ff_wcs: vcas_dc=1.2211, vcas=1.2211, vce_ce=0.39905, vbe_cb=0.82201, vne=1.2264, vnc=2.1313, ivbias=-0.0013134, ifol=0.001163, vce_fol=0.90495, ifol_ma=1.163, pvbias_mw=3.2833, vfinal=1.3173, vpeak=1.3177, vcas_step_mv=96.276, overshoot_pct=0.40093, tset=1.0915e-07, settle_ns=9.1518
casbias x_ss_bcs: vcas_dc=1.2316, vcas=1.2316, vce_ce=0.39164, vbe_cb=0.83999, vne=1.2376, vnc=2.1237, ivbias=-0.0015971, ifol=0.0014329, vce_fol=0.88609, ifol_ma=1.4329, pvbias_mw=3.9925, vfinal=1.3183, vpeak=1.3189, vcas_step_mv=86.678, overshoot_pct=0.70145, tset=1.0646e-07, settle_ns=6.4572
casbias x_low_vcc_high_vbias: vcas_dc=1.2996, vcas=1.2996, vce_ce=0.4269, vbe_cb=0.87269, vne=1.3051, vnc=2.2319, ivbias=-0.0015251, ifol=0.001362, vce_fol=0.92682, ifol_ma=1.362, pvbias_mw=4.0031, vfinal=1.3856, vpeak=1.3862, vcas_step_mv=86.015, overshoot_pct=0.73127, tset=1.0699e-07, settle_ns=6.9912
casbias x_slow_cold_high temp=-20 vbias=2.375: vcas_dc=1.2402, vcas=1.2402, vce_ce=0.36478, vbe_cb=0.87538, vne=1.2462, vnc=1.9973, ivbias=-0.0012758, ifol=0.0011967, vce_fol=0.75101, ifol_ma=1.1967, pvbias_mw=3.0298, vfinal=1.3387, vpeak=1.3389, vcas_step_mv=98.54, overshoot_pct=0.22833, tset=1.094e-07, settle_ns=9.4036
casbias x_slow_cold_high temp=-20 vbias=2.625: vcas_dc=1.302, vcas=1.302, vce_ce=0.42639, vbe_cb=0.87558, vne=1.3083, vnc=2.2287, ivbias=-0.0013996, ifol=0.0012553, vce_fol=0.92044, ifol_ma=1.2553, pvbias_mw=3.6737, vfinal=1.398, vpeak=1.3984, vcas_step_mv=96.019, overshoot_pct=0.39367, tset=1.0882e-07, settle_ns=8.8228
casbias x_slow_cold_high temp=85 vbias=2.375: vcas_dc=1.1439, vcas=1.1439, vce_ce=0.35734, vbe_cb=0.78655, vne=1.1513, vnc=2.02, ivbias=-0.0012523, ifol=0.0011115, vce_fol=0.86867, ifol_ma=1.1115, pvbias_mw=2.974, vfinal=1.2545, vpeak=1.2547, vcas_step_mv=110.65, overshoot_pct=0.12562, tset=1.1113e-07, settle_ns=11.128
casbias x_slow_cold_high temp=85 vbias=2.625: vcas_dc=1.2014, vcas=1.2014, vce_ce=0.41464, vbe_cb=0.78676, vne=1.2091, vnc=2.2529, ivbias=-0.0013714, ifol=0.0011651, vce_fol=1.0438, ifol_ma=1.1651, pvbias_mw=3.5997, vfinal=1.3086, vpeak=1.3089, vcas_step_mv=107.2, overshoot_pct=0.26211, tset=1.103e-07, settle_ns=10.3
casbias x_fast_hot_low temp=-20 vbias=2.375: vcas_dc=1.243, vcas=1.243, vce_ce=0.37906, vbe_cb=0.8639, vne=1.2474, vnc=2.0008, ivbias=-0.0015329, ifol=0.0014305, vce_fol=0.75332, ifol_ma=1.4305, pvbias_mw=3.6405, vfinal=1.321, vpeak=1.3216, vcas_step_mv=78.003, overshoot_pct=0.82048, tset=1.0582e-07, settle_ns=5.8199
casbias x_fast_hot_low temp=-20 vbias=2.625: vcas_dc=1.2995, vcas=1.2995, vce_ce=0.43536, vbe_cb=0.86417, vne=1.3042, vnc=2.2338, ivbias=-0.0016797, ifol=0.0014953, vce_fol=0.92962, ifol_ma=1.4952, pvbias_mw=4.409, vfinal=1.3759, vpeak=1.3768, vcas_step_mv=76.328, overshoot_pct=1.1817, tset=1.0547e-07, settle_ns=5.4746
casbias x_fast_hot_low temp=85 vbias=2.375: vcas_dc=1.1383, vcas=1.1383, vce_ce=0.36423, vbe_cb=0.77405, vne=1.143, vnc=2.0313, ivbias=-0.001483, ifol=0.0013001, vce_fol=0.88834, ifol_ma=1.3001, pvbias_mw=3.5219, vfinal=1.2258, vpeak=1.2265, vcas_step_mv=87.512, overshoot_pct=0.76561, tset=1.0666e-07, settle_ns=6.6613
casbias x_fast_hot_low temp=85 vbias=2.625: vcas_dc=1.1901, vcas=1.1901, vce_ce=0.41575, vbe_cb=0.77432, vne=1.1949, vnc=2.2659, ivbias=-0.0016239, ifol=0.0013584, vce_fol=1.071, ifol_ma=1.3584, pvbias_mw=4.2625, vfinal=1.2752, vpeak=1.2762, vcas_step_mv=85.155, overshoot_pct=1.1121, tset=1.062e-07, settle_ns=6.2019
casbias x_ff_wcs temp=-20 vbias=2.375: vcas_dc=1.2411, vcas=1.2411, vce_ce=0.37954, vbe_cb=0.86157, vne=1.2463, vnc=2.0008, ivbias=-0.0012723, ifol=0.0011854, vce_fol=0.75456, ifol_ma=1.1854, pvbias_mw=3.0215, vfinal=1.3332, vpeak=1.3335, vcas_step_mv=92.068, overshoot_pct=0.36821, tset=1.0873e-07, settle_ns=8.7349
casbias x_ff_wcs temp=-20 vbias=2.625: vcas_dc=1.2959, vcas=1.2959, vce_ce=0.43406, vbe_cb=0.86182, vne=1.3012, vnc=2.2344, ivbias=-0.0013922, ifol=0.0012374, vce_fol=0.93317, ifol_ma=1.2374, pvbias_mw=3.6543, vfinal=1.3857, vpeak=1.3863, vcas_step_mv=89.856, overshoot_pct=0.58761, tset=1.0817e-07, settle_ns=8.1652
casbias x_ff_wcs temp=85 vbias=2.375: vcas_dc=1.1333, vcas=1.1333, vce_ce=0.36288, vbe_cb=0.7704, vne=1.1386, vnc=2.0317, ivbias=-0.0012292, ifol=0.0010747, vce_fol=0.89312, ifol_ma=1.0747, pvbias_mw=2.9191, vfinal=1.2396, vpeak=1.2398, vcas_step_mv=106.33, overshoot_pct=0.19938, tset=1.1081e-07, settle_ns=10.811
casbias x_ff_wcs temp=85 vbias=2.625: vcas_dc=1.1837, vcas=1.1837, vce_ce=0.41304, vbe_cb=0.77065, vne=1.1892, vnc=2.2667, ivbias=-0.0013445, ifol=0.0011219, vce_fol=1.0775, ifol_ma=1.1219, pvbias_mw=3.5291, vfinal=1.2866, vpeak=1.287, vcas_step_mv=102.96, overshoot_pct=0.37879, tset=1.0993e-07, settle_ns=9.9306
casbias x_ss_bcs temp=-20 vbias=2.375: vcas_dc=1.2398, vcas=1.2398, vce_ce=0.36182, vbe_cb=0.87798, vne=1.2451, vnc=1.9983, ivbias=-0.0015329, ifol=0.0014399, vce_fol=0.75316, ifol_ma=1.4399, pvbias_mw=3.6405, vfinal=1.3244, vpeak=1.3249, vcas_step_mv=84.624, overshoot_pct=0.57903, tset=1.0638e-07, settle_ns=6.3769
casbias x_ss_bcs temp=-20 vbias=2.625: vcas_dc=1.304, vcas=1.3039, vce_ce=0.42574, vbe_cb=0.87821, vne=1.3095, vnc=2.2291, ivbias=-0.0016846, ifol=0.0015131, vce_fol=0.91962, ifol_ma=1.5131, pvbias_mw=4.4219, vfinal=1.3866, vpeak=1.3873, vcas_step_mv=82.664, overshoot_pct=0.85406, tset=1.0602e-07, settle_ns=6.0181
casbias x_ss_bcs temp=85 vbias=2.375: vcas_dc=1.1472, vcas=1.1472, vce_ce=0.35687, vbe_cb=0.79036, vne=1.1539, vnc=2.021, ivbias=-0.0015055, ifol=0.0013392, vce_fol=0.86709, ifol_ma=1.3392, pvbias_mw=3.5754, vfinal=1.2401, vpeak=1.2406, vcas_step_mv=92.823, overshoot_pct=0.53651, tset=1.0712e-07, settle_ns=7.1236
casbias x_ss_bcs temp=85 vbias=2.625: vcas_dc=1.2065, vcas=1.2065, vce_ce=0.41595, vbe_cb=0.7906, vne=1.2134, vnc=2.2534, ivbias=-0.0016512, ifol=0.0014057, vce_fol=1.04, ifol_ma=1.4057, pvbias_mw=4.334, vfinal=1.2969, vpeak=1.2976, vcas_step_mv=90.313, overshoot_pct=0.80276, tset=1.0666e-07, settle_ns=6.6647
casbias x_low_vcc_high_vbias temp=-20 vbias=2.375: vcas_dc=1.2409, vcas=1.2409, vce_ce=0.36843, vbe_cb=0.87243, vne=1.2461, vnc=1.9995, ivbias=-0.0013912, ifol=0.0013011, vce_fol=0.75333, ifol_ma=1.3011, pvbias_mw=3.304, vfinal=1.3289, vpeak=1.3293, vcas_step_mv=88.035, overshoot_pct=0.47935, tset=1.0744e-07, settle_ns=7.4368
casbias x_low_vcc_high_vbias temp=-20 vbias=2.625: vcas_dc=1.2996, vcas=1.2996, vce_ce=0.4269, vbe_cb=0.87269, vne=1.3051, vnc=2.2319, ivbias=-0.0015251, ifol=0.001362, vce_fol=0.92682, ifol_ma=1.362, pvbias_mw=4.0031, vfinal=1.3856, vpeak=1.3862, vcas_step_mv=86.015, overshoot_pct=0.73127, tset=1.0699e-07, settle_ns=6.9912
casbias x_low_vcc_high_vbias temp=85 vbias=2.375: vcas_dc=1.1397, vcas=1.1397, vce_ce=0.35645, vbe_cb=0.78327, vne=1.1457, vnc=2.0263, ivbias=-0.0013552, ifol=0.0011945, vce_fol=0.88063, ifol_ma=1.1945, pvbias_mw=3.2185, vfinal=1.2385, vpeak=1.2389, vcas_step_mv=98.794, overshoot_pct=0.37047, tset=1.0867e-07, settle_ns=8.6706
casbias x_low_vcc_high_vbias temp=85 vbias=2.625: vcas_dc=1.1938, vcas=1.1938, vce_ce=0.4103, vbe_cb=0.78353, vne=1.2, vnc=2.2602, ivbias=-0.0014838, ifol=0.0012496, vce_fol=1.0602, ifol_ma=1.2496, pvbias_mw=3.8947, vfinal=1.2898, vpeak=1.2904, vcas_step_mv=95.97, overshoot_pct=0.60123, tset=1.0805e-07, settle_ns=8.0511
row casbias_stab, met on the schematic: 0.765609 % (at most 10) at x_fast_hot_low; 5 values from 0.39367 to 0.76561
row casbias_vce_cross, met on the schematic: 0.356452 V (at least 0.35, at most 0.45) at x_low_vcc_high_vbias temp=85 vbias=2.375; 20 values from 0.35645 to 0.43536
```

## comp

Blocks: cal_comp. Run: `signoff sim crossings/kapa.toml comp`, 45 s.

```
comp x_slow_cold_high: t_start=1.1602e-06, t_dec=7.4622e-06, t_edge=7.4601e-06, t_prev=7.3601e-06, vdiff_trip=-0.00034857, vdiff_prev=2.2409e-05, vsense_trip=0.32924, t_valid=7.4621e-06, idig=-1.5142e-05, offset_mv=-0.16308, offset_pct=-0.049533, step_mv=0.37098, decide_ns=2.038, valid_ns=2.014, idig_ua=15.142
comp x_fast_hot_low: t_start=1.1602e-06, t_dec=8.3629e-06, t_edge=8.3601e-06, t_prev=8.2601e-06, vdiff_trip=-0.00027982, vdiff_prev=3.1129e-05, vsense_trip=0.27518, t_valid=8.3629e-06, idig=-1.7082e-05, offset_mv=-0.12435, offset_pct=-0.045187, step_mv=0.31095, decide_ns=2.786, valid_ns=2.766, idig_ua=17.082
comp x_ff_wcs: t_start=1.1602e-06, t_dec=7.2622e-06, t_edge=7.2601e-06, t_prev=7.1601e-06, vdiff_trip=-0.00027027, vdiff_prev=0.00010338, vsense_trip=0.33093, t_valid=7.2622e-06, idig=-1.5727e-05, offset_mv=-0.083443, offset_pct=-0.025214, step_mv=0.37365, decide_ns=2.054, valid_ns=2.036, idig_ua=15.727
comp x_ss_bcs: t_start=1.1602e-06, t_dec=8.3629e-06, t_edge=8.3601e-06, t_prev=8.2601e-06, vdiff_trip=-0.00022799, vdiff_prev=8.0028e-05, vsense_trip=0.27291, t_valid=8.3629e-06, idig=-1.6252e-05, offset_mv=-0.073982, offset_pct=-0.027109, step_mv=0.30802, decide_ns=2.763, valid_ns=2.736, idig_ua=16.252
comp x_low_vcc_high_vbias: t_start=1.1602e-06, t_dec=7.7619e-06, t_edge=7.7601e-06, t_prev=7.6601e-06, vdiff_trip=-0.00020856, vdiff_prev=0.00012867, vsense_trip=0.3004, t_valid=7.7619e-06, idig=-1.6624e-05, offset_mv=-0.039945, offset_pct=-0.013297, step_mv=0.33723, decide_ns=1.808, valid_ns=1.788, idig_ua=16.624
row comp_offset_corners, met on the schematic: -0.049533 % (at least -3, at most 3) at x_slow_cold_high; 5 values from -0.049533 to -0.013297
```

## cal

Blocks: bias_dac, bias_mirror, cal_comp and the search together. Run: `signoff sim crossings/kapa.toml cal`, 771 s.

```
cal x_slow_cold_high: t_rst=2.0001e-06, b4_max_hi=1.2941, t_first_hi=5.5604e-06, iq_pre_hi_a=0.01167, iq_pre_hi_pct=-2.7521, sel_min_lo=-0.013599, t_lo=7.0604e-06, b4_max_lo=1.2941, t_first_lo=8.8604e-06, iq_pre_lo_a=0.0053792, iq_pre_lo_pct=-1.38, done_max=1.2608, t_done=1.036e-05, req_min=-2.3899e-07, t_req=1.1375e-05, sel_min_req=-0.0044048, t_sel=1.166e-05, iq_hi=0.012064, iq_lo=0.0055024, vce_ce=0.427..0.427, pdc_hi=0.037171, bit_hi=7.1176e-09..1.2598, bit_lo=6.4722e-09..1.2598, code_hi=35, code_lo=34, iq_err_hi_pct=0.53467, iq_err_lo_pct=0.8775, iq_ratio_lo_pct=45.609, pdc_hi_mw=37.171, t_done_us=10.36 and 2 more
cal x_fast_hot_low: t_rst=2.0001e-06, b4_max_hi=1.159, t_first_hi=5.5603e-06, iq_pre_hi_a=0.014973, iq_pre_hi_pct=24.778, sel_min_lo=-0.0065914, t_lo=7.0604e-06, b4_max_lo=1.1561, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0068582, iq_pre_lo_pct=25.735, done_max=1.1404, t_done=1.036e-05, req_min=4.3271e-06, t_req=1.1062e-05, sel_min_req=-0.0037369, t_sel=1.136e-05, iq_hi=0.012088, iq_lo=0.0054471, vce_ce=0.37275..0.37275, pdc_hi=0.034045, bit_hi=4.7568e-06..1.1398, bit_lo=4.6627e-06..1.1398, code_hi=15, code_lo=14, iq_err_hi_pct=0.73467, iq_err_lo_pct=-0.13525, iq_ratio_lo_pct=45.062, pdc_hi_mw=34.045, t_done_us=10.36 and 2 more
cal x_ff_wcs: t_rst=2.0001e-06, b4_max_hi=1.2234, t_first_hi=5.5603e-06, iq_pre_hi_a=0.013345, iq_pre_hi_pct=11.209, sel_min_lo=-0.0056069, t_lo=7.0603e-06, b4_max_lo=1.2003, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0060626, iq_pre_lo_pct=11.148, done_max=1.2005, t_done=1.036e-05, req_min=1.5533e-07, t_req=1.1386e-05, sel_min_req=-0.0054521, t_sel=1.166e-05, iq_hi=0.011982, iq_lo=0.0054404, vce_ce=0.40433..0.40433, pdc_hi=0.034975, bit_hi=5.5089e-07..1.1998, bit_lo=5.5089e-07..1.1998, code_hi=23, code_lo=23, iq_err_hi_pct=-0.15125, iq_err_lo_pct=-0.25803, iq_ratio_lo_pct=45.406, pdc_hi_mw=34.975, t_done_us=10.36 and 2 more
cal x_ss_bcs: t_rst=2.0001e-06, b4_max_hi=1.2351, t_first_hi=5.5604e-06, iq_pre_hi_a=0.012682, iq_pre_hi_pct=5.6816, sel_min_lo=-0.013423, t_lo=7.0604e-06, b4_max_lo=1.2002, t_first_lo=8.8604e-06, iq_pre_lo_a=0.0059444, iq_pre_lo_pct=8.9815, done_max=1.2007, t_done=1.036e-05, req_min=-3.4401e-06, t_req=1.1049e-05, sel_min_req=-0.0028813, t_sel=1.126e-05, iq_hi=0.011979, iq_lo=0.005469, vce_ce=0.3942..0.3942, pdc_hi=0.035888, bit_hi=1.1654e-08..1.1998, bit_lo=7.7081e-09..1.1998, code_hi=27, code_lo=25, iq_err_hi_pct=-0.1775, iq_err_lo_pct=0.26496, iq_ratio_lo_pct=45.656, pdc_hi_mw=35.888, t_done_us=10.36 and 2 more
cal x_low_vcc_high_vbias: t_rst=2.0001e-06, b4_max_hi=1.2917, t_first_hi=5.5603e-06, iq_pre_hi_a=0.014067, iq_pre_hi_pct=17.221, sel_min_lo=-0.011521, t_lo=7.0604e-06, b4_max_lo=1.26, t_first_lo=8.8603e-06, iq_pre_lo_a=0.0064028, iq_pre_lo_pct=17.386, done_max=1.2606, t_done=1.036e-05, req_min=-2.9945e-07, t_req=1.1206e-05, sel_min_req=-0.0042035, t_sel=1.146e-05, iq_hi=0.011973, iq_lo=0.005446, vce_ce=0.43398..0.43398, pdc_hi=0.03433, bit_hi=2.5353e-08..1.2598, bit_lo=2.5353e-08..1.2598, code_hi=19, code_lo=19, iq_err_hi_pct=-0.22283, iq_err_lo_pct=-0.15673, iq_ratio_lo_pct=45.484, pdc_hi_mw=34.33, t_done_us=10.36 and 2 more
row iq_ratio_lo, met on the schematic: 45.6556 % (at most 50) at x_ss_bcs; 5 values from 45.062 to 45.656
row cal_hi, met on the schematic: 0.734667 % (at least -6, at most 6) at x_fast_hot_low; 5 values from -0.22283 to 0.73467
row cal_lo, met on the schematic: 0.877496 % (at least -6, at most 6) at x_slow_cold_high; 5 values from -0.25803 to 0.8775
row precal_hi, measured on the schematic: -2.75208 % (no limit) at x_slow_cold_high; 5 values from -2.7521 to 24.778
row precal_lo, measured on the schematic: -1.37998 % (no limit) at x_slow_cold_high; 5 values from -1.38 to 25.735
row pdc_hi, met on the schematic: 37.1713 mW (at most 40) at x_slow_cold_high; 5 values from 34.045 to 37.171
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
dac_codes x_slow_cold_high: t_edge=3.0013e-07..6.5001e-06, i_code=0.00023151..0.00052762, dnl_max_lsb=0.0065263, inl_max_lsb=0.085425, step_min_lsb=0.99347, idac_min_ua=231.51, idac_max_ua=527.62, lsb_ua=4.7002
dac_codes x_fast_hot_low: t_edge=3.0012e-07..6.5001e-06, i_code=0.00028634..0.00065152, dnl_max_lsb=0.014578, inl_max_lsb=0.21873, step_min_lsb=0.98542, idac_min_ua=286.34, idac_max_ua=651.52, lsb_ua=5.7965
dac_codes x_ff_wcs: t_edge=3.0012e-07..6.5001e-06, i_code=0.0002488..0.00056813, dnl_max_lsb=0.0082672, inl_max_lsb=0.12286, step_min_lsb=0.99173, idac_min_ua=248.79, idac_max_ua=568.13, lsb_ua=5.0688
dac_codes x_ss_bcs: t_edge=3.0014e-07..6.5001e-06, i_code=0.00026228..0.00059639, dnl_max_lsb=0.011897, inl_max_lsb=0.17243, step_min_lsb=0.9881, idac_min_ua=262.28, idac_max_ua=596.39, lsb_ua=5.3033
dac_codes x_low_vcc_high_vbias: t_edge=3.0012e-07..6.5001e-06, i_code=0.00026927..0.00061385, dnl_max_lsb=0.0076114, inl_max_lsb=0.1067, step_min_lsb=0.99239, idac_min_ua=269.27, idac_max_ua=613.85, lsb_ua=5.4696
```

The block's row, dac_dnl_mc, is taken over mismatch samples, which these nominal runs leave out,
so signoff judges no row here and the figures above are the nominal ones.

## bias_mirror

Blocks: bias_mirror. Run: `signoff sim crossings/bias_mirror.toml bias_mirror`, 11 s.

```
bias_mirror x_slow_cold_high: idac_hi_ua=349.36, iq_hi_ma=10.741, iq_hi_per_idac=30.744, idrv_hi_ma=4.028, idrv_hi_per_idac=11.53, vb_out_hi_v=0.9421, idac_lo_ua=349.36, iq_lo_ma=4.9456, iq_lo_per_idac=14.156, idrv_lo_ma=4.0282, vb_out_lo_v=0.87547, lo_hi_pct=46.045
bias_mirror x_fast_hot_low: idac_hi_ua=432.44, iq_hi_ma=13.797, iq_hi_per_idac=31.904, idrv_hi_ma=5.1681, idrv_hi_per_idac=11.951, vb_out_hi_v=0.81102, idac_lo_ua=432.44, iq_lo_ma=6.3143, iq_lo_per_idac=14.602, idrv_lo_ma=5.1685, vb_out_lo_v=0.75023, lo_hi_pct=45.767
bias_mirror x_ff_wcs: idac_hi_ua=376.09, iq_hi_ma=12.282, iq_hi_per_idac=32.657, idrv_hi_ma=4.5886, idrv_hi_per_idac=12.201, vb_out_hi_v=0.8481, idac_lo_ua=376.09, iq_lo_ma=5.578, iq_lo_per_idac=14.831, idrv_lo_ma=4.589, vb_out_lo_v=0.79992, lo_hi_pct=45.415
bias_mirror x_ss_bcs: idac_hi_ua=395.7, iq_hi_ma=11.699, iq_hi_per_idac=29.566, idrv_hi_ma=4.4271, idrv_hi_per_idac=11.188, vb_out_hi_v=0.9339, idac_lo_ua=395.7, iq_lo_ma=5.4708, iq_lo_per_idac=13.825, idrv_lo_ma=4.4274, vb_out_lo_v=0.84811, lo_hi_pct=46.761
bias_mirror x_low_vcc_high_vbias: idac_hi_ua=406.54, iq_hi_ma=12.945, iq_hi_per_idac=31.842, idrv_hi_ma=4.7871, idrv_hi_per_idac=11.775, vb_out_hi_v=0.90726, idac_lo_ua=406.54, iq_lo_ma=5.8898, iq_lo_per_idac=14.488, idrv_lo_ma=4.7875, vb_out_lo_v=0.85727, lo_hi_pct=45.499
row mirror_lo_hi, met: 45.4154 % (at least 44, at most 51) at x_ff_wcs; 5 values from 45.415 to 46.761
```

## pa_out

Blocks: pa_out. Run: `signoff sim crossings/pa_out.toml pa_out`, 5 s.

```
pa_out x_slow_cold_high: iout_ma=10.75, irep_ma=2.6875, v_rep=1.2429, v_coll=1.5642, replica_err_pct=0.00042348
pa_out x_fast_hot_low: iout_ma=13.8, irep_ma=3.4499, v_rep=1.0625, v_coll=1.4111, replica_err_pct=-0.0039291
pa_out x_ff_wcs: iout_ma=12.295, irep_ma=3.0737, v_rep=1.1248, v_coll=1.4876, replica_err_pct=-0.0028439
pa_out x_ss_bcs: iout_ma=11.696, irep_ma=2.924, v_rep=1.1877, v_coll=1.4882, replica_err_pct=0.00097072
pa_out x_low_vcc_high_vbias: iout_ma=12.947, irep_ma=3.2367, v_rep=1.0506, v_coll=1.412, replica_err_pct=-0.0012475
```

The block's row, replica_ratio, is taken over mismatch samples, which these nominal runs leave out,
so signoff judges no row here and the figures above are the nominal ones.
