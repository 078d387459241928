* kiecol bias: IBIAS = 5 uA mirrored into VBP (held), VCP, VCN, the column load's 4 uA and the buffers' ibp
* Not self-biased: every branch follows IBIAS, so there is no zero-current state and no start-up circuit.
.subckt bias ibias vs bhold vbp vcp vcn ibn ibp vdd vss
* NMOS input diode and mirrors, L = 4 um: gm/ID 6 keeps the chain's current noise off the column load and buffers
XMn0 ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=1     $ 5 uA diode, W/L 1: gm/ID 5.8 (7.9 at L 2 um), 0.92 V at tt
XMn1 nbp ibias vss vss sg13_hv_nmos w=3.15u l=4u ng=1    $ 4 uA: 4/5 of Mn0 less 1.6% for its Vds of 2.5 V
XMn2 vcp ibias vss vss sg13_hv_nmos w=1.75u l=4u ng=1    $ 2.17 uA into the VCP stack
XMn3 ibp ibias vss vss sg13_hv_nmos w=3.93u l=4u ng=1    $ 5 uA into the ibp diode, less 1.8% for its Vds of 2.2 V

* VBP: cascoded replica of the CTIA's M4 and M3 at 4 uA
XMp4c nx4 nbp vdd vdd sg13_hv_pmos w=16u l=1.6u ng=2     $ copy of M4: same Vsd, so each M4 carries 4 uA
XMp3c nbp vcp nx4 vdd sg13_hv_pmos w=12u l=0.8u ng=2     $ copy of M3

* VCP: Sooch stack at 2 uA
XMp4r nr4 vcp vdd vdd sg13_hv_pmos w=1u l=1.6u ng=1      $ triode, Vsd ~ 0.27 V: sets each M4's Vsd (margin >= 0.1 V)
XMp3r vcp vcp nr4 vdd sg13_hv_pmos w=6u l=0.8u ng=1      $ half of M3 at half its current

* VCN: Sooch stack on VS at 2 uA, tracking VS and the NMOS threshold (DR-2)
XMp2 vcn ibp vdd vdd sg13_hv_pmos w=1.6u l=2u ng=1       $ 2/5 of the ibp diode
XMn2c vcn vcn nr1 vss sg13_hv_nmos w=8u l=4u ng=1        $ W/L 2, 32 um2: its flicker on VCN reaches the input through M1's Cgd
XMn1r nr1 vcn vs vss sg13_hv_nmos w=1.6u l=7.2u ng=1     $ triode, Vds ~ 0.25 V sets M1's Vds, the rest is M2's margin; 11.5 um2 for flicker

* ibp: the buffers' and the column load's PMOS bias
XMp0 ibp ibp vdd vdd sg13_hv_pmos w=4u l=2u ng=1         $ 5 uA diode; copies use l = 2u, w = k x 4u
XCibp ibp vdd cap_cmim w=21u l=31.615u                   $ 1.000 pF, 22.2 um wide with its plate: the bias chain's white noise off the buffers' current sources
XMp1 ibn ibp vdd vdd sg13_hv_pmos w=3.2u l=2u ng=1       $ 4 uA into the column load's diode

* VBP hold: sampled while bhold is low, held during a read so its noise cancels in CDS (DR-7)
XMhs nbp bhold vbp vdd sg13_hv_pmos w=0.6u l=0.4u ng=1   $ switch, Ron ~ 10 kohm
XMhd vbp bholdb vbp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ half-size dummy on the held side
XMhip bholdb bhold vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMhin bholdb bhold vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XChold vbp vdd cap_cmim w=18.2u l=18.2u                  $ 500 fF, plus the eight M4 gates (~0.6 pF)
.ends bias
