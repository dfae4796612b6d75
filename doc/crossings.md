# Corner crossings

Written by `make crossings` (benches/crossings.py), from `signoff sim` runs of each block's own
benches at the crossings of the specification's ranges, with vddd equal to vdd. The blocks are
schematic and the DAC array is extracted from its layout.
Rows are judged as at the corners; a missed row or a failed run is listed in signoff/pending
or mended.

| crossing | bench | run | rows | figures |
|---|---|---|---|---|
| slow, 1.08 V, -20 C | ptat_check | ran | none | ifinal=5.2254e-06, t_start_us=0.69469, t_restart_1us_us=0.77852, t_restart_4us_us=0.79238, t_restart_50us_us=0.76867, restart_drift_pct=0, ifsb_end=5.2254e-06, t_start_ramp_us=1.3554, iinj_off=8.8175e-16, t_injector_na=8.8175e-07, t_injector_ppm=0.0013499, ifs_load_ua=5.2254, idd_end=-1.4419e-05, iin_end=7.179e-06, iib_end=6.405e-07, iown_ua=1.3745, ib_ua=0.6405, idd_pd=-2.6563e-11, iin_pd=8.2747e-12, ifs_pd=5.2826e-12, iib_pd=5.6734e-13, ipd_na=0.026563, ipd_own_na=0.012439, ipd_ifs_na=0.0052826, ipd_in_na=0.0082747, ipd_ib_na=0.00056734, ifsc=-7.4929e-06..-5.1658e-06, iinc=-1.0308e-05..-7.0045e-06, vgn=0.37528, vd2=0.45414 and 53 more |
| slow, 1.08 V, -20 C | ctat_check | ran | none | ifinal=6.2198e-06, t_restart_first_us=1.2864, t_restart_1us_us=1.2685, t_restart_4us_us=1.2783, t_restart_50us_us=1.2732, restart_drift_pct=0, ic_end=6.2198e-06, icore_end=9.4974e-07, idd_end=2.5669e-06, iinj=2.5715e-14, ipd=5.0058e-12, ifspd=7.2961e-12, t_start_pd_us=1.286, ic_ua=6.2198, icore_ua=0.94974, gain=6.5489, idd_ua=2.5669, injector_pct_of_core=2.7076e-06, ipd_na=0.0050058, ifs_pd_na=0.0072961, ic_ramp=6.2198e-06, t_start_ramp_us=2.1225, ic_t=3.9936e-06..6.2198e-06, ic_tm20_ua=6.2198, ic_tm10_ua=6.0597, ic_t0_ua=5.8976, ic_t10_ua=5.7338, ic_t20_ua=5.5681, ic_t27_ua=5.451, ic_t30_ua=5.4006 and 12 more |
| slow, 1.08 V, -20 C | comparator_check | ran | none | trip=-3.125e-09, trip_offset_na=-3.125, dec_after_pos64_ns=3.4043, dec_after_neg64_ns=11.619, dec_after_neg10u_ns=11.619, dec_after_pos4u_ns=3.4043, in_rest=0.60543, in_pos4u=0.62211, in_neg10u=0.47636, in_rest_v=0.60543, in_hold_pos4u_mv=16.688, in_hold_neg10u_mv=-129.06, settled=0.53795..0.62051, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-1.3884e-06, idd_ua=1.3884, ipd3=-1.5284e-11, ipd4=-1.3713e-11, ipd5=-1.3286e-11, iin3=2.0005e-12, iin4=-5.2302e-12, iin5=-1.359e-10, pd_out_max=1.1116e-09, pd_idd_in_low_na=0.015284, pd_idd_in_mid_na=0.013713, pd_idd_in_high_na=0.013286, pd_iin_in_low_na=0.0020005, pd_iin_in_mid_na=0.0052302, pd_iin_in_high_na=0.1359 and 2 more |
| slow, 1.08 V, -20 C | stab | ran | ptat_stability met (11.61 dB (at least 6) at ss_cold); ctat_stability met (80.91 deg (at least 45) at ss_cold); gref_stability met (53.62 deg (at least 45) at ss_cold) | ptat_gain_margin_db=11.61, ptat_ip_ua=0.6527, ctat_phase_margin_deg=80.91, ctat_gain_db=61.83, ctat_unity_mhz=1.294, gref_bank_margin_deg=53.62, gref_bank_unity_mhz=2.38, gref_full_margin_deg=69.93, gref_full_unity_mhz=1.414, gref_phase_margin_deg=53.62, cpu_s=14.4 |
| slow, 1.08 V, -20 C | cmp_loop | ran | comparator_loop_stability met (84.01 deg (at least 45) at ss_cold) | margin_code0_deg=180, gain_code0_db=-12.11, unity_code0_mhz=0, margin_code384_deg=84.01, gain_code384_db=29.41, unity_code384_mhz=2.776, margin_code511_deg=86.74, gain_code511_db=30.23, unity_code511_mhz=2.687, phase_margin_deg=84.01, cpu_s=16.5 |
| slow, 1.08 V, -20 C | sleep | ran | powerdown_current met (0.132076 nA (at most 100) at ss_cold) | iptat=-4.9491e-12, ictat=-2.0767e-11, icmp=1.3649e-12, idac=-9.6527e-11, iref=-1.1198e-11, cmp_level=1.6706e-05, v_sum=0.33085, v_dref=9.2802e-08, v_ib=1.08, ipd_ptat_na=0.0049491, ipd_ctat_na=0.020767, ipd_cmp_na=-0.0013649, ipd_dac_na=0.096527, ipd_ref_na=0.011198, ipd_na=0.13208, cmp_out_mv=0.016706, sum_v=0.33085, dref_v=9.2802e-08, ib_v=1.08, cpu_s=6.5 |
| slow, 1.08 V, -20 C | leak | ran | dac_off_leakage met (0.00217453 LSB (at most 0.25) at ss_cold) | off=-4.8553e-11, full=1.141e-05, ifs=-5.2574e-06, ifsc=-6.2297e-06, off_lsb=0.0021745, off_pa=-48.553, lsb_na=22.328, iu_na=22.436, cpu_s=9.9 |
| fast, 1.08 V, 110 C | ptat_check | ran | none | ifinal=9.5424e-06, t_start_us=0.52121, t_restart_1us_us=0.51322, t_restart_4us_us=0.51527, t_restart_50us_us=0.52121, restart_drift_pct=0, ifsb_end=9.5424e-06, t_start_ramp_us=0.96316, iinj_off=1.3199e-10, t_injector_na=0.13199, t_injector_ppm=110.66, ifs_load_ua=9.5424, idd_end=-2.6541e-05, iin_end=1.3105e-05, iib_end=1.1741e-06, iown_ua=2.7201, ib_ua=1.1741, idd_pd=-1.0491e-07, iin_pd=5.5291e-08, ifs_pd=3.5457e-08, iib_pd=2.8424e-09, ipd_na=104.91, ipd_own_na=11.317, ipd_ifs_na=35.457, ipd_in_na=55.291, ipd_ib_na=2.8424, ifsc=-9.5492e-06..-6.8291e-06, iinc=-1.3136e-05..-9.4011e-06, vgn=0.16391, vd2=0.27908 and 53 more |
| fast, 1.08 V, 110 C | ctat_check | ran | none | ifinal=4.756e-06..4.756e-06, t_restart_first_us=1.8907, t_restart_1us_us=1.9014, t_restart_4us_us=1.9006, t_restart_50us_us=1.9005, restart_drift_pct=-0.00010513, ic_end=4.756e-06, icore_end=7.2459e-07, idd_end=2.0005e-06, iinj=3.1048e-12, ipd=7.817e-09, ifspd=1.966e-08, t_start_pd_us=1.895, ic_ua=4.756, icore_ua=0.72459, gain=6.5637, idd_ua=2.0006, injector_pct_of_core=0.00042848, ipd_na=7.817, ifs_pd_na=19.66, ic_ramp=4.756e-06, t_start_ramp_us=2.5275, ic_t=4.7559e-06..7.5096e-06, ic_tm20_ua=7.5096, ic_tm10_ua=7.3096, ic_t0_ua=7.1075, ic_t10_ua=6.9033, ic_t20_ua=6.6969, ic_t27_ua=6.5512, ic_t30_ua=6.4885 and 12 more |
| fast, 1.08 V, 110 C | comparator_check | ran | none | trip=-3.125e-09, trip_offset_na=-3.125, dec_after_pos64_ns=2.7238, dec_after_neg64_ns=13.677, dec_after_neg10u_ns=14.177, dec_after_pos4u_ns=2.7237, in_rest=0.61364, in_pos4u=0.6256, in_neg10u=0.56891, in_rest_v=0.61364, in_hold_pos4u_mv=11.953, in_hold_neg10u_mv=-44.731, settled=0.60467..0.62015, in_step_crossings_up=1, in_step_crossings_down=0, idd_avg=-2.316e-06, idd_ua=2.316, ipd3=-3.6789e-08, ipd4=-7.6405e-09, ipd5=-7.6245e-09, iin3=2.9143e-08, iin4=-5.0235e-10, iin5=-1.7805e-08, pd_out_max=3.0055e-06, pd_idd_in_low_na=36.789, pd_idd_in_mid_na=7.6406, pd_idd_in_high_na=7.6245, pd_iin_in_low_na=29.143, pd_iin_in_mid_na=0.50235, pd_iin_in_high_na=17.805 and 2 more |
| fast, 1.08 V, 110 C | stab | ran | ptat_stability met (10.56 dB (at least 6) at ff_hot vdd=1.08 vddd=1.08); ctat_stability met (55.49 deg (at least 45) at ff_hot vdd=1.08 vddd=1.08); gref_stability met (55.33 deg (at least 45) at ff_hot vdd=1.08 vddd=1.08) | ptat_gain_margin_db=10.56, ptat_ip_ua=1.189, ctat_phase_margin_deg=55.49, ctat_gain_db=54.83, ctat_unity_mhz=0.7316, gref_bank_margin_deg=55.33, gref_bank_unity_mhz=1.951, gref_full_margin_deg=69.24, gref_full_unity_mhz=1.163, gref_phase_margin_deg=55.33, cpu_s=10.2 |
| fast, 1.08 V, 110 C | cmp_loop | ran | comparator_loop_stability met (70.12 deg (at least 45) at ff_hot vdd=1.08 vddd=1.08) | margin_code0_deg=180, gain_code0_db=-4.847, unity_code0_mhz=0, margin_code384_deg=122.3, gain_code384_db=4.032, unity_code384_mhz=1.884, margin_code511_deg=70.12, gain_code511_db=24.37, unity_code511_mhz=2.032, phase_margin_deg=70.12, cpu_s=32.1 |
| fast, 1.08 V, 110 C | sleep | ran | powerdown_current met (76.4676 nA (at most 100) at ff_hot vdd=1.08 vddd=1.08) | iptat=-1.1318e-08, ictat=-7.8209e-09, icmp=-2.3206e-08, idac=-2.3616e-08, iref=-1.0507e-08, cmp_level=1.8751e-05, v_sum=0.032635, v_dref=7.0733e-05, v_ib=1.08, ipd_ptat_na=11.318, ipd_ctat_na=7.8209, ipd_cmp_na=23.206, ipd_dac_na=23.616, ipd_ref_na=10.507, ipd_na=76.468, cmp_out_mv=0.018751, sum_v=0.032635, dref_v=7.0732e-05, ib_v=1.08, cpu_s=6.5 |
| fast, 1.08 V, 110 C | leak | ran | dac_off_leakage met (0.0613539 LSB (at most 0.25) at ff_hot vdd=1.08 vddd=1.08) | off=1.7342e-09, full=1.4443e-05, ifs=-9.5116e-06, ifsc=-4.7477e-06, off_lsb=0.061354, off_pa=1734.2, lsb_na=28.265, iu_na=27.85, cpu_s=7.3 |
| slow, 1.32 V, -20 C | ptat_check | ran | none | ifinal=5.3809e-06..5.3809e-06, t_start_us=0.9846, t_restart_1us_us=1.0003, t_restart_4us_us=0.99493, t_restart_50us_us=1.0073, restart_drift_pct=0, ifsb_end=5.3809e-06, t_start_ramp_us=1.5846, iinj_off=8.8484e-16, t_injector_na=8.8484e-07, t_injector_ppm=0.0013155, ifs_load_ua=5.3809, idd_end=-1.4862e-05, iin_end=7.4071e-06, iib_end=6.6049e-07, iown_ua=1.4132, ib_ua=0.66049, idd_pd=-3.3515e-11, iin_pd=9.3206e-12, ifs_pd=5.9452e-12, iib_pd=6.3594e-13, ipd_na=0.033515, ipd_own_na=0.017613, ipd_ifs_na=0.0059452, ipd_in_na=0.0093206, ipd_ib_na=0.00063594, ifsc=-7.5737e-06..-5.2702e-06, iinc=-1.0419e-05..-7.1331e-06, vgn=0.37579, vd2=0.4781 and 53 more |
| slow, 1.32 V, -20 C | ctat_check | ran | none | ifinal=6.2079e-06, t_restart_first_us=0.96298, t_restart_1us_us=0.9695, t_restart_4us_us=0.96829, t_restart_50us_us=0.96754, restart_drift_pct=0, ic_end=6.2079e-06, icore_end=9.4995e-07, idd_end=2.7076e-06, iinj=8.2767e-15, ipd=1.1422e-11, ifspd=1.1923e-11, t_start_pd_us=0.97152, ic_ua=6.2079, icore_ua=0.94995, gain=6.535, idd_ua=2.7076, injector_pct_of_core=8.7128e-07, ipd_na=0.011422, ifs_pd_na=0.011923, ic_ramp=6.2079e-06, t_start_ramp_us=1.7125, ic_t=3.9888e-06..6.2079e-06, ic_tm20_ua=6.2079, ic_tm10_ua=6.0486, ic_t0_ua=5.8875, ic_t10_ua=5.7243, ic_t20_ua=5.5594, ic_t27_ua=5.4428, ic_t30_ua=5.3925 and 12 more |
| slow, 1.32 V, -20 C | comparator_check | ran | none | trip=-3.75e-10, trip_offset_na=-0.375, dec_after_pos64_ns=2.3321, dec_after_neg64_ns=17.225, dec_after_neg10u_ns=19.726, dec_after_pos4u_ns=2.3319, in_rest=0.62129, in_pos4u=0.62525, in_neg10u=0.61184, in_rest_v=0.62129, in_hold_pos4u_mv=3.9639, in_hold_neg10u_mv=-9.4474, settled=0.6178..0.62438, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-1.6613e-06, idd_ua=1.6613, ipd3=-3.3173e-11, ipd4=-3.0726e-11, ipd5=-3.0126e-11, iin3=3.0462e-12, iin4=-1.2914e-11, iin5=-4.1824e-10, pd_out_max=2.6094e-09, pd_idd_in_low_na=0.033173, pd_idd_in_mid_na=0.030726, pd_idd_in_high_na=0.030126, pd_iin_in_low_na=0.0030462, pd_iin_in_mid_na=0.012914, pd_iin_in_high_na=0.41824 and 2 more |
| slow, 1.32 V, -20 C | stab | ran | ptat_stability met (11.32 dB (at least 6) at ss_cold vdd=1.32 vddd=1.32); ctat_stability met (76.74 deg (at least 45) at ss_cold vdd=1.32 vddd=1.32); gref_stability met (50.15 deg (at least 45) at ss_cold vdd=1.32 vddd=1.32) | ptat_gain_margin_db=11.32, ptat_ip_ua=0.667, ctat_phase_margin_deg=76.74, ctat_gain_db=62.2, ctat_unity_mhz=1.369, gref_bank_margin_deg=50.15, gref_bank_unity_mhz=2.724, gref_full_margin_deg=68.08, gref_full_unity_mhz=1.607, gref_phase_margin_deg=50.15, cpu_s=14 |
| slow, 1.32 V, -20 C | cmp_loop | failed | none | cmp_loop ss_cold vdd=1.32 vddd=1.32: the command of bench cmp_loop exited with 1: RuntimeError: ngspice failed in /work/main/build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/code0.sp; see build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/command.log row comparator_loop_stability, not measured: 1 of 1 runs gave no value: at ss_cold vdd=1.32 vddd=1.32, the command of bench cmp_loop exited with 1: RuntimeError: ngspice failed in /work/main/build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/code0.sp; see build/crossings/cmp_loop.2/spec/cmp_loop/ss_cold_vdd_1.32_vddd_1.32/command.log Not a sign-off. Schematic of ptat, ctat, dac_switch, dac_ref, comparator; runs in build/crossings/cmp_loop.2/spec |
| slow, 1.32 V, -20 C | sleep | ran | powerdown_current met (0.276618 nA (at most 100) at ss_cold vdd=1.32 vddd=1.32) | iptat=-1.0214e-11, ictat=-2.8593e-11, icmp=-2.441e-11, idac=-1.8865e-10, iref=-2.4749e-11, cmp_level=1.3225e-05, v_sum=0.40725, v_dref=1.1657e-07, v_ib=1.32, ipd_ptat_na=0.010214, ipd_ctat_na=0.028593, ipd_cmp_na=0.02441, ipd_dac_na=0.18865, ipd_ref_na=0.024749, ipd_na=0.27662, cmp_out_mv=0.013225, sum_v=0.40725, dref_v=1.1657e-07, ib_v=1.32, cpu_s=6.5 |
| slow, 1.32 V, -20 C | leak | ran | dac_off_leakage met (0.00158814 LSB (at most 0.25) at ss_cold vdd=1.32 vddd=1.32) | off=3.6371e-11, full=1.1703e-05, ifs=-5.4014e-06, ifsc=-6.214e-06, off_lsb=0.0015881, off_pa=36.371, lsb_na=22.902, iu_na=22.686, cpu_s=9.1 |
| slow, best-case passives, 1.08 V, -20 C | ptat_check | ran | none | ifinal=6.3073e-06, t_start_us=0.64548, t_restart_1us_us=0.63364, t_restart_4us_us=0.67234, t_restart_50us_us=0.62423, restart_drift_pct=0, ifsb_end=6.3073e-06, t_start_ramp_us=1.2909, iinj_off=8.811e-16, t_injector_na=8.811e-07, t_injector_ppm=0.0011176, ifs_load_ua=6.3073, idd_end=-1.7395e-05, iin_end=8.651e-06, iib_end=7.7338e-07, iown_ua=1.6634, ib_ua=0.77338, idd_pd=-2.6633e-11, iin_pd=8.273e-12, ifs_pd=5.2819e-12, iib_pd=5.6678e-13, ipd_na=0.026633, ipd_own_na=0.012512, ipd_ifs_na=0.0052819, ipd_in_na=0.008273, ipd_ib_na=0.00056678, ifsc=-9.0944e-06..-6.2404e-06, iinc=-1.251e-05..-8.4695e-06, vgn=0.38059, vd2=0.45131 and 53 more |
| slow, best-case passives, 1.08 V, -20 C | ctat_check | ran | none | ifinal=7.5073e-06, t_restart_first_us=1.1867, t_restart_1us_us=1.1623, t_restart_4us_us=1.179, t_restart_50us_us=1.1844, restart_drift_pct=0, ic_end=7.5073e-06, icore_end=1.1472e-06, idd_end=3.0621e-06, iinj=4.0624e-14, ipd=5.0214e-12, ifspd=7.2876e-12, t_start_pd_us=1.196, ic_ua=7.5073, icore_ua=1.1472, gain=6.5442, idd_ua=3.0621, injector_pct_of_core=3.5413e-06, ipd_na=0.0050214, ifs_pd_na=0.0072876, ic_ramp=7.5073e-06, t_start_ramp_us=2.0375, ic_t=4.7364e-06..7.5073e-06, ic_tm20_ua=7.5073, ic_tm10_ua=7.3078, ic_t0_ua=7.106, ic_t10_ua=6.9019, ic_t20_ua=6.6956, ic_t27_ua=6.5499, ic_t30_ua=6.4871 and 12 more |
| slow, best-case passives, 1.08 V, -20 C | comparator_check | ran | none | trip=-3.125e-09, trip_offset_na=-3.125, dec_after_pos64_ns=3.4043, dec_after_neg64_ns=11.619, dec_after_neg10u_ns=11.619, dec_after_pos4u_ns=3.4043, in_rest=0.60543, in_pos4u=0.62211, in_neg10u=0.47636, in_rest_v=0.60543, in_hold_pos4u_mv=16.688, in_hold_neg10u_mv=-129.06, settled=0.53795..0.62051, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-1.3884e-06, idd_ua=1.3884, ipd3=-1.5284e-11, ipd4=-1.3713e-11, ipd5=-1.3286e-11, iin3=2.0005e-12, iin4=-5.2302e-12, iin5=-1.359e-10, pd_out_max=1.1116e-09, pd_idd_in_low_na=0.015284, pd_idd_in_mid_na=0.013713, pd_idd_in_high_na=0.013286, pd_iin_in_low_na=0.0020005, pd_iin_in_mid_na=0.0052302, pd_iin_in_high_na=0.1359 and 2 more |
| slow, best-case passives, 1.08 V, -20 C | stab | failed | none | row ctat_stability, not measured: 1 of 1 runs gave no value: at ss_bcs, the command of bench stab exited with 1: RuntimeError: ngspice failed in /work/main/build/crossings/stab.3/spec/stab/ss_bcs/settle.sp; see build/crossings/stab.3/spec/stab/ss_bcs/command.log row gref_stability, not measured: 1 of 1 runs gave no value: at ss_bcs, the command of bench stab exited with 1: RuntimeError: ngspice failed in /work/main/build/crossings/stab.3/spec/stab/ss_bcs/settle.sp; see build/crossings/stab.3/spec/stab/ss_bcs/command.log Not a sign-off. Schematic of ptat, ctat, dac_switch, dac_ref; runs in build/crossings/stab.3/spec |
| slow, best-case passives, 1.08 V, -20 C | cmp_loop | ran | comparator_loop_stability met (84.71 deg (at least 45) at ss_bcs) | margin_code0_deg=180, gain_code0_db=-14.18, unity_code0_mhz=0, margin_code384_deg=84.71, gain_code384_db=27.14, unity_code384_mhz=3.086, margin_code511_deg=87.09, gain_code511_db=28.72, unity_code511_mhz=3.015, phase_margin_deg=84.71, cpu_s=14.1 |
| slow, best-case passives, 1.08 V, -20 C | sleep | ran | powerdown_current met (0.132087 nA (at most 100) at ss_bcs) | iptat=-4.9493e-12, ictat=-2.0771e-11, icmp=1.3648e-12, idac=-9.6538e-11, iref=-1.1194e-11, cmp_level=1.6707e-05, v_sum=0.33085, v_dref=9.2756e-08, v_ib=1.08, ipd_ptat_na=0.0049493, ipd_ctat_na=0.020771, ipd_cmp_na=-0.0013648, ipd_dac_na=0.096538, ipd_ref_na=0.011194, ipd_na=0.13209, cmp_out_mv=0.016707, sum_v=0.33085, dref_v=9.2756e-08, ib_v=1.08, cpu_s=7.1 |
| slow, best-case passives, 1.08 V, -20 C | leak | ran | dac_off_leakage met (0.00215734 LSB (at most 0.25) at ss_bcs) | off=-5.7972e-11, full=1.3732e-05, ifs=-6.3427e-06, ifsc=-7.5191e-06, off_lsb=0.0021573, off_pa=-57.972, lsb_na=26.872, iu_na=27.074, cpu_s=10.3 |
| fast, worst-case passives, 1.32 V, 110 C | ptat_check | ran | none | ifinal=7.9148e-06, t_start_us=0.59733, t_restart_1us_us=0.59406, t_restart_4us_us=0.59725, t_restart_50us_us=0.59733, restart_drift_pct=0, ifsb_end=7.9148e-06, t_start_ramp_us=1.1458, iinj_off=1.3207e-10, t_injector_na=0.13207, t_injector_ppm=133.49, ifs_load_ua=7.9148, idd_end=-2.2088e-05, iin_end=1.0889e-05, iib_end=9.7539e-07, iown_ua=2.3088, ib_ua=0.97539, idd_pd=-1.1504e-07, iin_pd=6.0804e-08, ifs_pd=3.9071e-08, iib_pd=3.1965e-09, ipd_na=115.04, ipd_own_na=11.967, ipd_ifs_na=39.071, ipd_in_na=60.804, ipd_ib_na=3.1965, ifsc=-7.8837e-06..-5.6397e-06, iinc=-1.0846e-05..-7.764e-06, vgn=0.15588, vd2=0.27817 and 53 more |
| fast, worst-case passives, 1.32 V, 110 C | ctat_check | ran | none | ifinal=4.009e-06..4.009e-06, t_restart_first_us=1.4167, t_restart_1us_us=1.3961, t_restart_4us_us=1.3967, t_restart_50us_us=1.4166, restart_drift_pct=-0.00014966, ic_end=4.009e-06, icore_end=6.1032e-07, idd_end=1.8136e-06, iinj=3.5978e-12, ipd=8.701e-09, ifspd=1.9922e-08, t_start_pd_us=1.3961, ic_ua=4.009, icore_ua=0.61032, gain=6.5687, idd_ua=1.8136, injector_pct_of_core=0.0005895, ipd_na=8.701, ifs_pd_na=19.922, ic_ramp=4.009e-06, t_start_ramp_us=2.2275, ic_t=4.009e-06..6.2096e-06, ic_tm20_ua=6.2096, ic_tm10_ua=6.0502, ic_t0_ua=5.8888, ic_t10_ua=5.7257, ic_t20_ua=5.5608, ic_t27_ua=5.4444, ic_t30_ua=5.3942 and 12 more |
| fast, worst-case passives, 1.32 V, 110 C | comparator_check | ran | none | trip=-3.7503e-10, trip_offset_na=-0.37503, dec_after_pos64_ns=2.3135, dec_after_neg64_ns=12.912, dec_after_neg10u_ns=13.411, dec_after_pos4u_ns=23.411, in_rest=0.61734, in_pos4u=0.62851, in_neg10u=0.61004, in_rest_v=0.61734, in_hold_pos4u_mv=11.169, in_hold_neg10u_mv=-7.3003, settled=0.6138..0.62262, in_step_crossings_up=1, in_step_crossings_down=1, idd_avg=-2.9441e-06, idd_ua=2.9441, ipd3=-4.175e-08, ipd4=-8.1991e-09, ipd5=-8.1774e-09, iin3=3.3552e-08, iin4=-8.8017e-10, iin5=-2.7354e-08, pd_out_max=2.5078e-06, pd_idd_in_low_na=41.75, pd_idd_in_mid_na=8.1991, pd_idd_in_high_na=8.1774, pd_iin_in_low_na=33.552, pd_iin_in_mid_na=0.88018, pd_iin_in_high_na=27.354 and 2 more |
| fast, worst-case passives, 1.32 V, 110 C | stab | ran | ptat_stability met (10.6 dB (at least 6) at ff_wcs); ctat_stability met (58.26 deg (at least 45) at ff_wcs); gref_stability met (51.13 deg (at least 45) at ff_wcs) | ptat_gain_margin_db=10.6, ptat_ip_ua=0.9818, ctat_phase_margin_deg=58.26, ctat_gain_db=54.22, ctat_unity_mhz=0.579, gref_bank_margin_deg=51.13, gref_bank_unity_mhz=1.965, gref_full_margin_deg=66.4, gref_full_unity_mhz=1.164, gref_phase_margin_deg=51.13, cpu_s=11.2 |
| fast, worst-case passives, 1.32 V, 110 C | cmp_loop | ran | comparator_loop_stability met (83.32 deg (at least 45) at ff_wcs) | margin_code0_deg=87.83, gain_code0_db=29.3, unity_code0_mhz=2.703, margin_code384_deg=83.32, gain_code384_db=30.48, unity_code384_mhz=2.592, margin_code511_deg=84.26, gain_code511_db=21.24, unity_code511_mhz=2.18, phase_margin_deg=83.32, cpu_s=33 |
| fast, worst-case passives, 1.32 V, 110 C | sleep | ran | powerdown_current met (83.4841 nA (at most 100) at ff_wcs) | iptat=-1.1968e-08, ictat=-8.7052e-09, icmp=-2.4706e-08, idac=-2.6994e-08, iref=-1.111e-08, cmp_level=2.0462e-05, v_sum=0.036535, v_dref=6.1687e-05, v_ib=1.32, ipd_ptat_na=11.968, ipd_ctat_na=8.7052, ipd_cmp_na=24.706, ipd_dac_na=26.994, ipd_ref_na=11.11, ipd_na=83.484, cmp_out_mv=0.020462, sum_v=0.036535, dref_v=6.1687e-05, ib_v=1.32, cpu_s=6.9 |
| fast, worst-case passives, 1.32 V, 110 C | leak | ran | dac_off_leakage met (0.0862752 LSB (at most 0.25) at ff_wcs) | off=2.0579e-09, full=1.2189e-05, ifs=-7.893e-06, ifsc=-4.0043e-06, off_lsb=0.086275, off_pa=2057.9, lsb_na=23.852, iu_na=23.237, cpu_s=7.2 |
| fast, 1.08 V | sweep | ran | conversion_tt met (-1 C (at least -2.5, at most 2.5) at ff_hot vdd=1.08 vddd=1.08); temp_error met (-1 C (at least -2.5, at most 2.5) at ff_hot vdd=1.08 vddd=1.08); monotonic met (0 steps (at most 0) at ff_hot vdd=1.08 vddd=1.08) | code_m20=333, code_m10=343, code_0=353, code_10=362, code_20=372, code_30=382, code_40=392, code_50=402, code_60=412, code_70=422, code_80=432, code_90=443, code_100=453, code_110=463, err_c=-1, code_falls=0, restarted_decks=0, cpu_s=438.4 |
| slow, 1.32 V | sweep | ran | conversion_tt met (1.3725 C (at least -2.5, at most 2.5) at ss_cold vdd=1.32 vddd=1.32); temp_error met (1.3725 C (at least -2.5, at most 2.5) at ss_cold vdd=1.32 vddd=1.32); monotonic met (0 steps (at most 0) at ss_cold vdd=1.32 vddd=1.32) | code_m20=323, code_m10=332, code_0=342, code_10=352, code_20=362, code_30=372, code_40=382, code_50=392, code_60=402, code_70=412, code_80=423, code_90=433, code_100=444, code_110=454, err_c=1.3725, code_falls=0, restarted_decks=0, cpu_s=503.7 |
| slow, best-case passives, 1.08 V | sweep | ran | conversion_tt missed (2.7273 C (at least -2.5, at most 2.5) at ss_bcs); temp_error missed (2.7273 C (at least -2.5, at most 2.5) at ss_bcs); monotonic met (0 steps (at most 0) at ss_bcs) | code_m20=325, code_m10=336, code_0=346, code_10=357, code_20=368, code_30=378, code_40=389, code_50=401, code_60=412, code_70=422, code_80=434, code_90=448, code_100=456, code_110=469, err_c=2.7273, code_falls=0, restarted_decks=0, cpu_s=481.2 |
| fast, worst-case passives, 1.32 V | sweep | ran | conversion_tt met (-0.9278 C (at least -2.5, at most 2.5) at ff_wcs); temp_error met (-0.9278 C (at least -2.5, at most 2.5) at ff_wcs); monotonic met (0 steps (at most 0) at ff_wcs) | code_m20=327, code_m10=336, code_0=346, code_10=355, code_20=365, code_30=375, code_40=384, code_50=394, code_60=404, code_70=413, code_80=423, code_90=433, code_100=443, code_110=453, err_c=-0.9278, code_falls=0, restarted_decks=0, cpu_s=488.5 |

## Supply

Conversions at typical with the supply at each end (`conversion_27`, the sweep deck at 20, 27 and
30 C), and the real-number model fitted to block runs at 1.2 V (`model_blocks`) converting at
27 C on the same supplies.

| supply (V) | code at 20 C | code at 27 C | code at 30 C | model at 27 C | model - transistor |
|---|---|---|---|---|---|
| 1.08 | 373 | 380 | 383 | 376 | -4 |
| 1.2 | 370 | 377 | 380 | 377 | +0 |
| 1.32 | 368 | 375 | 378 | 379 | +4 |

The 27 C code moves -20.8 LSB/V across the supply. Its furthest end lies +3 LSB from 1.2 V, which is +3.00 C at the code's slope of 1.00 LSB/C. The model's worst difference is -4 LSB.
