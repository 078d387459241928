model buf: both column buffers at unity gain into 2 pF, each output against the input
.param vsv=0.28
Vvdd vdd 0 {vdd}
Vvs vs 0 {vsv}
Ibias vdd ibias 5u
Vbhold bhold 0 0
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd 0 bias
Vcol col 0 1.0
Xload col ibn vdd 0 col_load
Vin in 0 1.0
* two instances, so that a mismatch sample gives each its own offset
Xbufp in outp outp ibp vdd 0 buffer
Xbufn in outn outn ibp vdd 0 buffer
Clp outp 0 2p
Cln outn 0 2p
.control
dc Vin 0.2 1.8 0.1
let n = length(v(in))
let i = 0
while i < n
  let a = v(in)[i]
  let b = v(outp)[i]
  let c = v(outn)[i]
  echo "buf $&a $&b $&c"
  let i = i + 1
end
.endc
.end
