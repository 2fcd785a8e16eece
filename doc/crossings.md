# Pecarry at the crossings

`make crossings` generated this page from what `signoff sim` printed, and it is not edited by hand. Run the target again after a change to the circuits.

The crossings are corners outside the three locked ones (tt, ss_cold and ff_hot). CI also runs ss_cold_low, the project's own fourth corner, and the others run only here. In a corner's name, 1v62 is the 1.62 V supply, and a closing _low or _high is the corner of the resistors and capacitors (both low or both high). Each table below holds one corner, and each line names its bench in the Run column. Every figure was made by `signoff sim benches/crossings.toml BENCH --corner CORNER` on commit 7a09f15. Runs of linearity used `--samples 0`, that is the nominal die without mismatch. Limit and Status are given where signoff judged a row at that corner, as signoff printed them. The LSB core runs from its extracted layout and every other block from its schematic, and signoff calls such a run "on the schematic" while any block is one.

4 of the 32 runs failed or printed no figure, and 4 of the 48 rows missed the limit or gave no value.

## ff_hot_1v62_high

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| function | function_tt | 0.0987732 LSB | at most 1 | met on the schematic |
| function | function | 0.0987732 LSB | at most 1 | met on the schematic |
| function | full_scale | 1025.35 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.054874 LSB | at most 0.1 | met on the schematic |
| glitch | glitch | 0.434728 pV s | at most 1 | met on the schematic |
| headroom | headroom | -0.0021 V | at least 0.05 | missed on the schematic |
| linearity | none | | | no row at this corner |
| ota_stb | ota_phase_margin | 83.8175 deg | at least 55 | met on the schematic |
| ripple | supply_ripple | 0.222234 LSB | at most 0.5 | met on the schematic |
| ripple | vss_ripple | 0.248956 LSB | at most 0.5 | met on the schematic |
| settling | settling | 1.56661 ns | at most 6 | met on the schematic |
| startup | startup | 4.98916 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1025.42 uA | at least 972, at most 1074 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| function | sample=-0.10255..0.10255, worst_error_lsb=0.098773, full_scale_ua=1025.3, memory_lsb=0.054874, bit9_source_vsd_v=0.61801, bit9_cascode_vsd_v=0.56278 | 0 |
| glitch | edge=5.5e-08..1.15e-07, final=-9.9415e-05..9.9409e-05, total=-5.5943e-13..6.6362e-13, high=0.0020893..0.0050385, low=-0.0047764..-0.0020873, level_high=0.10255, level_low=-0.10255, glitch_up_pvs=-0.33263, glitch_down_pvs=0.43473, glitch_area_pvs=0.43473, glitch_peak_lsb=25.689, cross_up=9.5565e-08..1.0556e-07, cross_down=9.5501e-08..1.0556e-07, gate_up=0.0018019..0.015416, gate_down=0.0020621..0.015194, delay_b0_rise_ps=498.6, delay_b0_fall_ps=500.75, delay_b1_rise_ps=507.3, delay_b1_fall_ps=509.38, delay_b2_rise_ps=514.9, delay_b2_fall_ps=517.04, delay_b3_rise_ps=515.1, delay_b3_fall_ps=517.27, delay_b4_rise_ps=516.8, delay_b4_fall_ps=518.92, delay_b5_rise_ps=538.6, delay_b5_fall_ps=540.57, delay_b6_rise_ps=548.3, delay_b6_fall_ps=550.31, delay_b7_rise_ps=552.4, and 6 more unprinted | 0 |
| headroom | headroom_v=-0.0021, vh_over_bits_v=0.3046 | 1 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.0102, dnl_carry_trimmed_lsb=0.0102, inl_lsb=0.0091, model_error_lsb=0.0072, sfdr_dbc=73.69 | 0 |
| ota_stb | pair_margin_v=0.29164, tail_margin_v=0.43812, ugf_hz=1.4161e+06, phase_at_ugf=-96.183, phase_margin_deg=83.817, loop_gain_db=41.972 | 0 |
| ripple | level=0.10255, earlier=0.10255, output_ua=1025.5, pre_drift_lsb=0, peak=4.4447e-05, vbp1_swing=0.00044131, vbpc_swing=0.0013043, top2_swing=0.00020296, vh_swing=0.0033544, x9_swing=0.0001382, error_lsb=0.22223, vss_level=0.10255, vss_earlier=0.10255, vss_output_ua=1025.5, vss_pre_drift_lsb=0, vss_peak=4.9791e-05, vss_swing=0.05, vss_error_lsb=0.24896 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10254, final_low=-0.10254, settle_rise_ns=1.5626, settle_fall_ns=1.5666, settle_ns=1.5666 | 0 |
| startup | held_early=0.10254, held_final=0.10254, final_ua=1025.4, settle_us=4.9892 | 0 |

