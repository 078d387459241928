* drawn column fixture: the cell column with the drive of benches/column.spice
.include ../design/kiecol_column.spice
.include column_drive.spice

Xcol pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vs trefh trefl ibias
+ sel0_p sel1_p sel2_p sel3_p sel4_p sel5_p sel6_p sel7_p rst0_p rst1_p rst2_p rst3_p rst4_p rst5_p rst6_p rst7_p
+ shr_p shs_p tstep_p bhold_p outp outn vdd vddd 0 column
