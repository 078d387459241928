column settle: the drawn column as one cell, output settling from a row-select edge, full-scale step into 2 pF
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column_cell.spice
* row 0: 12.5 fC at 2.5-4.5 us, then the charge for a 1.01 V step at this corner's gain; row 1 dark;
* no dark current
.param idark=0 iph0=6.25n ton0=2.5u tq0=2u

* rows 0 and 1
Vsel0 sel0 0 PWL(0 0 10u 0 10.002u {vddd} 26u {vddd} 26.002u 0)   $ 10-26 us: rising step at 10
Vsel1 sel1 0 PWL(0 0 0.2u 0 0.202u {vddd} 10u {vddd} 10.002u 0 26u 0 26.002u {vddd})   $ falling step at 26 us
Vrst0 rst0 0 PWL(0 {vddd} 2u {vddd} 2.002u 0)   $ out of reset at 2 us
Vrst1 rst1 0 PWL(0 {vddd} 2u {vddd} 2.002u 0)   $ as row 0
* rows 2..7 idle
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vrst2 rst2 0 {vddd}
Vrst3 rst3 0 {vddd}
Vrst4 rst4 0 {vddd}
Vrst5 rst5 0 {vddd}
Vrst6 rst6 0 {vddd}
Vrst7 rst7 0 {vddd}
Vbhold bhold 0 PWL(0 0 2u 0 2.002u {vddd})
Vshr shr 0 PWL(0 0 3u 0 3.002u {vddd} 6u {vddd} 6.002u 0)   $ row 1 reset sample 3-6 us
* SHS: HS preset dark 6-9 us; rising step 10-13, final 15-25; falling step 26-29, final 31-41
Vshs shs 0 PWL(0 0 6u 0 6.002u {vddd} 9u {vddd} 9.002u 0 10u 0 10.002u {vddd} 13u {vddd} 13.002u 0
+ 15u 0 15.002u {vddd} 25u {vddd} 25.002u 0 26u 0 26.002u {vddd} 29u {vddd} 29.002u 0
+ 31u 0 31.002u {vddd} 41u {vddd} 41.002u 0)
Vtstep tstep 0 0

.options method=gear reltol=1e-4 gmin=1e-15
* row 0's light in nA and its charge in fC, carried into the control section as voltages
Vipar ipar 0 {iph0 / 1n}
Vqpar qpar 0 {iph0 * tq0 / 1f}
.save v(outp) v(outn) v(ipar) v(qpar)
.control
* first read: row 0's step after its first window, steps of at most 100 ns
tran 5n 13.5u 0 100n
let v_dark = -1e9
let v_first = -1e9
meas tran v_dark find v(outp) at=9.9u
meas tran v_first find v(outp) at=13.4u
* a failed first read leaves row 0 dark, and the step check below fails the run
let iph_step = 0
if v_dark > -1e8 & v_first > -1e8 & v_first - v_dark > 0.1
  let iph_step = mean(v(ipar)) * 1n * 1.01 / (v_first - v_dark)
end
alterparam iph0 = $&iph_step
reset
tran 5n 42.5u
* the step for the datasheet's plot (doc/plots.py), in the run folder
wrdata settle_outp.txt v(outp)
foreach m vf_rise vf_fall vh_rise vh_fall vhf_rise vhf_fall t_last_rise t_last_fall
  let $m = -1e9
end
* final; held after the 3 us window; held after the final window
meas tran vf_rise find v(outp) at=24.9u
meas tran vf_fall find v(outp) at=40.9u
meas tran vh_rise find v(outp) at=14.9u
meas tran vh_fall find v(outp) at=30.9u
meas tran vhf_rise find v(outp) at=25.9u
meas tran vhf_fall find v(outp) at=41.9u
let step_v = vf_rise - vf_fall
echo "step_v = $&step_v"
let q_step_fc = mean(v(qpar))
echo "q_step_fc = $&q_step_fc"
let held_err_rise_mv = abs(vh_rise - vhf_rise) * 1e3
let held_err_fall_mv = abs(vh_fall - vhf_fall) * 1e3
echo "held_err_rise_mv = $&held_err_rise_mv"
echo "held_err_fall_mv = $&held_err_fall_mv"
* the worse step: from the edge until within 1 mV of final, inside the 3 us window (issue 4, case 1)
let err_rise = abs(v(outp) - vf_rise)
let err_fall = abs(v(outp) - vf_fall)
meas tran t_last_rise when err_rise=1m fall=last from=10u to=13u
meas tran t_last_fall when err_fall=1m fall=last from=26u to=29u
* A held error above 1 mV has not settled in the window: it counts as 4.9 us plus 1 us a mV.
if held_err_rise_mv > 1
  let t_rise = 4.9u + held_err_rise_mv * 1u
else
  let t_rise = t_last_rise - 10u
end
if held_err_fall_mv > 1
  let t_fall = 4.9u + held_err_fall_mv * 1u
else
  let t_fall = t_last_fall - 26u
end
let t_rise_us = t_rise * 1e6
let t_fall_us = t_fall * 1e6
let t_settle_us = t_rise_us
if t_fall_us > t_rise_us
  let t_settle_us = t_fall_us
end
echo "t_settle_rise_us = $&t_rise_us"
echo "t_settle_fall_us = $&t_fall_us"
* a failed measure leaves its -1e9: no figure
let bad = 0
foreach m vf_rise vf_fall vh_rise vh_fall vhf_rise vhf_fall t_rise t_fall
  if $m < -1e8
    let bad = 1
  end
end
* the step must reach full scale
if step_v < 1.0
  echo "step below 1.0 V"
  let bad = 1
end
if bad = 0
  echo "t_settle_us = $&t_settle_us"
end
.endc
.end
