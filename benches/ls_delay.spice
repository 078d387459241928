kiecol level shifter: delay of both edges and static current
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.param vdd=3.3 vddd=1.2
.include ../design/ls.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* in: low 0..1 us, high 1..3 us, low after 3 us; edges 1 ns
Vin in 0 PWL(0 0 1u 0 1.001u {vddd} 3u {vddd} 3.001u 0)
Xls in out outb vddd vdd 0 ls
Cout out 0 50f     $ a switch gate and its wire
Coutb outb 0 50f   $ as out

.options method=gear reltol=1e-4 gmin=1e-15
.save v(in) v(out) v(outb) v(vdd) v(vddd) i(Vdd) i(Vddd)

.control
* at the corner's own supplies
tran 0.1n 4u
* thresholds from the supplies as simulated (.param values are not vectors here)
let vh = mean(v(vdd)) / 2
let vl = mean(v(vddd)) / 2
* delays: in at vddd/2 to out (outb) at vdd/2; rise = out rising, fall = out falling
meas tran tin_r when v(in)=vl rise=1
meas tran tout_r when v(out)=vh rise=1
meas tran toutb_f when v(outb)=vh fall=1
meas tran tin_f when v(in)=vl fall=1
meas tran tout_f when v(out)=vh fall=1
meas tran toutb_r when v(outb)=vh rise=1
* static current, VDD and VDDD summed: out low 0.4..0.9 us, out high 2.4..2.9 us
meas tran ilo avg i(Vdd) from=0.4u to=0.9u
meas tran ilod avg i(Vddd) from=0.4u to=0.9u
meas tran ihi avg i(Vdd) from=2.4u to=2.9u
meas tran ihid avg i(Vddd) from=2.4u to=2.9u
let tpd_rise_ns = (tout_r - tin_r) * 1e9
let tpd_fall_ns = (tout_f - tin_f) * 1e9
let tpdb_fall_ns = (toutb_f - tin_r) * 1e9
let tpdb_rise_ns = (toutb_r - tin_f) * 1e9
let istatic_na = max(abs(ilo) + abs(ilod), abs(ihi) + abs(ihid)) * 1e9
let tpd_max_ns = max(max(tpd_rise_ns, tpd_fall_ns), max(tpdb_fall_ns, tpdb_rise_ns))
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpdb_rise_ns = $&tpdb_rise_ns"
echo "tpdb_fall_ns = $&tpdb_fall_ns"
echo "tpd_max_ns = $&tpd_max_ns"
echo "istatic_na = $&istatic_na"

* DR-13's weakest case: VDD 3.6 V, VDDD 1.08 V (measures named d13_ so that no name is printed twice)
alterparam vdd=3.6
alterparam vddd=1.08
reset
tran 0.1n 4u
let vh = mean(v(vdd)) / 2
let vl = mean(v(vddd)) / 2
meas tran d13_tin_r when v(in)=vl rise=1
meas tran d13_tout_r when v(out)=vh rise=1
meas tran d13_toutb_f when v(outb)=vh fall=1
meas tran d13_tin_f when v(in)=vl fall=1
meas tran d13_tout_f when v(out)=vh fall=1
meas tran d13_toutb_r when v(outb)=vh rise=1
meas tran d13_ilo avg i(Vdd) from=0.4u to=0.9u
meas tran d13_ilod avg i(Vddd) from=0.4u to=0.9u
meas tran d13_ihi avg i(Vdd) from=2.4u to=2.9u
meas tran d13_ihid avg i(Vddd) from=2.4u to=2.9u
let dr13_tpd_rise_ns = (d13_tout_r - d13_tin_r) * 1e9
let dr13_tpd_fall_ns = (d13_tout_f - d13_tin_f) * 1e9
let dr13_tpdb_fall_ns = (d13_toutb_f - d13_tin_r) * 1e9
let dr13_tpdb_rise_ns = (d13_toutb_r - d13_tin_f) * 1e9
let dr13_istatic_na = max(abs(d13_ilo) + abs(d13_ilod), abs(d13_ihi) + abs(d13_ihid)) * 1e9
let dr13_tpd_max_ns = max(max(dr13_tpd_rise_ns, dr13_tpd_fall_ns), max(dr13_tpdb_fall_ns, dr13_tpdb_rise_ns))
echo "dr13_tpd_rise_ns = $&dr13_tpd_rise_ns"
echo "dr13_tpd_fall_ns = $&dr13_tpd_fall_ns"
echo "dr13_tpdb_rise_ns = $&dr13_tpdb_rise_ns"
echo "dr13_tpdb_fall_ns = $&dr13_tpdb_fall_ns"
echo "dr13_tpd_max_ns = $&dr13_tpd_max_ns"
echo "dr13_istatic_na = $&dr13_istatic_na"
.endc
.end
