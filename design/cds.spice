* kiecol CDS sample-and-hold: two equal branches, NMOS switch, series poly resistor, 1 pF hold
* The series R makes the hold the high-impedance side: the switch's channel charge flows back into col,
* and what reaches the hold (~ -1 mV, the same at every level and in both branches) cancels in OUTP - OUTN.
* NMOS only and no dummy: a PMOS half or a clocked dummy injects a charge that changes with the signal.
.subckt cds col shr shs hr hs vdd vss
* Drawn as one rppd of 29 stripes: l is its drawn body, which LVS compares. The kit's model counts a bend
* as 0.73 um, not the 1.18 um drawn, so the drawn resistor simulates 590 um (R below) and this line 2.1% more.
* reset sample
XMswr xr   shr  col  vss sg13_hv_nmos w=0.6u l=0.5u ng=1  $ switch: Ron <= 15 kohm << R; leakage < 1 pA at 85 C
XRr   xr   hr   vss  rppd w=0.5u l=602.455u b=0           $ R ~ 300 kohm (1180 sq): R C ~ 310 ns with the buffer input and wire, ~30 fF; it sets the column noise band
XCr   hr   vss  cap_cmim w=21u l=31.615u                 $ 1.5 fF/um2 x 663.9 um2 + 40 aF/um x 105.2 um = 1.000 pF; 22.2 um wide with its plate
* signal sample, a copy
XMsws xs   shs  col  vss sg13_hv_nmos w=0.6u l=0.5u ng=1  $ switch, as XMswr
XRs   xs   hs   vss  rppd w=0.5u l=602.455u b=0           $ R, as XRr
XCs   hs   vss  cap_cmim w=21u l=31.615u                 $ C = 1.000 pF, as XCr
.ends cds
