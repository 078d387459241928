supply: a 10 mV VDD step between the reset and signal samples' openings, OUTP - OUTN against a read without it
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
* pixel 0 dark; the step 1 us after SHR opens and 2.3 us before SHS opens
.param idark=0 tvs=7u

* row 0 selected from 0.2 us, out of reset at 2 us; rows 1..7 idle in reset
Vsel0 sel0 0 PWL(0 0 0.2u 0 0.202u {vddd})
Vrst0 rst0 0 PWL(0 {vddd} 2u {vddd} 2.002u 0)
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vrst1 rst1 0 {vddd}
Vrst2 rst2 0 {vddd}
Vrst3 rst3 0 {vddd}
Vrst4 rst4 0 {vddd}
Vrst5 rst5 0 {vddd}
Vrst6 rst6 0 {vddd}
Vrst7 rst7 0 {vddd}
Vbhold bhold 0 PWL(0 0 2u 0 2.002u {vddd})
Vshr shr 0 PWL(0 0 3u 0 3.002u {vddd} 6u {vddd} 6.002u 0)            $ reset sample 3-6 us
Vshs shs 0 PWL(0 0 6.3u 0 6.302u {vddd} 9.3u {vddd} 9.302u 0)        $ signal sample 6.3-9.3 us
Vtstep tstep 0 0

.options method=gear reltol=1e-4 gmin=1e-15
.save v(outp) v(outn) v(col)
.control
foreach m vd_flat vd_step col_flat col_step
  let $m = -1e9
end
* the same read twice, a flat supply and then the step; COL as SHS opens, and the held difference
alterparam dvs = 0
reset
tran 5n 13u 0 50n
let vd = v(outp) - v(outn)
meas tran col_flat find v(col) at=9.29u
meas tran vd_flat find vd at=12.9u
alterparam dvs = 10m
reset
tran 5n 13u 0 50n
let vd = v(outp) - v(outn)
meas tran col_step find v(col) at=9.29u
meas tran vd_step find vd at=12.9u
* the column's whole change; the pixel's share, COL's own change as SHS opens (COL at SHR's
* opening is before the step); and the rest, which the sample-and-hold and buffers add
if vd_flat > -1e8 & vd_step > -1e8 & col_flat > -1e8 & col_step > -1e8
  let column_step_mv = (vd_step - vd_flat) * 1e3
  let pixel_step_mv = (col_step - col_flat) * 1e3
  let hold_buffer_step_mv = abs(column_step_mv - pixel_step_mv)
  echo "column_step_mv = $&column_step_mv"
  echo "pixel_step_mv = $&pixel_step_mv"
  echo "hold_buffer_step_mv = $&hold_buffer_step_mv"
end
.endc
.end
