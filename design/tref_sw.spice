* kiecol TREF switch: TREFH at rest, TREFL while tstep is high (DR-1).
* No break-before-make: the gates overlap for ~2 ns, trefh and trefl then see ~2 Ron in series;
* TREF settles long before any sample.
.subckt tref_sw trefh trefl tstep tstepb tref vdd vss
* rest gate
XMNH tref tstepb trefh vss sg13_hv_nmos w=1.5u l=0.45u ng=1  $ low end; Ron <= 10 kohm over 0.5-2.5 V at 3.0 V, ss
XMPH tref tstep trefh vdd sg13_hv_pmos w=4u l=0.4u ng=1     $ 2.7x NMOS width: top end
* step gate
XMNL tref tstep trefl vss sg13_hv_nmos w=1.5u l=0.45u ng=1   $ as XMNH
XMPL tref tstepb trefl vdd sg13_hv_pmos w=4u l=0.4u ng=1     $ as XMPH
.ends tref_sw
