* ctia_op: CTIA operating point, open-loop gain, saturation margins and photodiode bias hold
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/pixel.spice
.include ../design/bias.spice
.include photodiode.spice

.param vdd=3.3 vddd=1.2
* VS, TREFH: one value at every corner. VS = 0.28 V leaves >= 0.1 V of saturation margin on M1..M4
* at both ends of the swing at slow_cold 3.0 V (DR-6), and COL >= 0.32 V in reset.
.param vsv=0.28 trefh=1.5
.param tgt=1.5

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvs vs 0 {vsv}
Vtref tref 0 {trefh}
Ibias vdd ibias 5u
Vbhold bhold 0 0   $ VBP tracks
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd vss bias
* ibn's 4 uA goes to an NMOS diode, as the column load would take it
XMld ibn ibn vss vss sg13_hv_nmos w=4u l=2u ng=1

* 1) open loop: a DC servo (Esrv through 1 GH, open at 1 Hz) holds out at tgt; 1 Hz drive through 1 F
Vrst0 rst0 0 0
Xop in out rst0 tref vs vbp vcp vcn vdd vss ctia
* (clamped to VS + 0.4 .. 1.2 V, so that the servo cannot latch through the reset switch)
Esrv ns 0 vol='max(v(vs) + 0.4, min(v(vs) + 1.2, v(vs) + 0.8 + 100*(v(out) - tgt)))'
Lsrv ns in 1e9
Vac nac 0 dc 0 ac 1   $ A0 = |v(out)/v(in)| at 1 Hz
Cac nac in 1

* 2) closed loop in a selected pixel: reset until 2 us, then the light ramps out over the swing in ~40 us
Vrst rst 0 pulse({vdd} 0 2u 10n 10n 1 2)
Vsel sel 0 {vdd}
Xpd pd vss photodiode iph=0.37n ton=3u tq=1
Xpix pd col rst sel tref vs vbp vcp vcn vdd vss pixel
XMcl col ibn vss vss sg13_hv_nmos w=4u l=2u ng=1   $ column load: 4 uA copy of the ibn diode, compliance ~0.2 V

.control
option reltol=1e-4 method=gear
save v(out) v(in) v(pd) v(col) v(xpix.out)
* reset level: the closed-loop CTIA in reset (rst high at t = 0); the swing to hold is 1.37 V above it
* (architecture, Levels: pedestal, charge before the reset sample and 1.0 V at the column / G_sf)
op
echo "reset_level = $&v(pd)"
set vbot = "$&v(pd)"
let vt = v(pd) + 1.37
set vtop = "$&vt"
let vl = v(pd) + 0.02
set vlo = "$&vl"
* the two ends of the swing: operating point, margins (vds - vdsat), current, A0
alterparam tgt = $vbot
reset
op
let m1 = @n.xop.xamp.xm1.nsg13_hv_nmos[vds] - @n.xop.xamp.xm1.nsg13_hv_nmos[vdss]
let m2 = @n.xop.xamp.xm2.nsg13_hv_nmos[vds] - @n.xop.xamp.xm2.nsg13_hv_nmos[vdss]
let m3 = @n.xop.xamp.xm3.nsg13_hv_pmos[vds] - @n.xop.xamp.xm3.nsg13_hv_pmos[vdss]
let m4 = @n.xop.xamp.xm4.nsg13_hv_pmos[vds] - @n.xop.xamp.xm4.nsg13_hv_pmos[vdss]
let iua = @n.xop.xamp.xm1.nsg13_hv_nmos[ids] * 1e6
echo "out_bot = $&v(out)"
echo "m1_margin_bot = $&m1"
echo "m2_margin_bot = $&m2"
echo "m3_margin_bot = $&m3"
echo "m4_margin_bot = $&m4"
echo "i_ctia_ua = $&iua"
ac lin 1 1 1
let a0 = mag(v(out))
echo "a0_bot = $&a0"
alterparam tgt = $vtop
reset
op
let m1 = @n.xop.xamp.xm1.nsg13_hv_nmos[vds] - @n.xop.xamp.xm1.nsg13_hv_nmos[vdss]
let m2 = @n.xop.xamp.xm2.nsg13_hv_nmos[vds] - @n.xop.xamp.xm2.nsg13_hv_nmos[vdss]
let m3 = @n.xop.xamp.xm3.nsg13_hv_pmos[vds] - @n.xop.xamp.xm3.nsg13_hv_pmos[vdss]
let m4 = @n.xop.xamp.xm4.nsg13_hv_pmos[vds] - @n.xop.xamp.xm4.nsg13_hv_pmos[vdss]
echo "out_top = $&v(out)"
echo "m1_margin_top = $&m1"
echo "m2_margin_top = $&m2"
echo "m3_margin_top = $&m3"
echo "m4_margin_top = $&m4"
ac lin 1 1 1
let a0 = mag(v(out))
echo "a0_top = $&a0"
* A0 across the swing, every 0.1 V, and its lowest value (the two ends included)
set a0min = "$&a0"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let lv = $vbot + 0.1 * $k
  set lvs = "$&lv"
  alterparam tgt = $lvs
  reset
  ac lin 1 1 1
  let a = mag(v(out))
  echo "  A0 at out $lvs V: $&a"
  if a < $a0min
    set a0min = "$&a"
  end
end
echo "a0_min = $a0min"
* photodiode bias hold: reset released at 2 us, photocurrent from 3 us ramps the output
tran 20n 50u
meas tran t_lo when v(xpix.out) = $vlo rise=1
meas tran t_hi when v(xpix.out) = $vtop rise=1
meas tran pd_max max v(pd) from=t_lo to=t_hi
meas tran pd_min min v(pd) from=t_lo to=t_hi
let pd_shift_mv = (pd_max - pd_min) * 1000
echo "pd_shift_mv = $&pd_shift_mv"
* pedestal at reset release, and the column over the swing (follower and select at 4 uA)
meas tran out_rst find v(xpix.out) at=1.9u
meas tran out_rel find v(xpix.out) at=2.9u
let pedestal_mv = (out_rel - out_rst) * 1000
echo "pedestal_mv = $&pedestal_mv"
meas tran col_rst find v(col) at=1.9u
meas tran col_lo find v(col) at=t_lo
meas tran col_hi find v(col) at=t_hi
let g_sf = (col_hi - col_lo) / ($vtop - $vlo)
echo "col_reset = $&col_rst"
echo "col_top = $&col_hi"
echo "g_sf = $&g_sf"
.endc
.end
