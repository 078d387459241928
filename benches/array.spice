array: relative gain of the drawn array, TREF step across Ct against a known photo charge, read at COL
.param vdd=3.3 vs=0.28 trefh=1.5 trefl=0.9 ibias=5u qph=3f ct=10f
.include ../design/pixel_array.spice
.include ../design/col_load.spice
.include ../design/bias.spice
.include photodiode.spice

Vdd vdd 0 {vdd}
Vvs vs 0 {vs}
Ibias vdd ibias {ibias}
* TREF steps down 0.6 V at 21.5 us: 6 fC through Ct
Vtref tref 0 PWL(0 {trefh} 21.5u {trefh} 21.55u {trefl})
* bias with VBP tracking (bhold low); the column sink on COL
Xbias ibias vs 0 vbp vcp vcn ibn ibp vdd 0 bias
Xload col ibn vdd 0 col_load
Xarr pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tref vs vbp vcp vcn vdd 0 pixel_array
* photodiodes: 3 fC (3 nA for 1 us) between the V0 and V1 reads, all eight together
Xpd0 pd0 0 photodiode iph=3n ton=11.5u tq=1u
Xpd1 pd1 0 photodiode iph=3n ton=11.5u tq=1u
Xpd2 pd2 0 photodiode iph=3n ton=11.5u tq=1u
Xpd3 pd3 0 photodiode iph=3n ton=11.5u tq=1u
Xpd4 pd4 0 photodiode iph=3n ton=11.5u tq=1u
Xpd5 pd5 0 photodiode iph=3n ton=11.5u tq=1u
Xpd6 pd6 0 photodiode iph=3n ton=11.5u tq=1u
Xpd7 pd7 0 photodiode iph=3n ton=11.5u tq=1u
* row lines at 3.3 V: reset until 2 us
Vrst0 rst0 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
Vrst1 rst1 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
Vrst2 rst2 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
Vrst3 rst3 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
Vrst4 rst4 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
Vrst5 rst5 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
Vrst6 rst6 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
Vrst7 rst7 0 PULSE({vdd} 0 2u 2n 2n 40u 1)
* COL one pixel at a time, 1 us each; pixel k read at 3.9 + k us (V0), +10 us (V1), +20 us (V2)
Vsel0 sel0 0 PULSE(0 {vdd} 3u 2n 2n 0.96u 10u)
Vsel1 sel1 0 PULSE(0 {vdd} 4u 2n 2n 0.96u 10u)
Vsel2 sel2 0 PULSE(0 {vdd} 5u 2n 2n 0.96u 10u)
Vsel3 sel3 0 PULSE(0 {vdd} 6u 2n 2n 0.96u 10u)
Vsel4 sel4 0 PULSE(0 {vdd} 7u 2n 2n 0.96u 10u)
Vsel5 sel5 0 PULSE(0 {vdd} 8u 2n 2n 0.96u 10u)
Vsel6 sel6 0 PULSE(0 {vdd} 9u 2n 2n 0.96u 10u)
Vsel7 sel7 0 PULSE(0 {vdd} 10u 2n 2n 0.96u 10u)

.save v(col)
.tran 5n 31.5u
.meas tran v0_0 find v(col) at=3.9u
.meas tran v1_0 find v(col) at=13.9u
.meas tran v2_0 find v(col) at=23.9u
.meas tran v0_1 find v(col) at=4.9u
.meas tran v1_1 find v(col) at=14.9u
.meas tran v2_1 find v(col) at=24.9u
.meas tran v0_2 find v(col) at=5.9u
.meas tran v1_2 find v(col) at=15.9u
.meas tran v2_2 find v(col) at=25.9u
.meas tran v0_3 find v(col) at=6.9u
.meas tran v1_3 find v(col) at=16.9u
.meas tran v2_3 find v(col) at=26.9u
.meas tran v0_4 find v(col) at=7.9u
.meas tran v1_4 find v(col) at=17.9u
.meas tran v2_4 find v(col) at=27.9u
.meas tran v0_5 find v(col) at=8.9u
.meas tran v1_5 find v(col) at=18.9u
.meas tran v2_5 find v(col) at=28.9u
.meas tran v0_6 find v(col) at=9.9u
.meas tran v1_6 find v(col) at=19.9u
.meas tran v2_6 find v(col) at=29.9u
.meas tran v0_7 find v(col) at=10.9u
.meas tran v1_7 find v(col) at=20.9u
.meas tran v2_7 find v(col) at=30.9u
* photo gain gp and test gain gt in V/fC
.meas tran gp_0 param='(v1_0 - v0_0) / (qph * 1e15)'
.meas tran gt_0 param='(v2_0 - v1_0) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_1 param='(v1_1 - v0_1) / (qph * 1e15)'
.meas tran gt_1 param='(v2_1 - v1_1) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_2 param='(v1_2 - v0_2) / (qph * 1e15)'
.meas tran gt_2 param='(v2_2 - v1_2) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_3 param='(v1_3 - v0_3) / (qph * 1e15)'
.meas tran gt_3 param='(v2_3 - v1_3) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_4 param='(v1_4 - v0_4) / (qph * 1e15)'
.meas tran gt_4 param='(v2_4 - v1_4) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_5 param='(v1_5 - v0_5) / (qph * 1e15)'
.meas tran gt_5 param='(v2_5 - v1_5) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_6 param='(v1_6 - v0_6) / (qph * 1e15)'
.meas tran gt_6 param='(v2_6 - v1_6) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_7 param='(v1_7 - v0_7) / (qph * 1e15)'
.meas tran gt_7 param='(v2_7 - v1_7) / ((trefh - trefl) * ct * 1e15)'
.meas tran gp_mean param='(gp_0 + gp_1 + gp_2 + gp_3 + gp_4 + gp_5 + gp_6 + gp_7) / 8'
.meas tran gt_mean param='(gt_0 + gt_1 + gt_2 + gt_3 + gt_4 + gt_5 + gt_6 + gt_7) / 8'
.meas tran gap_0 param='abs(gt_0 / gt_mean - gp_0 / gp_mean) * 100'
.meas tran gap_1 param='abs(gt_1 / gt_mean - gp_1 / gp_mean) * 100'
.meas tran gap_2 param='abs(gt_2 / gt_mean - gp_2 / gp_mean) * 100'
.meas tran gap_3 param='abs(gt_3 / gt_mean - gp_3 / gp_mean) * 100'
.meas tran gap_4 param='abs(gt_4 / gt_mean - gp_4 / gp_mean) * 100'
.meas tran gap_5 param='abs(gt_5 / gt_mean - gp_5 / gp_mean) * 100'
.meas tran gap_6 param='abs(gt_6 / gt_mean - gp_6 / gp_mean) * 100'
.meas tran gap_7 param='abs(gt_7 / gt_mean - gp_7 / gp_mean) * 100'
.meas tran relgain_gap_pct param='max(max(max(gap_0, gap_1), max(gap_2, gap_3)), max(max(gap_4, gap_5), max(gap_6, gap_7)))'
.end
