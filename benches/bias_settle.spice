bias_settle: the drawn bias alone with its column loads, from VDD ramped up from 0 V in 1 us with IBIAS on
.param vdd=3.3 vs=0.28 ibias=5u
.include ../design/bias.spice
.include ../design/ctia.spice
.include ../design/col_load.spice

* VDD and VS ramp from 0 V in 1 us; VS as in the column bench
Vdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Vvs vs_ref 0 PWL(0 0 1u {vs})
Rvs vs_ref vs 20
Cvs vs 0 100p
* IBIAS as in the column bench: a cascoded PMOS mirror of the chip's generator, 0.3 V of compliance
Bibias vdd ibias I = {ibias} * tanh(max(v(vdd) - v(ibias), 0) / 0.15)
Ribias vdd ibias 200Meg
Cibias ibias 0 1p
Vbhold bhold 0 0                 $ VBP tracks
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd vss bias

* the eight pixels' amplifiers in reset (input on output): M4 on VBP, M3 on VCP, M2 on VCN
Xa0 o0 o0 vs vbp vcp vcn vdd vss ctia_amp
Xa1 o1 o1 vs vbp vcp vcn vdd vss ctia_amp
Xa2 o2 o2 vs vbp vcp vcn vdd vss ctia_amp
Xa3 o3 o3 vs vbp vcp vcn vdd vss ctia_amp
Xa4 o4 o4 vs vbp vcp vcn vdd vss ctia_amp
Xa5 o5 o5 vs vbp vcp vcn vdd vss ctia_amp
Xa6 o6 o6 vs vbp vcp vcn vdd vss ctia_amp
Xa7 o7 o7 vs vbp vcp vcn vdd vss ctia_amp

* the column load's diode input on IBN, its column held at 1.0 V
Vcol col 0 PWL(0 0 1u 1.0)
Xload col ibn vdd vss col_load

* both buffers' current sources on IBP (M5 and M7 of each), drains held at 1.0 V
Vbd bd 0 PWL(0 0 1u 1.0)
XM5p bd ibp vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XM7p bd ibp vdd vdd sg13_hv_pmos w=10u l=2u ng=2
XM5n bd ibp vdd vdd sg13_hv_pmos w=8u l=2u ng=2
XM7n bd ibp vdd vdd sg13_hv_pmos w=10u l=2u ng=2

* wires to the blocks, as design/kiecol_core.spice estimates them
Cw_vbp vbp vss 24f
Cw_vcp vcp vss 24f
Cw_vcn vcn vss 24f
Cw_ibn ibn vss 15f
Cw_ibp ibp vss 108f

.save v(vdd) v(vbp) v(vcp) v(vcn) v(ibp) v(ibn)
* every node from 0 V
.tran 10n 60u 0 20n uic
.control
run
* t_settle_us: from the ramp's start until the last node is within 1 mV of its value at 60 us
let tmax = 0
let bad = 0
foreach nd vbp vcp vcn ibp ibn
  let vv = v($nd)
  let vf = vv[length(vv) - 1]
  let err = abs(vv - vf)
  let ts = -1
  meas tran ts when err = 1m cross = last
  if ts < 0
    let bad = 1
  end
  if ts > tmax
    let tmax = ts
  end
  let ts_us = ts * 1e6
  let vm = -1e9
  meas tran vm find v($nd) at = 40u
  let drift_mv = (vf - vm) * 1e3
  echo "$nd: final $&vf V, within 1 mV from $&ts_us us, drift over the last 20 us $&drift_mv mV"
end
if bad = 0
  let t_settle_us = tmax * 1e6
  echo "t_settle_us = $&t_settle_us"
end
.endc
.end