## ff_hot_1v62_low

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| function | function_tt | 0.0916281 LSB | at most 1 | met on the schematic |
| function | function | 0.0916281 LSB | at most 1 | met on the schematic |
| function | full_scale | 1027.15 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.0458141 LSB | at most 0.1 | met on the schematic |
| glitch | glitch | 0.349696 pV s | at most 1 | met on the schematic |
| headroom | headroom | -0.0022 V | at least 0.05 | missed on the schematic |
| linearity | none | | | no row at this corner |
| ota_stb | ota_phase_margin | 82.2647 deg | at least 55 | met on the schematic |
| ripple | supply_ripple | 0.280419 LSB | at most 0.5 | met on the schematic |
| ripple | vss_ripple | 0.269765 LSB | at most 0.5 | met on the schematic |
| settling | settling | 1.83172 ns | at most 6 | met on the schematic |
| startup | startup | 4.40024 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1027.23 uA | at least 972, at most 1074 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| function | sample=-0.10273..0.10273, worst_error_lsb=0.091628, full_scale_ua=1027.2, memory_lsb=0.045814, bit9_source_vsd_v=0.56488, bit9_cascode_vsd_v=0.61556 | 0 |
| glitch | edge=5.5e-08..1.15e-07, final=-9.9046e-05..9.9044e-05, total=-6.4085e-13..7.4269e-13, high=0.0019381..0.0046351, low=-0.0043763..-0.0019067, level_high=0.10273, level_low=-0.10273, glitch_up_pvs=-0.24977, glitch_down_pvs=0.3497, glitch_area_pvs=0.3497, glitch_peak_lsb=23.671, cross_up=9.5572e-08..1.0557e-07, cross_down=9.5505e-08..1.0557e-07, gate_up=0.001203..0.010044, gate_down=0.0015229..0.0095851, delay_b0_rise_ps=502.5, delay_b0_fall_ps=504.65, delay_b1_rise_ps=511.7, delay_b1_fall_ps=513.84, delay_b2_rise_ps=519.8, delay_b2_fall_ps=521.97, delay_b3_rise_ps=520, delay_b3_fall_ps=522.18, delay_b4_rise_ps=521.6, delay_b4_fall_ps=523.74, delay_b5_rise_ps=543.8, delay_b5_fall_ps=545.84, delay_b6_rise_ps=554.1, delay_b6_fall_ps=556.18, delay_b7_rise_ps=558.4, and 6 more unprinted | 0 |
| headroom | headroom_v=-0.0022, vh_over_bits_v=0.2577 | 1 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.0168, dnl_carry_trimmed_lsb=0.0168, inl_lsb=0.0147, model_error_lsb=0.0168, sfdr_dbc=73.84 | 0 |
| ota_stb | pair_margin_v=0.29148, tail_margin_v=0.43791, ugf_hz=1.755e+06, phase_at_ugf=-97.735, phase_margin_deg=82.265, loop_gain_db=41.969 | 0 |
| ripple | level=0.10273, earlier=0.10273, output_ua=1027.3, pre_drift_lsb=0, peak=5.6084e-05, vbp1_swing=0.0004538, vbpc_swing=0.0014975, top2_swing=0.0002138, vh_swing=0.0039118, x9_swing=0.00018342, error_lsb=0.28042, vss_level=0.10273, vss_earlier=0.10273, vss_output_ua=1027.3, vss_pre_drift_lsb=0, vss_peak=5.3953e-05, vss_swing=0.05, vss_error_lsb=0.26976 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10272, final_low=-0.10272, settle_rise_ns=1.8289, settle_fall_ns=1.8317, settle_ns=1.8317 | 0 |
| startup | held_early=0.10272, held_final=0.10272, final_ua=1027.2, settle_us=4.4002 | 0 |

