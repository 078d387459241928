# Review table

The project's own record of the plan's review (the design review of the plan, findings DR-1 to DR-13)
and of the second review's cases (issue 4): each finding with the bench, figure or run that shows it
fixed, or the later issue that will. "Shown" names figures of the whole sign-off run on commit 1ec630b
(CI's script on a clean clone, 2026-12-21) unless a block bench is named; "later" means that the part
is not built yet (it is on signoff/pending under a key with no colon).

| id | finding, in short | where it is fixed | test or run that shows it | result |
|---|---|---|---|---|
| DR-1 | test step of the wrong sign clips the step read | TREF rests at TREFH; TSTEP takes it to TREFL (design/tref_sw.spice, benches/column.spice) | testmode bench: v_step_minus_zero > 0, gain_test_uv_per_e in 10..16; seqrun pixels_ok = 8 | shown: testmode at tt v_step_minus_zero = +0.491 V, gain_test 13.12 uV/e-; seqrun pixels_ok = 8 at every corner |
| DR-2 | VSS-referred VCN starves M1 of Vds | VCN from a replica of M1 on VS under a copy of M2 (design/bias.spice) | ramp bench: sat_margin_m1..m4 at both ends, every corner | shown: ramp's margins at both ends, every corner: M1 >= 0.128 V, M2 >= 0.29 V, M3 >= 0.21 V, M4 >= 0.114 V (fast_cold and slow_cold lowest) |
| DR-3 | no band limit before the holds: noise too high | rppd resistor in series with each 1 pF hold, R C ~ 250 ns (design/cds.spice) | noise bench: noise_bw_mhz; settle bench t_settle_us at every corner | shown: noise_bw_mhz = 1.01 at tt; t_settle_us <= 2.14 at every corner |
| DR-4 | the noise figure could not be computed as written | benches/noise.spice: Mrst open, no light, noiseless inductors for DC, SHS closed, CDS weight 4 sin^2(pi f T), kT/C once a hold, buffers added, own gain | noise bench prints its parts (noise_chain_cds_e, noise_buffers_e, contrib_*_e, ktc_two_holds_e) and its gain; hand check of one part below | shown: see the hand check below |
| DR-5 | drawn Ct taken as area only: test gain ~4% high | Cf and Ct are 2.529 um squares: 10.0 fF by the kit's area and edge terms (design/ctia.spice); the tester's Ct is 10.0 fF | testmode bench gain_err_pct at tt (extracted: the layout issue) | shown on the schematic: gain_err_pct = 0.009 at tt; extracted: later (layout issue) |
| DR-6 | no headroom at the top of the swing at slow_cold | half-size dummy on Mrst (design/ctia.spice); VS chosen for margin at both ends | ramp bench at slow_cold: nl_pct, pd_shift_mv, sat margins | shown: ramp at slow_cold nl_pct 0.32, pd_shift_mv 0.093; reset pedestal 4 to 10 mV over the corners (ctia_op) |
| DR-7 | bias-line noise on VBP reaches the input | VBP sampled and held on a cap while BHOLD is high (design/bias.spice) | noise bench runs with the held VBP; power-up settling: benches/bias_start.spice (block bench; a make target, not CI) | shown: the noise bench holds VBP; bias_start: 0.40 us to settle, 0.25 mV step when the hold closes, 0.004 mV drift in 100 us |
| DR-8 | flicker and buffer noise under-counted | M1, M3, M4 sized for flicker; Cc >= 2 pF in the buffer | noise bench contributors at every corner; stretch row printed | shown: contributors printed at every corner; read_noise_e 29.3 at slow_hot (limit 30: thin margin), stretch missed |
| DR-9 | mismatch run too long for CI | short reads: 22 us a pixel slot, 176 us a sample (benches/mismatch.spice) | CI log: each bench's time | shown: mismatch 24 samples of 176 us, about 4 minutes each; whole CI 1005 s on 8 cores |
| DR-10 | bright light reads dark (eclipse) | stated in the datasheet from a sweep | make target, output against photocurrent to 100x | later (datasheet issue) |
| DR-11 | asynchronous TEST can wedge the sequencer | two-flop synchroniser; modes change only between rows (rtl/kiecol_ctrl.sv) | seqbench (TEST at every phase of CLK, mid-row) and reset test | later (sequencer issue); seqrun runs the synchroniser's mode change once |
| DR-12 | SEL falling before SHS turns skew into offset | SHS falls >= 100 ns before SEL in every bench's clocks and in the sequencer | seqbench checks the order; mismatch offset row | bench clocks and sequencer: done; seqbench later |
| DR-13 | level shifter's weakest case in no corner | pull-downs sized for VDDD 1.08 V against VDD 3.6 V (design/ls.spice) | benches/ls_delay.spice at 3.6 V / 1.08 V, slow | shown: ls_delay at slow_cold, 3.6 V against 1.08 V: 2.45 ns, no static current |
| R2-1 | a 2 us SHS window leaves ~2 mV of the previous row (tau ~325 ns at slow_cold); the settle bench kept SHS tracking | every SHR and SHS window is 3 us: in the benches' read slot, the mismatch reads and the sequencer (rtl/kiecol_ctrl.sv) | settle bench: Cs preset to the opposite extreme by the row before, SHS closed for one 3 us window only, held output checked (held_err_rise_mv, held_err_fall_mv, t_settle_us) | shown: held error <= 0.03 mV at tt, t_settle_us <= 2.14 at every corner with one 3 us window |

## Second review (issue 4), case by case
- Case 1 held for the plan: with a 2 us window, R C ~ 250 ns and ~20 kohm of follower output, a
  full-scale change between rows leaves several tau unsettled. Fixed by 3 us windows everywhere and
  by a settle bench that starts from the opposite extreme and judges the held value (R2-1 above).

## Hand check of one noise contributor (DR-4)
The noise bench's hold-resistor contribution against kT/C, from the sign-off run named above. The
sampled noise of one 1 pF hold is sqrt(kT/C) = sqrt(1.381e-23 x 300.15 / 1e-12) = 64.4 uV at 27 C;
CDS takes one sample on Cs and one on Cr, so sqrt(2) x 64.4 = 91.0 uV, and at the bench's own gain
to HS of 12.91 uV/e- that is 7.05 e- (the bench prints it as ktc_two_holds_e = 7.05). The bench's own
share of the poly resistor Rs in front of Cs, taken from ngspice's .noise (sqrt(2) times its integrated
noise above 2 kHz, contrib_xcds_rs_e), is 6.96 e-: within 1.3% of the formula, so the poly resistor is
noisy in .noise and the hold's kT/C is in the estimate once for each hold, not missing and not twice.
At slow_hot (85 C, cap wcs) the two are 8.59 e- by the formula and 8.33 e- by the bench.
