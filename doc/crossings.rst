Corner crossings
================

Written by ``make crossings`` (tools/sweeps.py) on 2026-12-25. The runs use the
configuration signoff/fariq.toml with the crossings added as corners, so vco_core and
ppf are their extracted layouts and the other blocks their schematics. A bench with
mismatch samples gives the worst of its samples. Each bench's table lines come from
the latest of these runs:

    signoff sim signoff/sweeps.toml tuning --corner slow_hot,fast_hot_low,fast_cold -j 3 --out build/sweeps/tuning
    signoff sim signoff/sweeps.toml wakeup --corner slow_hot,fast_hot_low,fast_cold -j 2 --out build/sweeps/wakeup
    signoff sim signoff/sweeps.toml startup --corner slow_hot,fast_hot_low,fast_cold,slow_cold_passive_fast,fast_hot_passive_slow -j 1 --out build/sweeps/startup
    signoff sim signoff/sweeps.toml comparator --corner slow_hot,fast_hot_low,fast_cold,slow_cold_passive_fast,fast_hot_passive_slow -j 3 --out build/sweeps/comparator
    signoff sim signoff/sweeps.toml iq --corner slow_hot,fast_hot_low,fast_cold,slow_cold_passive_fast,fast_hot_passive_slow -j 1 --out build/sweeps/iq
    signoff sim signoff/sweeps.toml phase_noise --corner slow_cold_cap_bcs_res_wcs,slow_cold_cap_bcs_res_bcs -j 2 --out build/sweeps/phase_noise

=========================  ===  ====  ====  ====  ========  ===
Crossing                   MOS  VDD   Temp  rppd  cap_cmim  HBT
=========================  ===  ====  ====  ====  ========  ===
slow_hot                   ss   1.08  85    wcs   wcs       wcs
fast_hot_low               ff   1.08  85    bcs   bcs       bcs
fast_cold                  ff   1.32  0     bcs   bcs       bcs
slow_cold_passive_fast     ss   1.08  0     bcs   bcs       bcs
fast_hot_passive_slow      ff   1.32  85    wcs   wcs       wcs
slow_cold_cap_bcs_res_wcs  ss   1.08  0     wcs   bcs       bcs
slow_cold_cap_bcs_res_bcs  ss   1.08  0     bcs   bcs       bcs
=========================  ===  ====  ====  ====  ========  ===

===========  =========================  =================================  =================================================================================================================================  ======
Bench        Corner                     Run                                Figures                                                                                                                            Status
===========  =========================  =================================  =================================================================================================================================  ======
tuning       slow_hot                   slow_hot                           band_low_mhz 364.3, band_high_mhz 445.5, overlap_min_mhz 0.437, kvco_min_mhz_v 23.71, kvco_max_mhz_v 28.07, pushing_mhz_ma -15.54  ran   
tuning       fast_hot_low               fast_hot_low                       band_low_mhz 369, band_high_mhz 434.1, overlap_min_mhz 2.822, kvco_min_mhz_v 24.36, kvco_max_mhz_v 27.11, pushing_mhz_ma -15.41    ran   
tuning       fast_cold                  fast_cold                          band_low_mhz 372.1, band_high_mhz 436, overlap_min_mhz 3.898, kvco_min_mhz_v 26.04, kvco_max_mhz_v 26.72, pushing_mhz_ma -20.05    ran   
wakeup       slow_hot                   slow_hot_temp_0                    settle_us 0.3884                                                                                                                   ran   
wakeup       slow_hot                   slow_hot_temp_85                   settle_us 0.3461                                                                                                                   ran   
wakeup       fast_hot_low               fast_hot_low_temp_0                settle_us 0.176                                                                                                                    ran   
wakeup       fast_hot_low               fast_hot_low_temp_85               settle_us 0.154                                                                                                                    ran   
wakeup       fast_cold                  fast_cold_temp_0                   settle_us 0.1364                                                                                                                   ran   
wakeup       fast_cold                  fast_cold_temp_85                  settle_us 0.127                                                                                                                    ran   
startup      slow_hot                   slow_hot                           settle_us 0.2643, por_misses 0                                                                                                     ran   
startup      fast_hot_low               fast_hot_low                       settle_us 0.1315, por_misses 0                                                                                                     ran   
startup      fast_cold                  fast_cold                          settle_us 0.1259, por_misses 0                                                                                                     ran   
startup      slow_cold_passive_fast     slow_cold_passive_fast             settle_us 0.2555, por_misses 0                                                                                                     ran   
startup      fast_hot_passive_slow      fast_hot_passive_slow              settle_us 0.1302, por_misses 0                                                                                                     ran   
comparator   slow_hot                   slow_hot                           trip_h_mv 4.875, trip_l_mv -3.667, hyst_mv 0.6106, delay_ps 1416, vh_ratio 0.7469, vl_ratio 0.2483                                 ran   
comparator   fast_hot_low               fast_hot_low                       trip_h_mv 7.975, trip_l_mv -6.207, hyst_mv 0.8106, delay_ps 910.8, vh_ratio 0.7476, vl_ratio 0.2486                                ran   
comparator   fast_cold                  fast_cold                          trip_h_mv 10.25, trip_l_mv -8.05, hyst_mv 0.2478, delay_ps 606.2, vh_ratio 0.7483, vl_ratio 0.2488                                 ran   
comparator   slow_cold_passive_fast     slow_cold_passive_fast             trip_h_mv 5.897, trip_l_mv -4.269, hyst_mv 1.14, delay_ps 1435, vh_ratio 0.7464, vl_ratio 0.2482                                   ran   
comparator   fast_hot_passive_slow      fast_hot_passive_slow              trip_h_mv 8.361, trip_l_mv -6.601, hyst_mv 0.0724, delay_ps 650.6, vh_ratio 0.7486, vl_ratio 0.2489                                ran   
iq           slow_hot                   20 samples                         error_deg 1.12 worst                                                                                                               ran   
iq           fast_hot_low               20 samples                         error_deg 1.122 worst                                                                                                              ran   
iq           fast_cold                  20 samples                         error_deg 1.119 worst                                                                                                              ran   
iq           slow_cold_passive_fast     20 samples                         error_deg 1.123 worst                                                                                                              ran   
iq           fast_hot_passive_slow      20 samples                         error_deg 1.13 worst                                                                                                               ran   
phase_noise  slow_cold_cap_bcs_res_wcs  slow_cold_cap_bcs_res_wcs_temp_0   pn_160k_dbc -103.4, worst_carrier_mhz 405, code_402 0, code_405 0                                                                  ran   
phase_noise  slow_cold_cap_bcs_res_wcs  slow_cold_cap_bcs_res_wcs_temp_85  pn_160k_dbc -103.4, worst_carrier_mhz 402, code_402 1, code_405 1                                                                  ran   
phase_noise  slow_cold_cap_bcs_res_bcs  slow_cold_cap_bcs_res_bcs_temp_0   pn_160k_dbc -104.8, worst_carrier_mhz 402, code_402 0, code_405 0                                                                  ran   
phase_noise  slow_cold_cap_bcs_res_bcs  slow_cold_cap_bcs_res_bcs_temp_85  pn_160k_dbc -103.9, worst_carrier_mhz 405, code_402 1, code_405 2                                                                  ran   
===========  =========================  =================================  =================================================================================================================================  ======
