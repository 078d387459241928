tref: on-resistance of the drawn TREF switch, both gates at TREF 0.9 and 1.5 V
.param vdd=3.3
.include ../design/tref_sw.spice

Vdd vdd 0 {vdd}
Vlev lev 0 1.5
* rest gate: tstep low, TREFH at lev
XH lev 0 0 vdd trefa vdd 0 tref_sw
Ia trefa 0 1u     $ 10 mV at 10 kohm
* step gate: tstep high, TREFL at lev
XL 0 lev vdd 0 trefb vdd 0 tref_sw
Ib trefb 0 1u     $ as Ia

.control
dc Vlev 0.8 1.6 0.01
let ron_h = (v(lev) - v(trefa)) / 1u / 1e3
let ron_l = (v(lev) - v(trefb)) / 1u / 1e3
meas dc ron_h_0p9_kohm find ron_h at=0.9
meas dc ron_h_1p5_kohm find ron_h at=1.5
meas dc ron_l_0p9_kohm find ron_l at=0.9
meas dc ron_l_1p5_kohm find ron_l at=1.5
let ron_max_kohm = max(max(ron_h_0p9_kohm, ron_h_1p5_kohm), max(ron_l_0p9_kohm, ron_l_1p5_kohm))
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
