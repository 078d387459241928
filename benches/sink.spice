sink: current of the drawn column load over the column's swing, against its value at COL = 1.0 V
.param vdd=3.3
.include ../design/col_load.spice

Vdd  vdd 0 {vdd}
* the bias block's 4 uA: an ideal source beside 100 Mohm, about its PMOS output at l = 2 um
Iibn vdd ibn 4u
Rref vdd ibn 100meg
Vcol col 0 1.0
Xld  col ibn vdd 0 col_load

.control
set noaskquit
dc Vcol 0.25 2.0 0.005
let isink = -i(Vcol)
meas dc i1 find isink at = 1.0
meas dc i_min min isink
meas dc i_max max isink
let dev = abs(isink - i1) / i1 * 100
let i_dev_pct = vecmax(dev)
let sink_ua = i1 * 1e6
let sink_min_ua = i_min * 1e6
let sink_max_ua = i_max * 1e6
echo "sink_ua = $&sink_ua"
echo "sink_min_ua = $&sink_min_ua"
echo "sink_max_ua = $&sink_max_ua"
echo "i_dev_pct = $&i_dev_pct"
.endc
.end
