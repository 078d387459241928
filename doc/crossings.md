# Crossings

`make crossings` (crossings/run.py), run 2026-12-22 on the tree of commit fde1a83 with uncommitted changes. Each block's shortest bench once at each crossing of crossings/kiecol_crossings.toml: cg, noise and startup on the column with the drawn array extracted, the block benches on the schematic. Rows are the specification's limits, budgets the plan's.

| crossing | process | vdd | temp | res | cap |
|---|---|---|---|---|---|
| sf_3v0_cold | sf | 3.0 | -20 | typ | typ |
| sf_3v0_hot | sf | 3.0 | 85 | typ | typ |
| fs_3v0_cold | fs | 3.0 | -20 | typ | typ |
| fs_3v0_hot | fs | 3.0 | 85 | typ | typ |
| ff_3v0_hot | ff | 3.0 | 85 | bcs | bcs |
| ss_3v6_cold | ss | 3.6 | -20 | wcs | wcs |
| tt_res_bcs_cap_wcs | tt | 3.3 | 27 | bcs | wcs |
| tt_res_wcs_cap_bcs | tt | 3.3 | 27 | wcs | bcs |
| ss_3v0_cold_res_bcs_cap_bcs | ss | 3.0 | -20 | bcs | bcs |
| ff_3v6_cold_res_wcs_cap_wcs | ff | 3.6 | -20 | wcs | wcs |
| ff_3v0_hot_res_wcs_cap_wcs | ff | 3.0 | 85 | wcs | wcs |

