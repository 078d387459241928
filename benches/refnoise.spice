refnoise: white noise that VS, TREFH and IBIAS may carry for 1 e- of read noise each
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
.include rows1to7_idle.spice

* row 0 as in the noise bench
Vsel0 sel0 0 {vddd}
Vrst0 rst0 0 0
Vbhold bhold 0 {vddd}
Vshr shr 0 0
Vshs shs 0 {vddd}
Vtstep tstep 0 0
* DC paths for .op: 1e15 H, open above 0.05 Hz
Lcf pd0 xarr.xpix0.out 1e15
Lvbp xcore.xbias.nbp vbp 1e15
Lhr col hr 1e15
* ac inputs: pd0 and IBIAS here; VS and TREFH at the fixture's sources, behind its impedance
Iin pd0 0 dc 0 ac 0
Iacb vdd ibias dc 0 ac 0

.control
op
* transfers to HS and OUTN; refnoise.py weights them and divides by the gain
alter @Iin[acmag] = 1
ac dec 100 10 1e9
wrdata sens_q.txt vm(hs) vm(outn)
alter @Iin[acmag] = 0
alter @Vvs[acmag] = 1
ac dec 100 10 1e9
wrdata sens_vs.txt vm(hs) vm(outn)
alter @Vvs[acmag] = 0
alter @Vtrefh[acmag] = 1
ac dec 100 10 1e9
wrdata sens_tref.txt vm(hs) vm(outn)
alter @Vtrefh[acmag] = 0
alter @Iacb[acmag] = 1
ac dec 100 10 1e9
wrdata sens_ibias.txt vm(hs) vm(outn)
.endc
.end
