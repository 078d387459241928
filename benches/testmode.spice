testmode: test-mode gain (a TREF step across Ct) against gain from a known photocurrent charge, one pixel
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
.include rows1to7_idle.spice
* Ct: the model's value of the drawn cap, as the tester takes it (DR-5)
.param ct_drawn=10.0f
* charge 6.0 fC at 13-15 us
.param iph0=3n ton0=13u tq0=2u

* row 0, two true-CDS reads 24 us apart: photo, then test
Vsel0 sel0 0 PULSE(0 {vddd} 0.2u 2n 2n 23.6u 24u)   $ 0.2-23.8 us
Vrst0 rst0 0 PULSE({vddd} 0 2u 2n 2n 20u 24u)       $ low 2-22 us
Vbhold bhold 0 PULSE(0 {vddd} 2u 2n 2n 20u 24u)
Vshr shr 0 PULSE(0 {vddd} 3u 2n 2n 3u 24u)          $ reset sample 3-6 us
* SHS closes 0.3 us after SHR opens: HS's old charge on COL would move the reset sample
* SHS: zero read 6.3-9.3 us, signal read 16-19 us; again 24 us later
Vshs shs 0 PWL(0 0 6.3u 0 6.302u {vddd} 9.3u {vddd} 9.302u 0 16u 0 16.002u {vddd} 19u {vddd} 19.002u 0
+ 30.3u 0 30.302u {vddd} 33.3u {vddd} 33.302u 0 40u 0 40.002u {vddd} 43u {vddd} 43.002u 0)
* test step 37-47 us in place of the light: TREF from TREFH to TREFL (DR-1); down after RST0 rose
Vtstep tstep 0 PWL(0 0 37u 0 37.002u {vddd} 47u {vddd} 47.002u 0)

.options method=gear reltol=1e-4 gmin=1e-15
.save v(outp) v(outn)
.tran 5n 48u
* photo reads at 12.9 and 21.9 us, test reads at 36.9 and 45.9 us
.meas tran v_zero_photo find par('v(outp)-v(outn)') at=12.9u
.meas tran v_signal find par('v(outp)-v(outn)') at=21.9u
.meas tran v_zero find par('v(outp)-v(outn)') at=36.9u
.meas tran v_step find par('v(outp)-v(outn)') at=45.9u
.meas tran v_step_minus_zero param='v_step - v_zero'
.meas tran gain_photo_uv_per_e param='(v_signal - v_zero_photo) / (iph0 * tq0 / 1.602176634e-19) * 1e6'
.meas tran gain_test_uv_per_e param='v_step_minus_zero / ((trefh - trefl) * ct_drawn / 1.602176634e-19) * 1e6'
.meas tran gain_err_pct param='abs(gain_test_uv_per_e / gain_photo_uv_per_e - 1) * 100'
.end
