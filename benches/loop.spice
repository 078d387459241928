loop: phase margins of the column buffer (unity gain, 2 pF) and of the CTIA with its follower on the column
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.param vs=0.28 trefh=1.5 vrst=0
.include ../design/buffer.spice
.include ../design/ctia.spice
.include ../design/pixel.spice
.include ../design/col_load.spice
.include ../design/cds.spice
.include ../design/bias.spice
.include photodiode.spice

Vdd vdd 0 {vdd}
Vvs vs 0 {vs}
Vtref tref 0 {trefh}
Ibias vdd ibias 5u
Vbhold bhold 0 0
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd 0 bias

* buffer loop: break between output (ba) and inverting input (bb)
Vbin binp 0 0.9
Xbuf binp bb ba ibp vdd 0 buffer
CL ba 0 2.098p                 $ 2 pF load and OUTN's 98 fF wire estimate, the longer output
Vbinj bb ba dc 0 ac 0
Ibinj 0 bb dc 0 ac 0

* CTIA loop: break between amplifier output (ca) and feedback port (cb)
Vrst rst 0 {vrst * vdd}
Xpd cin 0 photodiode iph=0
Xamp cin ca vs vbp vcp vcn vdd 0 ctia_amp
Xfb cin cb rst tref vdd 0 ctia_fb
Vcinj cb ca dc 0 ac 0
Icinj 0 ca dc 0 ac 0
* DC path across Cf: open at the loop's frequencies, noiseless
Ldc cb cin 1e9
* follower and row select, then the column line: the array's extracted 20 fF and the periphery's 15 fF,
* seven idle pixels, the column load, both S/H branches tracking (an open branch leaves its hold floating at
* the operating point, and the transient fallback then left the CTIA off its point at sf, 3.0 V, -20 C)
Xsf ca col vdd vdd 0 pixel_sf
Cw_col col 0 35f
Vsoff soff 0 0
Vron ron 0 {vdd}
Xpix1 pd1 col ron soff tref vs vbp vcp vcn vdd 0 pixel
Xpix2 pd2 col ron soff tref vs vbp vcp vcn vdd 0 pixel
Xpix3 pd3 col ron soff tref vs vbp vcp vcn vdd 0 pixel
Xpix4 pd4 col ron soff tref vs vbp vcp vcn vdd 0 pixel
Xpix5 pd5 col ron soff tref vs vbp vcp vcn vdd 0 pixel
Xpix6 pd6 col ron soff tref vs vbp vcp vcn vdd 0 pixel
Xpix7 pd7 col ron soff tref vs vbp vcp vcn vdd 0 pixel
Xpd1 pd1 0 photodiode iph=0
Xpd2 pd2 0 photodiode iph=0
Xpd3 pd3 0 photodiode iph=0
Xpd4 pd4 0 photodiode iph=0
Xpd5 pd5 0 photodiode iph=0
Xpd6 pd6 0 photodiode iph=0
Xpd7 pd7 0 photodiode iph=0
Xload col ibn vdd 0 col_load
Xcds col ron ron hr hs vdd 0 cds

.control
option reltol=1e-4 method=gear
op
let offset_mv = (v(ba) - v(binp)) * 1000
echo "buffer_offset_mv = $&offset_mv"
echo "col_op = $&v(col)"
* Middlebrook double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)
* buffer at three input levels; vectors live in their own plot, so the worst margin is carried as a variable
set pmmin = 1e9
foreach lv 0.2 0.9 1.7
  alter @Vbin[dc] = $lv
  alter @Vbinj[acmag] = 1
  alter @Ibinj[acmag] = 0
  ac dec 40 10 1g
  set vplot = $curplot
  let tv = -v(ba) / v(bb)
  alter @Vbinj[acmag] = 0
  alter @Ibinj[acmag] = 1
  ac dec 40 10 1g
  let ti = i(Vbinj) / (1 - i(Vbinj))
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let ugf = -1
  let phu = -1e9
  meas ac ugf when tdb = 0 fall = 1
  meas ac phu find tph at = ugf
  let pm = 180 + phu
  if ugf < 0 | phu < -1e8
    let pm = -1e9
  end
  let ugf_mhz = ugf / 1e6
  echo "buffer_pm_at_{$lv}v = $&pm deg, ugf $&ugf_mhz MHz"
  if $lv = 0.9
    meas ac dcg find tdb at = 10
    echo "buffer_dc_gain_db = $&dcg"
  end
  if pm < $pmmin
    set pmmin = "$&pm"
  end
end
alter @Ibinj[acmag] = 0
alter @Vbin[dc] = 0.9
* a failed level leaves -1e9: no figure
let buffer_pm_deg = $pmmin
if buffer_pm_deg > -1e8
  echo "buffer_pm_deg = $&buffer_pm_deg"
end
* CTIA: integrating, then in reset
foreach st 0 1
  if $st = 1
    alterparam vrst = 1
    reset
  end
  alter @Vcinj[acmag] = 1
  alter @Icinj[acmag] = 0
  ac dec 40 1k 10g
  set vplot = $curplot
  let tv = -v(ca) / v(cb)
  alter @Vcinj[acmag] = 0
  alter @Icinj[acmag] = 1
  ac dec 40 1k 10g
  let ib = -i(Vcinj)
  let ti = (1 - ib) / ib
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let fu = -1
  let ph_u = -1e9
  meas ac fu when tdb = 0 fall=1
  meas ac ph_u find tph when tdb = 0 fall=1
  let t0 = tdb[0]
  let fu_m = fu / 1e6
  if fu > 0 & ph_u > -1e8
    let pm = 180 + ph_u
    if $st = 0
      echo "ctia_ugf_mhz = $&fu_m"
      echo "ctia_loop_gain_lf_db = $&t0"
      echo "ctia_pm_deg = $&pm"
    else
      echo "ctia_ugf_reset_mhz = $&fu_m"
      echo "ctia_pm_reset_deg = $&pm"
    end
  end
end
* buffer follower error at the ends of the input range
let e02 = -1e9
let e17 = -1e9
dc Vbin 0.2 1.7 0.05
let err = (v(ba) - v(binp)) * 1000
meas dc e02 find err at = 0.2
meas dc e17 find err at = 1.7
echo "buffer_err_0v2_mv = $&e02"
echo "buffer_err_1v7_mv = $&e17"
.endc
.end
