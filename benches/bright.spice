bright: a read of pixel 0 under steady light up to 100 times the full-scale rate (DR-10)
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
* full-scale rate: 1.0 V out over the 100 us from SHR's fall to SHS's fall at 12 uV/e-, 83 ke-
.param ifs=133p x=1
.param iph0={x * ifs} ton0=0 tq0=1

* row 0: RST0 low from 1.5 us; SHR 2-5 us; SHS 102-105 us; read at 109 us
Vsel0 sel0 0 {vddd}
Vrst0 rst0 0 PWL(0 {vddd} 1.5u {vddd} 1.502u 0)
Vbhold bhold 0 PWL(0 0 1.5u 0 1.502u {vddd})
Vshr shr 0 PULSE(0 {vddd} 2u 2n 2n 3u 1)
Vshs shs 0 PULSE(0 {vddd} 102u 2n 2n 3u 1)
Vtstep tstep 0 0
.save v(outp) v(outn) v(xarr.xpix0.out)

.options method=gear reltol=1e-4 gmin=1e-15
.control
let xs = vector(11)
let outs = vector(11)
let k = 0
foreach x 0 0.5 1 2 3 4 6 8 16 37 100
  alterparam x = $x
  reset
  tran 20n 109u
  let vd = v(outp) - v(outn)
  meas tran o find vd at=109u
  meas tran vr find v(xarr.xpix0.out) at=5u
  echo "bright $x $&o $&vr"
  let xs[k] = $x
  let outs[k] = o
  let k = k + 1
end
* dark output first; the light's output is the rest
let sig = outs - outs[0]
let best = 0
let i = 1
while i < 11
  if sig[i] > sig[best]
    let best = i
  end
  let i = i + 1
end
let turn_back_x = xs[best]
let out_peak_v = sig[best]
let out_at_100x_v = sig[10]
echo "turn_back_x = $&turn_back_x"
echo "out_peak_v = $&out_peak_v"
echo "out_at_100x_v = $&out_at_100x_v"
.endc
.end
