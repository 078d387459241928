* kiecol column load: cascoded NMOS sink of 4 uA, compliance <= 0.2 V, with its wide-swing cascode bias.
* With vcn at 0 V, Mc3 is off, ibn rises, M6 conducts harder and M8 lifts vcn: the bias has no stable off state.
.subckt col_load col ibn vdd vss
* output branch, 4 uA
XM1  n1  ibn vss vss sg13_hv_nmos w=24u l=2u ng=4  $ W/L 12 at 4 uA: gm/ID ~ 16, Vdsat ~ 0.09 V
XMc1 col vcn n1  vss sg13_hv_nmos w=32u l=2u ng=4  $ W/L 16 at 4 uA: Vdsat ~ 0.08 V; L 2 um: Rout ~ 130 Mohm
* reference branch, 4 uA from the pin
XMc3 ibn vcn n3  vss sg13_hv_nmos w=32u l=2u ng=4  $ copy of Mc1: n3 = n1, so M3 and M1 match in Vds
XM3  n3  ibn vss vss sg13_hv_nmos w=24u l=2u ng=4  $ copy of M1, gate from the top drain (diode through Mc3)
* cascode bias branch, 1 uA
XM6  p1  ibn vss vss sg13_hv_nmos w=6u  l=2u ng=1  $ M1 / 4: ~1.2 uA (its Vds is ~2 V, not 0.14 V)
XM7  p1  p1  vdd vdd sg13_hv_pmos w=2u  l=4u ng=1  $ PMOS diode, ~1.2 uA; long L: small and quiet
XM8  vcn p1  vdd vdd sg13_hv_pmos w=2u  l=4u ng=1  $ copy of M7: ~1.2 uA into M5
XM5  vcn vcn vss vss sg13_hv_nmos w=1u  l=2u ng=1  $ W/L 0.5 at 1.2 uA, ~10x Mc1's density: vcn ~ Vgs(Mc1) + 0.14 V
.ends col_load
