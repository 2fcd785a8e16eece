# Pecarry at the crossings

`make crossings` generated this page from what `signoff sim` printed, and it is not edited by hand. Run the target again after a change to the circuits.

The crossings are corners that CI does not run. Each table below holds one corner, and each line names its bench in the Run column. Every figure was made by `signoff sim benches/crossings.toml BENCH --corner CORNER`. Runs of linearity used `--samples 0`, that is the nominal die without mismatch. Limit and Status are given where signoff judged a row at that corner, as signoff printed them. The LSB core runs from its extracted layout and every other block from its schematic, and signoff calls such a run "on the schematic" while any block is one.

0 of the 24 runs failed or printed no figure, and 0 of the 36 rows missed the limit or gave no value.

## ss_cold_low

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| ota_stb | ota_phase_margin | 82.0068 deg | at least 55 | met on the schematic |
| linearity | none | | | no row at this corner |
| settling | settling | 3.44099 ns | at most 6 | met on the schematic |
| ripple | supply_ripple | 0.350098 LSB | at most 0.5 | met on the schematic |
| startup | startup | 3.47378 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1025.07 uA | at least 972, at most 1074 | met on the schematic |
| function | function_tt | 0.0370445 LSB | at most 1 | met on the schematic |
| function | function | 0.0370445 LSB | at most 1 | met on the schematic |
| function | full_scale | 1025.04 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.0224553 LSB | at most 0.1 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| ota_stb | pair_margin_v=0.46442, tail_margin_v=0.26296, ugf_hz=2.1068e+06, phase_at_ugf=-97.993, phase_margin_deg=82.007, loop_gain_db=45.767 | 0 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.0298, dnl_carry_trimmed_lsb=0.0298 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10251, final_low=-0.1025, settle_rise_ns=3.4324, settle_fall_ns=3.441, settle_ns=3.441 | 0 |
| ripple | level=0.10251, earlier=0.10251, output_ua=1025.1, pre_drift_lsb=0, peak=7.002e-05, vbp1_swing=0.00045768, vbpc_swing=0.0013058, top2_swing=0.00022944, vh_swing=0.0086499, x9_swing=0.00015315, error_lsb=0.3501 | 0 |
| startup | held_early=0.10251, held_final=0.10251, final_ua=1025.1, settle_us=3.4738 | 0 |
| function | sample=-0.10251..0.10251, worst_error_lsb=0.037045, full_scale_ua=1025, memory_lsb=0.022455, bit9_source_vsd_v=0.41918, bit9_cascode_vsd_v=0.41983 | 0 |

## ff_hot_1v62_low

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| ota_stb | ota_phase_margin | 82.263 deg | at least 55 | met on the schematic |
| linearity | none | | | no row at this corner |
| settling | settling | 2.46046 ns | at most 6 | met on the schematic |
| ripple | supply_ripple | 0.291205 LSB | at most 0.5 | met on the schematic |
| startup | startup | 3.04064 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1021.94 uA | at least 972, at most 1074 | met on the schematic |
| function | function_tt | 0.108076 LSB | at most 1 | met on the schematic |
| function | function | 0.108076 LSB | at most 1 | met on the schematic |
| function | full_scale | 1021.87 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.0420466 LSB | at most 0.1 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| ota_stb | pair_margin_v=0.29202, tail_margin_v=0.43828, ugf_hz=1.7554e+06, phase_at_ugf=-97.737, phase_margin_deg=82.263, loop_gain_db=41.978 | 0 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.042, dnl_carry_trimmed_lsb=0.042 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10219, final_low=-0.10219, settle_rise_ns=1.6188, settle_fall_ns=2.4605, settle_ns=2.4605 | 0 |
| ripple | level=0.10224, earlier=0.10224, output_ua=1022.4, pre_drift_lsb=-0.0225, peak=5.8241e-05, vbp1_swing=0.00083999, vbpc_swing=0.013846, top2_swing=0.0002857, vh_swing=0.0032602, x9_swing=0.00012343, error_lsb=0.2912 | 0 |
| startup | held_early=0.10219, held_final=0.10219, final_ua=1021.9, settle_us=3.0406 | 0 |
| function | sample=-0.10219..0.10219, worst_error_lsb=0.10808, full_scale_ua=1021.9, memory_lsb=0.042047, bit9_source_vsd_v=0.64973, bit9_cascode_vsd_v=0.5317 | 0 |

