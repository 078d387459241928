hold: settling of each drawn hold branch in one 3 us window, against a window long enough to settle
.param vdd=3.3 w=3u
.include ../design/pixel.spice
.include ../design/col_load.spice
.include ../design/cds.spice
.include ../design/buffer.spice

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* selected pixel follower and its select switch, biased by the column load
Vgl  gl 0 1.0
Vgh  gh 0 2.0
Bg   g 0 V = v(gl) + (v(gh) - v(gl)) * v(stp)
Vsel sel 0 {vdd}
Xsf  g col sel vdd vss pixel_sf
Iibn vdd ibn 4u
Xld  col ibn vdd vss col_load
Ccol col vss 150f                           $ column line and the array's share, estimate

* one falling and one rising step a branch; each switch closes with the step and is open W later
.param t1 = 12u
.param t2 = {t1 + w + 5u}
.param t3 = {t2 + w + 5u}
.param t4 = {t3 + w + 5u}
.param te = 0.5u                            $ read this long after the switch opens
Vstp stp 0 PWL(0 1  {t1} 1  {t1+2n} 0  {t2-4u} 0  {t2-4u+2n} 1  {t2} 1  {t2+2n} 0
+              {t3} 0  {t3+2n} 1  {t4-4u} 1  {t4-4u+2n} 0  {t4} 0  {t4+2n} 1)
Vshr shr 0 PWL(0 {vdd}  10u {vdd}  {10u+2n} 0  {t1} 0  {t1+2n} {vdd}  {t1+w} {vdd}  {t1+w+2n} 0
+              {t3} 0  {t3+2n} {vdd}  {t3+w} {vdd}  {t3+w+2n} 0)
Vshs shs 0 PWL(0 {vdd}  10u {vdd}  {10u+2n} 0  {t2} 0  {t2+2n} {vdd}  {t2+w} {vdd}  {t2+w+2n} 0
+              {t4} 0  {t4+2n} {vdd}  {t4+w} {vdd}  {t4+w+2n} 0)
Xcds col shr shs hr hs vdd vss cds
Cwhr hr vss 29f                             $ hold to its buffer: the estimate before the holds were drawn, heavier than today's 3 fF
Cwhs hs vss 12f                             $ as hr, 12 fF before

* both buffers at unity gain into 2 pF, biased as in the column
Iibp ibp 0 5u
XMd  ibp ibp vdd vdd sg13_hv_pmos w=4u l=2u $ the bias block's 5 uA diode
Xbr  hr outr outr ibp vdd vss buffer
Xbs  hs outs outs ibp vdd vss buffer
CLr  outr 0 2p
CLs  outs 0 2p

.control
set noaskquit
save v(col) v(hr) v(hs)
* follower gate for col = 0.3 V (dark) and 1.3 V, a 1.0 V step
dc Vgh 0.5 3.0 0.002
meas dc vg_lo when v(col) = 0.3
meas dc vg_hi when v(col) = 1.3
set vglo = $&vg_lo
set vghi = $&vg_hi
* short window (tran1), then a long one (tran2); reset re-reads the deck, so the gate levels are set again
foreach win 3u 40u
  alterparam w = $win
  reset
  alter Vgl dc = $vglo
  alter Vgh dc = $vghi
  let tstop = 12u + 4 * $win + 16u
  tran 2n $&tstop
  let tw = $win
  let t2 = 12u + tw + 5u
  let t3 = t2 + tw + 5u
  let t4 = t3 + tw + 5u
  let rf = 12u + tw + 0.5u
  let sf = t2 + tw + 0.5u
  let rr = t3 + tw + 0.5u
  let sr = t4 + tw + 0.5u
  let rf0 = 12u + tw - 1n
  let sf0 = t2 + tw - 1n
  let rr0 = t3 + tw - 1n
  let sr0 = t4 + tw - 1n
  meas tran h_rf find v(hr) at = $&rf
  meas tran h_sf find v(hs) at = $&sf
  meas tran h_rr find v(hr) at = $&rr
  meas tran h_sr find v(hs) at = $&sr
  meas tran c_rf find v(col) at = $&rf0
  meas tran c_sf find v(col) at = $&sf0
  meas tran c_rr find v(col) at = $&rr0
  meas tran c_sr find v(col) at = $&sr0
  meas tran c_hi find v(col) at = 11.9u
  let held = vector(4)
  let held[0] = h_rf
  let held[1] = h_sf
  let held[2] = h_rr
  let held[3] = h_sr
  let col_end = vector(4)
  let col_end[0] = c_rf
  let col_end[1] = c_sf
  let col_end[2] = c_rr
  let col_end[3] = c_sr
end
* each held value (r fall, s fall, r rise, s rise) against the settled one, as a share of the step;
* the pedestal is the settled held value less col as the switch opens
let err = abs(tran1.held - tran2.held) / abs(tran2.c_rf - tran2.c_hi) * 100
let ped = (tran2.held - tran2.col_end) * 1000
let settle_err_pct = vecmax(err)
let err_r_pct = max(err[0], err[2])
let err_s_pct = max(err[1], err[3])
let step_v = abs(tran2.c_rf - tran2.c_hi)
let ped_r_lo = ped[0]
let ped_s_lo = ped[1]
let ped_r_hi = ped[2]
let ped_s_hi = ped[3]
echo "step_v = $&step_v"
echo "settle_err_pct = $&settle_err_pct"
echo "settle_err_r_pct = $&err_r_pct"
echo "settle_err_s_pct = $&err_s_pct"
echo "pedestal_r_0v3_mv = $&ped_r_lo"
echo "pedestal_s_0v3_mv = $&ped_s_lo"
echo "pedestal_r_1v3_mv = $&ped_r_hi"
echo "pedestal_s_1v3_mv = $&ped_s_hi"
.endc
.end
