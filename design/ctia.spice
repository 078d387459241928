* kiecol CTIA: cascoded common-source amplifier, cascoded PMOS load, Cf = Ct = 10.0 fF, reset switch
* ctia_amp (M1..M4) and ctia_fb (Cf, Ct, reset) are apart so that the loop bench can break the loop.

.subckt ctia_amp in out vs vbp vcp vcn vdd vss
XM1 n1 in vs vss sg13_hv_nmos w=16u l=0.6u ng=2   $ input, W/L 27 in weak inversion: least read noise of 12, 16 and 24 um, the array extracted (LR-18)
XM2 out vcn n1 vss sg13_hv_nmos w=8u l=1.4u ng=2  $ cascode, W/L 5.7: pole at n1 above the reset loop's 160 MHz, A0 >= 5000
XM3 out vcp n3 vdd sg13_hv_pmos w=12u l=0.8u ng=2 $ cascode, W/L 15 in weak inversion: >= 0.1 V of margin at the top at slow_cold
XM4 n3 vbp vdd vdd sg13_hv_pmos w=16u l=1.6u ng=2 $ current source 4 uA, W/L 10: gm/ID 10 for headroom; gate on the held VBP
.ends ctia_amp

.subckt ctia_fb in out rst tref vdd vss
* feedback and test caps
* Each is drawn short by the input's extracted coupling to its other plate, less the 0.2 fF that Magic
* adds between a bare cmim's own plates (signoff/pending, cmim-edge-counted-twice).
XCf in out cap_cmim w=2.475u l=2.48u   $ 9.60 fF drawn + 0.41 fF of its wiring to OUT = 10.0 fF (DR-5); 5 nm grid
XCt in tref cap_cmim w=2.505u l=2.505u  $ 9.81 fF drawn + 0.19 fF of its wiring to TREF = 10.0 fF; top plate on the input
* reset switch and dummy
* Two local inverters open Mrst with the same fast edge whatever edge the level shifter gives; a
* third turns the dummy on only after Mrst is off, so its charge comes from the input alone.
XMrst out rsti in vss sg13_hv_nmos w=0.6u l=0.45u ng=1   $ Ron ~ 20 kohm at Vgs 2.2 V: reset settles in ns
XMdum in rstb in vss sg13_hv_nmos w=0.3u l=0.45u ng=1    $ half size: takes back Mrst's share of channel charge
* reset inverters, minimum devices
XMap rsta rst vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMan rsta rst vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMbp rsti rsta vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMbn rsti rsta vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMcp rstb rsti vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XMcn rstb rsti vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends ctia_fb

.subckt ctia in out rst tref vs vbp vcp vcn vdd vss
Xamp in out vs vbp vcp vcn vdd vss ctia_amp
Xfb in out rst tref vdd vss ctia_fb
.ends ctia
