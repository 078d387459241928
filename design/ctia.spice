* kiecol CTIA: cascoded common-source amplifier with a cascoded PMOS current-source load, 4 uA,
* feedback cap Cf = 10.0 fF, test cap Ct = 10.0 fF to TREF, reset switch across Cf with a
* half-size dummy that takes back the reset switch's channel charge (DR-6).
* Three subcircuits, so that the loop bench can break the loop between the amplifier and Cf:
*   ctia_amp  M1..M4 (in out vs vbp vcp vcn vdd vss)
*   ctia_fb   Cf, Ct, reset switch, dummy, their inverters, input wire load (in out rst tref vdd vss)
*   ctia      the two together (the cell)
* At tt, 3.3 V, 27 C, 4.0 uA (benches/ctia_op.spice, benches/loop.spice): M1 gm = 59 uS (gm/ID = 15),
* M4 gm = 41 uS (gm/ID = 10); A0 = 8900 at the reset level to 16000 at the top of the swing;
* input node ~88 fF at the loop's frequencies (30 photodiode, 10 Cf, 10 Ct, 35 M1, 2 wire, 1 switches);
* loop phase margin 69 deg integrating, 53 deg in reset.

.subckt ctia_amp in out vs vbp vcp vcn vdd vss
* M1: input; moderate inversion (W/L = 8.3, 0.48 uA/sq) for gm/ID = 15 with L = 1.2 um;
* 12 um2 of gate for flicker; its 35 fF (27 intrinsic + overlaps) lies between the thermal optimum
* (C_tot/3 of the ~53 fF of other input capacitance: photodiode, Cf, Ct, wire) and the flicker
* optimum (equal to it). Vgs = 0.76 V: reset level = VS + 0.76 V.
XM1 n1 in vs vss sg13_hv_nmos w=10u l=1.2u ng=2
* M2: NMOS cascode; W/L = 4 (Vdsat = 0.16 V), L = 2 um for gm2 ro2 ~ 180: the PMOS side's output
* resistance is the higher, so the node n1 swings with M1's own gain (~64) and M1's Cgd (~4 fF) loads the
* input as a Miller cap of ~250 fF at low frequency; the loop gain A0 beta_eff rises with gm2 ro2.
XM2 out vcn n1 vss sg13_hv_nmos w=8u l=2u ng=2
* M3: PMOS cascode, W/L = 15 (weak inversion, Vdsat ~ 0.13 V) for >= 0.1 V of saturation margin
* at the top of the swing at slow_cold.
XM3 out vcp n3 vdd sg13_hv_pmos w=12u l=0.8u ng=2
* M4: PMOS current source, W/L = 10 (gm/ID = 10, Vdsat = 0.16 V) for headroom; 26 um2 of gate
* for flicker, as its noise current reaches the input at gm4/gm1 = 0.66. Gate on the held VBP.
XM4 n3 vbp vdd vdd sg13_hv_pmos w=16u l=1.6u ng=2
.ends ctia_amp

.subckt ctia_fb in out rst tref vdd vss
* Cf and Ct: cap_cmim squares of 2.529 um: 1.5 fF/um2 x 6.396 um2 + 40 aF/um x 10.116 um = 10.0 fF
* by the kit's model (area and edge, DR-5). Both in one orientation: top plate (PLUS) on the input.
XCf in out cap_cmim w=2.529u l=2.529u
XCt in tref cap_cmim w=2.529u l=2.529u
* Reset: the rst pin (3.3 V logic) passes two local minimum inverters (rsta, rsti) so that Mrst always
* opens with the same fast edge whatever edge the level shifter gives; a third inverter (rstb) turns the
* dummy on only after Mrst is off, so the dummy's charge comes from the input node alone.
* Mrst: reset switch across Cf, 0.6/0.45 um; Vgs ~ 2.2 V in reset: Ron ~ 20 kohm, reset settles in ns.
XMrst out rsti in vss sg13_hv_nmos w=0.6u l=0.45u ng=1
* Mdum: half-size dummy, drain and source on the input, gate on rstb: as Mrst opens it takes back the
* share of Mrst's channel charge (~0.8 fC, ~80 mV at the output) that lands on the input, and its two
* overlaps of W/2 cancel Mrst's overlap feed-through. Pedestal left: +6 mV (rst edges 2 to 10 ns),
* -4 mV (50 ns), at tt.
XMdum in rstb in vss sg13_hv_nmos w=0.3u l=0.45u ng=1
* the three inverters: minimum devices; each drives one gate of < 1 fF.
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
