cg: conversion gain from a known photocurrent charge near half scale, power over one read cycle, and a dark read
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
* half scale: 3.1 nA at 13-15 us, 38.7 ke-
.param iph0=3.1n ton0=13u tq0=2u

* bench pins: rows 0 and 1 in pass-through (TEST low)
* the flip-flops clear on a CLK edge while RSTN is low: without one, tstep is unknown after release
* The clock stops after 30 cycles: the pass-through needs none, and its edges over the dark read's
* hold would cost a third of the run.
VCLK clk_a 0 PULSE(0 {vddd} 50n 5n 5n 495n 1u 30)    $ 1 MHz
VRSTN rstn_a 0 PWL(0 0 0.15u 0 0.155u {vddd})
Vsi0 si0_a 0 PULSE(0 {vddd} 0.2u 2n 2n 23.6u 1)      $ SEL0 0.2-23.8 us
Vri0 ri0_a 0 PWL(0 {vddd} 2u {vddd} 2.002u 0 22u 0 22.002u {vddd})   $ RST0 low 2-22 us
Vshri shri_a 0 PWL(0 0 3u 0 3.002u {vddd} 6u {vddd} 6.002u 0 27u 0 27.002u {vddd} 30u {vddd} 30.002u 0)   $ reset samples 3-6, 27-30 us
* SHS closes 0.3 us after SHR opens: HS's old charge on COL would move the reset sample
* SHS: zero read 6.3-9.3 us, signal read 16-19 us
Vshsi shsi_a 0 PWL(0 0 6.3u 0 6.302u {vddd} 9.3u {vddd} 9.302u 0 16u 0 16.002u {vddd} 19u {vddd} 19.002u 0
+ 127u 0 127.002u {vddd} 130u {vddd} 130.002u 0)
* dark read of row 1: SEL1 from 24.2 us, RST1 low from 26 us, reset sample 27-30 us, signal sample 127-130 us
Vsi1 si1_a 0 PWL(0 0 24.2u 0 24.202u {vddd})
Vri1 ri1_a 0 PWL(0 {vddd} 26u {vddd} 26.002u 0)
* bench pins into the logic
Apins [clk_a rstn_a lo lo lo lo lo lo lo si1_a si0_a hi hi hi hi hi hi ri1_a ri0_a shri_a shsi_a]
+ [clk rstn test si7 si6 si5 si4 si3 si2 si1 si0 ri7 ri6 ri5 ri4 ri3 ri2 ri1 ri0 shri shsi] pin_in
* kiecol_ctrl in pass-through, BHOLD from the logic
.include ctrl.spice

.options method=gear reltol=1e-4 gmin=1e-15
* the charge in fC, carried into the control section as a voltage
Vqpar qpar 0 {iph0 * tq0 / 1f}
.save v(outp) v(outn) v(ptot) v(bhold_p) v(vddd) v(qpar) v(vbp)
* steps of at most 200 ns: the dark read's 100 us at 5 ns steps would more than double the run
.tran 5n 131u 0 200n
.control
run
let thr = mean(v(vddd)) / 2
let nel = mean(v(qpar)) * 1e-15 / 1.602176634e-19
let bad = 0
foreach m v_zero v_signal bh_a bh_b bh_c bh_d bh_e power_w v_dark vbp_rst vbp_change
  let $m = -1e9
end
let vd = v(outp) - v(outn)
* zero and signal reads; power over the read cycle
meas tran v_zero find vd at=12.9u
meas tran v_signal find vd at=21.9u
meas tran power_w avg v(ptot) from=0 to=24u
* BHOLD from the logic: low before the release and after RST0 rises, high at every read
meas tran bh_a find v(bhold_p) at=1.9u
meas tran bh_b find v(bhold_p) at=12.9u
meas tran bh_c find v(bhold_p) at=21.9u
meas tran bh_d find v(bhold_p) at=23.5u
meas tran bh_e find v(bhold_p) at=130.9u
* dark read: the output after the signal sample; the held VBP at the ends of both samples, the second
* from the first (meas keeps 7 digits)
* The transient resolves VBP's drift to about 3 uV in 100 us, because rounding across the hold cap's
* 55 mohm series resistor is worth about 30 fA: the leak bench gives the junctions' own current.
meas tran v_dark find vd at=130.9u
meas tran vbp_rst find v(vbp) at=30u
let dvbp = v(vbp) - vbp_rst
meas tran vbp_change find dvbp at=130u
if v_zero < -1e8 | v_signal < -1e8 | power_w < -1e8 | bh_a < -1e8 | bh_d < -1e8
  let bad = 1
end
if bh_e < -1e8 | v_dark < -1e8 | vbp_rst < -1e8 | vbp_change < -1e8
  let bad = 1
end
if bh_a > thr | bh_b < thr | bh_c < thr | bh_d > thr | bh_e < thr
  echo "bhold wrong"
  let bad = 1
end
if bad = 0
  let cg_uv_per_e = (v_signal - v_zero) / nel * 1e6
  let power_uw = power_w * 1e6
  echo "cg_uv_per_e = $&cg_uv_per_e"
  echo "power_uw = $&power_uw"
  let dark_out_mv = v_dark * 1e3
  let vbp_droop_mv = -vbp_change * 1e3
  echo "dark_out_mv = $&dark_out_mv"
  echo "vbp_droop_mv = $&vbp_droop_mv"
end
.endc
.end