## ff_hot_1v62_high

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| ota_stb | ota_phase_margin | 83.8188 deg | at least 55 | met on the schematic |
| linearity | none | | | no row at this corner |
| settling | settling | 2.98884 ns | at most 6 | met on the schematic |
| ripple | supply_ripple | 0.207568 LSB | at most 0.5 | met on the schematic |
| startup | startup | 3.83135 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1021.75 uA | at least 972, at most 1074 | met on the schematic |
| function | function_tt | 0.103128 LSB | at most 1 | met on the schematic |
| function | function | 0.103128 LSB | at most 1 | met on the schematic |
| function | full_scale | 1021.68 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.0510658 LSB | at most 0.1 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| ota_stb | pair_margin_v=0.292, tail_margin_v=0.43839, ugf_hz=1.4163e+06, phase_at_ugf=-96.181, phase_margin_deg=83.819, loop_gain_db=41.978 | 0 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.0358, dnl_carry_trimmed_lsb=0.0358 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10217, final_low=-0.10217, settle_rise_ns=2.9541, settle_fall_ns=2.9888, settle_ns=2.9888 | 0 |
| ripple | level=0.10218, earlier=0.10218, output_ua=1021.8, pre_drift_lsb=0, peak=4.1514e-05, vbp1_swing=0.00044156, vbpc_swing=0.0012786, top2_swing=0.00018793, vh_swing=0.0029483, x9_swing=0.00011474, error_lsb=0.20757 | 0 |
| startup | held_early=0.10217, held_final=0.10218, final_ua=1021.8, settle_us=3.8314 | 0 |
| function | sample=-0.10218..0.10218, worst_error_lsb=0.10313, full_scale_ua=1021.7, memory_lsb=0.051066, bit9_source_vsd_v=0.64804, bit9_cascode_vsd_v=0.53343 | 0 |

## ss_hot_1v62

| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| ota_stb | ota_phase_margin | 83.3186 deg | at least 55 | met on the schematic |
| linearity | none | | | no row at this corner |
| settling | settling | 3.32379 ns | at most 6 | met on the schematic |
| ripple | supply_ripple | 0.253258 LSB | at most 0.5 | met on the schematic |
| startup | startup | 4.0064 us | at most 10 | met on the schematic |
| startup | startup_full_scale | 1025.4 uA | at least 972, at most 1074 | met on the schematic |
| function | function_tt | 0.0568694 LSB | at most 1 | met on the schematic |
| function | function | 0.0568694 LSB | at most 1 | met on the schematic |
| function | full_scale | 1025.35 uA | at least 972, at most 1074 | met on the schematic |
| function | memory | 0.0299313 LSB | at most 0.1 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| ota_stb | pair_margin_v=0.26439, tail_margin_v=0.44485, ugf_hz=1.4227e+06, phase_at_ugf=-96.681, phase_margin_deg=83.319, loop_gain_db=41.482 | 0 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.004, dnl_carry_trimmed_lsb=0.004 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10254, final_low=-0.10254, settle_rise_ns=3.3066, settle_fall_ns=3.3238, settle_ns=3.3238 | 0 |
| ripple | level=0.10254, earlier=0.10254, output_ua=1025.4, pre_drift_lsb=0, peak=5.0652e-05, vbp1_swing=0.00045708, vbpc_swing=0.0014241, top2_swing=0.00020812, vh_swing=0.0042525, x9_swing=0.00013123, error_lsb=0.25326 | 0 |
| startup | held_early=0.10254, held_final=0.10254, final_ua=1025.4, settle_us=4.0064 | 0 |
| function | sample=-0.10254..0.10254, worst_error_lsb=0.056869, full_scale_ua=1025.3, memory_lsb=0.029931, bit9_source_vsd_v=0.58817, bit9_cascode_vsd_v=0.43362 | 0 |
