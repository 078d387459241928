# Crossings

`make crossings` (crossings/run.py), run 2026-12-22 on the tree of commit 5f2ecb8 with uncommitted changes. Each block's shortest bench once at each crossing of crossings/kiecol_crossings.toml: cg, noise and startup on the column with the drawn array extracted, the block benches on the schematic. Rows are the specification's limits, budgets the plan's.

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
| sf_3v0_cold | loop | buffer_pm_deg | 73.74 | row buffer_stability >= 45 | met |
| sf_3v0_cold | loop | ctia_pm_deg | 70.59 | row ctia_stability >= 45 | met |
| sf_3v0_hot | loop | buffer_pm_deg | 71.43 | row buffer_stability >= 45 | met |
| sf_3v0_hot | loop | ctia_pm_deg | 72.89 | row ctia_stability >= 45 | met |
| fs_3v0_cold | loop | buffer_pm_deg | 74.07 | row buffer_stability >= 45 | met |
| fs_3v0_cold | loop | ctia_pm_deg | 70.6 | row ctia_stability >= 45 | met |
| fs_3v0_hot | loop | buffer_pm_deg | 71.77 | row buffer_stability >= 45 | met |
| fs_3v0_hot | loop | ctia_pm_deg | 73.02 | row ctia_stability >= 45 | met |
| ff_3v0_hot | loop | buffer_pm_deg | 69.02 | row buffer_stability >= 45 | met |
| ff_3v0_hot | loop | ctia_pm_deg | 73.77 | row ctia_stability >= 45 | met |
| ss_3v6_cold | loop | buffer_pm_deg | 76.56 | row buffer_stability >= 45 | met |
| ss_3v6_cold | loop | ctia_pm_deg | 69.83 | row ctia_stability >= 45 | met |
| tt_res_bcs_cap_wcs | loop | buffer_pm_deg | 72.9 | row buffer_stability >= 45 | met |
| tt_res_bcs_cap_wcs | loop | ctia_pm_deg | 71.13 | row ctia_stability >= 45 | met |
| tt_res_wcs_cap_bcs | loop | buffer_pm_deg | 72.67 | row buffer_stability >= 45 | met |
| tt_res_wcs_cap_bcs | loop | ctia_pm_deg | 72.1 | row ctia_stability >= 45 | met |
| ss_3v0_cold_res_bcs_cap_bcs | loop | buffer_pm_deg | 71.37 | row buffer_stability >= 45 | met |
| ss_3v0_cold_res_bcs_cap_bcs | loop | ctia_pm_deg | 71.34 | row ctia_stability >= 45 | met |
| ff_3v6_cold_res_wcs_cap_wcs | loop | buffer_pm_deg | 76.42 | row buffer_stability >= 45 | met |
| ff_3v6_cold_res_wcs_cap_wcs | loop | ctia_pm_deg | 69.71 | row ctia_stability >= 45 | met |
| ff_3v0_hot_res_wcs_cap_wcs | loop | buffer_pm_deg | 73.56 | row buffer_stability >= 45 | met |
| ff_3v0_hot_res_wcs_cap_wcs | loop | ctia_pm_deg | 72.52 | row ctia_stability >= 45 | met |
| sf_3v0_cold | noise | read_noise_e | 17.35 | row read_noise <= 30 | met |
| sf_3v0_hot | noise | read_noise_e | 21.63 | row read_noise <= 30 | met |
| fs_3v0_cold | noise | read_noise_e | 17.09 | row read_noise <= 30 | met |
| fs_3v0_hot | noise | read_noise_e | 21.31 | row read_noise <= 30 | met |
| ff_3v0_hot | noise | read_noise_e | 21.15 | row read_noise <= 30 | met |
| ss_3v6_cold | noise | read_noise_e | 17.64 | row read_noise <= 30 | met |
| tt_res_bcs_cap_wcs | noise | read_noise_e | 19.64 | row read_noise <= 30 | met |
| tt_res_wcs_cap_bcs | noise | read_noise_e | 18.38 | row read_noise <= 30 | met |
| ss_3v0_cold_res_bcs_cap_bcs | noise | read_noise_e | 17.38 | row read_noise <= 30 | met |
| ff_3v6_cold_res_wcs_cap_wcs | noise | read_noise_e | 17.14 | row read_noise <= 30 | met |
| ff_3v0_hot_res_wcs_cap_wcs | noise | read_noise_e | 21.32 | row read_noise <= 30 | met |
| sf_3v0_cold | ctia_op | a0_min | 6089 | budget: A0 >= 2000 | met |
| sf_3v0_cold | ctia_op | m1_margin_bot | 0.1796 | budget: M1 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m2_margin_bot | 0.3562 | budget: M2 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m4_margin_bot | 0.1119 | budget: M4 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m1_margin_top | 0.1875 | budget: M1 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | m3_margin_top | 0.2029 | budget: M3 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | m4_margin_top | 0.11 | budget: M4 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | pd_shift_mv | 0.15 | row pd_bias_hold <= 5 | met |
| sf_3v0_cold | ctia_op | col_reset | 0.2951 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| sf_3v0_hot | ctia_op | a0_min | 5040 | budget: A0 >= 2000 | met |
| sf_3v0_hot | ctia_op | m1_margin_bot | 0.1882 | budget: M1 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m2_margin_bot | 0.2023 | budget: M2 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m4_margin_bot | 0.1285 | budget: M4 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m1_margin_top | 0.1963 | budget: M1 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | m3_margin_top | 0.1839 | budget: M3 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | m4_margin_top | 0.1263 | budget: M4 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | pd_shift_mv | 0.152 | row pd_bias_hold <= 5 | met |
| sf_3v0_hot | ctia_op | col_reset | 0.2873 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| fs_3v0_cold | ctia_op | a0_min | 5691 | budget: A0 >= 2000 | met |
| fs_3v0_cold | ctia_op | m1_margin_bot | 0.1726 | budget: M1 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m2_margin_bot | 0.3081 | budget: M2 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m4_margin_bot | 0.1132 | budget: M4 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m1_margin_top | 0.1807 | budget: M1 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | m3_margin_top | 0.2563 | budget: M3 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | m4_margin_top | 0.1113 | budget: M4 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | pd_shift_mv | 0.2203 | row pd_bias_hold <= 5 | met |
| fs_3v0_cold | ctia_op | col_reset | 0.2956 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| fs_3v0_hot | ctia_op | a0_min | 4350 | budget: A0 >= 2000 | met |
| fs_3v0_hot | ctia_op | m1_margin_bot | 0.18 | budget: M1 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m2_margin_bot | 0.1559 | budget: M2 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m4_margin_bot | 0.1303 | budget: M4 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m1_margin_top | 0.1884 | budget: M1 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | m3_margin_top | 0.2359 | budget: M3 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | m4_margin_top | 0.1282 | budget: M4 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | pd_shift_mv | 0.2463 | row pd_bias_hold <= 5 | met |
| fs_3v0_hot | ctia_op | col_reset | 0.2879 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v0_hot | ctia_op | a0_min | 3931 | budget: A0 >= 2000 | met |
| ff_3v0_hot | ctia_op | m1_margin_bot | 0.1769 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m2_margin_bot | 0.1314 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m4_margin_bot | 0.1278 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m1_margin_top | 0.1855 | budget: M1 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | m3_margin_top | 0.2701 | budget: M3 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | m4_margin_top | 0.1258 | budget: M4 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | pd_shift_mv | 0.5565 | row pd_bias_hold <= 5 | met |
| ff_3v0_hot | ctia_op | col_reset | 0.2881 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ss_3v6_cold | ctia_op | a0_min | 6238 | budget: A0 >= 2000 | met |
| ss_3v6_cold | ctia_op | m1_margin_bot | 0.1831 | budget: M1 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m2_margin_bot | 0.38 | budget: M2 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m4_margin_bot | 0.1151 | budget: M4 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m1_margin_top | 0.1909 | budget: M1 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | m3_margin_top | 0.7676 | budget: M3 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | m4_margin_top | 0.1135 | budget: M4 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | pd_shift_mv | 0.815 | row pd_bias_hold <= 5 | met |
| ss_3v6_cold | ctia_op | col_reset | 0.3019 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| tt_res_bcs_cap_wcs | ctia_op | a0_min | 5641 | budget: A0 >= 2000 | met |
| tt_res_bcs_cap_wcs | ctia_op | m1_margin_bot | 0.1783 | budget: M1 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m2_margin_bot | 0.2692 | budget: M2 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m4_margin_bot | 0.1205 | budget: M4 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m1_margin_top | 0.1864 | budget: M1 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m3_margin_top | 0.517 | budget: M3 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m4_margin_top | 0.1188 | budget: M4 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | pd_shift_mv | 0.1717 | row pd_bias_hold <= 5 | met |
| tt_res_bcs_cap_wcs | ctia_op | col_reset | 0.2954 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| tt_res_wcs_cap_bcs | ctia_op | a0_min | 5641 | budget: A0 >= 2000 | met |
| tt_res_wcs_cap_bcs | ctia_op | m1_margin_bot | 0.1783 | budget: M1 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m2_margin_bot | 0.2692 | budget: M2 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m4_margin_bot | 0.1205 | budget: M4 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m1_margin_top | 0.1864 | budget: M1 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m3_margin_top | 0.517 | budget: M3 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m4_margin_top | 0.1188 | budget: M4 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | pd_shift_mv | 0.7828 | row pd_bias_hold <= 5 | met |
| tt_res_wcs_cap_bcs | ctia_op | col_reset | 0.2954 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | a0_min | 6278 | budget: A0 >= 2000 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m1_margin_bot | 0.182 | budget: M1 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m2_margin_bot | 0.3812 | budget: M2 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m4_margin_bot | 0.1138 | budget: M4 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m1_margin_top | 0.1898 | budget: M1 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m3_margin_top | 0.1699 | budget: M3 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m4_margin_top | 0.1118 | budget: M4 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | pd_shift_mv | 0.16 | row pd_bias_hold <= 5 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | col_reset | 0.2949 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | a0_min | 5403 | budget: A0 >= 2000 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m1_margin_bot | 0.1711 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m2_margin_bot | 0.2815 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m4_margin_bot | 0.1127 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m1_margin_top | 0.1794 | budget: M1 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m3_margin_top | 0.8874 | budget: M3 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m4_margin_top | 0.1111 | budget: M4 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | pd_shift_mv | 1.991 | row pd_bias_hold <= 5 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | col_reset | 0.3028 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | a0_min | 3931 | budget: A0 >= 2000 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m1_margin_bot | 0.1769 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m2_margin_bot | 0.1314 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m4_margin_bot | 0.1278 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m1_margin_top | 0.1855 | budget: M1 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m3_margin_top | 0.2701 | budget: M3 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m4_margin_top | 0.1258 | budget: M4 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | pd_shift_mv | 0.2457 | row pd_bias_hold <= 5 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | col_reset | 0.2881 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| sf_3v0_cold | col_settle | sink_compliance_v | 0.1718 | budget: sink compliance <= 0.25 | met |
| sf_3v0_cold | col_settle | t_settle_us | 2.301 | row settling (COL and hold) <= 4 | met |
| sf_3v0_hot | col_settle | sink_compliance_v | 0.2081 | budget: sink compliance <= 0.25 | met |
| sf_3v0_hot | col_settle | t_settle_us | 2.386 | row settling (COL and hold) <= 4 | met |
| fs_3v0_cold | col_settle | sink_compliance_v | 0.17 | budget: sink compliance <= 0.25 | met |
| fs_3v0_cold | col_settle | t_settle_us | 2.299 | row settling (COL and hold) <= 4 | met |
| fs_3v0_hot | col_settle | sink_compliance_v | 0.2063 | budget: sink compliance <= 0.25 | met |
| fs_3v0_hot | col_settle | t_settle_us | 2.381 | row settling (COL and hold) <= 4 | met |
| ff_3v0_hot | col_settle | sink_compliance_v | 0.2053 | budget: sink compliance <= 0.25 | met |
| ff_3v0_hot | col_settle | t_settle_us | 1.937 | row settling (COL and hold) <= 4 | met |
| ss_3v6_cold | col_settle | sink_compliance_v | 0.1725 | budget: sink compliance <= 0.25 | met |
| ss_3v6_cold | col_settle | t_settle_us | 2.764 | row settling (COL and hold) <= 4 | met |
| tt_res_bcs_cap_wcs | col_settle | sink_compliance_v | 0.1859 | budget: sink compliance <= 0.25 | met |
| tt_res_bcs_cap_wcs | col_settle | t_settle_us | 2.32 | row settling (COL and hold) <= 4 | met |
| tt_res_wcs_cap_bcs | col_settle | sink_compliance_v | 0.1859 | budget: sink compliance <= 0.25 | met |
| tt_res_wcs_cap_bcs | col_settle | t_settle_us | 2.303 | row settling (COL and hold) <= 4 | met |
| ss_3v0_cold_res_bcs_cap_bcs | col_settle | sink_compliance_v | 0.1727 | budget: sink compliance <= 0.25 | met |
| ss_3v0_cold_res_bcs_cap_bcs | col_settle | t_settle_us | 1.881 | row settling (COL and hold) <= 4 | met |
| ff_3v6_cold_res_wcs_cap_wcs | col_settle | sink_compliance_v | 0.169 | budget: sink compliance <= 0.25 | met |
| ff_3v6_cold_res_wcs_cap_wcs | col_settle | t_settle_us | 2.754 | row settling (COL and hold) <= 4 | met |
| ff_3v0_hot_res_wcs_cap_wcs | col_settle | sink_compliance_v | 0.2053 | budget: sink compliance <= 0.25 | met |
| ff_3v0_hot_res_wcs_cap_wcs | col_settle | t_settle_us | 2.856 | row settling (COL and hold) <= 4 | met |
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
| ff_3v0_hot | startup | t_settle_us | 1.993 | row bias_startup <= 20 | met |
| ss_3v6_cold | startup | t_settle_us | 1.991 | row bias_startup <= 20 | met |
| tt_res_bcs_cap_wcs | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| tt_res_wcs_cap_bcs | startup | t_settle_us | 1.992 | row bias_startup <= 20 | met |
| ss_3v0_cold_res_bcs_cap_bcs | startup | t_settle_us | 1.993 | row bias_startup <= 20 | met |
| ff_3v6_cold_res_wcs_cap_wcs | startup | t_settle_us | 1.99 | row bias_startup <= 20 | met |
| ff_3v0_hot_res_wcs_cap_wcs | startup | t_settle_us | 1.993 | row bias_startup <= 20 | met |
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

0 of 198 figures missed or failed.
