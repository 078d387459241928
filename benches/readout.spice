readout: a normal read of all eight pixels with a light pattern, at tt (make sim)
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include column.spice
* light: pixel i has i * 120 pA, i * 7.5 ke- in 10 us; pixel 0 dark, the offset
.param iunit=120p tint=10u
.param iph1={1*iunit} iph2={2*iunit} iph3={3*iunit} iph4={4*iunit} iph5={5*iunit} iph6={6*iunit} iph7={7*iunit}

* rows: slot i at i * 16 us; SEL 0.2-15.2 us, RST low 1.5-15.2 us of the slot
Vsel0 sel0 0 PULSE(0 {vddd} 0.2u 2n 2n 15u 1)
Vsel1 sel1 0 PULSE(0 {vddd} 16.2u 2n 2n 15u 1)
Vsel2 sel2 0 PULSE(0 {vddd} 32.2u 2n 2n 15u 1)
Vsel3 sel3 0 PULSE(0 {vddd} 48.2u 2n 2n 15u 1)
Vsel4 sel4 0 PULSE(0 {vddd} 64.2u 2n 2n 15u 1)
Vsel5 sel5 0 PULSE(0 {vddd} 80.2u 2n 2n 15u 1)
Vsel6 sel6 0 PULSE(0 {vddd} 96.2u 2n 2n 15u 1)
Vsel7 sel7 0 PULSE(0 {vddd} 112.2u 2n 2n 15u 1)
Vrst0 rst0 0 PULSE({vddd} 0 1.5u 2n 2n 13.7u 1)
Vrst1 rst1 0 PULSE({vddd} 0 17.5u 2n 2n 13.7u 1)
Vrst2 rst2 0 PULSE({vddd} 0 33.5u 2n 2n 13.7u 1)
Vrst3 rst3 0 PULSE({vddd} 0 49.5u 2n 2n 13.7u 1)
Vrst4 rst4 0 PULSE({vddd} 0 65.5u 2n 2n 13.7u 1)
Vrst5 rst5 0 PULSE({vddd} 0 81.5u 2n 2n 13.7u 1)
Vrst6 rst6 0 PULSE({vddd} 0 97.5u 2n 2n 13.7u 1)
Vrst7 rst7 0 PULSE({vddd} 0 113.5u 2n 2n 13.7u 1)
* shared controls, one period a slot
Vbhold bhold 0 PULSE(0 {vddd} 1.5u 2n 2n 13.7u 16u)
Vshr shr 0 PULSE(0 {vddd} 2u 2n 2n 3u 16u)    $ reset sample 2-5 us
Vshs shs 0 PULSE(0 {vddd} 12u 2n 2n 3u 16u)   $ signal sample 12-15 us: 10 us of integration
Vtstep tstep 0 0
* the electrons of one unit of light, carried into the control section as a voltage
Vnepar nepar 0 {iunit * tint / 1.602176634e-19}

.options method=gear reltol=1e-4 gmin=1e-15
.save v(outp) v(outn) v(nepar)
.control
* one line a pixel as the run goes: the run stops after each slot
stop when time > 16u
tran 10n 128u 0 100n
let vd = v(outp) - v(outn)
let nunit = mean(v(nepar))
let out = vector(8)
foreach k 0 1 2 3 4 5 6 7
  if $k > 0
    resume
  end
  let vd = v(outp) - v(outn)
  * read at 15.9 us of the slot
  let tr = $k * 16u + 15.9u
  let o = -1e9
  meas tran o find vd at=$&tr
  let out[$k] = o
  if $k = 0
    echo "out_0 = $&o"
  else
    let g = (o - out[0]) / ($k * nunit) * 1e6
    echo "out_$k = $&o"
    echo "gain_uv_per_e_$k = $&g"
  end
  delete all
  let tn = ($k + 2) * 16u
  if $k < 7
    stop when time > $&tn
  end
end
.endc
.end
