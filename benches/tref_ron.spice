tref_ron: on-resistance of both TREF gates over the TREF range (block bench)
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vddd=1.2
.include ../design/tref_sw.spice
Vdd vdd 0 {vdd}
Vlev lev 0 1.5    $ swept 0.5..2.5 V
* gate H (rest): tstep = 0, tstepb = vdd
XH lev 0 0 vdd trefa vdd 0 tref_sw
Ia trefa 0 1u     $ 10 mV at 10 kohm
* gate L (step): tstep = vdd, tstepb = 0
XL 0 lev vdd 0 trefb vdd 0 tref_sw
Ib trefb 0 1u     $ as gate H
.control
dc Vlev 0.5 2.5 0.01
let ron_h = (v(lev) - v(trefa)) / 1u / 1e3
let ron_l = (v(lev) - v(trefb)) / 1u / 1e3
meas dc ron_h_0p9_kohm find ron_h at=0.9
meas dc ron_h_1p5_kohm find ron_h at=1.5
meas dc ron_l_0p9_kohm find ron_l at=0.9
meas dc ron_l_1p5_kohm find ron_l at=1.5
let ron_max_kohm = max(vecmax(ron_h), vecmax(ron_l))
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
