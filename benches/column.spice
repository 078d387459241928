* column fixture: kiecol_core with its supplies, references, logic drivers, photodiodes and 2 pF loads
.include ../design/kiecol_core.spice
.include column_drive.spice

* kiecol_core's two halves at the top level: signoff renames the extracted array's inner nodes
* (xarr.xpix0.out to xarr.xpix0_out) only for a top-level instance
Xarr pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h tref vs vbp vcp vcn vdd 0 pixel_array
Xcore col tref vbp vcp vcn vs trefh trefl ibias sel0_p sel1_p sel2_p sel3_p sel4_p sel5_p sel6_p sel7_p
+ rst0_p rst1_p rst2_p rst3_p rst4_p rst5_p rst6_p rst7_p sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h
+ rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h shr_p shs_p tstep_p bhold_p outp outn vdd vddd 0
+ shr_h shs_h bhold_h tstep_h tstep_hb hr hs ibn ibp kiecol_periph
Xwires col tref vbp vcp vcn ibn ibp hs hr shr_h shs_h bhold_h tstep_h tstep_hb outp outn
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h
+ 0 kiecol_wires
