* kiecol CDS sample-and-hold: two equal branches, NMOS switch, series poly resistor, 1 pF hold
* The series R makes the hold the high-impedance side: the switch's channel charge flows back into col,
* and what reaches the hold (~ -1 mV, the same at every level and in both branches) cancels in OUTP - OUTN.
* NMOS only and no dummy: a PMOS half or a clocked dummy injects a charge that changes with the signal.
.subckt cds col shr shs hr hs vdd vss
* reset sample
XMswr xr   shr  col  vss sg13_hv_nmos w=0.6u l=0.5u ng=1  $ switch: Ron <= 15 kohm << R; leakage < 1 pA at 85 C
XRr   xr   hr   vss  rppd w=0.5u l=475u b=0              $ R ~ 245 kohm (950 sq): R C ~ 280 ns with the buffer's ~0.15 pF of input; 0.03% left of a 1.0 V step after 3 us at slow_hot
XCr   hr   vss  cap_cmim w=25.77u l=25.77u               $ C = 1.5 fF/um2 x 664 um2 + 4 fF edge = 1.00 pF
* signal sample, a copy
XMsws xs   shs  col  vss sg13_hv_nmos w=0.6u l=0.5u ng=1  $ switch, as XMswr
XRs   xs   hs   vss  rppd w=0.5u l=475u b=0              $ R, as XRr
XCs   hs   vss  cap_cmim w=25.77u l=25.77u               $ C = 1.00 pF, as XCr
.ends cds
