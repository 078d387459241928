* kiecol column buffer: two-stage Miller op-amp, PMOS input pair, nulling resistor, unity gain wired at the top
* ibp is the gate of the bias block's 5 uA PMOS diode (w=4u l=2u); each current source here copies it with l=2u.
.subckt buffer inp inn out ibp vdd vss
* first stage
XM5  tail ibp vdd  vdd  sg13_hv_pmos w=8u  l=2u ng=2  $ 2 x bias diode: 10 uA tail
XM1  d1   inn tail tail sg13_hv_pmos w=24u l=1u ng=4  $ W/L 24 at 5 uA, near weak inversion: gm1 above gm3 for noise; body on tail for the top of range
XM2  d2   inp tail tail sg13_hv_pmos w=24u l=1u ng=4  $ matched to M1
XM3  d1   d1   vss  vss  sg13_hv_nmos w=12u l=2u ng=2  $ mirror diode, W/L 6 at 5 uA: Vgs ~ 0.71 V, low enough for inp = 0.2 V
XM4  d2   d1   vss  vss  sg13_hv_nmos w=12u l=2u ng=2  $ mirror output
* second stage
XM6  out  d2   vss  vss  sg13_hv_nmos w=36u l=2u ng=6  $ 3 x M4 at 3 x its current: no systematic offset; gm6 ~ 179 uS
XM7  out  ibp  vdd  vdd  sg13_hv_pmos w=12u l=2u ng=3  $ 3 x bias diode: 15 uA
* compensation
XRz  d2   cz   vss  rppd w=1u l=30u b=0                $ Rz ~ 7.8 kohm: least output noise (15 and 45 squares read higher)
XCc  cz   out  cap_cmim w=51.6u l=51.6u                 $ Cc = 4.0 pF: halves the first stage's kT/Cc noise (DR-8); GBW ~ 2.5 MHz
.ends buffer
