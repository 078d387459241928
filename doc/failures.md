# Design failures

Each failure met while building kiecol: what failed, its cause, its fix. Block failures were met in the
block benches named; column failures in the column benches. The last part records attempts on limits
that are still missed.

## CTIA, pixel and bias (benches/ctia_op.spice, benches/loop.spice, benches/bias_start.spice)
1. Reset pedestal depended on the RST edge. The first dummy, driven by a plain inverse of RST, gave
   -28 mV at 10 ns edges, +112 mV at 2 ns, -83 mV at 50 ns. Cause: with slow edges the reset switch's
   channel charge drains through the still-closed loop, while the dummy's always comes from the input.
   Fix: two local inverters drive the reset switch so it always opens with the same fast edge, a third
   drives the dummy after it: +6 / +6 / -4 mV at tt, 4 to 10 mV over the corners.
2. Too little headroom at the top of the swing at slow_cold. With VS = 0.35 V and M3 at 8/0.8 um, M3
   had 0.04 V of margin and M4 0.09 V at the top. Cause: a 1.21 V reset level plus the 1.37 V swing left
   too little room for the PMOS pair. Fix: VS = 0.28 V, M3 widened to 12 um, and the VCP replica (Mp4r)
   at 1 um, which sets M4 to 0.27 V source-drain: every margin >= 0.11 V at every corner.
3. Loop gain lower than A0 suggested (45 dB where A0 Cf/Cin gave 56 dB). Cause: the PMOS side's output
   resistance is much higher than the NMOS cascode's, so M1's drain swings with M1's own gain (~65) and
   its gate-drain capacitance adds ~200 fF on the input at low frequency. Fix (partial): M2 from 4/1 to
   8/2 um, A0 x 1.7 and 49.5 dB, at a cost in phase margin (79 to 69 deg). The rest is built into the
   topology: a gain error of ~0.33%, common to all pixels.
4. bias_start's operating point at IBIAS = 0 failed, and ngspice's transient fallback left nodes held by
   leakage only (a false 2 mV VBP drift in 100 us). Cause: an ideal 4 uA column sink pulled the column
   below ground with every follower off. Fix: the bench's sink is an NMOS copy of the ibn diode, and the
   deck starts from 0 V (uic), ramps the supplies over 1 us and steps IBIAS at 5 us: drift 0.004 mV.
5. The ctia_op servo latched through the reset switch (input at -0.6 V, M1 off). Fix: the servo is
   clamped to VS + 0.4 V .. VS + 1.2 V.
6. Mirror currents 5 to 6% high (4.25 uA for 4 uA). Cause: mirror outputs at 2.2 to 2.5 V against
   0.8 V on the diode. Fix: widths trimmed (Mn1 3.2 to 3.0 um, Mn3 4 to 3.8 um): 3.98 to 4.04 uA at tt.

## Column load, CDS and buffer (benches/col_settle.spice, benches/loop.spice)
1. CDS half-size dummy: a dummy clocked through an inverter made the pedestal depend on the signal by up
   to 0.54 mV, with a sign that changed with edge rate. Cause: the switch turns off at shs = col + Vt,
   which moves with the signal, while the inverter switches at a fixed level; with the series resistor
   most channel charge returns to col anyway. Fix: dummy and inverter removed; the pedestal's signal
   dependence is <= 0.13 mV for 0.5 to 5 ns edges.
2. Buffer first cut: 0.6 to 0.7 mV follower error at a 0.2 V input and 65 deg of phase margin. Cause: a
   W/L 2 mirror (Vgs ~ 0.82 V) pushed the input device out of saturation. Fix: mirror W/L 6 and second
   stage W/L 18: 0.07 mV and 76 deg.
