leak: the held VBP's leakage, the column idle and VBP held (block bench, run at slow_hot)
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice

* every row in reset and deselected, no light, BHOLD high
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vrst0 rst0 0 {vddd}
Vrst1 rst1 0 {vddd}
Vrst2 rst2 0 {vddd}
Vrst3 rst3 0 {vddd}
Vrst4 rst4 0 {vddd}
Vrst5 rst5 0 {vddd}
Vrst6 rst6 0 {vddd}
Vrst7 rst7 0 {vddd}
Vshr shr 0 0
Vshs shs 0 0
Vtstep tstep 0 0
Vbhold bhold 0 {vddd}
* the held node pinned at the value it tracks: its current is what the node's devices leak
Vpin vbp 0 2.2

.options method=gear reltol=1e-4 gmin=1e-15
.control
* The hold cap's 55 mohm series resistor is raised for the DC solve, where it carries no current:
* at 18 S the rounding of 2.2 V across it is tens of femtoamperes, as large as the leakage.
let rcap = @r.xcore.xbias.xchold.r1[resistance]
alter @r.xcore.xbias.xchold.r1[resistance] = 1e9
* first pass: the tracked value, nbp on the open switch's far side
op
let vtrack = v(xcore.xbias.nbp)
alter Vpin $&vtrack
op
* current into VBP from its junctions: VBP rises toward VDD while held
let vbp_v = v(vbp)
let vbp_leak_fa = i(Vpin) * 1e15
echo "vbp_v = $&vbp_v"
echo "vbp_leak_fa = $&vbp_leak_fa"
set leak = "$&vbp_leak_fa"
* the held node's capacitance at 1 kHz, the resistor back at its value
alter @r.xcore.xbias.xchold.r1[resistance] = $&rcap
alter Vpin ac = 1
ac lin 1 1k 1k
let vbp_cap_pf = -imag(i(Vpin)) / (2 * pi * 1k) * 1e12
* VBP's rise over a 100 us read
let vbp_rise_uv = $leak * 1e-15 / (vbp_cap_pf * 1e-12) * 100e-6 * 1e6
echo "vbp_cap_pf = $&vbp_cap_pf"
echo "vbp_rise_uv = $&vbp_rise_uv"
.endc
.end
