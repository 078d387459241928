* bench photodiode of one kiecol pixel, a model, not a drawn device
* idark at 27 C; light from ton for tq (by default lit from t = 0 on)
.subckt photodiode pd vss iph=0 idark=2f ton=0 tq=1
Cj pd vss 30f   $ constant over the few mV that the CTIA lets pd move
* pd the cathode (CTIA input): both currents pull it down, and the CTIA output rises
* dark current doubles every 8 C: depletion generation goes as the intrinsic carrier density, which
* doubles every 8 to 9 C near 300 K in silicon; section 4.3 of "Characterization of a Sigma-Delta-based
* CMOS monolithic detector" measures dark current against temperature in a cryogenic dewar (Figure 11)
Bdark pd vss I = {idark} * pow(2, (temper - 27) / 8)
* a pulse carries exactly iph * tq: 10 ns edges, each counted half
Iph pd vss PULSE(0 {iph} {max(ton - 5n, 0)} 10n 10n {max(tq - 10n, 1n)} 10)
.ends photodiode
