mismatch: pixel-to-pixel offset and gain after CDS, the column's offset, and test against photo relative gain, one sample
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.param vdd=3.3 vddd=1.2
.include column.spice
* 3 fC at 10-11 us of each pixel's 22 us slot
.param qph=3f
.param iph0=3n ton0=10u tq0=1u
.param iph1=3n ton1=32u tq1=1u
.param iph2=3n ton2=54u tq2=1u
.param iph3=3n ton3=76u tq3=1u
.param iph4=3n ton4=98u tq4=1u
.param iph5=3n ton5=120u tq5=1u
.param iph6=3n ton6=142u tq6=1u
.param iph7=3n ton7=164u tq7=1u

* rows: slot i at i * 22 us; SEL 0.2-21.8 us, RST low 2-21.5 us of the slot
Vsel0 sel0 0 PULSE(0 {vddd} 0.2u 2n 2n 21.6u 1)
Vsel1 sel1 0 PULSE(0 {vddd} 22.2u 2n 2n 21.6u 1)
Vsel2 sel2 0 PULSE(0 {vddd} 44.2u 2n 2n 21.6u 1)
Vsel3 sel3 0 PULSE(0 {vddd} 66.2u 2n 2n 21.6u 1)
Vsel4 sel4 0 PULSE(0 {vddd} 88.2u 2n 2n 21.6u 1)
Vsel5 sel5 0 PULSE(0 {vddd} 110.2u 2n 2n 21.6u 1)
Vsel6 sel6 0 PULSE(0 {vddd} 132.2u 2n 2n 21.6u 1)
Vsel7 sel7 0 PULSE(0 {vddd} 154.2u 2n 2n 21.6u 1)
Vrst0 rst0 0 PULSE({vddd} 0 2u 2n 2n 19.5u 1)
Vrst1 rst1 0 PULSE({vddd} 0 24u 2n 2n 19.5u 1)
Vrst2 rst2 0 PULSE({vddd} 0 46u 2n 2n 19.5u 1)
Vrst3 rst3 0 PULSE({vddd} 0 68u 2n 2n 19.5u 1)
Vrst4 rst4 0 PULSE({vddd} 0 90u 2n 2n 19.5u 1)
Vrst5 rst5 0 PULSE({vddd} 0 112u 2n 2n 19.5u 1)
Vrst6 rst6 0 PULSE({vddd} 0 134u 2n 2n 19.5u 1)
Vrst7 rst7 0 PULSE({vddd} 0 156u 2n 2n 19.5u 1)
* shared controls, one period a slot
Vbhold bhold 0 PULSE(0 {vddd} 2u 2n 2n 19.5u 22u)
Vshr shr 0 PULSE(0 {vddd} 3u 2n 2n 3u 22u)   $ reset sample 3-6 us
* SHS closes 0.3 us after SHR opens: HS's old charge on COL would move the reset sample
* SHS: zero read 6.3-9.3 us, signal read 11.5-14.5, step read 17.5-20.5
Vshs shs 0 PWL(0 0 6.3u 0 6.302u {vddd} 9.3u {vddd} 9.302u 0 11.5u 0 11.502u {vddd} 14.5u {vddd} 14.502u 0
+ 17.5u 0 17.502u {vddd} 20.5u {vddd} 20.502u 0 22u 0) r=0
Vtstep tstep 0 PULSE(0 {vddd} 15.5u 2n 2n 6.1u 22u)   $ 15.5-21.6 us: dV Ct = 6 fC
* Q and dV Ct in fC, carried into the control section as voltages
Vqpar qpar 0 {qph / 1f}
Vqtpar qtpar 0 {(trefh - trefl) * 10}

.options method=gear reltol=1e-4 gmin=1e-15
.save v(outp) v(outn) v(qpar) v(qtpar)
* steps of at most 200 ns: against 5 ns the figures moved < 0.03 mV and 0.005 % (two samples)
.tran 5n 176u 0 200n
.control
run
let vd = v(outp) - v(outn)
let q = mean(v(qpar))
let qt = mean(v(qtpar))
let v0 = vector(8)
let gphoto = vector(8)
let gtest = vector(8)
let bad = 0
foreach k 0 1 2 3 4 5 6 7
  let t0 = $k * 22u
  foreach r a b c
    let v$r = -1e9
  end
  * V0, V1, V2: zero, signal and step reads
  let ta = t0 + 10.9u
  let tb = t0 + 15.4u
  let tc = t0 + 21.4u
  meas tran va find vd at=$&ta
  meas tran vb find vd at=$&tb
  meas tran vc find vd at=$&tc
  if va < -1e8 | vb < -1e8 | vc < -1e8
    let bad = 1
  end
  let v0[$k] = va
  let gphoto[$k] = (vb - va) / q
  let gtest[$k] = (vc - vb) / qt
  echo "v0_$k = $&va"
  echo "v1_$k = $&vb"
  echo "v2_$k = $&vc"
end
if bad = 0
  * pixel 0 against the mean of the eight, scaled by sqrt(8/7)
  let offset_dev_mv = (v0[0] - mean(v0)) * sqrt(8 / 7) * 1e3
  let gain_dev_pct = (gphoto[0] / mean(gphoto) - 1) * sqrt(8 / 7) * 100
  let relgain_gap_pct = vecmax(abs(gtest / mean(gtest) - gphoto / mean(gphoto))) * 100
  echo "offset_dev_mv = $&offset_dev_mv"
  * the column's own offset (both buffers and both holds): the mean of its eight zero reads
  let column_offset_mv = mean(v0) * 1e3
  echo "column_offset_mv = $&column_offset_mv"
  echo "gain_dev_pct = $&gain_dev_pct"
  echo "relgain_gap_pct = $&relgain_gap_pct"
end
.endc
.end
