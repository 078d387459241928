* col_settle: column line, CDS sample-and-hold and buffer, driven by a stand-in pixel follower
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3 vddd=1.2
.include ../design/col_load.spice
.include ../design/cds.spice
.include ../design/buffer.spice

Vdd   vdd  0 {vdd}
Vddl  vddl 0 {vdd}                                  $ supply of col_load and its 4 uA bias, apart for its current
Vddb  vddb 0 {vdd}                                  $ supply of the buffer and its bias diode, apart for its current
* stand-in pixel: follower (about 20 kohm at 4 uA) and row select
Vgl   gl 0 1.0                                      $ follower gate, low level (set below)
Vgh   gh 0 2.0                                      $ follower gate, high level (set below)
* The gate steps as SHS closes: the 3 us window holds col's slew, R C and the buffer (budget 2.0 + 1.0 us).
Vstp  stp 0 PWL(0 1  5u 1  5.002u 0  20u 0  20.002u 1  26u 1  26.002u 0)   $ 1 = high level; low 5-20 us
Voff  on 0 PWL(0 1  26u 1  26.002u 0)               $ 0 = follower off from 26 us, for the droop run
Bg    g 0 V = v(on) * (v(gl) + (v(gh) - v(gl)) * v(stp))
XMsf  vdd g  sfs vss sg13_hv_nmos w=2u l=0.5u ng=1  $ pixel follower stand-in
XMsel sfs vdd col vss sg13_hv_nmos w=2u l=0.45u ng=1 $ row select, closed
Cwire col vss 150f                                  $ column wire, estimate
Vss   vss 0 0
* column load
Iibn  vddl ibn 4u                                   $ the bias block's 4 uA into ibn
Xload col ibn vddl vss col_load
* a second col_load on a swept voltage source, for its compliance and output resistance
Iibnc vdd ibnc 4u
Vcolc colc 0 1.0
Xlc   colc ibnc vdd vss col_load
* sample-and-hold: SHR closed with SHS in the first window only, then open; SHS in windows, 3.3 V logic with 2 ns edges
Vshr  shr 0 PWL(0 {vdd}  2u {vdd}  2.002u 0)        $ closed at first, so hr has a DC path
* SHS: high reference 0-2 us, falling step 5-8, low reference 11-17, rising step 20-23
Vshs  shs 0 PWL(0 {vdd}  2u {vdd}  2.002u 0  5u 0  5.002u {vdd}  8u {vdd}  8.002u 0
+               11u 0  11.002u {vdd}  17u {vdd}  17.002u 0  20u 0  20.002u {vdd}  23u {vdd}  23.002u 0)
Xcds  col shr shs hr hs vdd vss cds
* buffer of hs, unity gain, 2 pF
XMd   ibp ibp vddb vddb sg13_hv_pmos w=4u l=2u      $ the bias block's 5 uA diode
Iibp  ibp 0 5u
Xbuf  hs outp outp ibp vddb vss buffer
CL    outp 0 2p                                     $ 2 pF output load