## ss_cold_low

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| function | function_tt | 0.0730516 LSB | at most 1 | met on the schematic |
| function | function | 0.0730516 LSB | at most 1 | met on the schematic |
| function | full_scale | 1005.41 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.0239112 LSB | at most 0.1 | met on the schematic |
| glitch | glitch | 0.0849479 pV s | at most 1 | met on the schematic |
| headroom | headroom | 0.0222 V | at least 0.05 | missed on the schematic |
| linearity | none | | | no row at this corner |
| ota_stb | ota_phase_margin | 81.9791 deg | at least 55 | met on the schematic |
| ripple | supply_ripple | 0.363406 LSB | at most 0.5 | met on the schematic |
| ripple | vss_ripple | 0.360855 LSB | at most 0.5 | met on the schematic |
| settling | settling | 3.331 ns | at most 6 | met on the schematic |
| startup | startup | 3.24797 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1005.44 uA | at least 972, at most 1074 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| function | sample=-0.10055..0.10055, worst_error_lsb=0.073052, full_scale_ua=1005.4, memory_lsb=0.023911, bit9_source_vsd_v=0.39724, bit9_cascode_vsd_v=0.44418 | 0 |
| glitch | edge=5.5e-08..1.15e-07, final=-9.1705e-05..9.1702e-05, total=-9.6702e-13..8.322e-13, high=0.0019676..0.0023956, low=-0.0033868..-0.0019535, level_high=0.10055, level_low=-0.10055, glitch_up_pvs=-0.084948, glitch_down_pvs=-0.050377, glitch_area_pvs=0.084948, glitch_peak_lsb=17.392, cross_up=9.5724e-08..1.0572e-07, cross_down=9.5661e-08..1.0572e-07, gate_up=0.0032008..0.025234, gate_down=0.0030564..0.023591, delay_b0_rise_ps=661.7, delay_b0_fall_ps=661.18, delay_b1_rise_ps=674.1, delay_b1_fall_ps=673.65, delay_b2_rise_ps=686, delay_b2_fall_ps=685.66, delay_b3_rise_ps=684.9, delay_b3_fall_ps=684.47, delay_b4_rise_ps=685.8, delay_b4_fall_ps=685.23, delay_b5_rise_ps=709.9, delay_b5_fall_ps=709.05, delay_b6_rise_ps=716.7, delay_b6_fall_ps=715.87, delay_b7_rise_ps=721.3, and 6 more unprinted | 0 |
| headroom | headroom_v=0.0222, vh_over_bits_v=0.169 | 1 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.0686, dnl_carry_trimmed_lsb=0.0686, inl_lsb=0.0691, model_error_lsb=0.0002, sfdr_dbc=77.42 | 0 |
| ota_stb | pair_margin_v=0.46532, tail_margin_v=0.26359, ugf_hz=2.1071e+06, phase_at_ugf=-98.021, phase_margin_deg=81.979, loop_gain_db=45.775 | 0 |
| ripple | level=0.10054, earlier=0.10054, output_ua=1005.4, pre_drift_lsb=0, peak=7.2681e-05, vbp1_swing=0.00045472, vbpc_swing=0.0013243, top2_swing=0.000227, vh_swing=0.0043325, x9_swing=0.00015851, error_lsb=0.36341, vss_level=0.10054, vss_earlier=0.10054, vss_output_ua=1005.4, vss_pre_drift_lsb=0, vss_peak=7.2171e-05, vss_swing=0.05, vss_error_lsb=0.36085 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10054, final_low=-0.10054, settle_rise_ns=3.331, settle_fall_ns=3.327, settle_ns=3.331 | 0 |
| startup | held_early=0.10054, held_final=0.10054, final_ua=1005.4, settle_us=3.248 | 0 |

