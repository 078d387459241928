bias_start: the bias block's power-up from IBIAS = 0, its currents, and the VBP hold
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../design/pixel_array.spice
.include ../design/bias.spice
.include photodiode.spice

.param vdd=3.3 vddd=1.2
* VS and TREFH as in every bench: one value at every corner
.param vsv=0.28 trefh=1.5

* separate feeds of the same supply, to count each block's current; all ramp up in 1 us
Vvdd vdd 0 pwl(0 0 1u {vdd})
Vvddb vddb 0 pwl(0 0 1u {vdd})
Vvdda vdda 0 pwl(0 0 1u {vdd})
Vvss vss 0 0
Vvs vs 0 pwl(0 0 1u {vsv})
Vtref tref 0 pwl(0 0 1u {trefh})
Ibias vdd ibias pwl(0 0 5u 0 5.1u 5u)   $ 0, then 5 uA from 5 us
Vbhold bhold 0 pwl(0 0 40u 0 40.01u {vdd} 140u {vdd} 140.01u 0)   $ VBP held 40-140 us
Xbias ibias vs bhold vbp vcp vcn ibn ibp vddb vss bias

* ibn into the column load's diode, through a 0 V meter
Vmibn ibn ibnm 0
XMld ibnm ibnm vss vss sg13_hv_nmos w=4u l=2u ng=1
* a buffer's copy of ibp (k = 1), drain held at 1.0 V through a meter
XMbc nbc ibp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
Vmbc nbc 0 1.0

* the eight pixels in reset, pixel 0 selected
Vrst rst vss pwl(0 0 1u {vdd})
Vsel0 sel0 vss pwl(0 0 1u {vdd})
Vsel sel vss 0
Xpd0 pd0 vss photodiode iph=0
Xpd1 pd1 vss photodiode iph=0
Xpd2 pd2 vss photodiode iph=0
Xpd3 pd3 vss photodiode iph=0
Xpd4 pd4 vss photodiode iph=0
Xpd5 pd5 vss photodiode iph=0
Xpd6 pd6 vss photodiode iph=0
Xpd7 pd7 vss photodiode iph=0
Xarr pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst rst rst rst rst rst rst rst sel0 sel sel sel sel sel sel sel
+ tref vs vbp vcp vcn vdda vss pixel_array
* the column sink: a copy of the ibn diode (the col_load block's stand-in, compliance ~0.2 V)
XMcl col ibnm vss vss sg13_hv_nmos w=4u l=2u ng=1

.control
option reltol=1e-4 method=gear
save v(vdd) v(vbp) v(vcp) v(vcn) v(ibp) v(col) i(vvddb) i(vvdda) i(vvdd) i(vmibn) i(vmbc)
* every node from 0 V
tran 20n 150u uic
* settling to 1 mV of the values at 38 us, from the IBIAS step at 5 us
meas tran vbpf find v(vbp) at=38u
meas tran vcpf find v(vcp) at=38u
meas tran vcnf find v(vcn) at=38u
meas tran ibpf find v(ibp) at=38u
let e_vbp = abs(v(vbp) - vbpf)
let e_vcp = abs(v(vcp) - vcpf)
let e_vcn = abs(v(vcn) - vcnf)
let e_ibp = abs(v(ibp) - ibpf)
meas tran ts_vbp when e_vbp = 1m cross=last to=39u
meas tran ts_vcp when e_vcp = 1m cross=last to=39u
meas tran ts_vcn when e_vcn = 1m cross=last to=39u
meas tran ts_ibp when e_ibp = 1m cross=last to=39u
let ts = max(max(ts_vbp, ts_vcp), max(ts_vcn, ts_ibp))
let bias_settle_us = (ts - 5u) * 1e6
echo "vbp = $&vbpf"
echo "vcp = $&vcpf"
echo "vcn = $&vcnf"
echo "ibp = $&ibpf"
echo "bias_settle_us = $&bias_settle_us"
* currents at 38 us
meas tran i_ibn find i(vmibn) at=38u
meas tran i_ibpcopy find i(vmbc) at=38u
meas tran i_bias find i(vvddb) at=38u
meas tran i_arr find i(vvdda) at=38u
let ibn_ua = i_ibn * 1e6
let ibp_copy_ua = i_ibpcopy * 1e6
let bias_own_ua = (-i_bias - i_ibn) * 1e6
let ctia_ua = (-i_arr - i_ibn) / 8 * 1e6
meas tran vddv find v(vdd) at=38u
let power_uw = (-i_bias - i_arr + 5u) * vddv * 1e6
echo "ibn_ua = $&ibn_ua"
echo "ibp_copy_ua = $&ibp_copy_ua"
echo "bias_own_ua = $&bias_own_ua"
echo "ctia_ua = $&ctia_ua"
echo "power_uw = $&power_uw"
* the hold: VBP's step as bhold rises, and its drift over the following 100 us
meas tran vbp_a find v(vbp) at=39.9u
meas tran vbp_b find v(vbp) at=41u
meas tran vbp_c find v(vbp) at=139.9u
let vbp_hold_step_mv = (vbp_b - vbp_a) * 1000
let vbp_droop_mv = (vbp_c - vbp_b) * 1000
echo "vbp_hold_step_mv = $&vbp_hold_step_mv"
echo "vbp_droop_mv = $&vbp_droop_mv"
meas tran col_b find v(col) at=41u
meas tran col_c find v(col) at=139.9u
let col_drift_mv = (col_c - col_b) * 1000
echo "col_drift_mv = $&col_drift_mv"
.endc
.end