.options method=gear reltol=1e-4 gmin=1e-15
.control
set noaskquit
save v(col) v(hs) v(outp) v(g) v(colc) i(Vddl) i(Vddb) i(Vdd) i(Vcolc)
* col_load alone: current at col = 1.0 V, compliance (col where the current has fallen by 1%),
* output resistance at the dark level and mid swing
dc Vcolc 0 2 0.005
let isink = -i(Vcolc)
meas dc i1 find isink at = 1.0
let i99 = 0.99 * i1
meas dc vcomp when isink = i99 cross = 1
meas dc ia find isink at = 0.225
meas dc ib find isink at = 0.275
meas dc ic find isink at = 0.95
meas dc id find isink at = 1.05
let sink_ua = i1 * 1e6
let rout_0v25_mohm = 0.05 / (ib - ia) / 1e6
let rout_1v0_mohm = 0.1 / (id - ic) / 1e6
echo "sink_ua = $&sink_ua"
echo "sink_compliance_v = $&vcomp"
echo "sink_rout_0v25_mohm = $&rout_0v25_mohm"
echo "sink_rout_1v0_mohm = $&rout_1v0_mohm"
* follower gate voltages for col = 0.25 V (dark) and 1.25 V (full scale), SHS closed
dc Vgh 0.5 3.0 0.002
meas dc vg_lo when v(col) = 0.25
meas dc vg_hi when v(col) = 1.25
meas dc vg_03 when v(col) = 0.3
meas dc vg_15 when v(col) = 1.5
set vg03 = $&vg_03
set vg15 = $&vg_15
alter Vgl dc = $&vg_lo
alter Vgh dc = $&vg_hi
tran 2n 126u
* references: the fully settled level while tracking (end of a long window) and after hold
meas tran trk_hi find v(outp) at = 1.99u
meas tran hld_hi find v(outp) at = 4.5u
meas tran trk_lo find v(outp) at = 16.99u
meas tran hld_lo find v(outp) at = 19.5u
* settling time: last exit from +-1 mV of the settled tracking level before SHS falls
let ef = abs(v(outp) - trk_lo)
let er = abs(v(outp) - trk_hi)
meas tran tl_fall when ef = 1m cross = last from = 5u to = 7.99u
meas tran tl_rise when er = 1m cross = last from = 20u to = 22.99u
let t_settle_fall_us = (tl_fall - 5u) * 1e6
let t_settle_rise_us = (tl_rise - 20u) * 1e6
let t_settle_us = max(t_settle_fall_us, t_settle_rise_us)
* error at SHS falling (against the settled tracking level) and held error after the window
* (against the held value of a fully settled window: the pedestal is the same in both)
meas tran o_fall find v(outp) at = 7.99u
meas tran o_rise find v(outp) at = 22.99u
meas tran h_fall find v(outp) at = 10.5u
meas tran h_rise find v(outp) at = 25.5u
let err_shs_fall_mv = (o_fall - trk_lo) * 1000
let err_shs_rise_mv = (o_rise - trk_hi) * 1000
let held_err_fall_mv = (h_fall - hld_lo) * 1000
let held_err_rise_mv = (h_rise - hld_hi) * 1000
meas tran col_lo find v(col) at = 19u
meas tran col_hi find v(col) at = 1.9u
* droop over 100 us at the high level, follower off (col near 0 V)
meas tran d0 find v(hs) at = 26u
meas tran d1 find v(hs) at = 126u
let droop_uv = (d1 - d0) * 1e6
* currents at rest (low level, SHS closed): all that col_load takes (the 4 uA pin, its vcn branch
* and the 4 uA sink that the follower feeds); the buffer without its bias diode
meas tran i_vddl avg i(Vddl) from = 12u to = 16u
meas tran i_vddb avg i(Vddb) from = 12u to = 16u
let i_col_load_ua = -i_vddl * 1e6 + 4
let i_buffer_ua = -i_vddb * 1e6 - 5
* the hold node alone (col and R C): last exit from +-1 mV of its settled level
meas tran hs_lo find v(hs) at = 16.99u
meas tran hs_hi find v(hs) at = 1.99u
let hf = abs(v(hs) - hs_lo)
let hr_ = abs(v(hs) - hs_hi)
meas tran th_fall when hf = 1m cross = last from = 5u to = 7.99u
meas tran th_rise when hr_ = 1m cross = last from = 20u to = 22.99u
let t_hold_fall_us = (th_fall - 5u) * 1e6
let t_hold_rise_us = (th_rise - 20u) * 1e6
echo "col_lo_v = $&col_lo"
echo "col_hi_v = $&col_hi"
echo "t_settle_fall_us = $&t_settle_fall_us"
echo "t_settle_rise_us = $&t_settle_rise_us"
echo "t_settle_us = $&t_settle_us"
echo "held_err_fall_mv = $&held_err_fall_mv"
echo "held_err_rise_mv = $&held_err_rise_mv"
echo "err_shs_fall_mv = $&err_shs_fall_mv"
echo "err_shs_rise_mv = $&err_shs_rise_mv"
echo "hold_droop_uv = $&droop_uv"
echo "t_hold_fall_us = $&t_hold_fall_us"
echo "t_hold_rise_us = $&t_hold_rise_us"
echo "i_col_load_ua = $&i_col_load_ua"
echo "i_buffer_ua = $&i_buffer_ua"
* pedestal on the hold node at col = 0.3 V and 1.5 V: both switches closed from the operating point,
* opened together at 2 us
alter Vgl dc = $vg03
alter Vgh dc = $vg03
tran 1n 4u
meas tran pa find v(hs) at = 1.99u
meas tran pb find v(hs) at = 3.5u
let ped_0v3_mv = (pb - pa) * 1000
set ped03 = $&ped_0v3_mv
echo "pedestal_0v3_mv = $ped03"
alter Vgl dc = $vg15
alter Vgh dc = $vg15
tran 1n 4u
meas tran pc find v(hs) at = 1.99u
meas tran pd find v(hs) at = 3.5u
let ped_1v5_mv = (pd - pc) * 1000
let ped_diff_mv = ped_1v5_mv - $ped03
echo "pedestal_1v5_mv = $&ped_1v5_mv"
echo "pedestal_diff_mv = $&ped_diff_mv"
.endc
.end
