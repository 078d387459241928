* kiecol level shifter, 1.2 V logic to VDD.
.subckt ls in out outb vddd vdd vss
* input inverter on vddd
XMPI inb in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1     $ 2x NMOS: centred threshold
XMNI inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ drives two hv gates, ~5 fF
* pull-downs
XMN1 n1 in vss vss sg13_hv_nmos w=2u l=0.45u ng=1        $ ~60 uA at Vgs 1.08 V, ss -20 C (DR-13)
XMN2 n2 inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1       $ as XMN1: equal edges
* cross-coupled pull-ups
XMP1 n1 n2 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1         $ ~13 uA at Vsg 3.6 V: loses to XMN1 by ~5x
XMP2 n2 n1 vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1         $ as XMP1
* output inverters: the load never sits on the ratioed nodes
XMPO out n1 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1        $ 2x NMOS width: hole mobility
XMNO out n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1       $ ~50 fF in ~1 ns
XMPB outb n2 vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1       $ as XMPO: equal skew
XMNB outb n2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1      $ as XMNO
.ends ls
