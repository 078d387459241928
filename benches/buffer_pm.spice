buffer: phase margin of the drawn column buffer alone at unity gain into 2 pF, inputs 0.2, 0.9 and 1.7 V
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3
.include ../design/buffer.spice

Vdd vdd 0 {vdd}

* ibp from the bias block's 5 uA PMOS diode
Iibp ibp 0 5u
XMp0 ibp ibp vdd vdd sg13_hv_pmos w=4u l=2u ng=1

* loop broken between the output (out) and the inverting input (fb), 2 pF load
Vin inp 0 0.9
Xbuf inp fb out ibp vdd 0 buffer
CL out 0 2p
Vinj fb out dc 0 ac 0
Iinj 0 fb dc 0 ac 0

.options gmin=1e-15
.control
option reltol=1e-4 method=gear
* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2); the worst margin is carried as a variable
set pmmin = 1e9
foreach lv 0.2 0.9 1.7
  alter @Vin[dc] = $lv
  alter @Vinj[acmag] = 1
  alter @Iinj[acmag] = 0
  ac dec 40 10 1g
  set vplot = $curplot
  let tv = -v(out) / v(fb)
  alter @Vinj[acmag] = 0
  alter @Iinj[acmag] = 1
  ac dec 40 10 1g
  let ti = i(Vinj) / (1 - i(Vinj))
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let ugf = -1
  let phu = -1e9
  meas ac ugf when tdb = 0 fall = 1
  meas ac phu find tph at = ugf
  let pm = 180 + phu
  if ugf < 0 | phu < -1e8
    let pm = -1e9
  end
  let ugf_mhz = ugf / 1e6
  echo "pm_at_{$lv}v = $&pm deg, ugf $&ugf_mhz MHz"
  if pm < $pmmin
    set pmmin = "$&pm"
  end
end
* a failed level leaves -1e9: no figure
let pm_deg = $pmmin
if pm_deg > -1e8
  echo "pm_deg = $&pm_deg"
end
.endc
.end
