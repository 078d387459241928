model sf: the pixel's follower and row select on the column load, COL against the CTIA output
.param vsv=0.28 vin=1.5
Vvdd vdd 0 {vdd}
Vvs vs 0 {vsv}
Ibias vdd ibias 5u
Vbhold bhold 0 0
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd 0 bias
Xload col ibn vdd 0 col_load
Vin in 0 {vin}
Vsel sel 0 {vdd}
Xsf in col sel vdd 0 pixel_sf
* a second follower, deselected: COL with no row selected
Vlow nsel 0 0
Xsf2 in col2 nsel vdd 0 pixel_sf
Xload2 col2 ibn2 vdd 0 col_load
Ib2 vdd ibn2 4u
.control
op
let ci = v(col2)
echo "col_idle = $&ci"
dc Vin 0.6 3.2 0.1
let n = length(v(in))
let i = 0
while i < n
  let a = v(in)[i]
  let b = v(col)[i]
  echo "sf $&a $&b"
  let i = i + 1
end
.endc
.end
