* kiecol column: the array and its periphery as one drawn cell, without the wire estimates.
.include kiecol_core.spice

.subckt column pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vs trefh trefl ibias
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ shr shs tstep bhold outp outn vdd vddd vss
Xarr pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h tref vs vbp vcp vcn vdd vss pixel_array
Xper col tref vbp vcp vcn vs trefh trefl ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h
+ rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h shr shs tstep bhold outp outn vdd vddd vss
+ shr_h shs_h bhold_h tstep_h tstep_hb hr hs ibn ibp kiecol_periph
.ends column
