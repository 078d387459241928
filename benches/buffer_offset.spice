buffer_offset: one column buffer at unity gain, 0.9 V in, 2 pF, biased by the bias block, one mismatch sample
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerRES.lib res_typ_mismatch
.param vdd=3.3
.include ../design/buffer.spice
.include ../design/bias.spice

* supply and the bias block, as in the column
Vdd vdd 0 {vdd}
Vvs vs 0 0.28
Ibias vdd ibias 5u
Vbhold bhold 0 0
Xbias ibias vs bhold vbp vcp vcn ibn ibp vdd 0 bias

* buffer at unity gain into the output load
Vin in 0 0.9
Xbuf in out out ibp vdd 0 buffer
CL out 0 2p

.options gmin=1e-15
.control
op
let buffer_offset_mv = (v(out) - v(in)) * 1000
echo "buffer_offset_mv = $&buffer_offset_mv"
.endc
.end
