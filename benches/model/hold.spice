model hold: both sample-and-hold branches from an ideal column, switched through level shifters
.param vcol=1.0
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
* Both holds are first set to 0 V through their switches, then track COL in a read's 3 us window (1 to
* 4 us). Left open at the operating point, a hold has no defined level and the extracted block's
* operating point fails.
Vcol col 0 PWL(0 0  1u 0  1.002u {vcol})
Vsl sl 0 PWL(0 {vddd}  0.5u {vddd}  0.502u 0  1u 0  1.002u {vddd}  4u {vddd}  4.002u 0)
Xls sl sh shb vddd vdd 0 ls
Xcds col sh sh hr hs vdd 0 cds
.control
foreach c 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8
  alterparam vcol = $c
  reset
  tran 5n 5u
  meas tran vr find v(hr) at=5u
  meas tran vs find v(hs) at=5u
  echo "hold $c $&vr $&vs"
end
.endc
.end
