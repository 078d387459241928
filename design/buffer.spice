* kiecol column buffer: two-stage Miller op-amp, PMOS input pair, nulling resistor, unity gain wired at the top
* ibp is the gate of the bias block's 5 uA PMOS diode (w=4u l=2u, gm/ID 4.1); the current sources copy it at l=2u.
* The output stage sets most of the noise, about 1.6 kT/CL whatever its current: M6 deep in weak inversion
* keeps M7's share (gm7/gm6) small, and Rz sits where the output noise is least.
.subckt buffer inp inn out ibp vdd vss
* first stage
XM5  tail ibp vdd  vdd  sg13_hv_pmos w=8u  l=2u   ng=2  $ 2 x bias diode: 10 uA tail, slews Cc at 1.2 V/us
XM1  d1   inn tail tail sg13_hv_pmos w=80u l=1.5u ng=8  $ 120 um2: 0.6 mV offset sigma for the pair; W/L 53, gm/ID 15 to 17 at 5 uA
XM2  d2   inp tail tail sg13_hv_pmos w=80u l=1.5u ng=8  $ matched to M1
XM3  d1   d1   vss  vss  sg13_hv_nmos w=56u l=7u  ng=4   $ W/L 8, Vgs ~0.7 V: the pair stays saturated down to 0.2 V in at every corner; 392 um2 for offset
XM4  d2   d1   vss  vss  sg13_hv_nmos w=56u l=7u  ng=4   $ mirror output
* The pair's body is on its tail, in a well of its own: VDD would reach a held input through the pair's
* gate-to-body capacitance (RV-1), and the tail, following the input, keeps that capacitance bootstrapped.
* second stage: Vgs6 sits 0.07 V under the mirror's Vgs, a systematic -0.14 mV that is the same in both buffers
XM6  out  d2   vss  vss  sg13_hv_nmos w=96u l=0.5u ng=8  $ W/L 190, gm/ID 25: gm6 ~ 310 uS, gm7/gm6 0.19 (at W/L 60 the output read 4 uV more)
XM7  out  ibp  vdd  vdd  sg13_hv_pmos w=10u l=2u   ng=2  $ 2.5 x bias diode: 12.5 uA slews Cc and CL at 1.2 V/us; gm/ID is the diode's at any length
* compensation
XRz  d2   cz   vss  rppd w=1u l=10u b=0                  $ Rz ~ 2.6 kohm, 0.6 to 0.8/gm6: noise flat from 8 to 12 squares, 10 keeps >= 72 deg
XCc  cz   out  cap_cmim w=21u l=253u                     $ Cc = 7.99 pF: the cmim PCell's own limit of 8 pF (cmim_maxC), 22.2 um wide with its plate
.ends buffer
