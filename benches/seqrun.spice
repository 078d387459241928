seqrun: kiecol_ctrl in d_cosim runs the whole column through the test mode
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
* Ct: the model's value of the drawn cap (DR-5)
.param ct=10.0f
.include column.spice
* Ct in fF, carried into the control section as a voltage
Vctpar ctpar 0 {ct / 1f}

* bench pins; pass-through inputs idle
VCLK clk_a 0 PULSE(0 {vddd} 1u 5n 5n 495n 1u)   $ 1 MHz
VRSTN rstn_a 0 PWL(0 0 2.3u 0 2.305u {vddd})    $ up at 2.3 us
VTEST test_a 0 PWL(0 0 5.37u 0 5.375u {vddd})   $ up at 5.37 us
* bench pins into the logic
Apins [clk_a rstn_a test_a lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo lo]
+ [clk rstn test si7 si6 si5 si4 si3 si2 si1 si0 ri7 ri6 ri5 ri4 ri3 ri2 ri1 ri0 shri shsi] pin_in
.include ctrl.spice

.options method=gear reltol=1e-4 gmin=1e-15
.save v(outp) v(outn) v(valid) v(done) v(trefh) v(trefl) v(vdd) v(vddd) v(ctpar)
+ v(sel0_h) v(sel1_h) v(sel2_h) v(sel3_h)
+ v(sel4_h) v(sel5_h) v(sel6_h) v(sel7_h)
+ v(rst0_h) v(rst1_h) v(rst2_h) v(rst3_h)
+ v(rst4_h) v(rst5_h) v(rst6_h) v(rst7_h)
+ v(shr_h) v(shs_h) v(tstep_h)
+ v(xarr.xpix0.out) v(xarr.xpix1.out) v(xarr.xpix2.out) v(xarr.xpix3.out)
+ v(xarr.xpix4.out) v(xarr.xpix5.out) v(xarr.xpix6.out) v(xarr.xpix7.out)

.control
* pixels 0..7, 25 us each from 9 us; DONE at 209 us
tran 10n 215u 0 50n
let thr = mean(v(vddd)) / 2
let thh = mean(v(vdd)) / 2
let dv = mean(v(trefh)) - mean(v(trefl))
let ct = mean(v(ctpar)) * 1e-15
let qe = 1.602176634e-19
let vd = v(outp) - v(outn)
* each pixel's CTIA output
let o0 = v(xarr.xpix0.out)
let o1 = v(xarr.xpix1.out)
let o2 = v(xarr.xpix2.out)
let o3 = v(xarr.xpix3.out)
let o4 = v(xarr.xpix4.out)
let o5 = v(xarr.xpix5.out)
let o6 = v(xarr.xpix6.out)
let o7 = v(xarr.xpix7.out)
* rows selected at once
let nsel = (v(sel0_h) gt thh) + (v(sel1_h) gt thh) + (v(sel2_h) gt thh) + (v(sel3_h) gt thh)
let nsel = nsel + (v(sel4_h) gt thh) + (v(sel5_h) gt thh) + (v(sel6_h) gt thh) + (v(sel7_h) gt thh)
let pixels_ok = 0
let bad = 0
let done_max = -1
meas tran done_max max v(done)
if done_max > thr
  let t_done = -1
  meas tran t_done when v(done)=thr rise=1
  if t_done < 0
    let bad = 1
  end
  let t_done_us = t_done * 1e6
  echo "t_done_us = $&t_done_us"
  * the test-mode record for the tester, in the run folder; echo gives 6 significant digits
  let nrec = 0
  echo "# kiecol test-mode record: differential reads OUTP - OUTN in volts, dV in volts, Ct in farads" > testmode.rec
  echo "format kiecol-testmode 1" >> testmode.rec
  echo "dv $&dv" >> testmode.rec
  echo "ct $&ct" >> testmode.rec
  foreach k 0 1 2 3 4 5 6 7
    let nz1 = 2 * $k + 1
    let nz2 = 2 * $k + 2
    let nk1 = $k + 1
    set z1 = "$&nz1"
    set z2 = "$&nz2"
    set k1 = "$&nk1"
    foreach m tz ts tr t1 t2 tsel trr ttf vzd vsd oz os s0 s1 s2 n0 n1 n2
      let $m = -1e9
    end
    * valid windows: the zero read and the step read
    meas tran tz when v(valid)=thr fall=$z1
    meas tran ts when v(valid)=thr fall=$z2
    * sample instants: SHR's fall, and the two SHS falls
    meas tran tr when v(shr_h)=thh fall=$k1
    meas tran t1 when v(shs_h)=thh fall=$z1
    meas tran t2 when v(shs_h)=thh fall=$z2
    * edge order: SEL_k's fall, RST_k's rise, TSTEP's fall
    meas tran tsel when v(sel{$k}_h)=thh fall=1
    meas tran trr when v(rst{$k}_h)=thh rise=1
    meas tran ttf when v(tstep_h)=thh fall=$k1
    * reads 100 ns before each valid window ends
    let tzr = tz - 100n
    let tsr = ts - 100n
    * meas keeps 7 digits: read the difference itself, not OUTP and OUTN apart
    meas tran vzd find vd at=$&tzr
    meas tran vsd find vd at=$&tsr
    meas tran oz find o{$k} at=$&tzr
    meas tran os find o{$k} at=$&tsr
    meas tran s0 find v(sel{$k}_h) at=$&tr
    meas tran s1 find v(sel{$k}_h) at=$&t1
    meas tran s2 find v(sel{$k}_h) at=$&t2
    meas tran n0 find nsel at=$&tr
    meas tran n1 find nsel at=$&t1
    meas tran n2 find nsel at=$&t2
    let fail = 0
    foreach m tz ts tr t1 t2 tsel trr ttf vzd vsd oz os s0 s1 s2 n0 n1 n2
      if $m < -1e8
        let fail = 1
      end
    end
    if fail = 1
      let bad = 1
      echo "pixel $k: a measure failed"
    else
      let v_zero = vzd
      let v_step = vsd
      echo "pixel $k $&v_zero $&v_step" >> testmode.rec
      let nrec = nrec + 1
      let g = (v_step - v_zero) * qe / (dv * ct) * 1e6
      let alone = (s0 gt thh) and (s1 gt thh) and (s2 gt thh) and (n0 lt 1.5) and (n1 lt 1.5) and (n2 lt 1.5)
      let stepped = (os - oz) gt dv / 2
      let order = ((tsel - t2) ge 100n) and (trr lt ttf)
      let shs_lead_ns = (tsel - t2) * 1e9
      let ctia_step_v = os - oz
      echo "gain_p$k = $&g"
      echo "alone_p$k = $&alone"
      echo "ctia_step_v_p$k = $&ctia_step_v"
      echo "shs_lead_ns_p$k = $&shs_lead_ns"
      echo "order_p$k = $&order"
      * counts: gain 10..16 uV/e-, SEL_k alone, its CTIA stepped > dV/2, edges in order
      if g >= 10 & g <= 16 & alone > 0.5 & stepped > 0.5 & order > 0.5
        let pixels_ok = pixels_ok + 1
      end
    end
  end
  echo "end $&nrec" >> testmode.rec
else
  echo "done never rose"
end
if bad = 0
  echo "pixels_ok = $&pixels_ok"
else
  echo "a measure failed: no pixels_ok"
end
.endc
.end
