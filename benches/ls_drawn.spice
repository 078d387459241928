ls_drawn: delays of one drawn level shifter into the column's heaviest line
.param vdd=3.3 vddd=1.2
.include ../design/ls.spice

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* in: low to 0.2 us, high to 0.6 us, then low; edges 1 ns
Vin in 0 PWL(0 0 0.2u 0 0.201u {vddd} 0.6u {vddd} 0.601u 0)
Xls in out outb vddd vdd 0 ls
* SHR and SHS are the heaviest lines: 96 fF of wire to the hold switch plus its 0.6/0.5 um gate (~2 fF)
Cout out 0 100f
Coutb outb 0 100f
.save v(in) v(out) v(outb) v(vdd) v(vddd)

.control
tran 0.05n 1u
* thresholds from the supplies as simulated
let vh = mean(v(vdd)) / 2
let vl = mean(v(vddd)) / 2
meas tran tin_r when v(in)=vl rise=1
meas tran tout_r when v(out)=vh rise=1
meas tran toutb_f when v(outb)=vh fall=1
meas tran tin_f when v(in)=vl fall=1
meas tran tout_f when v(out)=vh fall=1
meas tran toutb_r when v(outb)=vh rise=1
let tpd_rise_ns = (tout_r - tin_r) * 1e9
let tpd_fall_ns = (tout_f - tin_f) * 1e9
let tpdb_fall_ns = (toutb_f - tin_r) * 1e9
let tpdb_rise_ns = (toutb_r - tin_f) * 1e9
let tpd_max_ns = max(max(tpd_rise_ns, tpd_fall_ns), max(tpdb_fall_ns, tpdb_rise_ns))
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "tpdb_rise_ns = $&tpdb_rise_ns"
echo "tpdb_fall_ns = $&tpdb_fall_ns"
echo "tpd_max_ns = $&tpd_max_ns"
.endc
.end