3. col_settle showed a false 718 uV droop in 100 us. Cause: a stray `uic=0` on the .tran line corrupted
   the transient (the switch's leakage is 13 fA at 27 C). Fix: token removed; droop -1 uV at 27 C.
4. col_settle's operating point: with SHR open at t = 0, the hold node had no DC path, the matrix was
   singular at the resistor's inner node and ngspice fell back to a transient start. Fix: SHR closed in
   the first window. The column benches converge by gmin stepping instead (no transient fallback except
   in seqrun, whose sequencer outputs are undefined until its first evaluation; signoff notes it).

## Level shifter, TREF switch and sequencer (benches/ls_delay.spice, benches/seqrun.spice)
1. The sequencer ran short and uneven through d_cosim (pixels 15 to 20 us, DONE at 173 us). Cause: the
   adc_bridge had in_low < in_high, so every CLK edge passed through X, and 0->X and X->1 each count as a
   posedge. Fix: in_low = in_high = vddd/2 on every pin bridge.
2. Outputs were X for the first 1 us, putting the bridge's mid level on the level shifters. Cause: rst_n
   was low from time 0, so it had no falling edge and the asynchronous reset acted only at the first
   clock. Fix: the outputs are gated by rst_n in logic, idle as soon as reset is low.
3. A scratch reset test reported X on outputs that were all known. Cause: Icarus 13's $isunknown on a
   concatenation returns 1 when every bit is known. Fix: a reduction-XOR check (^{...}) === 1'bx.

## Column benches
1. Every column deck first failed with "unknown parameter" in its first line. Cause: kiecol_core.spice
   includes ls.spice and tref_sw.spice by bare name, and ngspice found the benches' own ls.spice and
   tref_sw.spice in the working folder first. Fix: the block benches are named ls_delay.spice and
   tref_ron.spice.
2. The settle bench read 0.99 / 1.23 mV of held error at tt under signoff, against 0.17 / 0.57 mV by
   hand. Cause: the held value (after SHS opens, with the switch's pedestal) was compared with the final
   value while SHS was still closed (no pedestal), so the ~1 mV pedestal counted as unsettled error.
   Fix: held values are compared with the held value after a long window, and the 1 mV band during the
   window with the tracking value: 0.01 / 0.03 mV held error, 1.75 / 1.78 us at tt.

3. seqrun gave no value at slow_cold and fast_cold in the first whole sign-off run: "Transient op failed,
   timestep too small". Cause: before its first evaluation d_cosim's outputs are low, so at the
   operating point RST was low in every row and every CTIA input had no DC path; the bridges' mid level
   for unknown outputs (tried first) left twenty level shifters half-way instead. Fix: the bench holds
   RST high for the first 1 us (a power-on reset OR-ed with the sequencer's RST, which is high from its
   first evaluation anyway): the operating point converges by gmin stepping, pixels_ok = 8 at tt,
   slow_cold and fast_cold.

## Read noise (benches/noise.spice)
1. The CDS weight 4 sin^2(pi f T) was sampled on a log grid of 40 points a decade, whose steps pass its
   10 kHz period above ~170 kHz: the samples averaged ~1.73, not 2, and the chain read 7% low in power
   (LR-1). Fix: a linear grid of 100 points a period up to 10.05 kHz, the weight's mean of 2 above;
   the bench prints cds_weight_mean (2.000). 30.01 e- became 30.53 e- at slow_hot_low_res (schematic).
2. Three devices of OUTP's buffer (M5, M1, M2) read 3.6 to 4.9 e- each at the hold node HS (LR-10).
   Cause: not kickback but ngspice's summary line for a whole PSP device (onoise_total_<device>), which
   for these devices is 5.8 x the integral of the same device's own spectrum and of the sum of its
   generators (onoise_total itself is right); the contributor list read those lines. Their real share
   at HS, through the pair's gate capacitance, is 0.6 to 0.7 e- each, and it is not the buffers' own
   term (taken at OUTN). Fix: contributors are summed from the generators and weighted as the total;
   the post step fails unless they add up to read_noise_e within 1%.
3. A delay line (T or LTRA) in the deck, to let ngspice weight each generator by |1 - exp(-sT)|^2,
   gave NaN in every noise total beyond ~70 kHz though the spectra were finite. Workaround: the low
   band's spectra are written (noise_low.raw) and weighted in benches/noise_contributors.py.
4. Read noise missed 30 e- at slow_hot_low_res: 30.53 e- with the weight fixed. Cause: M1 in moderate
   inversion (W/L 8.3 at L 1.2 um, gm/ID 13 hot) left M1 and M4 thermal noise at 11.5 and 11.2 e-;
   the buffers' kT/Cc with Cc = 2 pF and the bias chain's white noise on their current sources, 17.2 e-
   for the two; the holds' noise band 0.99 MHz. Fix: M1 12/0.6 um (gm/ID 20.7, gm4/gm1 0.69 to 0.49)
   with M2 8/1.4 um for the reset loop's phase margin; Cc = 4 pF and an input pair of 24/1 um; 1 pF on
   ibp; hold resistors 20% longer (0.83 MHz); larger VCN replica devices for flicker: 24.53 e-.

## Drawn array and extraction (layout/pixel_array.py, signoff/kiecol_array.toml)
1. LVS: "80 nets in the layout, 88 in the schematic"; every pixel's CTIA output on COL, after M2 went
   from L 2.0 to 1.4 um. Cause: COL's Metal2 line was placed from M2's origin and now crossed the Metal2
   pad of M2's output via. Fix: COL is placed from the output via's position; the follower from M2's
   origin, since following the select device put its gate via 0.2 um from VS (M2.b, VS shorted to VDD).
2. The noise bench's operating point put the CTIA input at 0 V once the array was extracted (read noise
   1.3e8 e-). Cause: signoff renames a schematic node (xarr.xpix0.out) to its extracted name
   (xarr.xpix0_out) only under an instance at the deck's top level, and the array sat inside
   kiecol_core, so the DC inductor across Cf went to a new, unconnected node. Fix: kiecol_core is the
   array plus kiecol_periph, and the column fixture places both at its top level.
3. Extraction lowered the conversion gain by 7 to 8% (13.09 to 12.06 uV/e- at tt). Cause: 0.82 fF from
   the input node to the CTIA output (0.59 fF of it wiring: the TopMetal1 strip over Cf's bottom-plate
   margin and its Metal5 tab) adds to Cf's 10 fF; 0.28 fF to TREF adds 2.8% to Ct, so the test gain
   reads 3% high. Not mended: every row holds (lowest gain 10.90 uV/e- at slow_hot_low_res, test-mode
   error 3.05% at tt); the cap region is the place to win it back.

## Column benches, second round
1. The first read after the operating point was 2 to 3 mV off the others: pixel 0's offset in every
   mismatch sample, and testmode's two zero reads 2.1 mV apart. Cause: SHS closed at the instant SHR
   opened, so the hold HS, still at its previous level, pulled COL while the reset sample was taken.
   Fix: SHS closes 0.3 us after SHR opens (cg, testmode, mismatch): read-to-read offsets within 30 uV,
   pixel offsets within 15 uV. The sequencer's test mode closed SHS on the clock edge that opened SHR
   (3.4 mV spread of its zero reads in seqrun, cancelled in each gain) until its own fix below.

## Sequencer, its benches and flow (rtl/kiecol_ctrl.sv, benches/seqbench.sv, benches/seqreset.sv, flow/)
1. SHS closed on the clock edge that opened SHR in the test mode: a 2 to 3 mV first-read error (see the
   second round above). Fix: one cycle between SHR's fall and SHS's rise; a pixel takes 25 cycles, the
   column 200 (DONE at 209 us in seqrun).
2. Mode decisions on asynchronous pins changed several flops, and the pass-through mux was decoded from
   two state flops (LR-5). Fix: the pass-through inputs' idle condition through a two-flop synchroniser
   like TEST; states {p, a, b} with an added BACK state so that each decision on test_s or idle_s
   changes one flop; p alone selects the pass-through; the pixel and cycle counters held at zero
   outside a run. Before the fix seqbench counted 1566 failures.
3. A hand-back hazard found while writing seqbench: QUIT's first cycle still shows the row's last cycle
   (SEL_k high), so the mux could switch on the edge on which sel_q changes. Fix: QUIT hands back only
   once sel_q is idle. An RTL simulation cannot show this glitch; the structure carries it.
4. seqrun's record held v_zero to two digits: ngspice's meas keeps seven digits, and OUTP and OUTN read
   apart and subtracted lost the rest. Fix: the difference is measured directly (six digits, echo's).
5. With RSTN low from time 0 and no CLK edge, every output is unknown in Icarus from the release to the
   first CLK edge: a flop with an asynchronous reset clears only on RSTN's falling edge, which a reset
   low from time 0 never gives. Fix: a reset-release synchroniser whose hold clears every flop at the
   first edge; seqreset counts from that edge (and prints the window before it as
   unknown_before_settling, uncounted), and the benches give CLK edges during reset.
6. The flow gave ABC a clock target of 0 ps: the platform's config finds the period with a sed that
   reads only `set clk_period N` or a literal `-period N`, not a Tcl variable. Fix: a literal number.
7. The flow's first floorplan (80.6 x 79.4 um, 66%) gave GPL-0302 at a placement density of 0.6. Fix: a
   90.24 x 90.72 um core (49%).
8. The parasitics check in flow/flow.sh failed on the clock tree's dummy loads, which drive no net.
   Fix: a driver listed as unannotated is accepted only when its pin has no net.

## Buffer redesign for noise and offset (design/buffer.spice, benches/buffer_offset.spice)
1. With the pair's body on its tail and a low-gm mirror, the pair went into triode at 0.2 V in and the
   loop bench read no phase margin (DC loop gain -53 dB). Cause: the mirror's Vgs (0.89 V) sat above
   the tail (0.82 V), since a weak-inversion pair with its body on the tail has only about 0.62 V of
   Vsg. Fix: the pair's body on VDD, whose body effect lifts the tail 0.6 V at 0.2 V in; M5 keeps
   0.09 V of margin at 1.7 V in at slow_cold.
2. Body on the tail with a moderate-inversion pair (40/3 um) instead: the input range worked, but the
   pair's gm/ID (8.9) fell below the mirror's (10.2); 87.8 uV of output noise and 1.33 mV of offset
   sigma. Rejected for the body on VDD.
3. The body on VDD puts about 155 fF of gate-to-body capacitance on each 1 pF hold, so the hold's RC
   is slower: settling went from 2.51 to 2.86 us at slow_hot. Accepted; the limit is 4 us.
4. Rz well below 1/gm6 (4 squares) read more noise (88.0 against 83.4 uV): the phase margin fell to
   64 deg and the peaking outweighed Rz's own noise. 45 squares read 109 uV. The optimum is about 0.6 to
   0.8/gm6 (10 squares, 2.6 kohm).
5. The output stage from 15 to 10 uA gave no noise gain (81.0 against 80.0 uV) and less margin: M7's
   share is set by gm7/gm6, the ratio of the two gm/IDs, not by the current.
6. "M7 long with low gm" cannot work as planned: M7 shares the bias diode's gate, so its gm/ID is the
   diode's 4.1 to 4.6 /V at any length. gm7/gm6 was lowered instead by putting M6 in weak inversion
   (W/L 60 to 190: 79.0 to 74.7 uV at slow_hot_low_res).

7. The redesign left the sample window almost no room (found by the buffer's review): at slow_hot
   OUTP came within 1 mV 15 ns before SHS opened and held 0.64 mV off its final value, and with the
   first floorplan's 60 fF on the far buffer's input the settling row failed. Cause: the hold's RC with
   the pair's gate-to-body capacitance, not slew (more tail and output current did not help). Fix: the
   hold resistors 10% shorter (272 to 245 kohm: 0.30 mV left, 2.69 us; read noise 23.29 to 23.64 e- at
   slow_hot_low_res), and the buffers' transistors next to the holds in the floorplan.
8. Cc was drawn at 8.43 pF, over the cmim PCell's own 8 pF (cmim_maxC); KLayout draws it without a
   word. Fix: 21 x 253 um, 7.99 pF.
9. The first floorplan ran the far buffer's input and the bias lines under a Miller cap's bottom plate,
   which swings with OUT: 10 fF from OUTP onto HR made a dark row after a bright one read 7.85 mV, onto
   the held VBP 22 mV (the review's decks at tt). Fix: the level shifters and bias beside the array,
   the buffers' transistors beside the holds, the caps last (doc/floorplan.md).

## Held bias, dark read, settle and wire loads, third review (benches/cg.spice, leak.spice, settle.spice)
1. A dark read drifted with ngspice's default gmin (LR-12): the bright bench's dark read at tt read
   48.0 mV, VBP falling 3.3 mV in 95 us, against 0.15 mV with gmin 1e-15 (a scratch copy of commit
   8c1b358 with gmin taken out of the deck and the configuration). The cg bench's new dark read (row 1
   after row 0's read, BHOLD from the sequencer) drifts 0.04 mV with either gmin and VBP moves 2.5 uV,
   and cg at tt reads 12.063 uV/e- either way; why that hold does not leak with the default gmin was not
   found. In the leak bench, with VBP held by a source, gmin from 1e-15 to 1e-9 S moved the junction
   current by under 1%. Fix: gmin 1e-15 everywhere; the held node's real leakage is stated from the
   kit's junction models (leak bench).
2. The first leak bench read 75.7 fA at slow_hot, 30% low. It took the droop over a 10 ms hold, and
   the cap_cmim's 55 mohm series resistor (18 S) rounds to tens of femtoamperes at 2.2 V in transient
   and DC alike. Fix: the DC run has that resistor raised to 1 Gohm (it carries no DC current), and C
   comes from an AC run at 1 kHz with it restored: 107.2 fA, against 107.3 fA from the switch's and
   dummy's junction currents.
3. The VBP droop printed exactly 0.003 mV: meas keeps seven digits of 2.505 V. Fix: the change from
   the first value is measured.
4. The leak bench lost its DC figure after the AC run (ngspice vectors belong to their plot). Fix: it
   is carried across in a variable.
5. The settle bench stepped a fixed 12.5 fC, 0.85 V at slow_hot (LR-19). Fix: a first read at 12.5 fC
   learns the corner's gain, and the charge is set for a 1.01 V step; a step under 1.0 V gives no
   settling figure.

## Tester and sequencer benches, third review (tester/, benches/seqbench.sv, benches/seqreset.sv)
1. The tester trusted the record's ct (LR-14): `ct 5e-15` lifted a column at 6.1 to 7.6 uV/e- into the
   window, because the gain divided by a ct that nothing checked. Fix: the gain uses the drawn Ct
   (10 fF), and the record's ct is checked against it; a mismatch is refused with the slip named.
2. A record with dv 1e-30 and ct 1e-300 ended in a ZeroDivisionError traceback, because dV times Ct
   underflowed to zero. Fix: tiny numbers and an underflowing dV Ct are refused with a message.
3. Digits of other scripts were read as numbers (Python's `\d` and `float()` take them). Fix: the
   number patterns take `[0-9]` only.
4. seqbench could not see TSTEP's timing (LR-15): TSTEP moved to cycle 18 gave 0 failures, because the
   model samples COL the instant SHS opens and the bench checked only widths and order. Fix: every
   cycle of a test-mode row is compared with the datasheet's timing table, and TSTEP must rise at
   least 2 us before the step read's SHS closes (tests/faults/tstep_cycle_18.patch: 4620 failures).
5. seqreset hid a synchronous-reset slip (LR-17): with DONE's flop cleared only on a clock edge it
   still gave 0 unknown outputs, because RSTN was low from time 0 and the window before the first CLK
   edge was excused. Fix: RSTN falls at a real edge and every unknown output after it is counted
   (tests/faults/done_sync_reset.patch: 12 unknown outputs, the cases with no CLK edge while RSTN is
   low). With CLK running during reset, that slip clears DONE and is not seen.
6. Icarus refused a string literal in a `?:` beside a string function ("Data types bool and string of
   ternary do not match"). Workaround: if and else.

## Model (rtl/kiecol_model.sv, benches/model.py)
1. Every parameter read from the model's file fell through: Icarus compares strings in an if but not
   in a case (VVP's "%cmp/u operand width mismatch"), and the model ran on its first defaults (40.8 uV/e-).
   Fix: an if chain; benches/model.py fails on any VVP error.
2. A block deck named ctia.spice in the run folder was read as the kit cell's `.include ctia.spice`
   (relative includes resolve against the including file's folder). Fix: the decks are model_*.spice.
3. The amplifier's input capacitance read 26 fF with 10 pF on its output at 100 kHz; unloaded, it reads
   about 200 fF, the Miller share of M1's gate-drain capacitance as the CTIA sees it at DC (CTIA
   failure 3). Kept unloaded. The conversion gain does not move: Cf_eff is taken with the same loop
   loss that the model applies.
4. The first CI run of the model bench failed at every corner on a clean clone: its transistor read
   named the compiled sequencer by an absolute path, ngspice lower-cased the deck's text, and the
   clone's folder had capitals (d_cosim: "Unable to open input file"; the read printed no gain and
   the bench exited 1). Fix: a path relative to the run folder.
5. A first circuit fault for the model, VCN's triode resistor Mn1r drawn 0.72 um long for 7.2 um, cut
   A0 at the read's middle from 7420 to 579 but the conversion gain at slow_hot by only 1.0% (10.905 to
   10.791 uV/e- on the transistors, 10.785 by the model): no row missed. Not planted; the hold
   capacitor's decimal slip is (tests/faults/hold_cap_decimal_slip.patch).

6. The model's agreement was partly copied (LR-16): Cf_eff came from pixel 0's own charge step at the
   cg bench's charge, less the loop's loss that the model then applied again, so the CTIA stage handed
   back the transistors' dV/Q whatever A0 was (7540, 500 and 40 gave the same 12.2141 uV/e-). Fix:
   Cf and Ct are measured as capacitance on the drawn pixel 0 (its input held at its reset level by a
   source, OUT or TREF driven at 10 kHz, the current into the input source per volt), and the gain
   comes from Q / Cf_eff (1 - 1 / (A0 beta)) with A0 and the input capacitance from the amplifier
   bench. At tt, Cf_eff reads 10.868 fF (10.85 fF from the old gain fit) and the gap is 0.14%.
7. The capacitance run's operating point first failed every gmin and source step and fell back to a
   transient one: the seven other pixels were out of reset, so their inputs had no DC path. Fix: they
   are held in reset and pixel 0's input is held by its source.

## Supply coupling and the 1 pF caps, fourth review (design/buffer.spice, design/cds.spice, benches/supply.spice)
1. VDD reached the held difference (RV-1): with the input pair's body on VDD, a 10 mV VDD step between
   the two sample openings moved OUTP - OUTN by 1.16 mV at tt (the review's deck). Cause: buffer
   failure 1 above was fixed by moving the body to VDD, which put about 155 fF of gate-to-body
   capacitance from each held node to VDD; every bench fed VDD from an ideal source, so none saw it.
   Fix: the body back on the tail, which follows the input and keeps that capacitance bootstrapped,
   and the input range won back in the mirror: W/L 1 to 8 at twice the area (10/10 to 40/5 um), Vgs
   about 0.7 V, so the pair stays saturated to 0.2 V in at every corner. The supply bench now steps VDD
   and a row holds the sample-and-hold's and buffers' share.
2. The mirror's W/L sets both the bottom of the input range and its noise and offset. On scratch copies
   of commit 153b80b with the body on the tail (a DC sweep of the buffer at unity gain; `signoff sim`
   noise at slow_hot_low_res and buffer_offset at tt over 24 samples): W/L 1 (10/10) lost 8 mV at 0.3 V
   in at tt; W/L 4 (28/7) lost 1.47 mV at 0.2 V at slow_hot; W/L 6 (36/6) 0.37 mV there; W/L 8 (40/5)
   0.14 mV at most at 0.2 V; W/L 16 (40/2.5) none, at gm3/gm1 0.99. The two buffers gave 10.36, 10.47 and
   10.56 e- for W/L 4, 6 and 8, against 9.74 e- with the body on VDD; one buffer's offset 0.72 mV sigma
   at 40/5 and 0.66 mV at 56/7. 40/5 was taken first, for the full range with 0.1 V below the
   column's lowest reset level (0.298 V) to spare; its sign-off run (`signoff run` on a clone of commit
   1c92cc4) met every row but read the column offset at 1.27 mV sigma, over the 1.25 mV it was designed
   for. A larger pair was tried for the offset (24 samples at tt, noise at slow_hot_low_res, scratch
   copies of that commit): 120/2.25 um gave 0.57 mV and 24.73 e-, 160/1.5 um 0.56 mV and 24.33 e-,
   against 0.72 mV and 24.22 e-: the read noise rose with the pair's gate. Taken: the mirror at 56/7 um,
   the same W/L at twice the area (0.66 mV, 0.13 mV off at 0.2 V in at slow_hot), at 40 um more of the
   column a buffer.
3. With the body on the tail the read noise rose from 23.64 to 24.63 e- at slow_hot_low_res, over the
   24.5 e- budget: the pixel chain's share from 21.54 to 22.25 e- as well as the buffers'. Cause: the
   155 fF on each hold had also narrowed the column's noise band, which the hold's RC sets (the
   buffer's input is now 14 fF). Fix: the hold resistors back from 245 to 276 kohm (535 um), the hold's
   RC again about 285 ns: 24.22 e- (scratch copy, noise at slow_hot_low_res), settling 2.57 us at
   slow_hot.
4. The 1 pF caps did not fit the pitch (RV-2): a 25.77 um square is 26.97 um wide with the cmim's Metal5
   margin, and the floorplan's two holds side by side needed 53.9 um. Fix: 21.0 x 31.615 um (1.000 pF
   by the kit's model, 22.2 um wide with its margin) for XCr, XCs and XCibp, the holds' two caps stacked
   along the column (doc/floorplan.md).
5. Not fixed here: the whole column's own supply coupling. The same step moves OUTP - OUTN by about
   0.32 mV at every corner, all of it from the pixel: COL moves as much as the difference. Seen in
   scratch runs at tt: the held VBP follows VDD by 97.3% only (its 24 fF wire estimate goes to VSS,
   against 1.1 pF to VDD), so M4's current shifts and the CTIA's input with it (138 uV); the reset
   dummy's gate sits at VDD during integration and couples into the input with the other sign; the
   follower's drain is on VDD. With VBP's wire estimate moved to VDD, the input moved 32 uV and the
   output -0.49 mV, the dummy's share. It belongs to the pixel's redraw; the datasheet states it.

## Drawn buffer (layout/buffer.py, signoff/kiecol_buffer.toml)
1. The floorplan's mirror, four rows of two 14 um fingers, left no room for dummies. Cause: at L = 7 um
   the nmosHV fingers sit 7.38 um apart, so only three fit in 24 um, and a row of M3 M4 between two
   dummies needs four. Fix: the ten fingers (eight and two dummies) in one row turned upright along the
   column, 74.1 um long, A A B B B B A A with the sources shared. The pair's planned A B B A A B B A
   cannot share its drains either, since each drain strip serves two neighbouring fingers of one
   device: each row is A A B B B B A A between dummies and the second row is its complement.
2. The planted fault first planned, Cc at a quarter of its area (21 x 63.25 um), is not caught by the
   phase-margin row: 48.46 deg at fast_cold and 50.56 deg at tt (`signoff sim` of the buffer bench on
   a scratch copy of commit daa4998 with that one change). Cause: the unity-gain frequency rises from 1.5
   to 4.8 MHz at tt and still sits well below M6's output pole. LVS reports it in any case
   (cap_cmim area 5313 against 1328.2 um2). Fix: the planted slip is Cc's length typed as 25.3 um,
   a tenth of the cap: 33.7 to 38.4 deg over the five corners (the faults check of the sign-off run
   on commit daa4998).
3. We found no layout slip that passes LVS and takes this buffer's margin under 45 deg, so the planted
   fault is an LVS failure as well. LVS compares the rppd's W and L (Rz drawn at 5 or 20 um was
   reported), the cap's area, the port labels and every device's terminals (a mirror dummy's gate on d1
   was reported). What it leaves to the row is wiring capacitance, and the margin barely moves with
   it. In ngspice runs of the bench's tt deck on the schematic, with a capacitor added or Rz changed in
   a scratch copy, 2 pF from out to d1 left 55.3 deg and 3 pF from d1 or d2 to vss 67 deg, while the
   drawn buffer's whole wiring is 320 fF. Rz must exceed about 180 squares before the margin falls
   under 45 deg (200 squares gave 39 deg, 1 square 63 deg).

## Drawn sample-and-hold and column load (layout/cds.py, layout/col_load.py, benches/hold.spice)
The pedestals are from `signoff sim signoff/kiecol_cds.toml hold --corner tt` on the drafts that became
commit 2eabd8b, the model's figures from `signoff sim signoff/kiecol.toml model --corner tt` on a copy of
commit aaddb8e.
1. LVS refused the bent hold resistor: the schematic's 535 um against 547.64 um in the layout. Cause:
   the layout's length is the drawn body, each of the 28 bends counting 1.18 um (2 w + ps), while the
   kit's rppd model counts a bend as 0.73 um (2 w / 1.85 + ps), so 535 um in the model is 547.6 um
   drawn. Fix: the schematic's l is the drawn body, 547.645 um, as the PCell draws it; the extracted
   resistor simulates 535 um (271.7 kohm at tt) and the schematic line 2.4% more (278.2 kohm).
2. The two branches' pedestals differed by 0.17 mV at tt (-0.70 mV on HR, -0.87 mV on HS, hold bench).
   Cause: the SHS line ran outside the caps' Metal5 bottom plates, 57 aF from each top plate, while
   SHR ran under them; only HS saw its own clock's edge. Fix: every select line under the plates, and
   SHR and SHS change tracks between the branches, so that each branch has its own clock on the same
   track: -0.69 and -0.70 mV.
3. With COL between the two select lines (23 fF to each over the block's height) the pedestal moved
   with the level: -3.64 mV at COL = 0.3 V and -2.02 mV at 1.3 V, a gain error that CDS does not
   cancel. Fix: the VDD line between COL and the select lines: -0.69 mV at both levels.
4. The model bench's hold block failed its operating point with the drawn sample-and-hold (ngspice's
   gmin and source stepping failed at some COL levels). Cause: the holds were left open at the
   operating point, where only the switch's leakage and junctions set their level, and the extracted
   netlist also carries each resistor body as a node with capacitors only. Fix: the block first sets
   both holds to 0 V through their switches, then closes them for the 3 us window as before; the hold
   gain is 1.0001 at tt and the hold-cap fault still reads a gain of 0.656.
5. The column load's first layout failed DRC (TGO.e between each device's own thick-oxide box, NBL.b
   between separate n-taps, M2.b beside the VSS line) and LVS (the PMOS well apart from VDD, whose label
   sat below the rail). Fix: one thick-oxide region over every device, one long tap a rail, the VSS line
   0.4 um wide, the label on the rail.

## Pixel redraw: M1 at 24/0.6 um and the input node (LR-18, LR-21; layout/pixel_array.py)
1. M1 at its flicker optimum raised the read noise. With M1 at 24/0.6 um the chain gave 23.56 e- at
   slow_hot_low_res against 23.01 e- at 12/0.6 um (`signoff sim` noise, schematic, scratch copies of
   commit 33e87ff). M1's own share fell from 15.97 to 14.84 e-, but M4's rose from 7.65 to 8.60 e- and
   the bias's mn3 from 3.53 to 4.91 e-. Cause: the .noise cell that chose 24 um counted M1's flicker
   alone, while the doubled gate sits in the CTIA's noise gain and raises every other source at the
   input. Not fixed: with the leaner input node the extracted figure is 23.89 e- (was 24.19), so the
   23 e- target is still missed. Two M4 sizes tried on the schematic made it worse (8/1.6 um 25.18 e-,
   12/2.4 um 25.20 e-, the VBP mirror's ratio moving with them).
2. LVS shorted OUT to RSTB after M1's fingers grew to 12 um. Cause: the OUT trunk above the caps rose
   to the height of the inverters and crossed their rising RSTB output on Metal4. Fix: M3's drain joins
   M2's on Metal4 at its own height, below the inverters, and the trunk stops at M2.
3. The via stack first sat 0.24 um from both bottom plates with the caps level with M1's gate: 0.72 fF
   from the input to OUT and 0.48 fF to TREF (was 0.28), so the test gain read 5.00% high at tt, at the
   row's limit (`signoff sim` testmode, uncommitted). Cause: the stack's Metal2 to Metal5 islands face
   Ct's plate edge across the gap. Fix: the islands 0.6 um from both plates, the reset switch's OUT
   drop up the left edge and into Cf's far corner, the trunk 1.5 um higher and SEL brought in from the
   right edge: 0.59 fF to OUT and 0.40 fF to TREF, 1.89 fF of wiring.
4. Lifting the caps 2.5 um so that no input metal lay under a bottom plate did not pay: OUT stayed at
   0.35 fF of wiring, because the Metal2 run up the gap to the stack carried the coupling instead, and
   the wiring grew to 2.13 fF, over the 2 fF budget. Dropped: the caps stay level with M1's gate, and
   the follower moved beside M1 over M2 (0.26 um from M1's Activ after a first Act.b error at 0.05 um),
   which keeps the pitch at 20 um.
5. Not met: extraction costs 5.69% of the gain at tt (13.030 against 12.288 uV/e-), the test gain
   reads 4.12% high at tt and the gain at slow_hot is 11.08 uV/e- (goals 4%, 2% and 11.2 uV/e-; runs
   on commit b697c05). Cause, in part: Magic adds 0.200 fF between each bare cmim's own plates on top
   of the model's edge term (signoff/pending, cmim-edge-counted-twice), 2% of Cf and 2% of Ct. Without
   it the cost would be about 3.7% and the test-mode error about 2.1%.

## Cf and Ct trimmed for their wiring, M1 at 16/0.6 um (design/ctia.spice, layout/pixel_array.py)
Each cap is drawn short by the wiring that really couples the input to its other plate: the extracted
coupling less the 19.7 aF/um of plate edge that Magic counts a second time (signoff/pending,
cmim-edge-counted-twice). With M1 at 16/0.6 um, Cf at 2.475 x 2.48 um (9.60 fF) has 0.602 fF to OUT,
of which 0.195 fF is the tool's, so 10.01 fF in all. Ct at 2.505 x 2.505 um (9.81 fF) has 0.389 fF
to TREF, 0.197 fF of it the tool's, so 10.00 fF. Runs below are `signoff sim signoff/kiecol.toml` on
commit 381e6bf or on scratch copies of it, the array extracted.

1. Moving Ct away from the via stack to cut the TREF coupling did not pay. With 0.6, 1.0, 1.5 and
   2.0 um from the stack's Metal5 island to Ct's plate, the real coupling to TREF fell from 0.196 to
   0.173, 0.160 and 0.153 fF, but the coupling to OUT rose from 0.403 to 0.411, 0.439 and 0.448 fF and
   the input's wiring reached 2.03 fF at 2.0 um, over its 2 fF budget (`make input-wiring`, 24 um
   M1 and both caps at 2.53 um, uncommitted). Fix: the stack stays where it is and both caps are
   trimmed.
2. M1 was chosen on the extracted chain, not on the schematic. At slow_hot_low_res with the trimmed
   caps the read noise was 23.53 e- at 12/0.6 um, 23.43 e- at 24/0.6 um and 23.20 e- at 16/0.6 um
   (noise, scratch copies). M1's own share fell from 16.39 to 15.55 to 14.94 e- as it grew, while
   M4's rose from 7.74 to 7.91 to 8.45 e- and the bias's mn3 from 3.31 to 3.64 to 4.33 e-. Taken:
   16/0.6 um.
3. A shorter M1 collided with the follower. The follower sat beside M1 under M1's VS bar, and with
   6 or 8 um fingers that bar comes down to the follower's height. Fix: the follower goes above M1,
   beside M2. In the first try at 12 um, LVS shorted SEL to the reset inverters: SEL's Metal3 line
   then ran at the height of the inverters' output vias and touched their pads. At 16 um the follower
   sits higher and SEL passes above the pads. DRC then found M1.b at 0.15 um between VS's via pad
   and the follower's source bar. Fix: the follower 0.1 um higher.
4. The planted TREF-strap fault no longer built (`signoff run signoff/kiecol_array.toml`): its
   patch still named the cap size of the old script, and a fault that does not build counts as
   missed. Fix: the patch redone on Ct's height. The run then ended SIGNOFF PASS with the fault caught
   at 5.11 % against 1.5 %, and the clean array at 0.011 % (commit 381e6bf).
5. Not met: the read noise is 23.22 e- at slow_hot_low_res (goal 23 e-) and the test gain reads
   2.09 % high at tt (goal 2 %). The test error is almost all the tool's doubled edge on Ct: the test
   charge is taken on 10.2 fF as extracted, not 10.0 fF. The gain is 11.54 uV/e- at slow_hot and
   14.24 uV/e- at fast_cold, both inside their goals.
6. Not met, and not reachable by a trim: extraction costs 6.12 % of the gain at tt (12.785 against
   13.619 uV/e- with the trimmed caps and no layout; goal 4 %). A trim lowers the schematic's Cf
   as well as the drawn one, so this measure can only grow with it. Against a schematic with both
   caps at 10.0 fF (13.066 uV/e-, scratch copy), the extracted gain is 2.15 % low, close to the
   tool's 0.195 fF on Cf.

## Column with the drawn signal path (design/kiecol_core.spice, signoff/kiecol.toml)
1. The model bench failed at its transistor read once the buffer was drawn: ngspice took the buffer's
   phase-margin deck, then named benches/buffer.spice, for the `.include buffer.spice` of
   design/kiecol_core.spice, because the model flattens decks from benches/ into its run folder
   (`signoff sim signoff/kiecol.toml model --corner slow_hot` on a scratch copy of commit 1592cab with
   the holds merged). Fix: the deck is benches/buffer_pm.spice; no bench deck takes a block's name.
2. Drawn, a buffer is one cell with its Cc, so the floorplan's order (both buffers' transistors
   beside the holds, both caps after) could not stand: HR would have passed OUTP's Cc, the slip that
   read 7.85 mV (BR-2). Fix: OUTN's buffer turned over above the holds and OUTP's below them; HS and HR
   are about 20 um each, and COL, SHR, SHS, IBP and OUTN, all driven, pass OUTN's or OUTP's cap. Their
   estimates grew (COL 40 to 104 fF, SHR and SHS 32 to 96 fF, IBP 50 to 108 fF); settling stayed at
   2.57 us at worst (CI's sign-off run on commit fde1a83).
3. `make crossings` on commit fde1a83 gave no CTIA phase margin at sf, 3.0 V, -20 C: the AC measure
   found no unity-gain crossing. Cause: the loop bench held HR's switch open, so HR floated at the
   operating point (a singular matrix); ngspice fell back to a transient operating point, which left
   the CTIA off its point at that crossing. Fix: both branches track in the loop bench; 70.7 deg there
   (`signoff sim` of the crossings' loop bench on a copy with the change).

## Read noise with the signal path drawn (design/bias.spice, design/cds.spice)
The figures are from `signoff sim signoff/kiecol.toml noise --corner slow_hot_low_res` on scratch copies
of commit 264792c: 23.13 e- with the signal path extracted, 22.37 e- with the array's schematic in its
place, against the aim of 23 e- at every corner.
1. M4 at a lower gm/ID (array schematic): 16/2.4 um gave 22.13 e-, 16/3.2 um 21.98 e- (M4 7.85 to 6.63 e-),
   8/1.6 um 22.20 e- (its flicker four times that of 16/3.2 um). Not taken: 16/3.2 um is 3.2 um wider
   than the drawn M4, and the array is 23.41 um of the 24.0 um pitch; 16/2.4 um would also not fit.
   At W/L 5 M4's saturation margin fell from 0.115 to 0.080 V at slow_cold (ctia_op); Mp4r at 1.9 um
   brought it back to 0.109 V, and M3's margin at the top fell to 0.120 V at slow_hot.
2. The bias chain's current noise reaches the column load's sink and the buffers' tails one to one
   (Mn3, Mn0, Mp0 and Mp2 gave 3.9, 3.4, 2.6 and 2.6 e-). Fix: the NMOS mirrors Mn0..Mn3 at L = 4 um
   with their widths trimmed back to the same currents (gm/ID of the diode 7.9 to 5.8): 22.12 e-.
3. The column's noise band is set by the holds' RC, and the hold row had margin (0.022% at slow_hot
   against 0.1%). Fix: the hold resistors 10% longer (602.5 um drawn, 300 kohm at tt, 29 stripes of
   20.8 um, the holds 3.8 um taller): 21.78 e- with the array's schematic, 22.53 e- extracted. The
   hold row reads 0.051% at slow_hot (kiecol_cds, hold at every corner) and settling 2.83 us at
   slow_hot (settle, extracted). CI's sign-off run on commit 5f2ecb8 gave the same figures.
4. The noise bench's post step named some extracted devices wrongly: the README called the buffers'
   Rz their M6, and the datasheet called pixel 0's reset dummy (3.49 e-) the nulling resistor. Cause:
   it mapped device numbers to nets over the whole cells file, and every extracted cell numbers its
   devices from X0, so the buffer's X6 (Rz) overwrote the array's X6 (the dummy). Fix: each device is
   looked up in its own cell (array, holds, buffers, column load) and named by its nets, its fingers
   summed; on the run's folder the buffers' M6 is 5.03 e- and their Rz 4.58 e-.

## Drawn TREF switch and level shifter (layout/tref_sw.py, layout/ls.py)
1. Both blocks failed DRC on pSD.b at their first runs (`signoff run signoff/kiecol_tref_sw.toml --only
   drc,lvs -j 2` and the same for kiecol_ls, commit 6653b3f); LVS matched. Cause: each PMOS PCell draws
   its own pSD 0.40 um past its Activ, which left 0.29 um between the switch's two PMOS and 0.24 um
   between MP1 and MP2, under the 0.31 um minimum. Fix: one pSD box over each group of PMOS.
2. The level shifter passed DRC alone but not as a column of rows: eight copies (two columns of four
   rows, every other row flipped) gave 174 Cnt.b and 10 V1.b errors (`signoff run --only drc` of a
   scratch configuration over the tiled GDS, the layout of commit 6653b3f with fix 1). Cause: the tie
   contacts and rail vias sat just inside the cell's edges, so the flipped neighbour's copies came
   0.14 um and 0.11 um from them. Fix: rails, ties and vias centred on the edges, where the neighbour's
   coincide with them. The row pitch fell from 6.75 to 6.42 um with the substrate tie's pSD.

## Drawn bias (layout/bias.py, signoff/kiecol_bias.toml)
1. The first layout failed DRC in four rules (`signoff run signoff/kiecol_bias.toml --only drawn -j 2` on
   commit 62cb19a); LVS matched. NW.e1 (9 markers): one thick-oxide box over the whole block took in
   the n-taps, and an n-tap inside ThickGateOx needs 0.62 um of NWell around it, not the PCell's 0.24 um.
   TGO.a (3): the same box ended across the substrate ties. M1.b: the strap from the wide p-tap to the
   VSS rail stopped 0.11 um short of the tap's Metal1, which the 22 um PCell starts 0.21 um in from its
   edge, not 0.08 um as the narrow one does. V2.b (2): one of Chold's bottom-plate via stacks sat on
   the VDD line beside that line's own Via2 at the rail. Fix: one thick-oxide box over each device
   group, clear of every tap; the strap overlaps the tap's Metal1; that via stack moved off the line.
   DRC and LVS then passed (commit 4f983f7).
2. The drawn hold switch stepped VBP by 1.195 mV as BHOLD rose, against 0.252 mV for the schematic
   (benches/bias_start.spice at tt, run by hand with the extracted netlist in place of
   design/bias.spice). Cause: wiring from BHOLD to VBP, which Mhd does not cancel. On commit 4f983f7 it
   was 1.04 fF: Mhs's gate line ran beside a VBP line, and the VBP lines crossed BHOLD's trunk, which
   also ran beside IBP's (3.7 fF). Putting the inverter's PMOS between Mhd and Mhs halved it (0.48 fF,
   the 1.195 mV above). Fix: VBP leaves the switch and its dummy on the left, BHOLD on the right, and
   BHOLD's trunk runs at the right edge, away from every bias line: 0.09 fF, and the step is 0.331 mV
   (commit 7ba7fcb, the same deck).

## Column assembly (layout/column.py, signoff/kiecol_column.toml)
1. The column's first DRC (`signoff run signoff/kiecol_column.toml --only drc`, the four blocks drawn
   before the merges, commit 388efaf) failed M3.b twice, below OUTN's buffer. Cause: vdd's Metal3 jog
   from the hold lane to its Metal4 track is 0.45 um long, and a 0.3 um line between two 0.4 um via pads
   0.05 um apart leaves a notch. Fix: every jog there as wide as its pads (commit c2bb3e6).
2. With the first level shifter merged (commit 6653b3f), the column failed DRC where the flipped rows
   share their rails: 21 pSD.b, 559 Cnt.b and 29 V1.b errors (`signoff run --only drc,lvs`, LVS already
   matching). This is the tiling fault of item 2 under "Drawn TREF switch and level shifter". Fix: that
   branch merged again (rails centred on the row edges, 5.42 um pitch); DRC then passed at commit fc86bac.
3. CI on commit 38092df failed the main configuration's faults: the hold cap's slip could not build its
   layout, as KLayout stopped in the kit's PCell library on a missing /tmp/bondpad_code_pre.py. Cause:
   the library writes each preprocessed module to TMPDIR and deletes it at every start, so two fault
   builds that start KLayout at once race on /tmp. Fix: the Makefile gives each tree's KLayout runs
   their own TMPDIR under build/ (every block's GDS unchanged, compared by XOR).

## Planted layout faults for the blocks drawn after the array
A planted layout fault must pass DRC and LVS and be caught by its block's row. LVS here compares
every device's type, W, L and terminals, each rppd's W and L, each cmim's area, the wells as bulk
nodes and the port labels, so what it leaves is wiring capacitance (the extraction carries no wire
resistance). Each row was checked for the capacitance it would take, from the block's own figures:
1. Buffer (phase margin, 71.3 deg at worst): 2 pF from out to d1 left 55.3 deg and 3 pF from d1 or d2
   to vss 67 deg (scratch decks of the buffer bench at tt), against 320 fF of wiring in the whole drawn
   buffer. The planted fault is Cc a tenth of its length, which LVS also reports (section "Drawn
   buffer", item 3).
2. Holds (0.051% against 0.1% at slow_hot): the window's error doubles when the hold's time constant
   grows by 10%, about 100 fF on a hold node. The hold node is the cap's top plate and a 20 um line;
   the largest slip in reach, the plates swapped, puts the Metal5 plate's own few fF on it.
3. Column load (0.43% against 2%): a DC output resistance, which no capacitance moves.
4. Bias (1.26 us against 20 us): its nodes settle 0.26 us after the 1 us supply ramp; 20 us needs them
   some 70 times slower, tens of pF where the block holds 1.5 pF.
5. TREF switch (2.81 kohm against 10 kohm): a resistance, which the extraction does not carry.
6. Level shifter (4.14 ns against 10 ns): its slowest edge is a ratioed node pulled up by 13 uA. With
   20 fF more on each ratioed node the delay read 8.60 ns and with 40 fF 13.09 ns, against 3.89 ns
   without (`signoff sim signoff/kiecol_ls.toml ls --corner slow_hot --schematic`, capacitors added in
   a scratch copy of commit fafa9cf), so about 26 fF, against 12 fF of wiring in the whole cell.
7. Assembled column (2.84 us against 4 us at slow_hot): the holds' time constant sets it. With
   100 fF more on HS (the main configuration's Cw_hs raised in a scratch copy, `signoff sim
   signoff/kiecol.toml settle --corner slow_hot`) the output was still 0.74 mV off after the 3 us
   window and the row gave no figure, which fails it; 200 fF gave 6.36 us. One wiring slip that LVS
   passes was tried: HS's Metal4 line drawn on past OUTP's buffer to the column's foot, 395 um more
   (an end coordinate slipped in layout/column.py). DRC and LVS passed and the row read 2.87 us
   (`signoff sim signoff/kiecol_column.toml settle --corner slow_hot` on a scratch copy of commit
   fafa9cf): a line over the buffer's own lines adds only a few fF, far from the 100 fF.
No slip tried in these cells comes near those amounts, so none was planted; the buffer's fault (item 1)
stays, caught by both its row and LVS.

## Limits still missed, and their attempts
- read_noise_stretch (15 e-, a stretch row), out of reach: now 22.54 e- at slow_hot_low_res and 16.89 e-
  at fast_cold, every block drawn and extracted (CI's sign-off run on commit 4aed148); 22.53 and 16.88 e-
  on commit 5f2ecb8 with the bias, TREF switch and level shifters from their schematics; 23.13 and
  17.32 e- on commit fde1a83 before the hold resistors and bias mirrors were changed (section "Read
  noise with the signal path drawn"), which meets the aim of 23 e- at every corner; 24.19 and 17.96 e-
  on commit 043b0dd with the array alone drawn and M1 at 12/0.6 um. The
  attempts below were made at 24.53 e- at slow_hot_low_res, 20.68 e- at tt (signoff sim
  noise, schematic, 2026-12-21). Largest parts at slow_hot_low_res: CTIA M1 16.0 e- (its flicker alone
  13.8 e-), the holds' kT/C 8.6 e-, CTIA M4 7.8 e-, the two buffers 12.9 e- together.
  Attempt 1: the buffers' Miller cap from 2 pF to 4 pF: 29.34 to 28.15 e- at slow_hot with the old
  weighting. Kept later (fix 4 above), once the bias chain's white noise was taken off the buffers.
  Attempt 2: the buffers' second stage from 15 to 20 uA (M6, M7 x 4/3): 24.75 to 24.86 e- at
  slow_hot_low_res. Stops: the second stage's output noise is kT/CL of the 2 pF load (M6, Rz, M7 about
  5.7, 6.0 and 4.0 e- for the two buffers), which gm does not lower; Rz of 15 or 45 squares reads higher.
  Attempt 3: M1 towards its flicker optimum (gate capacitance equal to the other ~51 fF on the input):
  W 16 and 20 um at L 0.6 um gave 25.16 and 25.55 e- against 25.11 e- for 12 um. Stops: flicker falls
  as the area grows, but the thermal share grows with the input capacitance squared.
  Floor at slow_hot_low_res, corrected. The floor first given here (M1's flicker 13.8 e-, kT/C
  8.6 e-, the buffers' kT/CL about 6 e-, 17.4 e- in all) mixed a flicker figure that is not at M1's
  optimum with a buffer figure that the output stage exceeds: the buffers gave 13.86 e- at that
  corner, 9.75 e- of it from Rz, M6 and M7, which no Cc changes. The floor is now taken from the best
  plausible part of each contributor, with Cf = 10 fF, 1 pF holds and 2 pF loads as specified:
  M1 at its flicker optimum 12.4 e- (a .noise cell at ss, 85 C, 4 uA put a 24/0.6 um NMOS at 9.5 e- of
  flicker and a 12/0.6 um PMOS at 8.7 e-, plus its thermal share), the column load 5.5 e-, the rest of
  the CTIA 5 e-, the holds' kT/C 7.3 e- at the highest gain that the cap corners allow, the two buffers
  at their loads' kT/C 6.45 e-. In quadrature:
  sqrt(12.4^2 + 5.5^2 + 5^2 + 7.3^2 + 6.45^2) = sqrt(153.8 + 30.3 + 25.0 + 53.3 + 41.6) = 17.4 e-.
  15 e- is out of reach for this topology at that corner, and the lock records the row so.
