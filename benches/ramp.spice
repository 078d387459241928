ramp: nonlinearity over a 1.0 V output swing and photodiode bias hold
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
.include rows1to7_idle.spice
* constant light from 8 us: about 1.2 V in 60 us
.param iph0=0.3n ton0=8u tq0=1

* row 0
Vsel0 sel0 0 PWL(0 0 0.2u 0 0.202u {vddd})
Vrst0 rst0 0 PWL(0 {vddd} 2u {vddd} 2.002u 0)             $ out of reset at 2 us
Vbhold bhold 0 PWL(0 0 2u 0 2.002u {vddd})
Vshr shr 0 PWL(0 0 3u 0 3.002u {vddd} 6u {vddd} 6.002u 0)  $ reset sample 3-6 us
Vshs shs 0 PWL(0 0 6.5u 0 6.502u {vddd})                   $ closed from 6.5 us: HS tracks COL
Vtstep tstep 0 0

* The drawn array's devices are renumbered, so the CTIA's saturation margins are ctia_op's (schematic).
.options method=gear reltol=1e-4 gmin=1e-15 interp
.save v(outp) v(outn) v(pd0)
.tran 10n 75u
.control
run
let vo = v(outp) - v(outn)
* fit window: from 9.5 us (five S/H time constants after the light: the RC lag is then a constant
* delay) to 1.0 V higher
let t_a = 9.5u
meas tran v_a find vo at=9.5u
let v_b = v_a + 1.0
meas tran t_b when vo=v_b rise=1
* photodiode peak-to-peak in the window
meas tran pd_pp pp v(pd0) from=9.5u to=$&t_b
let pd_shift_mv = pd_pp * 1e3
echo "pd_shift_mv = $&pd_shift_mv"
* least-squares line; interp puts the output on a uniform 10 ns grid
let i_a = floor(9.5e-6 / 10e-9 + 0.5)
let i_b = floor(t_b / 10e-9)
let x = time[i_a, i_b]
let y = vo[i_a, i_b]
let xm = mean(x)
let ym = mean(y)
let slope = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
let resid = y - ym - slope * (x - xm)
* largest residual, as a share of 1.0 V
let nl_pct = vecmax(abs(resid)) / 1.0 * 100
echo "nl_pct = $&nl_pct"
.endc
.end
