* kiecol_core: the analog top of one readout column, the drawn array and its periphery.
.include pixel_array.spice
.include col_load.spice
.include cds.spice
.include buffer.spice
.include bias.spice
.include tref_sw.spice
.include ls.spice

.subckt kiecol_core pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 vs trefh trefl ibias
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ shr shs tstep bhold outp outn vdd vddd vss
Xarr pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h tref vs vbp vcp vcn vdd vss pixel_array
Xper col tref vbp vcp vcn vs trefh trefl ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h
+ rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h shr shs tstep bhold outp outn vdd vddd vss
+ shr_h shs_h bhold_h tstep_h tstep_hb hr hs ibn ibp kiecol_periph
Xwires col tref vbp vcp vcn ibn ibp hs hr shr_h shs_h bhold_h tstep_h tstep_hb outp outn
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h
+ vss kiecol_wires
.ends kiecol_core

* the periphery: level shifters, column load, sample-and-hold, buffers, bias, TREF switch
.subckt kiecol_periph col tref vbp vcp vcn vs trefh trefl ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h
+ rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h shr shs tstep bhold outp outn vdd vddd vss
+ shr_h shs_h bhold_h tstep_h tstep_hb hr hs ibn ibp
* level shifters: _h on VDD, _hb its inverse
Xls_sel0 sel0 sel0_h sel0_hb vddd vdd vss ls
Xls_sel1 sel1 sel1_h sel1_hb vddd vdd vss ls
Xls_sel2 sel2 sel2_h sel2_hb vddd vdd vss ls
Xls_sel3 sel3 sel3_h sel3_hb vddd vdd vss ls
Xls_sel4 sel4 sel4_h sel4_hb vddd vdd vss ls
Xls_sel5 sel5 sel5_h sel5_hb vddd vdd vss ls
Xls_sel6 sel6 sel6_h sel6_hb vddd vdd vss ls
Xls_sel7 sel7 sel7_h sel7_hb vddd vdd vss ls
Xls_rst0 rst0 rst0_h rst0_hb vddd vdd vss ls
Xls_rst1 rst1 rst1_h rst1_hb vddd vdd vss ls
Xls_rst2 rst2 rst2_h rst2_hb vddd vdd vss ls
Xls_rst3 rst3 rst3_h rst3_hb vddd vdd vss ls
Xls_rst4 rst4 rst4_h rst4_hb vddd vdd vss ls
Xls_rst5 rst5 rst5_h rst5_hb vddd vdd vss ls
Xls_rst6 rst6 rst6_h rst6_hb vddd vdd vss ls
Xls_rst7 rst7 rst7_h rst7_hb vddd vdd vss ls
Xls_shr shr shr_h shr_hb vddd vdd vss ls
Xls_shs shs shs_h shs_hb vddd vdd vss ls
Xls_tstep tstep tstep_h tstep_hb vddd vdd vss ls
Xls_bhold bhold bhold_h bhold_hb vddd vdd vss ls

Xload col ibn vdd vss col_load
Xcds col shr_h shs_h hr hs vdd vss cds
* buffers at unity gain (inn = out), wired here so the loop bench can break the loop
Xbufp hs outp outp ibp vdd vss buffer
Xbufn hr outn outn ibp vdd vss buffer
Xbias ibias vs bhold_h vbp vcp vcn ibn ibp vdd vss bias
Xtref trefh trefl tstep_h tstep_hb tref vdd vss tref_sw
.ends kiecol_periph

.subckt kiecol_wires col tref vbp vcp vcn ibn ibp hs hr shr_h shs_h bhold_h tstep_h tstep_hb outp outn
+ sel0_h sel1_h sel2_h sel3_h sel4_h sel5_h sel6_h sel7_h rst0_h rst1_h rst2_h rst3_h rst4_h rst5_h rst6_h rst7_h
+ vss
* Wire estimates between blocks, where the column is simulated as blocks (the assembled column in
* kiecol_column.spice has none: its extraction carries the wires): the length along the column at 0.15 fF/um
* (Metal2 or Metal3 between neighbours; the array's COL extracts at 0.12). The drawn blocks' own wiring is in
* their extracted netlists. Blocks below the array's edge, as drawn in the assembled column (doc/floorplan.md):
* level shifters 4-113 um, bias 120-210, TREF switch 218-229, column load 234-311, OUTN's buffer turned over
* 316-712 (its Cc first), holds 717-843, OUTP's buffer 848-1244 (its transistors first). The array's own lines
* are in its extracted netlist.
Cw_col col vss 108f             $ array to the column load, past OUTN's buffer to the hold switches, ~717 um
Cw_tref tref vss 33f            $ TREF switch to the array, ~223 um
Cw_vbp vbp vss 19f              $ bias's top edge to the array, ~125 um
Cw_vcp vcp vss 19f              $ as VBP
Cw_vcn vcn vss 19f              $ as VBP
Cw_ibn ibn vss 15f              $ bias to the column load, ~100 um
Cw_ibp ibp vss 96f              $ bias to both buffers' transistors, ~640 um
Cw_hs hs vss 3f                 $ the holds' HS pin to OUTP's buffer next to it, ~20 um
Cw_hr hr vss 3f                 $ the holds' HR pin to OUTN's buffer next to it, ~20 um
Cw_shr shr_h vss 98f            $ level shifter past OUTN's buffer to the hold switch, ~650 um
Cw_shs shs_h vss 98f            $ as SHR
Cw_bhold bhold_h vss 12f        $ level shifter to the bias, ~80 um
Cw_tstep tstep_h vss 22f        $ level shifter to the TREF switch, ~150 um
Cw_tstepb tstep_hb vss 22f      $ as TSTEP
* outputs to the column's bottom edge: OUTN from its buffer's transistors past the holds and OUTP's buffer
Cw_outp outp vss 2f             $ from the bottom end of its Cc's plate, ~10 um
Cw_outn outn vss 80f            $ ~530 um
* row lines: level shifters to the array's edge, then up its side to the row (pixel 0 nearest)
Cw_sel0 sel0_h vss 9f             $ ~60 um; 20 um more a row
Cw_sel1 sel1_h vss 12f
Cw_sel2 sel2_h vss 15f
Cw_sel3 sel3_h vss 18f
Cw_sel4 sel4_h vss 21f
Cw_sel5 sel5_h vss 24f
Cw_sel6 sel6_h vss 27f
Cw_sel7 sel7_h vss 30f
Cw_rst0 rst0_h vss 9f             $ as SEL
Cw_rst1 rst1_h vss 12f
Cw_rst2 rst2_h vss 15f
Cw_rst3 rst3_h vss 18f
Cw_rst4 rst4_h vss 21f
Cw_rst5 rst5_h vss 24f
Cw_rst6 rst6_h vss 27f
Cw_rst7 rst7_h vss 30f
.ends kiecol_wires
