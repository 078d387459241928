startup: the column's bias nodes from supplies ramped up from 0 V with IBIAS on
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
* supplies and references ramp from 0 V in 2 us
.param pu0=0 tpu=2u

* logic pins, idle as under the logic's reset, on the ramping logic supply
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Brst0 rst0 0 V = v(vddd)
Brst1 rst1 0 V = v(vddd)
Brst2 rst2 0 V = v(vddd)
Brst3 rst3 0 V = v(vddd)
Brst4 rst4 0 V = v(vddd)
Brst5 rst5 0 V = v(vddd)
Brst6 rst6 0 V = v(vddd)
Brst7 rst7 0 V = v(vddd)
Vshr shr 0 0
Vshs shs 0 0
Vtstep tstep 0 0
Vbhold bhold 0 0   $ VBP tracks

.options method=gear reltol=1e-4 gmin=1e-15
.save v(vdd) v(vbp) v(vcp) v(vcn) v(ibn) v(xcore.xload.vcn) v(ibp)
* every node from 0 V
.tran 10n 50u 0 50n uic
.control
run
* t_settle_us: from t = 0 until the last bias node is within 1% of its value at 50 us
let tmax = 0
let bad = 0
foreach nd vbp vcp vcn ibn xcore.xload.vcn ibp
  let vv = v($nd)
  let vf = vv[length(vv) - 1]
  let tol = abs(vf) * 0.01
  let err = abs(vv - vf)
  let ts = -1
  meas tran ts when err = tol cross = last
  if ts < 0
    let bad = 1
  end
  if ts > tmax
    let tmax = ts
  end
  let ts_us = ts * 1e6
  let vm = -1e9
  meas tran vm find v($nd) at=25u
  let drift_mv = (vf - vm) * 1e3
  echo "$nd: final $&vf V, within 1% from $&ts_us us, drift over the last 25 us $&drift_mv mV"
end
if bad = 0
  let t_settle_us = tmax * 1e6
  echo "t_settle_us = $&t_settle_us"
end
.endc
.end
