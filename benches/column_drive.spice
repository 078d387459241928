* column drive: supplies, references, logic drivers, photodiodes, 2 pF loads and power for a column fixture
.include photodiode.spice

* defaults; a bench sets them again after the include (the last .param wins)
.param vs=0.28 trefh=1.5 trefl=0.9 ibias=5u idark=2f
.param iph0=0 ton0=0 tq0=1 iph1=0 ton1=0 tq1=1 iph2=0 ton2=0 tq2=1 iph3=0 ton3=0 tq3=1
.param iph4=0 ton4=0 tq4=1 iph5=0 ton5=0 tq5=1 iph6=0 ton6=0 tq6=1 iph7=0 ton7=0 tq7=1
* supply ramp: every supply and reference starts at pu0 of its value and ramps to it by tpu
.param pu0=1 tpu=1u
* a VDD step of dvs at tvs, in 100 ns (the supply bench); by default after every run's end
.param dvs=0 tvs=1

* supplies
Vdd vdd 0 PWL(0 {vdd*pu0} {tpu} {vdd} {tvs} {vdd} {tvs+100n} {vdd+dvs})
Vddd vddd 0 PWL(0 {vddd*pu0} {tpu} {vddd})

* references
Vvs vs_ref 0 PWL(0 {vs*pu0} {tpu} {vs})
Rvs vs_ref vs 20                             $ shared reference buffer and its rail
Cvs vs 0 100p                                $ on-chip decoupling of the strip
Vtrefh trefh_ref 0 PWL(0 {trefh*pu0} {tpu} {trefh})
Rtrefh trefh_ref trefh 200                   $ tester pin: ESD resistor and rail
Ctrefh trefh 0 10p                           $ on-chip decoupling
Vtrefl trefl_ref 0 PWL(0 {trefl*pu0} {tpu} {trefl})
Rtrefl trefl_ref trefl 200                   $ as TREFH
Ctrefl trefl 0 10p                           $ as TREFH
* IBIAS: a cascoded PMOS mirror of the chip's bias generator, 0.3 V of compliance
Bibias vdd ibias I = {ibias} * tanh(max(v(vdd) - v(ibias), 0) / 0.15)
Ribias vdd ibias 200Meg                      $ its output resistance
Cibias ibias 0 1p                            $ bias line across the strip

* logic pins: bench node X, core pin X_p
.subckt logic_pin x x_p
Rdrv x x_p 3k                                $ 1.2 V standard-cell buffer
Cw x_p 0 50f                                 $ its wire to the column
.ends logic_pin
Xp_sel0 sel0 sel0_p logic_pin
Xp_sel1 sel1 sel1_p logic_pin
Xp_sel2 sel2 sel2_p logic_pin
Xp_sel3 sel3 sel3_p logic_pin
Xp_sel4 sel4 sel4_p logic_pin
Xp_sel5 sel5 sel5_p logic_pin
Xp_sel6 sel6 sel6_p logic_pin
Xp_sel7 sel7 sel7_p logic_pin
Xp_rst0 rst0 rst0_p logic_pin
Xp_rst1 rst1 rst1_p logic_pin
Xp_rst2 rst2 rst2_p logic_pin
Xp_rst3 rst3 rst3_p logic_pin
Xp_rst4 rst4 rst4_p logic_pin
Xp_rst5 rst5 rst5_p logic_pin
Xp_rst6 rst6 rst6_p logic_pin
Xp_rst7 rst7 rst7_p logic_pin
Xp_shr shr shr_p logic_pin
Xp_shs shs shs_p logic_pin
Xp_tstep tstep tstep_p logic_pin
Xp_bhold bhold bhold_p logic_pin

* photodiodes
Xpd0 pd0 0 photodiode iph={iph0} ton={ton0} tq={tq0} idark={idark}
Xpd1 pd1 0 photodiode iph={iph1} ton={ton1} tq={tq1} idark={idark}
Xpd2 pd2 0 photodiode iph={iph2} ton={ton2} tq={tq2} idark={idark}
Xpd3 pd3 0 photodiode iph={iph3} ton={ton3} tq={tq3} idark={idark}
Xpd4 pd4 0 photodiode iph={iph4} ton={ton4} tq={tq4} idark={idark}
Xpd5 pd5 0 photodiode iph={iph5} ton={ton5} tq={tq5} idark={idark}
Xpd6 pd6 0 photodiode iph={iph6} ton={ton6} tq={tq6} idark={idark}
Xpd7 pd7 0 photodiode iph={iph7} ton={ton7} tq={tq7} idark={idark}

* output loads
Cloadp outp 0 2p
Cloadn outn 0 2p

* power from every supply and reference
Bpower ptot 0 V = -(v(vdd)*i(Vdd) + v(vddd)*i(Vddd) + v(vs_ref)*i(Vvs) + v(trefh_ref)*i(Vtrefh) + v(trefl_ref)*i(Vtrefl))
