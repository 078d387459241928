model cap: pixel 0's feedback and test capacitance in the array, from the current into its held input
.param vsv=0.28 trefh=1.5 idark=2f
Vvdd vdd 0 {vdd}
Vvs vs 0 {vsv}
Ibias vdd ibias 5u
Vbhold bhold 0 0
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd 0 bias
Xload col ibn vdd 0 col_load
* the other seven held in reset, so that no input floats at the operating point
Vrst rst0 0 0
Vrsth rsth 0 {vdd}
Vsel sel0 0 {vdd}
Vnsel nsel 0 0
* pixel 0's input held at its reset level and its output at the read's middle: the amplifier's
* current goes into Vout, and only what couples from OUT or TREF reaches Vin
Vin pd0 0 {vin}
Vout OUT0 0 {vout} ac 0
Vtref tref 0 {trefh} ac 0
Xpd1 pd1 0 photodiode iph=0 idark={idark}
Xpd2 pd2 0 photodiode iph=0 idark={idark}
Xpd3 pd3 0 photodiode iph=0 idark={idark}
Xpd4 pd4 0 photodiode iph=0 idark={idark}
Xpd5 pd5 0 photodiode iph=0 idark={idark}
Xpd6 pd6 0 photodiode iph=0 idark={idark}
Xpd7 pd7 0 photodiode iph=0 idark={idark}
Xarr pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst0 rsth rsth rsth rsth rsth rsth rsth
+ sel0 nsel nsel nsel nsel nsel nsel nsel tref vs vbp vcp vcn vdd 0 pixel_array
.control
alter @vout[acmag] = 1
ac lin 1 10k 10k
let cf = abs(imag(i(vin))) / (2 * pi * 10k)
echo "cap_cf = $&cf"
alter @vout[acmag] = 0
alter @vtref[acmag] = 1
ac lin 1 10k 10k
let ct = abs(imag(i(vin))) / (2 * pi * 10k)
echo "cap_ct = $&ct"
.endc
.end
