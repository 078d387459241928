# Crossings

`make crossings` (crossings/run.py), run 2026-12-22 on the tree of commit 043b0dd. Each block's shortest bench once at each crossing of crossings/kiecol_crossings.toml: cg, noise and startup on the column with the drawn array extracted, the block benches on the schematic. Rows are the specification's limits, budgets the plan's.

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
| sf_3v0_cold | loop | buffer_pm_deg | 74.22 | row buffer_stability >= 45 | met |
| sf_3v0_cold | loop | ctia_pm_deg | 70.61 | row ctia_stability >= 45 | met |
| sf_3v0_hot | loop | buffer_pm_deg | 71.88 | row buffer_stability >= 45 | met |
| sf_3v0_hot | loop | ctia_pm_deg | 72.81 | row ctia_stability >= 45 | met |
| fs_3v0_cold | loop | buffer_pm_deg | 74.55 | row buffer_stability >= 45 | met |
| fs_3v0_cold | loop | ctia_pm_deg | 70.61 | row ctia_stability >= 45 | met |
| fs_3v0_hot | loop | buffer_pm_deg | 72.21 | row buffer_stability >= 45 | met |
| fs_3v0_hot | loop | ctia_pm_deg | 72.93 | row ctia_stability >= 45 | met |
| ff_3v0_hot | loop | buffer_pm_deg | 69.52 | row buffer_stability >= 45 | met |
| ff_3v0_hot | loop | ctia_pm_deg | 73.65 | row ctia_stability >= 45 | met |
| ss_3v6_cold | loop | buffer_pm_deg | 77.12 | row buffer_stability >= 45 | met |
| ss_3v6_cold | loop | ctia_pm_deg | 69.81 | row ctia_stability >= 45 | met |
| tt_res_bcs_cap_wcs | loop | buffer_pm_deg | 73.38 | row buffer_stability >= 45 | met |
| tt_res_bcs_cap_wcs | loop | ctia_pm_deg | 71.06 | row ctia_stability >= 45 | met |
| tt_res_wcs_cap_bcs | loop | buffer_pm_deg | 73.21 | row buffer_stability >= 45 | met |
| tt_res_wcs_cap_bcs | loop | ctia_pm_deg | 72.15 | row ctia_stability >= 45 | met |
| ss_3v0_cold_res_bcs_cap_bcs | loop | buffer_pm_deg | 71.86 | row buffer_stability >= 45 | met |
| ss_3v0_cold_res_bcs_cap_bcs | loop | ctia_pm_deg | 71.4 | row ctia_stability >= 45 | met |
| ff_3v6_cold_res_wcs_cap_wcs | loop | buffer_pm_deg | 77.03 | row buffer_stability >= 45 | met |
| ff_3v6_cold_res_wcs_cap_wcs | loop | ctia_pm_deg | 69.64 | row ctia_stability >= 45 | met |
| ff_3v0_hot_res_wcs_cap_wcs | loop | buffer_pm_deg | 73.99 | row buffer_stability >= 45 | met |
| ff_3v0_hot_res_wcs_cap_wcs | loop | ctia_pm_deg | 72.38 | row ctia_stability >= 45 | met |
| sf_3v0_cold | noise | read_noise_e | 18.6 | row read_noise <= 30 | met |
| sf_3v0_hot | noise | read_noise_e | 23.17 | row read_noise <= 30 | met |
| fs_3v0_cold | noise | read_noise_e | 18.29 | row read_noise <= 30 | met |
| fs_3v0_hot | noise | read_noise_e | 22.78 | row read_noise <= 30 | met |
| ff_3v0_hot | noise | read_noise_e | 22.5 | row read_noise <= 30 | met |
| ss_3v6_cold | noise | read_noise_e | 18.99 | row read_noise <= 30 | met |
| tt_res_bcs_cap_wcs | noise | read_noise_e | 21.07 | row read_noise <= 30 | met |
| tt_res_wcs_cap_bcs | noise | read_noise_e | 19.66 | row read_noise <= 30 | met |
| ss_3v0_cold_res_bcs_cap_bcs | noise | read_noise_e | 18.58 | row read_noise <= 30 | met |
| ff_3v6_cold_res_wcs_cap_wcs | noise | read_noise_e | 18.38 | row read_noise <= 30 | met |
| ff_3v0_hot_res_wcs_cap_wcs | noise | read_noise_e | 22.84 | row read_noise <= 30 | met |
| sf_3v0_cold | ctia_op | a0_min | 5872 | budget: A0 >= 2000 | met |
| sf_3v0_cold | ctia_op | m1_margin_bot | 0.1761 | budget: M1 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m2_margin_bot | 0.3671 | budget: M2 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m4_margin_bot | 0.114 | budget: M4 margin, reset end >= 0.1 | met |
| sf_3v0_cold | ctia_op | m1_margin_top | 0.184 | budget: M1 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | m3_margin_top | 0.1908 | budget: M3 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | m4_margin_top | 0.1121 | budget: M4 margin, top >= 0.1 | met |
| sf_3v0_cold | ctia_op | pd_shift_mv | 0.158 | row pd_bias_hold <= 5 | met |
| sf_3v0_cold | ctia_op | col_reset | 0.3034 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| sf_3v0_hot | ctia_op | a0_min | 4994 | budget: A0 >= 2000 | met |
| sf_3v0_hot | ctia_op | m1_margin_bot | 0.1841 | budget: M1 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m2_margin_bot | 0.2174 | budget: M2 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m4_margin_bot | 0.1252 | budget: M4 margin, reset end >= 0.1 | met |
| sf_3v0_hot | ctia_op | m1_margin_top | 0.1922 | budget: M1 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | m3_margin_top | 0.1743 | budget: M3 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | m4_margin_top | 0.123 | budget: M4 margin, top >= 0.1 | met |
| sf_3v0_hot | ctia_op | pd_shift_mv | 0.1584 | row pd_bias_hold <= 5 | met |
| sf_3v0_hot | ctia_op | col_reset | 0.2984 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| fs_3v0_cold | ctia_op | a0_min | 5494 | budget: A0 >= 2000 | met |
| fs_3v0_cold | ctia_op | m1_margin_bot | 0.1692 | budget: M1 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m2_margin_bot | 0.3186 | budget: M2 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m4_margin_bot | 0.1154 | budget: M4 margin, reset end >= 0.1 | met |
| fs_3v0_cold | ctia_op | m1_margin_top | 0.1773 | budget: M1 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | m3_margin_top | 0.2441 | budget: M3 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | m4_margin_top | 0.1135 | budget: M4 margin, top >= 0.1 | met |
| fs_3v0_cold | ctia_op | pd_shift_mv | 0.227 | row pd_bias_hold <= 5 | met |
| fs_3v0_cold | ctia_op | col_reset | 0.3037 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| fs_3v0_hot | ctia_op | a0_min | 4368 | budget: A0 >= 2000 | met |
| fs_3v0_hot | ctia_op | m1_margin_bot | 0.1762 | budget: M1 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m2_margin_bot | 0.1707 | budget: M2 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m4_margin_bot | 0.1271 | budget: M4 margin, reset end >= 0.1 | met |
| fs_3v0_hot | ctia_op | m1_margin_top | 0.1845 | budget: M1 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | m3_margin_top | 0.2264 | budget: M3 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | m4_margin_top | 0.125 | budget: M4 margin, top >= 0.1 | met |
| fs_3v0_hot | ctia_op | pd_shift_mv | 0.1633 | row pd_bias_hold <= 5 | met |
| fs_3v0_hot | ctia_op | col_reset | 0.2988 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v0_hot | ctia_op | a0_min | 3986 | budget: A0 >= 2000 | met |
| ff_3v0_hot | ctia_op | m1_margin_bot | 0.1734 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m2_margin_bot | 0.1457 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m4_margin_bot | 0.1251 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v0_hot | ctia_op | m1_margin_top | 0.1819 | budget: M1 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | m3_margin_top | 0.26 | budget: M3 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | m4_margin_top | 0.123 | budget: M4 margin, top >= 0.1 | met |
| ff_3v0_hot | ctia_op | pd_shift_mv | 0.2818 | row pd_bias_hold <= 5 | met |
| ff_3v0_hot | ctia_op | col_reset | 0.2989 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ss_3v6_cold | ctia_op | a0_min | 5999 | budget: A0 >= 2000 | met |
| ss_3v6_cold | ctia_op | m1_margin_bot | 0.1804 | budget: M1 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m2_margin_bot | 0.39 | budget: M2 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m4_margin_bot | 0.118 | budget: M4 margin, reset end >= 0.1 | met |
| ss_3v6_cold | ctia_op | m1_margin_top | 0.1882 | budget: M1 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | m3_margin_top | 0.7535 | budget: M3 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | m4_margin_top | 0.1164 | budget: M4 margin, top >= 0.1 | met |
| ss_3v6_cold | ctia_op | pd_shift_mv | 0.665 | row pd_bias_hold <= 5 | met |
| ss_3v6_cold | ctia_op | col_reset | 0.3103 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| tt_res_bcs_cap_wcs | ctia_op | a0_min | 5473 | budget: A0 >= 2000 | met |
| tt_res_bcs_cap_wcs | ctia_op | m1_margin_bot | 0.1753 | budget: M1 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m2_margin_bot | 0.2811 | budget: M2 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m4_margin_bot | 0.1207 | budget: M4 margin, reset end >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m1_margin_top | 0.1833 | budget: M1 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m3_margin_top | 0.5051 | budget: M3 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | m4_margin_top | 0.1189 | budget: M4 margin, top >= 0.1 | met |
| tt_res_bcs_cap_wcs | ctia_op | pd_shift_mv | 0.248 | row pd_bias_hold <= 5 | met |
| tt_res_bcs_cap_wcs | ctia_op | col_reset | 0.3049 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| tt_res_wcs_cap_bcs | ctia_op | a0_min | 5473 | budget: A0 >= 2000 | met |
| tt_res_wcs_cap_bcs | ctia_op | m1_margin_bot | 0.1753 | budget: M1 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m2_margin_bot | 0.2811 | budget: M2 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m4_margin_bot | 0.1207 | budget: M4 margin, reset end >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m1_margin_top | 0.1833 | budget: M1 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m3_margin_top | 0.5051 | budget: M3 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | m4_margin_top | 0.1189 | budget: M4 margin, top >= 0.1 | met |
| tt_res_wcs_cap_bcs | ctia_op | pd_shift_mv | 0.616 | row pd_bias_hold <= 5 | met |
| tt_res_wcs_cap_bcs | ctia_op | col_reset | 0.3049 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | a0_min | 6054 | budget: A0 >= 2000 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m1_margin_bot | 0.1781 | budget: M1 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m2_margin_bot | 0.3925 | budget: M2 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m4_margin_bot | 0.1157 | budget: M4 margin, reset end >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m1_margin_top | 0.1859 | budget: M1 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m3_margin_top | 0.1582 | budget: M3 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | m4_margin_top | 0.1136 | budget: M4 margin, top >= 0.1 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | pd_shift_mv | 0.166 | row pd_bias_hold <= 5 | met |
| ss_3v0_cold_res_bcs_cap_bcs | ctia_op | col_reset | 0.3033 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | a0_min | 5200 | budget: A0 >= 2000 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m1_margin_bot | 0.1693 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m2_margin_bot | 0.2904 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m4_margin_bot | 0.1163 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m1_margin_top | 0.1775 | budget: M1 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m3_margin_top | 0.8723 | budget: M3 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | m4_margin_top | 0.1147 | budget: M4 margin, top >= 0.1 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | pd_shift_mv | 1.504 | row pd_bias_hold <= 5 | met |
| ff_3v6_cold_res_wcs_cap_wcs | ctia_op | col_reset | 0.3108 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | a0_min | 3986 | budget: A0 >= 2000 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m1_margin_bot | 0.1734 | budget: M1 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m2_margin_bot | 0.1457 | budget: M2 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m4_margin_bot | 0.1251 | budget: M4 margin, reset end >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m1_margin_top | 0.1819 | budget: M1 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m3_margin_top | 0.26 | budget: M3 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | m4_margin_top | 0.123 | budget: M4 margin, top >= 0.1 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | pd_shift_mv | 0.1665 | row pd_bias_hold <= 5 | met |
| ff_3v0_hot_res_wcs_cap_wcs | ctia_op | col_reset | 0.2989 | budget: COL above the sink's 0.2 V >= 0.25 | met |
| sf_3v0_cold | col_settle | sink_compliance_v | 0.1718 | budget: sink compliance <= 0.25 | met |
| sf_3v0_cold | col_settle | t_settle_us | 2.076 | row settling (COL and hold) <= 4 | met |
| sf_3v0_hot | col_settle | sink_compliance_v | 0.2081 | budget: sink compliance <= 0.25 | met |
| sf_3v0_hot | col_settle | t_settle_us | 2.154 | row settling (COL and hold) <= 4 | met |
| fs_3v0_cold | col_settle | sink_compliance_v | 0.17 | budget: sink compliance <= 0.25 | met |
| fs_3v0_cold | col_settle | t_settle_us | 2.074 | row settling (COL and hold) <= 4 | met |
| fs_3v0_hot | col_settle | sink_compliance_v | 0.2063 | budget: sink compliance <= 0.25 | met |
| fs_3v0_hot | col_settle | t_settle_us | 2.149 | row settling (COL and hold) <= 4 | met |
| ff_3v0_hot | col_settle | sink_compliance_v | 0.2053 | budget: sink compliance <= 0.25 | met |
| ff_3v0_hot | col_settle | t_settle_us | 1.737 | row settling (COL and hold) <= 4 | met |
| ss_3v6_cold | col_settle | sink_compliance_v | 0.1725 | budget: sink compliance <= 0.25 | met |
| ss_3v6_cold | col_settle | t_settle_us | 2.5 | row settling (COL and hold) <= 4 | met |
| tt_res_bcs_cap_wcs | col_settle | sink_compliance_v | 0.1859 | budget: sink compliance <= 0.25 | met |
| tt_res_bcs_cap_wcs | col_settle | t_settle_us | 2.09 | row settling (COL and hold) <= 4 | met |
| tt_res_wcs_cap_bcs | col_settle | sink_compliance_v | 0.1859 | budget: sink compliance <= 0.25 | met |
| tt_res_wcs_cap_bcs | col_settle | t_settle_us | 2.078 | row settling (COL and hold) <= 4 | met |
| ss_3v0_cold_res_bcs_cap_bcs | col_settle | sink_compliance_v | 0.1727 | budget: sink compliance <= 0.25 | met |
| ss_3v0_cold_res_bcs_cap_bcs | col_settle | t_settle_us | 1.688 | row settling (COL and hold) <= 4 | met |
| ff_3v6_cold_res_wcs_cap_wcs | col_settle | sink_compliance_v | 0.169 | budget: sink compliance <= 0.25 | met |
| ff_3v6_cold_res_wcs_cap_wcs | col_settle | t_settle_us | 2.491 | row settling (COL and hold) <= 4 | met |
| ff_3v0_hot_res_wcs_cap_wcs | col_settle | sink_compliance_v | 0.2053 | budget: sink compliance <= 0.25 | met |
| ff_3v0_hot_res_wcs_cap_wcs | col_settle | t_settle_us | 2.585 | row settling (COL and hold) <= 4 | met |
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
| sf_3v0_cold | cg | cg_uv_per_e | 12.1 | row conversion_gain 10 to 16 | met |
| sf_3v0_hot | cg | cg_uv_per_e | 11.91 | row conversion_gain 10 to 16 | met |
| fs_3v0_cold | cg | cg_uv_per_e | 12.15 | row conversion_gain 10 to 16 | met |
| fs_3v0_hot | cg | cg_uv_per_e | 11.96 | row conversion_gain 10 to 16 | met |
| ff_3v0_hot | cg | cg_uv_per_e | 13.16 | row conversion_gain 10 to 16 | met |
| ss_3v6_cold | cg | cg_uv_per_e | 11.11 | row conversion_gain 10 to 16 | met |
| tt_res_bcs_cap_wcs | cg | cg_uv_per_e | 11.07 | row conversion_gain 10 to 16 | met |
| tt_res_wcs_cap_bcs | cg | cg_uv_per_e | 13.25 | row conversion_gain 10 to 16 | met |
| ss_3v0_cold_res_bcs_cap_bcs | cg | cg_uv_per_e | 13.25 | row conversion_gain 10 to 16 | met |
| ff_3v6_cold_res_wcs_cap_wcs | cg | cg_uv_per_e | 11.21 | row conversion_gain 10 to 16 | met |
| ff_3v0_hot_res_wcs_cap_wcs | cg | cg_uv_per_e | 11 | row conversion_gain 10 to 16 | met |

0 of 198 figures missed or failed.
