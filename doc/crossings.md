# Corner crossings

Written by `make crossings` (benches/crossings.py), from `signoff sim` runs of each block's own
benches at the crossings of the specification's ranges, with vddd equal to vdd. The blocks are
schematic and the DAC array is extracted from its layout.
Rows are judged as at the corners; a missed row or a failed run is listed in signoff/pending
or mended.

| crossing | bench | run | rows | figures |
|---|---|---|---|---|
| slow, 1.08 V, -20 C | stab | ran | ptat_stability met (11.61 dB (at least 6) at ss_cold); ctat_stability met (83.96 deg (at least 45) at ss_cold); gref_stability met (52.99 deg (at least 45) at ss_cold) | ptat_gain_margin_db=11.61, ptat_ip_ua=0.6527, ctat_phase_margin_deg=83.96, ctat_gain_db=61.65, ctat_unity_mhz=1.296, gref_bank_margin_deg=52.99, gref_bank_unity_mhz=2.433, gref_full_margin_deg=69.7, gref_full_unity_mhz=1.429, gref_phase_margin_deg=52.99 |
| slow, 1.08 V, -20 C | cmp_loop | ran | comparator_loop_stability met (84.19 deg (at least 45) at ss_cold) | margin_code0_deg=180, gain_code0_db=-12.11, unity_code0_mhz=0, margin_code384_deg=84.19, gain_code384_db=29.49, unity_code384_mhz=2.772, margin_code511_deg=86.75, gain_code511_db=30.23, unity_code511_mhz=2.675, phase_margin_deg=84.19 |
| slow, 1.08 V, -20 C | sleep | failed | none | sleep ss_cold: ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/sleep.0/spec/sleep/ss_cold/run.log row powerdown_current, not measured: 1 of 1 runs gave no value: at ss_cold, ngspice had not finished after 20 minutes (patience = 3 triples every time-out); see build/crossings/sleep.0/spec/sleep/ss_cold/run.log Not a sign-off. Schematic of ptat, ctat, dac_switch, dac_ref, comparator; runs in build/crossings/sleep.0/spec |
| slow, 1.08 V, -20 C | leak | ran | dac_off_leakage met (0.00232058 LSB (at most 0.25) at ss_cold) | off=-5.2477e-11, full=1.1556e-05, ifs=-5.2572e-06, ifsc=-6.4079e-06, off_lsb=0.0023206, off_pa=-52.477, lsb_na=22.614, iu_na=22.783 |
| fast, 1.08 V, 110 C | stab | ran | ptat_stability met (10.56 dB (at least 6) at ff_hot vdd=1.08 vddd=1.08); ctat_stability met (59.13 deg (at least 45) at ff_hot vdd=1.08 vddd=1.08); gref_stability met (54.65 deg (at least 45) at ff_hot vdd=1.08 vddd=1.08) | ptat_gain_margin_db=10.56, ptat_ip_ua=1.189, ctat_phase_margin_deg=59.13, ctat_gain_db=54.51, ctat_unity_mhz=0.7314, gref_bank_margin_deg=54.65, gref_bank_unity_mhz=1.98, gref_full_margin_deg=68.85, gref_full_unity_mhz=1.171, gref_phase_margin_deg=54.65 |
| fast, 1.08 V, 110 C | cmp_loop | ran | comparator_loop_stability met (67.6 deg (at least 45) at ff_hot vdd=1.08 vddd=1.08) | margin_code0_deg=180, gain_code0_db=-4.847, unity_code0_mhz=0, margin_code384_deg=121.3, gain_code384_db=4.024, unity_code384_mhz=1.834, margin_code511_deg=67.6, gain_code511_db=24.38, unity_code511_mhz=1.922, phase_margin_deg=67.6 |
| fast, 1.08 V, 110 C | sleep | ran | powerdown_current met (75.9097 nA (at most 100) at ff_hot vdd=1.08 vddd=1.08) | iptat=-1.1318e-08, ictat=-6.9391e-09, icmp=-2.3253e-08, idac=-2.373e-08, iref=-1.067e-08, cmp_level=2.3225e-05, v_sum=0.032592, v_dref=6.9692e-05, v_ib=1.08, ipd_ptat_na=11.318, ipd_ctat_na=6.9391, ipd_cmp_na=23.253, ipd_dac_na=23.73, ipd_ref_na=10.67, ipd_na=75.91, cmp_out_mv=0.023225, sum_v=0.032592, dref_v=6.9692e-05, ib_v=1.08 |
| fast, 1.08 V, 110 C | leak | ran | dac_off_leakage met (0.0651827 LSB (at most 0.25) at ff_hot vdd=1.08 vddd=1.08) | off=1.842e-09, full=1.444e-05, ifs=-9.5117e-06, ifsc=-4.7423e-06, off_lsb=0.065183, off_pa=1842, lsb_na=28.259, iu_na=27.84 |
| slow, 1.32 V, -20 C | stab | ran | ptat_stability met (11.32 dB (at least 6) at ss_cold vdd=1.32 vddd=1.32); ctat_stability met (80.81 deg (at least 45) at ss_cold vdd=1.32 vddd=1.32); gref_stability met (49.43 deg (at least 45) at ss_cold vdd=1.32 vddd=1.32) | ptat_gain_margin_db=11.32, ptat_ip_ua=0.667, ctat_phase_margin_deg=80.81, ctat_gain_db=62.11, ctat_unity_mhz=1.364, gref_bank_margin_deg=49.43, gref_bank_unity_mhz=2.779, gref_full_margin_deg=67.71, gref_full_unity_mhz=1.624, gref_phase_margin_deg=49.43 |
| slow, 1.32 V, -20 C | cmp_loop | failed | none | cmp_loop ss_cold vdd=1.32 vddd=1.32: the command of bench cmp_loop exited with 1: RuntimeError: ngspice failed in /work/main/build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/code0.sp; see build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/command.log row comparator_loop_stability, not measured: 1 of 1 runs gave no value: at ss_cold vdd=1.32 vddd=1.32, the command of bench cmp_loop exited with 1: RuntimeError: ngspice failed in /work/main/build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/code0.sp; see build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/command.log Not a sign-off. Schematic of ptat, ctat, dac_switch, dac_ref, comparator; runs in build/crossings/cmp_loop.2/spec |
| slow, 1.32 V, -20 C | sleep | failed | none | sleep ss_cold vdd=1.32 vddd=1.32: ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.94966e-07, timestep = 1.25e-20: trouble with node "v.xcmp.vprobe#branch", tran simulation(s) aborted and 1 more; see build/crossings/sleep.2/spec/sleep/ss_cold_vdd_1.32_vddd_1.32/run.log row powerdown_current, not measured: 1 of 1 runs gave no value: at ss_cold vdd=1.32 vddd=1.32, ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.94966e-07, timestep = 1.25e-20: trouble with node "v.xcmp.vprobe#branch", tran simulation(s) aborted and 1 more; see build/crossings/sleep.2/spec/sleep/ss_cold_vdd_1.32_vddd_1.32/run.log Not a sign-off. Schematic of ptat, ctat, dac_switch, dac_ref, comparator; runs in build/crossings/sleep.2/spec |
| slow, 1.32 V, -20 C | leak | failed | none | leak ss_cold vdd=1.32 vddd=1.32: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.72922e-07, timestep = 1.25e-20: trouble with xctat.xq1:npn13g2_nx_vbic-instance q.xctat.xq1.qnpn13g2, tran simulation(s) aborted and 2 more; see build/crossings/leak.2/spec/leak/ss_cold_vdd_1.32_vddd_1.32/run.log row dac_off_leakage, not measured: 1 of 1 runs gave no value: at ss_cold vdd=1.32 vddd=1.32, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.72922e-07, timestep = 1.25e-20: trouble with xctat.xq1:npn13g2_nx_vbic-instance q.xctat.xq1.qnpn13g2, tran simulation(s) aborted and 2 more; see build/crossings/leak.2/spec/leak/ss_cold_vdd_1.32_vddd_1.32/run.log Not a sign-off. Schematic of ptat, ctat, dac_ref, dac_switch, comparator; runs in build/crossings/leak.2/spec |
| slow, best-case passives, 1.08 V, -20 C | stab | ran | ptat_stability met (11.79 dB (at least 6) at ss_bcs); ctat_stability met (77.57 deg (at least 45) at ss_bcs); gref_stability met (54.22 deg (at least 45) at ss_bcs) | ptat_gain_margin_db=11.79, ptat_ip_ua=0.788, ctat_phase_margin_deg=77.57, ctat_gain_db=63.26, ctat_unity_mhz=1.674, gref_bank_margin_deg=54.22, gref_bank_unity_mhz=2.576, gref_full_margin_deg=70.1, gref_full_unity_mhz=1.512, gref_phase_margin_deg=54.22 |
| slow, best-case passives, 1.08 V, -20 C | cmp_loop | ran | comparator_loop_stability met (84.9 deg (at least 45) at ss_bcs) | margin_code0_deg=180, gain_code0_db=-14.18, unity_code0_mhz=0, margin_code384_deg=84.9, gain_code384_db=27.26, unity_code384_mhz=3.082, margin_code511_deg=87.1, gain_code511_db=28.75, unity_code511_mhz=3.005, phase_margin_deg=84.9 |
| slow, best-case passives, 1.08 V, -20 C | sleep | failed | none | sleep ss_bcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.04418e-07, timestep = 1.25e-20: trouble with node "v.xcmp.vprobe#branch", tran simulation(s) aborted and 1 more; see build/crossings/sleep.3/spec/sleep/ss_bcs/run.log row powerdown_current, not measured: 1 of 1 runs gave no value: at ss_bcs, ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.04418e-07, timestep = 1.25e-20: trouble with node "v.xcmp.vprobe#branch", tran simulation(s) aborted and 1 more; see build/crossings/sleep.3/spec/sleep/ss_bcs/run.log Not a sign-off. Schematic of ptat, ctat, dac_switch, dac_ref, comparator; runs in build/crossings/sleep.3/spec |
| slow, best-case passives, 1.08 V, -20 C | leak | ran | dac_off_leakage met (0.00226543 LSB (at most 0.25) at ss_bcs) | off=-6.1573e-11, full=1.3889e-05, ifs=-6.3425e-06, ifsc=-7.7201e-06, off_lsb=0.0022654, off_pa=-61.573, lsb_na=27.18, iu_na=27.466 |
| fast, worst-case passives, 1.32 V, 110 C | stab | ran | ptat_stability met (10.6 dB (at least 6) at ff_wcs); ctat_stability met (61.19 deg (at least 45) at ff_wcs); gref_stability met (50.26 deg (at least 45) at ff_wcs) | ptat_gain_margin_db=10.6, ptat_ip_ua=0.9818, ctat_phase_margin_deg=61.19, ctat_gain_db=54.06, ctat_unity_mhz=0.5789, gref_bank_margin_deg=50.26, gref_bank_unity_mhz=1.996, gref_full_margin_deg=66.01, gref_full_unity_mhz=1.171, gref_phase_margin_deg=50.26 |
| fast, worst-case passives, 1.32 V, 110 C | cmp_loop | ran | comparator_loop_stability met (83.2 deg (at least 45) at ff_wcs) | margin_code0_deg=87.83, gain_code0_db=29.3, unity_code0_mhz=2.703, margin_code384_deg=83.2, gain_code384_db=30.48, unity_code384_mhz=2.588, margin_code511_deg=83.87, gain_code511_db=21.33, unity_code511_mhz=2.171, phase_margin_deg=83.2 |
| fast, worst-case passives, 1.32 V, 110 C | sleep | ran | powerdown_current met (82.8513 nA (at most 100) at ff_wcs) | iptat=-1.1968e-08, ictat=-7.575e-09, icmp=-2.4731e-08, idac=-2.7237e-08, iref=-1.134e-08, cmp_level=2.0463e-05, v_sum=0.036497, v_dref=6.0845e-05, v_ib=1.32, ipd_ptat_na=11.968, ipd_ctat_na=7.5751, ipd_cmp_na=24.731, ipd_dac_na=27.237, ipd_ref_na=11.34, ipd_na=82.851, cmp_out_mv=0.020463, sum_v=0.036497, dref_v=6.0845e-05, ib_v=1.32 |
| fast, worst-case passives, 1.32 V, 110 C | leak | ran | dac_off_leakage met (0.088919 LSB (at most 0.25) at ff_wcs) | off=2.1171e-09, full=1.2167e-05, ifs=-7.8931e-06, ifsc=-3.9779e-06, off_lsb=0.088919, off_pa=2117.1, lsb_na=23.81, iu_na=23.186 |
| slow, 1.08 V, -20 C | ptat_check | ran | none | ifinal=5.2254e-06, t_start_us=0.73333, t_restart_1us_us=0.77852, t_restart_4us_us=0.79239, t_restart_50us_us=0.74867, restart_drift_pct=0, ifsb_end=5.2254e-06, t_start_ramp_us=1.3288, iinj_off=8.8175e-16, t_injector_na=8.8175e-07, t_injector_ppm=0.0013499, ifs_load_ua=5.2254, idd_end=-1.4419e-05, iin_end=7.179e-06, iib_end=6.405e-07, iown_ua=1.3745, ib_ua=0.6405, idd_pd=-2.6571e-11, iin_pd=8.2747e-12, ifs_pd=5.2825e-12, iib_pd=5.6733e-13, ipd_na=0.026571, ipd_own_na=0.012447, ipd_ifs_na=0.0052825, ipd_in_na=0.0082747, ipd_ib_na=0.00056733, ifsc=-7.4929e-06..-5.1658e-06, iinc=-1.0308e-05..-7.0045e-06, vgn=0.37528, vd2=0.45414 and 52 more |
| slow, 1.08 V, -20 C | ctat_check | ran | none | ifinal=6.3716e-06, t_restart_first_us=1.3126, t_restart_1us_us=1.3014, t_restart_4us_us=1.2978, t_restart_50us_us=1.3123, restart_drift_pct=0, ic_end=6.3716e-06, icore_end=9.4829e-07, idd_end=2.5472e-06, iinj=2.479e-14, ipd=2.4827e-12, ifspd=5.5262e-12, t_start_pd_us=1.321, ic_ua=6.3716, icore_ua=0.94829, gain=6.719, idd_ua=2.5472, injector_pct_of_core=2.6142e-06, ipd_na=0.0024827, ifs_pd_na=0.0055262, ic_ramp=6.3716e-06, t_start_ramp_us=2.1375, ic_t=4.0283e-06..6.3716e-06, ic_tm20_ua=6.3716, ic_tm10_ua=6.1992, ic_t0_ua=6.0256, ic_t10_ua=5.8508, ic_t20_ua=5.6746, ic_t27_ua=5.5506, ic_t30_ua=5.4972 and 11 more |
| slow, 1.08 V, -20 C | comparator_check | ran | none | trip=-3.125e-09, trip_offset_na=-3.125, dec_after_pos64_ns=2.35, dec_after_neg64_ns=10.093, dec_after_neg10u_ns=10.092, dec_after_pos4u_ns=2.35, in_rest=0.60543, in_pos4u=0.62211, in_neg10u=0.47636, in_rest_v=0.60543, in_hold_pos4u_mv=16.687, in_hold_neg10u_mv=-129.07, settled=0.53795..0.62051, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-1.3739e-06, idd_ua=1.3739, ipd3=-1.1068e-11, ipd4=-9.4973e-12, ipd5=-9.0673e-12, iin3=2.0005e-12, iin4=-5.2302e-12, iin5=-1.359e-10, pd_out_max=1.1116e-09, pd_idd_in_low_na=0.011068, pd_idd_in_mid_na=0.0094973, pd_idd_in_high_na=0.0090673, pd_iin_in_low_na=0.0020005, pd_iin_in_mid_na=0.0052302, pd_iin_in_high_na=0.1359 and 1 more |
| fast, 1.08 V, 110 C | ptat_check | ran | none | ifinal=9.5424e-06, t_start_us=0.52121, t_restart_1us_us=0.51322, t_restart_4us_us=0.51527, t_restart_50us_us=0.52121, restart_drift_pct=0, ifsb_end=9.5424e-06, t_start_ramp_us=0.98316, iinj_off=1.3199e-10, t_injector_na=0.13199, t_injector_ppm=110.66, ifs_load_ua=9.5424, idd_end=-2.6541e-05, iin_end=1.3105e-05, iib_end=1.1741e-06, iown_ua=2.7201, ib_ua=1.1741, idd_pd=-1.0491e-07, iin_pd=5.5291e-08, ifs_pd=3.5457e-08, iib_pd=2.8424e-09, ipd_na=104.91, ipd_own_na=11.317, ipd_ifs_na=35.457, ipd_in_na=55.291, ipd_ib_na=2.8424, ifsc=-9.5492e-06..-6.8291e-06, iinc=-1.3136e-05..-9.4011e-06, vgn=0.16391, vd2=0.27908 and 52 more |
| fast, 1.08 V, 110 C | ctat_check | ran | none | ifinal=4.7622e-06..4.7622e-06, t_restart_first_us=1.603, t_restart_1us_us=1.5993, t_restart_4us_us=1.6109, t_restart_50us_us=1.6014, restart_drift_pct=-0.00010499, ic_end=4.7622e-06, icore_end=7.2223e-07, idd_end=1.9768e-06, iinj=3.1328e-12, ipd=6.939e-09, ifspd=1.9221e-08, t_start_pd_us=1.6059, ic_ua=4.7622, icore_ua=0.72223, gain=6.5938, idd_ua=1.9768, injector_pct_of_core=0.00043376, ipd_na=6.939, ifs_pd_na=19.221, ic_ramp=4.7622e-06, t_start_ramp_us=2.2075, ic_t=4.7622e-06..7.6267e-06, ic_tm20_ua=7.6267, ic_tm10_ua=7.4149, ic_t0_ua=7.2015, ic_t10_ua=6.9865, ic_t20_ua=6.7701, ic_t27_ua=6.6177, ic_t30_ua=6.5521 and 11 more |
| fast, 1.08 V, 110 C | comparator_check | ran | none | trip=-3.125e-09, trip_offset_na=-3.125, dec_after_pos64_ns=1.75, dec_after_neg64_ns=12.231, dec_after_neg10u_ns=12.731, dec_after_pos4u_ns=1.75, in_rest=0.61365, in_pos4u=0.6256, in_neg10u=0.56891, in_rest_v=0.61365, in_hold_pos4u_mv=11.948, in_hold_neg10u_mv=-44.736, settled=0.60467..0.62015, in_step_crossings_up=1, in_step_crossings_down=0, idd_avg=-2.2899e-06, idd_ua=2.2899, ipd3=-3.6006e-08, ipd4=-6.858e-09, ipd5=-6.842e-09, iin3=2.9143e-08, iin4=-5.0235e-10, iin5=-1.7805e-08, pd_out_max=3.0055e-06, pd_idd_in_low_na=36.006, pd_idd_in_mid_na=6.858, pd_idd_in_high_na=6.842, pd_iin_in_low_na=29.143, pd_iin_in_mid_na=0.50235, pd_iin_in_high_na=17.805 and 1 more |
| slow, 1.32 V, -20 C | ptat_check | ran | none | ifinal=5.3809e-06, t_start_us=0.98448, t_restart_1us_us=1.0003, t_restart_4us_us=0.99494, t_restart_50us_us=1.0073, restart_drift_pct=0, ifsb_end=5.3809e-06, t_start_ramp_us=1.5845, iinj_off=8.8484e-16, t_injector_na=8.8484e-07, t_injector_ppm=0.0013155, ifs_load_ua=5.3809, idd_end=-1.4862e-05, iin_end=7.4071e-06, iib_end=6.6049e-07, iown_ua=1.4132, ib_ua=0.66049, idd_pd=-3.35e-11, iin_pd=9.3207e-12, ifs_pd=5.9452e-12, iib_pd=6.3595e-13, ipd_na=0.0335, ipd_own_na=0.017598, ipd_ifs_na=0.0059452, ipd_in_na=0.0093207, ipd_ib_na=0.00063595, ifsc=-7.5737e-06..-5.2702e-06, iinc=-1.0419e-05..-7.1331e-06, vgn=0.37579, vd2=0.4781 and 52 more |
| slow, 1.32 V, -20 C | ctat_check | ran | none | ifinal=6.287e-06, t_restart_first_us=0.9882, t_restart_1us_us=0.97883, t_restart_4us_us=0.97083, t_restart_50us_us=0.9722, restart_drift_pct=0, ic_end=6.287e-06, icore_end=9.4826e-07, idd_end=2.6765e-06, iinj=8.5547e-15, ipd=5.2008e-12, ifspd=7.9846e-12, t_start_pd_us=1.0061, ic_ua=6.287, icore_ua=0.94826, gain=6.63, idd_ua=2.6765, injector_pct_of_core=9.0214e-07, ipd_na=0.0052008, ifs_pd_na=0.0079846, ic_ramp=6.287e-06, t_start_ramp_us=1.7275, ic_t=3.9933e-06..6.287e-06, ic_tm20_ua=6.287, ic_tm10_ua=6.12, ic_t0_ua=5.9513, ic_t10_ua=5.7811, ic_t20_ua=5.6093, ic_t27_ua=5.4881, ic_t30_ua=5.4359 and 11 more |
| slow, 1.32 V, -20 C | comparator_check | ran | none | trip=-3.75e-10, trip_offset_na=-0.375, dec_after_pos64_ns=1.5714, dec_after_neg64_ns=18.087, dec_after_neg10u_ns=21.65, dec_after_pos4u_ns=1.5713, in_rest=0.62129, in_pos4u=0.62525, in_neg10u=0.61184, in_rest_v=0.62129, in_hold_pos4u_mv=3.9617, in_hold_neg10u_mv=-9.4496, settled=0.6178..0.62438, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-1.6882e-06, idd_ua=1.6882, ipd3=-2.2902e-11, ipd4=-2.0457e-11, ipd5=-1.9855e-11, iin3=3.0462e-12, iin4=-1.2914e-11, iin5=-4.1824e-10, pd_out_max=2.6094e-09, pd_idd_in_low_na=0.022902, pd_idd_in_mid_na=0.020457, pd_idd_in_high_na=0.019855, pd_iin_in_low_na=0.0030462, pd_iin_in_mid_na=0.012914, pd_iin_in_high_na=0.41824 and 1 more |
| slow, best-case passives, 1.08 V, -20 C | ptat_check | ran | none | ifinal=6.3073e-06, t_start_us=0.64568, t_restart_1us_us=0.63364, t_restart_4us_us=0.67236, t_restart_50us_us=0.62402, restart_drift_pct=0, ifsb_end=6.3073e-06, t_start_ramp_us=1.291, iinj_off=8.811e-16, t_injector_na=8.811e-07, t_injector_ppm=0.0011176, ifs_load_ua=6.3073, idd_end=-1.7395e-05, iin_end=8.651e-06, iib_end=7.7338e-07, iown_ua=1.6634, ib_ua=0.77338, idd_pd=-2.6644e-11, iin_pd=8.273e-12, ifs_pd=5.2818e-12, iib_pd=5.6678e-13, ipd_na=0.026644, ipd_own_na=0.012522, ipd_ifs_na=0.0052818, ipd_in_na=0.008273, ipd_ib_na=0.00056678, ifsc=-9.0944e-06..-6.2404e-06, iinc=-1.251e-05..-8.4695e-06, vgn=0.38059, vd2=0.45131 and 52 more |
| slow, best-case passives, 1.08 V, -20 C | ctat_check | ran | none | ifinal=7.6795e-06, t_restart_first_us=1.23, t_restart_1us_us=1.2188, t_restart_4us_us=1.2083, t_restart_50us_us=1.2096, restart_drift_pct=0, ic_end=7.6795e-06, icore_end=1.1454e-06, idd_end=3.0391e-06, iinj=3.9523e-14, ipd=2.4122e-12, ifspd=5.5272e-12, t_start_pd_us=1.226, ic_ua=7.6795, icore_ua=1.1454, gain=6.7045, idd_ua=3.0391, injector_pct_of_core=3.4505e-06, ipd_na=0.0024122, ifs_pd_na=0.0055272, ic_ramp=7.6795e-06, t_start_ramp_us=2.0525, ic_t=4.7764e-06..7.6795e-06, ic_tm20_ua=7.6795, ic_tm10_ua=7.4665, ic_t0_ua=7.2519, ic_t10_ua=7.0356, ic_t20_ua=6.8176, ic_t27_ua=6.6641, ic_t30_ua=6.598 and 11 more |
| slow, best-case passives, 1.08 V, -20 C | comparator_check | ran | none | trip=-3.125e-09, trip_offset_na=-3.125, dec_after_pos64_ns=2.35, dec_after_neg64_ns=10.093, dec_after_neg10u_ns=10.092, dec_after_pos4u_ns=2.35, in_rest=0.60543, in_pos4u=0.62211, in_neg10u=0.47636, in_rest_v=0.60543, in_hold_pos4u_mv=16.687, in_hold_neg10u_mv=-129.07, settled=0.53795..0.62051, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-1.3739e-06, idd_ua=1.3739, ipd3=-1.1068e-11, ipd4=-9.4973e-12, ipd5=-9.0673e-12, iin3=2.0005e-12, iin4=-5.2302e-12, iin5=-1.359e-10, pd_out_max=1.1116e-09, pd_idd_in_low_na=0.011068, pd_idd_in_mid_na=0.0094973, pd_idd_in_high_na=0.0090673, pd_iin_in_low_na=0.0020005, pd_iin_in_mid_na=0.0052302, pd_iin_in_high_na=0.1359 and 1 more |
| fast, worst-case passives, 1.32 V, 110 C | ptat_check | ran | none | ifinal=7.9148e-06, t_start_us=0.59733, t_restart_1us_us=0.59406, t_restart_4us_us=0.59725, t_restart_50us_us=0.59733, restart_drift_pct=0, ifsb_end=7.9148e-06, t_start_ramp_us=1.1458, iinj_off=1.3207e-10, t_injector_na=0.13207, t_injector_ppm=133.49, ifs_load_ua=7.9148, idd_end=-2.2088e-05, iin_end=1.0889e-05, iib_end=9.7539e-07, iown_ua=2.3088, ib_ua=0.97539, idd_pd=-1.1504e-07, iin_pd=6.0804e-08, ifs_pd=3.9071e-08, iib_pd=3.1965e-09, ipd_na=115.04, ipd_own_na=11.967, ipd_ifs_na=39.071, ipd_in_na=60.804, ipd_ib_na=3.1965, ifsc=-7.8837e-06..-5.6397e-06, iinc=-1.0846e-05..-7.764e-06, vgn=0.15588, vd2=0.27817 and 52 more |
| fast, worst-case passives, 1.32 V, 110 C | ctat_check | ran | none | ifinal=3.9892e-06..3.9892e-06, t_restart_first_us=1.7082, t_restart_1us_us=1.6994, t_restart_4us_us=1.7026, t_restart_50us_us=1.6994, restart_drift_pct=-0.00012534, ic_end=3.9892e-06, icore_end=6.0821e-07, idd_end=1.7895e-06, iinj=3.4321e-12, ipd=7.5753e-09, ifspd=1.9406e-08, t_start_pd_us=1.6856, ic_ua=3.9892, icore_ua=0.60821, gain=6.559, idd_ua=1.7895, injector_pct_of_core=0.0005643, ipd_na=7.5753, ifs_pd_na=19.406, ic_ramp=3.9892e-06, t_start_ramp_us=2.2275, ic_t=3.9892e-06..6.2472e-06, ic_tm20_ua=6.2472, ic_tm10_ua=6.0812, ic_t0_ua=5.9138, ic_t10_ua=5.7448, ic_t20_ua=5.5744, ic_t27_ua=5.4543, ic_t30_ua=5.4026 and 11 more |
| fast, worst-case passives, 1.32 V, 110 C | comparator_check | ran | none | trip=-3.7503e-10, trip_offset_na=-0.37503, dec_after_pos64_ns=23.196, dec_after_neg64_ns=12.197, dec_after_neg10u_ns=12.697, dec_after_pos4u_ns=23.696, in_rest=0.61734, in_pos4u=0.62851, in_neg10u=0.61004, in_rest_v=0.61734, in_hold_pos4u_mv=11.167, in_hold_neg10u_mv=-7.3016, settled=0.6138..0.62262, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-2.9103e-06, idd_ua=2.9103, ipd3=-4.087e-08, ipd4=-7.3186e-09, ipd5=-7.297e-09, iin3=3.3552e-08, iin4=-8.8017e-10, iin5=-2.7354e-08, pd_out_max=2.5078e-06, pd_idd_in_low_na=40.87, pd_idd_in_mid_na=7.3186, pd_idd_in_high_na=7.297, pd_iin_in_low_na=33.552, pd_iin_in_mid_na=0.88018, pd_iin_in_high_na=27.354 and 1 more |