| crossing | bench | figure | value | bound | result |
|---|---|---|---|---|---|
| sf_3v0_cold | loop | buffer_pm_deg | 73.69 | row buffer_stability >= 45 | met |
| sf_3v0_cold | loop | ctia_pm_deg | none | row ctia_stability | FAILED: exit 1 |
| sf_3v0_hot | loop | buffer_pm_deg | 71.35 | row buffer_stability >= 45 | met |
| sf_3v0_hot | loop | ctia_pm_deg | 72.77 | row ctia_stability >= 45 | met |
| fs_3v0_cold | loop | buffer_pm_deg | 74.03 | row buffer_stability >= 45 | met |
| fs_3v0_cold | loop | ctia_pm_deg | 70.52 | row ctia_stability >= 45 | met |
| fs_3v0_hot | loop | buffer_pm_deg | 71.7 | row buffer_stability >= 45 | met |
| fs_3v0_hot | loop | ctia_pm_deg | 72.93 | row ctia_stability >= 45 | met |
| ff_3v0_hot | loop | buffer_pm_deg | 68.97 | row buffer_stability >= 45 | met |
| ff_3v0_hot | loop | ctia_pm_deg | 73.68 | row ctia_stability >= 45 | met |
| ss_3v6_cold | loop | buffer_pm_deg | 76.61 | row buffer_stability >= 45 | met |
| ss_3v6_cold | loop | ctia_pm_deg | 69.69 | row ctia_stability >= 45 | met |
| tt_res_bcs_cap_wcs | loop | buffer_pm_deg | 72.89 | row buffer_stability >= 45 | met |
| tt_res_bcs_cap_wcs | loop | ctia_pm_deg | 70.96 | row ctia_stability >= 45 | met |
| tt_res_wcs_cap_bcs | loop | buffer_pm_deg | 72.66 | row buffer_stability >= 45 | met |
| tt_res_wcs_cap_bcs | loop | ctia_pm_deg | 72.05 | row ctia_stability >= 45 | met |
| ss_3v0_cold_res_bcs_cap_bcs | loop | buffer_pm_deg | 71.29 | row buffer_stability >= 45 | met |
| ss_3v0_cold_res_bcs_cap_bcs | loop | ctia_pm_deg | 71.26 | row ctia_stability >= 45 | met |
| ff_3v6_cold_res_wcs_cap_wcs | loop | buffer_pm_deg | 76.55 | row buffer_stability >= 45 | met |
| ff_3v6_cold_res_wcs_cap_wcs | loop | ctia_pm_deg | 69.58 | row ctia_stability >= 45 | met |
| ff_3v0_hot_res_wcs_cap_wcs | loop | buffer_pm_deg | 73.5 | row buffer_stability >= 45 | met |
| ff_3v0_hot_res_wcs_cap_wcs | loop | ctia_pm_deg | 72.42 | row ctia_stability >= 45 | met |
| sf_3v0_cold | noise | read_noise_e | 17.79 | row read_noise <= 30 | met |
| sf_3v0_hot | noise | read_noise_e | 22.22 | row read_noise <= 30 | met |
| fs_3v0_cold | noise | read_noise_e | 17.53 | row read_noise <= 30 | met |
| fs_3v0_hot | noise | read_noise_e | 21.89 | row read_noise <= 30 | met |
| ff_3v0_hot | noise | read_noise_e | 21.76 | row read_noise <= 30 | met |
| ss_3v6_cold | noise | read_noise_e | 18.05 | row read_noise <= 30 | met |
| tt_res_bcs_cap_wcs | noise | read_noise_e | 20.15 | row read_noise <= 30 | met |
| tt_res_wcs_cap_bcs | noise | read_noise_e | 18.87 | row read_noise <= 30 | met |
| ss_3v0_cold_res_bcs_cap_bcs | noise | read_noise_e | 17.85 | row read_noise <= 30 | met |
| ff_3v6_cold_res_wcs_cap_wcs | noise | read_noise_e | 17.54 | row read_noise <= 30 | met |
| ff_3v0_hot_res_wcs_cap_wcs | noise | read_noise_e | 21.86 | row read_noise <= 30 | met |
| sf_3v0_cold | ctia_op | a0_min | 6095 | budget: A0 >= 2000 | met |
| sf_3v0_cold | ctia_op | m1_margin_bot | 0.1789 | budget: M1 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m2_margin_bot | 0.3569 | budget: M2 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m4_margin_bot | 0.1141 | budget: M4 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m1_margin_top | 0.1869 | budget: M1 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | m3_margin_top | 0.201 | budget: M3 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | m4_margin_top | 0.1121 | budget: M4 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | pd_shift_mv | 0.15 | row pd_bias_hold <= 5 | met |
| sf_3v0_cold | ctia_op | col_reset | 0.2952 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| sf_3v0_hot | ctia_op | a0_min | 5066 | budget: A0 >= 2000 | met |
| sf_3v0_hot | ctia_op | m1_margin_bot | 0.1872 | budget: M1 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m2_margin_bot | 0.2032 | budget: M2 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m4_margin_bot | 0.1252 | budget: M4 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m1_margin_top | 0.1953 | budget: M1 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | m3_margin_top | 0.1885 | budget: M3 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | m4_margin_top | 0.1231 | budget: M4 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | pd_shift_mv | 0.1516 | row pd_bias_hold <= 5 | met |
| sf_3v0_hot | ctia_op | col_reset | 0.2872 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| fs_3v0_cold | ctia_op | a0_min | 5695 | budget: A0 >= 2000 | met |
| fs_3v0_cold | ctia_op | m1_margin_bot | 0.172 | budget: M1 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m2_margin_bot | 0.3087 | budget: M2 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m4_margin_bot | 0.1154 | budget: M4 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m1_margin_top | 0.1801 | budget: M1 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | m3_margin_top | 0.2541 | budget: M3 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | m4_margin_top | 0.1136 | budget: M4 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | pd_shift_mv | 0.2204 | row pd_bias_hold <= 5 | met |
| fs_3v0_cold | ctia_op | col_reset | 0.2957 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| fs_3v0_hot | ctia_op | a0_min | 4375 | budget: A0 >= 2000 | met |
| fs_3v0_hot | ctia_op | m1_margin_bot | 0.1792 | budget: M1 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m2_margin_bot | 0.1567 | budget: M2 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m4_margin_bot | 0.1271 | budget: M4 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m1_margin_top | 0.1876 | budget: M1 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | m3_margin_top | 0.2404 | budget: M3 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | m4_margin_top | 0.1251 | budget: M4 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | pd_shift_mv | 0.2477 | row pd_bias_hold <= 5 | met |
| fs_3v0_hot | ctia_op | col_reset | 0.2878 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v0_hot | ctia_op | a0_min | 3950 | budget: A0 >= 2000 | met |
| ff_3v0_hot | ctia_op | m1_margin_bot | 0.1764 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m2_margin_bot | 0.1319 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m4_margin_bot | 0.1251 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m1_margin_top | 0.1849 | budget: M1 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | m3_margin_top | 0.2739 | budget: M3 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | m4_margin_top | 0.123 | budget: M4 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | pd_shift_mv | 0.582 | row pd_bias_hold <= 5 | met |
| ff_3v0_hot | ctia_op | col_reset | 0.288 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ss_3v6_cold | ctia_op | a0_min | 6228 | budget: A0 >= 2000 | met |
| ss_3v6_cold | ctia_op | m1_margin_bot | 0.1833 | budget: M1 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m2_margin_bot | 0.3797 | budget: M2 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m4_margin_bot | 0.118 | budget: M4 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m1_margin_top | 0.1912 | budget: M1 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | m3_margin_top | 0.7639 | budget: M3 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | m4_margin_top | 0.1164 | budget: M4 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | pd_shift_mv | 0.903 | row pd_bias_hold <= 5 | met |
| ss_3v6_cold | ctia_op | col_reset | 0.302 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| tt_res_bcs_cap_wcs | ctia_op | a0_min | 5643 | budget: A0 >= 2000 | met |
| tt_res_bcs_cap_wcs | ctia_op | m1_margin_bot | 0.1782 | budget: M1 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m2_margin_bot | 0.2693 | budget: M2 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m4_margin_bot | 0.1207 | budget: M4 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m1_margin_top | 0.1863 | budget: M1 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m3_margin_top | 0.5169 | budget: M3 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m4_margin_top | 0.119 | budget: M4 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | pd_shift_mv | 0.6387 | row pd_bias_hold <= 5 | met |
| tt_res_bcs_cap_wcs | ctia_op | col_reset | 0.2955 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| tt_res_wcs_cap_bcs | ctia_op | a0_min | 5643 | budget: A0 >= 2000 | met |
| tt_res_wcs_cap_bcs | ctia_op | m1_margin_bot | 0.1782 | budget: M1 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m2_margin_bot | 0.2693 | budget: M2 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m4_margin_bot | 0.1207 | budget: M4 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m1_margin_top | 0.1863 | budget: M1 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m3_margin_top | 0.5169 | budget: M3 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m4_margin_top | 0.119 | budget: M4 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | pd_shift_mv | 0.9234 | row pd_bias_hold <= 5 | met |
| tt_res_wcs_cap_bcs | ctia_op | col_reset | 0.2954 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | a0_min | 6289 | budget: A0 >= 2000 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m1_margin_bot | 0.181 | budget: M1 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m2_margin_bot | 0.3822 | budget: M2 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m4_margin_bot | 0.1157 | budget: M4 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m1_margin_top | 0.1888 | budget: M1 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m3_margin_top | 0.1685 | budget: M3 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m4_margin_top | 0.1137 | budget: M4 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | pd_shift_mv | 0.171 | row pd_bias_hold <= 5 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | col_reset | 0.2951 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | a0_min | 5380 | budget: A0 >= 2000 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m1_margin_bot | 0.172 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m2_margin_bot | 0.2805 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m4_margin_bot | 0.1163 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m1_margin_top | 0.1803 | budget: M1 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m3_margin_top | 0.8823 | budget: M3 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m4_margin_top | 0.1147 | budget: M4 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | pd_shift_mv | 1.375 | row pd_bias_hold <= 5 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | col_reset | 0.3028 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | a0_min | 3950 | budget: A0 >= 2000 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m1_margin_bot | 0.1764 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m2_margin_bot | 0.1319 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m4_margin_bot | 0.1251 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m1_margin_top | 0.1849 | budget: M1 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m3_margin_top | 0.2739 | budget: M3 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m4_margin_top | 0.123 | budget: M4 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | pd_shift_mv | 0.246 | row pd_bias_hold <= 5 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | col_reset | 0.288 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| sf_3v0_cold | col_settle | sink_compliance_v | 0.1718 | budget: sink compliance <= 0.25 | met |
| sf_3v0_cold | col_settle | t_settle_us | 2.091 | row settling (COL and hold) <= 4 | met |
| sf_3v0_hot | col_settle | sink_compliance_v | 0.2081 | budget: sink compliance <= 0.25 | met |
| sf_3v0_hot | col_settle | t_settle_us | 2.17 | row settling (COL and hold) <= 4 | met |
| fs_3v0_cold | col_settle | sink_compliance_v | 0.17 | budget: sink compliance <= 0.25 | met |
| fs_3v0_cold | col_settle | t_settle_us | 2.089 | row settling (COL and hold) <= 4 | met |
| fs_3v0_hot | col_settle | sink_compliance_v | 0.2063 | budget: sink compliance <= 0.25 | met |
| fs_3v0_hot | col_settle | t_settle_us | 2.165 | row settling (COL and hold) <= 4 | met |
| ff_3v0_hot | col_settle | sink_compliance_v | 0.2053 | budget: sink compliance <= 0.25 | met |
| ff_3v0_hot | col_settle | t_settle_us | 1.754 | row settling (COL and hold) <= 4 | met |
| ss_3v6_cold | col_settle | sink_compliance_v | 0.1725 | budget: sink compliance <= 0.25 | met |
| ss_3v6_cold | col_settle | t_settle_us | 2.515 | row settling (COL and hold) <= 4 | met |
| tt_res_bcs_cap_wcs | col_settle | sink_compliance_v | 0.1859 | budget: sink compliance <= 0.25 | met |
| tt_res_bcs_cap_wcs | col_settle | t_settle_us | 2.106 | row settling (COL and hold) <= 4 | met |
| tt_res_wcs_cap_bcs | col_settle | sink_compliance_v | 0.1859 | budget: sink compliance <= 0.25 | met |
| tt_res_wcs_cap_bcs | col_settle | t_settle_us | 2.093 | row settling (COL and hold) <= 4 | met |
| ss_3v0_cold_res_bcs_cap_bcs | col_settle | sink_compliance_v | 0.1727 | budget: sink compliance <= 0.25 | met |
| ss_3v0_cold_res_bcs_cap_bcs | col_settle | t_settle_us | 1.705 | row settling (COL and hold) <= 4 | met |
| ff_3v6_cold_res_wcs_cap_wcs | col_settle | sink_compliance_v | 0.169 | budget: sink compliance <= 0.25 | met |
| ff_3v6_cold_res_wcs_cap_wcs | col_settle | t_settle_us | 2.505 | row settling (COL and hold) <= 4 | met |
| ff_3v0_hot_res_wcs_cap_wcs | col_settle | sink_compliance_v | 0.2053 | budget: sink compliance <= 0.25 | met |
| ff_3v0_hot_res_wcs_cap_wcs | col_settle | t_settle_us | 2.6 | row settling (COL and hold) <= 4 | met |
| sf_3v0_cold | tref_ron | ron_max_kohm | 2.006 | budget: TREF switch <= 10 | met |
| sf_3v0_hot | tref_ron | ron_max_kohm | 2.36 | budget: TREF switch <= 10 | met |
| fs_3v0_cold | tref_ron | ron_max_kohm | 2.175 | budget: TREF switch <= 10 | met |
| fs_3v0_hot | tref_ron | ron_max_kohm | 2.502 | budget: TREF switch <= 10 | met |
| ff_3v0_hot | tref_ron | ron_max_kohm | 1.97 | budget: TREF switch <= 10 | met |
| ss_3v6_cold | tref_ron | ron_max_kohm | 1.978 | budget: TREF switch <= 10 | met |
| tt_res_bcs_cap_wcs | tref_ron | ron_max_kohm | 1.905 | budget: TREF switch <= 10 | met |
| tt_res_wcs_cap_bcs | tref_ron | ron_max_kohm | 1.905 | budget: TREF switch <= 10 | met |
| ss_3v0_cold_res_bcs_cap_bcs | tref_ron | ron_max_kohm | 2.647 | budget: TREF switch <= 10 | met |
| ff_3v6_cold_res_wcs_cap_wcs | tref_ron | ron_max_kohm | 1.206 | budget: TREF switch <= 10 | met |
| ff_3v0_hot_res_wcs_cap_wcs | tref_ron | ron_max_kohm | 1.97 | budget: TREF switch <= 10 | met |
| sf_3v0_cold | ls_delay | tpd_max_ns | 2.459 | budget: level shifter delay <= 20 | met |
| sf_3v0_hot | ls_delay | tpd_max_ns | 3.281 | budget: level shifter delay <= 20 | met |
| fs_3v0_cold | ls_delay | tpd_max_ns | 2.323 | budget: level shifter delay <= 20 | met |
| fs_3v0_hot | ls_delay | tpd_max_ns | 3.123 | budget: level shifter delay <= 20 | met |
| ff_3v0_hot | ls_delay | tpd_max_ns | 2.903 | budget: level shifter delay <= 20 | met |
| ss_3v6_cold | ls_delay | tpd_max_ns | 2.451 | budget: level shifter delay <= 20 | met |
| tt_res_bcs_cap_wcs | ls_delay | tpd_max_ns | 2.404 | budget: level shifter delay <= 20 | met |
| tt_res_wcs_cap_bcs | ls_delay | tpd_max_ns | 2.404 | budget: level shifter delay <= 20 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ls_delay | tpd_max_ns | 2.682 | budget: level shifter delay <= 20 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ls_delay | tpd_max_ns | 1.733 | budget: level shifter delay <= 20 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ls_delay | tpd_max_ns | 2.903 | budget: level shifter delay <= 20 | met |
| sf_3v0_cold | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| sf_3v0_hot | startup | t_settle_us | 1.993 | row bias_startup <= 20 | met |
| fs_3v0_cold | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| fs_3v0_hot | startup | t_settle_us | 1.993 | row bias_startup <= 20 | met |
| ff_3v0_hot | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| ss_3v6_cold | startup | t_settle_us | 1.991 | row bias_startup <= 20 | met |
| tt_res_bcs_cap_wcs | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| tt_res_wcs_cap_bcs | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| ss_3v0_cold_res_bcs_cap_bcs | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| ff_3v6_cold_res_wcs_cap_wcs | startup | t_settle_us | 1.99 | row bias_startup <= 20 | met |
| ff_3v0_hot_res_wcs_cap_wcs | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| sf_3v0_cold | cg | cg_uv_per_e | 12.82 | row conversion_gain 10 to 16 | met |
| sf_3v0_hot | cg | cg_uv_per_e | 12.62 | row conversion_gain 10 to 16 | met |
| fs_3v0_cold | cg | cg_uv_per_e | 12.87 | row conversion_gain 10 to 16 | met |
| fs_3v0_hot | cg | cg_uv_per_e | 12.67 | row conversion_gain 10 to 16 | met |
| ff_3v0_hot | cg | cg_uv_per_e | 13.97 | row conversion_gain 10 to 16 | met |
| ss_3v6_cold | cg | cg_uv_per_e | 11.76 | row conversion_gain 10 to 16 | met |
| tt_res_bcs_cap_wcs | cg | cg_uv_per_e | 11.72 | row conversion_gain 10 to 16 | met |
| tt_res_wcs_cap_bcs | cg | cg_uv_per_e | 14.06 | row conversion_gain 10 to 16 | met |
| ss_3v0_cold_res_bcs_cap_bcs | cg | cg_uv_per_e | 14.07 | row conversion_gain 10 to 16 | met |
| ff_3v6_cold_res_wcs_cap_wcs | cg | cg_uv_per_e | 11.86 | row conversion_gain 10 to 16 | met |
| ff_3v0_hot_res_wcs_cap_wcs | cg | cg_uv_per_e | 11.64 | row conversion_gain 10 to 16 | met |

1 of 198 figures missed or failed.
