* kiecol pixel array: eight pixels on one column line.
* Eight instances, never m=8: m shares one mismatch draw.
.include pixel.spice

.subckt pixel_array pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 col rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 tref vs vbp vcp vcn vdd vss
Xpix0 pd0 col rst0 sel0 tref vs vbp vcp vcn vdd vss pixel
Xpix1 pd1 col rst1 sel1 tref vs vbp vcp vcn vdd vss pixel
Xpix2 pd2 col rst2 sel2 tref vs vbp vcp vcn vdd vss pixel
Xpix3 pd3 col rst3 sel3 tref vs vbp vcp vcn vdd vss pixel
Xpix4 pd4 col rst4 sel4 tref vs vbp vcp vcn vdd vss pixel
Xpix5 pd5 col rst5 sel5 tref vs vbp vcp vcn vdd vss pixel
Xpix6 pd6 col rst6 sel6 tref vs vbp vcp vcn vdd vss pixel
Xpix7 pd7 col rst7 sel7 tref vs vbp vcp vcn vdd vss pixel
.ends pixel_array