## ss_hot_1v62

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| function | function_tt | 0.0668374 LSB | at most 1 | met on the schematic |
| function | function | 0.0668374 LSB | at most 1 | met on the schematic |
| function | full_scale | 1017.84 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.0527664 LSB | at most 0.1 | met on the schematic |
| glitch | glitch | 0.351367 pV s | at most 1 | met on the schematic |
| headroom | headroom | -0.0181 V | at least 0.05 | missed on the schematic |
| linearity | none | | | no row at this corner |
| ota_stb | ota_phase_margin | 83.2972 deg | at least 55 | met on the schematic |
| ripple | supply_ripple | 0.287122 LSB | at most 0.5 | met on the schematic |
| ripple | vss_ripple | 0.2647 LSB | at most 0.5 | met on the schematic |
| settling | settling | 3.25736 ns | at most 6 | met on the schematic |
| startup | startup | 4.58886 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1017.87 uA | at least 972, at most 1074 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| function | sample=-0.10179..0.10179, worst_error_lsb=0.066837, full_scale_ua=1017.8, memory_lsb=0.052766, bit9_source_vsd_v=0.5347, bit9_cascode_vsd_v=0.48836 | 0 |
| glitch | edge=5.5e-08..1.15e-07, final=-9.2256e-05..9.2258e-05, total=-1.1293e-12..1.2737e-12, high=0.00164..0.0023791, low=-0.0021172..-0.0014112, level_high=0.10179, level_low=-0.10179, glitch_up_pvs=0.35137, glitch_down_pvs=-0.20714, glitch_area_pvs=0.35137, glitch_peak_lsb=12.357, cross_up=9.5729e-08..1.0573e-07, cross_down=9.566e-08..1.0573e-07, gate_up=0.0011672..0.014036, gate_down=0.00093056..0.013109, delay_b0_rise_ps=656.9, delay_b0_fall_ps=659.57, delay_b1_rise_ps=672.3, delay_b1_fall_ps=674.91, delay_b2_rise_ps=686.1, delay_b2_fall_ps=688.84, delay_b3_rise_ps=685, delay_b3_fall_ps=687.66, delay_b4_rise_ps=685.5, delay_b4_fall_ps=688.18, delay_b5_rise_ps=717, delay_b5_fall_ps=719.42, delay_b6_rise_ps=721.7, delay_b6_fall_ps=724.05, delay_b7_rise_ps=725.1, and 6 more unprinted | 0 |
| headroom | headroom_v=-0.0181, vh_over_bits_v=0.2433 | 1 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.0792, dnl_carry_trimmed_lsb=0.0792, inl_lsb=0.0792, model_error_lsb=0.0007, sfdr_dbc=67.67 | 0 |
| ota_stb | pair_margin_v=0.26472, tail_margin_v=0.44512, ugf_hz=1.4226e+06, phase_at_ugf=-96.703, phase_margin_deg=83.297, loop_gain_db=41.488 | 0 |
| ripple | level=0.10179, earlier=0.10179, output_ua=1017.9, pre_drift_lsb=0, peak=5.7424e-05, vbp1_swing=0.0004549, vbpc_swing=0.0013691, top2_swing=0.00020707, vh_swing=0.0036753, x9_swing=0.00015748, error_lsb=0.28712, vss_level=0.10179, vss_earlier=0.10179, vss_output_ua=1017.9, vss_pre_drift_lsb=0, vss_peak=5.294e-05, vss_swing=0.049994, vss_error_lsb=0.2647 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10179, final_low=-0.10179, settle_rise_ns=3.2574, settle_fall_ns=3.2522, settle_ns=3.2574 | 0 |
| startup | held_early=0.10179, held_final=0.10179, final_ua=1017.9, settle_us=4.5889 | 0 |
