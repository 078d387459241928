* kiecol pixel: CTIA, source follower and row select.
.include ctia.spice

.subckt pixel pd col rst sel tref vs vbp vcp vcn vdd vss
Xctia pd out rst tref vs vbp vcp vcn vdd vss ctia
Xsf out col sel vdd vss pixel_sf
.ends pixel

* follower and row select; the column load biases the selected follower
.subckt pixel_sf out col sel vdd vss
XMsf vdd out ns vss sg13_hv_nmos w=10u l=0.6u ng=2   $ W/L 17, weak inversion at 4 uA: Vgs 0.71 V keeps COL >= 0.1 V above the sink's compliance
XMsel ns sel col vss sg13_hv_nmos w=2u l=0.45u ng=1  $ W/L 4.4: 3 to 6 mV drop at 4 uA over the swing
.ends pixel_sf
