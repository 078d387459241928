model ctia: every pixel's reset level in the drawn array
.param vsv=0.28 trefh=1.5 idark=2f
Vvdd vdd 0 {vdd}
Vvs vs 0 {vsv}
Ibias vdd ibias 5u
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd 0 bias
Xload col ibn vdd 0 col_load
* VBP held from 1.9 us; every row released at 2 us; pixel 0 on the column
Vbhold bhold 0 PWL(0 0 1.9u 0 1.905u {vdd})
Vrst rst 0 PWL(0 {vdd} 2u {vdd} 2.005u 0)
Vsel sel0 0 {vdd}
Vnsel nsel 0 0
Vtref tref 0 {trefh}
Xpd0 pd0 0 photodiode iph=0 idark={idark}
Xpd1 pd1 0 photodiode iph=0 idark={idark}
Xpd2 pd2 0 photodiode iph=0 idark={idark}
Xpd3 pd3 0 photodiode iph=0 idark={idark}
Xpd4 pd4 0 photodiode iph=0 idark={idark}
Xpd5 pd5 0 photodiode iph=0 idark={idark}
Xpd6 pd6 0 photodiode iph=0 idark={idark}
Xpd7 pd7 0 photodiode iph=0 idark={idark}
Xarr pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst rst rst rst rst rst rst rst
+ sel0 nsel nsel nsel nsel nsel nsel nsel tref vs vbp vcp vcn vdd 0 pixel_array
.save OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
.tran 10n 5u
.control
run
let o0 = OUT0
let o1 = OUT1
let o2 = OUT2
let o3 = OUT3
let o4 = OUT4
let o5 = OUT5
let o6 = OUT6
let o7 = OUT7
foreach k 0 1 2 3 4 5 6 7
  meas tran v0 find o{$k} at=4.9u
  echo "ctia_rst $k $&v0"
end
.endc
.end
