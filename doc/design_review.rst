kiecol design review table
==========================

Each finding of the plan's review (DR-n), the second review's case (R2-1), the landings' reviews
(LR-n), the review of the plan's change (PC-n), the review of the redesigned buffer (BR-n) and the
review of the fourth landing (RV-n), with its fix and the test or run that shows it. "Sign-off run" is ``bash .ci/run`` on a clean clone of commit
8c1b358 (2026-12-22, shared/ beside it, HOME empty, gmin 1e-15 S in every run): ``signoff run`` on
signoff/kiecol.toml (five corners, 24 mismatch samples at tt, pixel_array extracted; SIGNOFF PASS) and
on signoff/kiecol_array.toml (SIGNOFF PASS). Rows DR-1 to LR-11 cite that run where their figure is
in it; their block-bench figures (schematic) are from ``signoff sim`` on commit ef95748 (2026-12-21)
and name their bench. ``make bright`` and ``make linearity`` ran on the sign-off run's clone after it.
The RV rows cite the "fourth sign-off run": ``signoff run signoff/kiecol.toml -j 7`` on a clean clone
of commit 043b0dd (2026-12-22, after ``make rtl layout``; SIGNOFF PASS, 26 of 26 rows, five faults
caught), which also stands for every row above whose circuit RV-1 and RV-2 changed (the buffer, the
holds' resistors and caps, the wire estimates). The rows closed when the signal path was drawn
(LR-20, LR-21, PC-3 to PC-5, BR-2, BR-3) cite the "fifth sign-off run": ``bash .ci/run`` on a
clean clone of commit fde1a83 (2026-12-22; the four drawn blocks' configurations and the main one,
SIGNOFF PASS each, array, holds, buffers and column load extracted). The "sixth sign-off run" is the
same on commit 5f2ecb8, after the hold resistors were made 10% longer and the bias block's NMOS mirrors
L = 4 um for read noise. The "seventh sign-off run" is ``bash .ci/run`` on commit 4aed148 (2026-12-23),
with every block drawn and extracted and the column assembled (eight block configurations and the main
one, SIGNOFF PASS each): its figures are in the README and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 22 24 22 26

   * - id
     - finding, in short
     - fix
     - test or run that shows it
     - result
   * - DR-1
     - test step of the wrong sign clips the step read
     - TREF rests at TREFH; TSTEP takes it to TREFL (design/tref_sw.spice)
     - testmode: v_step_minus_zero > 0, gain_test in 10..16 uV/e-; seqrun pixels_ok = 8
     - sign-off run, extracted: testmode at tt step +0.465 V, gain_test 12.43 uV/e-;
       seqrun pixels_ok = 8 at every corner
   * - DR-2
     - VSS-referred VCN starves M1 of Vds
     - VCN from a replica of M1 on VS under a copy of M2 (design/bias.spice); the replica widened so
       that the margin M1 does not need goes to M2 (ff, 3.0 V, 85 C crossing)
     - saturation margins of M1..M4 at both ends of the swing: ctia_op (schematic) at the five
       corners and the eleven crossings. The ramp bench no longer prints them: the extracted array's
       devices are renumbered, so their operating points cannot be probed
     - ctia_op, five corners: M1 >= 0.169 V, M2 >= 0.242 V, M3 >= 0.141 V, M4 >= 0.114 V;
       crossings (doc/crossings.md): all >= 0.1 V
   * - DR-3
     - no band limit before the holds
     - rppd resistor in series with each 1 pF hold, R C ~ 290 ns (design/cds.spice)
     - noise: noise_bw_mhz; settle: t_settle_us at every corner
     - sign-off run: noise_bw_mhz 0.67 to 0.99 MHz (0.81 at tt); t_settle_us at most 2.69 us (slow_hot)
   * - DR-4
     - the noise figure could not be computed as written
     - benches/noise.spice: Mrst open, no light, noiseless inductors for DC, SHS closed, CDS weight,
       kT/C once a hold, buffers added, the deck's own gain
     - noise prints its parts, its gain and contributors that must add up to the total within 1%;
       hand checks below
     - see "Hand checks"
   * - DR-5
     - drawn Ct taken as area only: test gain ~4% high
     - Cf and Ct are 2.53 um squares, 10.0 fF by the kit's area and edge terms (design/ctia.spice)
     - testmode gain_err_pct at tt, extracted
     - sign-off run: 3.05 % (limit 5, target 2): the extracted input-to-TREF coupling (0.28 fF,
       2.8% of Ct) is most of it (doc/failures.md)
   * - DR-6
     - no headroom at the top of the swing at slow_cold
     - half-size dummy on Mrst; VS chosen for margin at both ends
     - ramp at slow_cold: nl_pct, pd_shift_mv; margins as DR-2
     - sign-off run, slow_cold: nl_pct 0.334, pd_shift_mv 0.174 mV
   * - DR-7
     - bias-line noise on VBP reaches the input
     - VBP held on a cap while BHOLD is high (design/bias.spice)
     - noise runs with the held VBP; bias_start (block bench) and startup (a row since LR-11)
     - bias_start at tt: 0.52 us to settle, 0.25 mV step as the hold closes, 0.003 mV drift in
       100 us; startup: see LR-11
   * - DR-8
     - flicker and buffer noise under-counted
     - M1, M4 and the VCN replica sized for flicker; Cc = 4 pF; buffer input pair 24/1 um
     - noise contributors at every corner; the stretch row printed
     - sign-off run: contributors printed at every corner; read noise at most 23.64 e-; stretch
       missed (see LR-2)
   * - DR-9
     - mismatch run too long for CI
     - short reads (22 us a pixel slot); transient steps of at most 200 ns (benches/mismatch.spice)
     - CI log: each bench's time
     - sign-off run: mismatch 24 runs, 2672 s in all, at most 122 s each; all runs 5658 s (1.57 h) in
       all; CI 1232 s on 8 cores
   * - DR-10
     - bright light reads dark (eclipse)
     - stated in doc/datasheet.md from a sweep (benches/bright.spice)
     - make bright: a read of pixel 0 under steady light, 0 to 100x the full-scale rate, extracted
     - make bright at tt on the sign-off run's clone: 1.79 V at 2x (the CTIA's swing), turning back
       from there (1.75 V at 4x, 0.67 V at 37x), 0.004 V (black) at 100x
   * - DR-11
     - asynchronous TEST can wedge the sequencer
     - two-flop synchroniser; modes change only between rows (rtl/kiecol_ctrl.sv)
     - seqbench: TEST falling at every cycle of a row, TEST pulses mid-row and from pass-through,
       TEST rising and falling during pass-through reads, random pass-through pins, each at 28 phases
       of CLK; seqreset: 72 reset cases
     - sign-off run: seqbench 0 failures of 95376 checks; seqreset 0 unknown outputs; the planted
       pass-through fault caught (seqbench failures > 0)
   * - DR-12
     - SEL falling before SHS turns skew into offset
     - SHS falls >= 100 ns before SEL in the bench clocks and the sequencer
     - seqrun checks the order for every pixel (LR-7); seqbench checks it at every read
     - sign-off run: seqrun counts a pixel only with SHS >= 100 ns ahead of SEL: 8 pixels at every
       corner (6000 ns ahead in the sequencer)
   * - DR-13
     - level shifter's weakest case in no corner
     - pull-downs sized for VDDD 1.08 V against VDD 3.6 V (design/ls.spice)
     - ls_delay at slow_cold, second pass at 3.6 V against 1.08 V (make ls-weak)
     - ls_delay: 2.68 ns at slow_cold, 2.45 ns at 3.6 V / 1.08 V, 0.003 nA static
   * - R2-1
     - a 2 us SHS window leaves ~2 mV of the previous row
     - every SHR and SHS window is 3 us
     - settle: Cs preset to the opposite extreme, one 3 us window, held output judged
     - sign-off run: t_settle_us at most 2.69 us (slow_hot)
   * - LR-1
     - the CDS weight sampled on a log grid reads the chain 7% low in power
     - the weight on a linear grid of 100 points a period up to 10.05 kHz, at its mean of 2 above
     - noise prints cds_weight_mean; hand check of the weighted total below
     - sign-off run: cds_weight_mean = 2.000 at every corner; hand check within 0.06%
   * - LR-2
     - slow, hot, low supply with low resistors misses the read noise
     - fifth corner slow_hot_low_res; redesign (doc/failures.md, read noise 4): M1 12/0.6 um, M2
       8/1.4 um, buffers' Cc 4 pF and input pair 24/1 um, 1 pF on ibp, hold resistors +20%
     - noise at five corners, schematic (target <= 25.5 e-) and extracted (row <= 30 e-)
     - schematic (signoff sim noise --schematic, commit ef95748): 18.2 to 24.5 e-; extracted on
       commit 5c6804f 19.02 to 25.82 e-, and in this sign-off run, with the redesigned buffers,
       17.49 to 23.64 e-. Stretch 15 e-: out of reach, a floor of 17.4 e- (doc/failures.md)
   * - LR-3
     - the photodiode's dark shot noise is silent in .noise
     - read noise stays the readout's; noise prints dark_shot_e apart
     - noise: dark_shot_e at every corner
     - sign-off run: dark_shot_e 1.12 e- at tt, 0.15 e- at -20 C, 13.78 e- at 85 C
   * - LR-4
     - extraction will spend the margin left
     - the input node's wiring held to <= 2 fF, split reported (layout/input_wiring.py)
     - make input-wiring (in make check); every row on the extracted array
     - sign-off run: 1.86 fF a pixel (VSS 0.51, OUT 0.59, TREF 0.08, other 0.69); every row of
       kiecol.toml ran extracted
   * - LR-5
     - the sequencer decides on unsynchronised pass-through pins
     - the idle condition through a two-flop synchroniser; states {p, a, b} with an added BACK state,
       one flop changing for each decision on a synchronised pin; p alone selects the pass-through;
       the pixel and cycle counts held at zero outside a run; a one-cycle gap after SHR
       (rtl/kiecol_ctrl.sv)
     - seqbench: TEST and the pass-through inputs changing at 28 phases of CLK and mid-row
     - sign-off run: 0 failures of 95376 checks (the RTL before the fix: 1566 failures, by the same
       bench on a scratch copy); flow: routed clean, slack >= 0.117 ns (hold, fast)
   * - LR-6
     - no CI bench runs the logic in normal read
     - cg reads through kiecol_ctrl in d_cosim in pass-through, BHOLD from the logic
     - cg at every corner; it prints no figure when BHOLD is wrong at a read
     - sign-off run: cg 10.91 to 13.41 uV/e-
   * - LR-7
     - seqrun counts good reads, not pixels
     - pixel k counts only when SEL_k alone was high at its reads, its own CTIA stepped, SHS fell
       >= 100 ns before SEL_k and RST_k rose before TSTEP fell; a failed measure gives no figure
     - seqrun at every corner
     - sign-off run: 8 pixels at every corner; with SEL0 and SEL1 swapped in a scratch copy, 6
   * - LR-8
     - every reference and logic pin from an ideal source
     - benches/column.spice: VS 20 ohm and 100 pF, TREFH and TREFL 200 ohm and 10 pF each, IBIAS
       200 Mohm and 1 pF, each logic pin 3 kohm and 50 fF
     - every column bench through the fixture; refnoise (make refnoise) for what the references may
       carry
     - refnoise at slow_hot_low_res, extracted, commit ef95748: 1 e- each from 1.53 nV/rtHz on VS,
       11 nV/rtHz on TREFH, 0.28 pA/rtHz on IBIAS (README)
   * - LR-9
     - the CTIA loop without its follower; the buffer at one input level
     - loop: the CTIA with follower, select, column line, seven idle pixels, load and S/H; buffer
       at 0.2, 0.9 and 1.7 V, the worst printed
     - loop at every corner
     - sign-off run: buffer >= 73.8 deg, CTIA >= 70.2 deg
   * - LR-10
     - OUTP's buffer devices read 3.6 to 4.9 e- each at the hold
     - ngspice's summary line for a whole PSP device is 5.8x its own spectrum's integral; the
       contributors are summed from the generators and weighted as the total
     - noise: contrib_sum_e equals read_noise_e within 1% or the post step fails
     - sign-off run: contributors add up at every corner; those devices 0.6 to 0.7 e- each
   * - LR-11
     - the start-up of the cascode-bias loop and the held VBP is shown outside CI
     - startup bench, the row bias_startup
     - startup at every corner
     - sign-off run: 1.99 us (limit 20), the 2 us supply ramp itself
   * - LR-12
     - a dark read drifts 47 mV in 100 us at tt through ngspice's default gmin on the held VBP
     - gmin 1e-15 S in every configuration's options and every deck's options; a 100 us dark read in
       the cg bench at every corner; the leak bench states the held node's junction leakage
     - cg: dark_out_mv and vbp_droop_mv at every corner; leak at slow_hot
     - sign-off run: dark read 0.04 mV at tt, 2.2 mV at 85 C (the photodiode's dark current), VBP
       within 7.4 uV. The bright bench's dark read at tt (scratch copy of 8c1b358): 48.0 mV with
       ngspice's default gmin, VBP falling 3.3 mV in 95 us; 0.15 mV with 1e-15. The cg bench's dark
       read drifts 0.04 mV with either gmin (cause not found). Leak bench (commit 81bd2b8): 107 fA
       into VBP at 85 C, 113 fA by hand
   * - LR-13
     - the column's own offset is never stated; the model sets both buffers' offsets equal
     - mismatch prints column_offset_mv in every sample, under the project's row column_offset_sigma
       (at most 1.5 mV); the buffers redesigned for offset; the model takes each buffer's gain and
       offset from its own instance
     - mismatch at tt, 24 samples; buffer_offset, 24 samples; datasheet "Offsets"
     - sign-off run: 1.11 mV sigma (was about 3.3 mV); one buffer 0.656 mV sigma (24 samples),
       0.752 mV over 200 samples (the review's run)
   * - LR-14
     - the tester scales by the record's ct without checking it; an underflow ends in a traceback;
       non-ASCII digits are read
     - the gain uses the drawn Ct; ct checked against it and refused with the slip named; ASCII digits;
       underflow refused
     - pytest: ct decimal slips, a halved ct inside the window, a worst pixel below the median in both
       orders, a non-ASCII digit, a dv underflow
     - sign-off run: 24 passed
   * - LR-15
     - seqbench cannot see the time between the TSTEP edge and the step read
     - every output's cycle of a test-mode row against the datasheet's timing table; TSTEP at least
       2 us before the step read's SHS closes
     - seqbench; fault tests/faults/tstep_cycle_18.patch
     - sign-off run: 0 failures of 95376 checks; the fault caught with 4620 failures
   * - LR-16
     - the model's Cf_eff came from pixel 0's own charge step, so its agreement was partly copied
     - Cf_eff and Ct_eff from a capacitance run on the drawn pixel 0 (input held, OUT or TREF driven at
       10 kHz); the gain from Q / Cf_eff (1 - 1/(A0 beta)) with A0 and the input capacitance from the
       amplifier bench; no charge read feeds the model
     - model at every corner; the hold-capacitor fault
     - sign-off run: cg_gap_pct 0.108 to 0.155%; Cf_eff 10.87 fF at tt; the fault caught (the model
       7.28 uV/e- at slow_hot)
   * - LR-17
     - seqreset excuses the window before the first CLK edge after release
     - RSTN falls at a real edge after time 0; every unknown output from then on is counted
     - seqreset; fault tests/faults/done_sync_reset.patch
     - sign-off run: 0 unknown outputs in 72 cases; the fault caught with 12
   * - LR-18
     - the stretch row's recorded floor is wrong in part (buffers' output stage, M1 off its optimum)
     - doc/failures.md gives the corrected floor, 17.4 e- at slow_hot_low_res; the lock records the row
       out of reach; the buffers' output stage taken down (PC-1)
     - noise contributors at every corner
     - sign-off run: 17.49 to 23.64 e-; the stretch row printed, out of reach, on signoff/pending
   * - LR-19
     - the settle bench steps 0.85 V at slow_hot, not full scale
     - a first read learns the corner's gain; the charge is set for a 1.01 V step; no figure below 1.0 V
     - settle prints step_v and q_step_fc
     - sign-off run: steps 1.009 to 1.014 V; settling 1.75 to 2.69 us
   * - LR-20
     - only COL and TREF carry wire loads
     - an estimate on every net between blocks, from the floorplan's positions (doc/floorplan.md); once
       a block is drawn its extraction carries its own wiring and the estimates keep only the wires
       between blocks, re-measured from the drawn heights (COL 104 fF, SHR and SHS 96 fF, IBP 108 fF,
       OUTN 98 fF, HS and HR 3 fF each)
     - design/kiecol_core.spice; every row of signoff/kiecol.toml with the drawn blocks extracted
     - fifth sign-off run: 26 of 26 rows met, settling 2.57 us at worst
   * - LR-21
     - the input node's TopMetal1 strip and Cf's tab cost 7.8% of the gain at tt
     - via stack in the gap between Cf and Ct, the TopMetal1 strip necked to 1.64 um, Cf's OUT
       connection from the reset switch's far corner; Cf and Ct drawn smaller by their real wiring
       (9.60 and 9.81 fF, 10.0 fF each with it); M1 at 16/0.6 um, the least chain noise of 12, 16 and
       24 um extracted (the flicker optimum of a .noise cell, 24 um, gave more: a larger gate raises
       the noise gain of M4 and the bias); the extractor's bare-cmim share, about 0.2 fF a cap, found
       counted twice against the kit's model (a 'tool:' row in signoff/pending)
     - input wiring report; cg at every corner; testmode at tt; noise at slow_hot_low_res
     - fifth sign-off run: input wiring 1.80 fF; cg 11.54 uV/e- at slow_hot, 14.23 at fast_cold;
       2.2% below a 10.0 fF schematic at tt (the aim was 4%); test gain 2.09% high at tt (the aim was
       2%); both misses are about the double-counted share. Read noise 23.13 e- at worst (aim 23);
       sixth sign-off run: 22.53 e- at worst (slow_hot_low_res), settling 2.83 us at worst
   * - PC-1
     - the pair of buffers cannot reach 7 e-; their output stage sets it
     - budget about 10 e- for the pair: M6 in weak inversion (96/0.5 um, gm7/gm6 0.19), Rz 0.6 to
       0.8/gm6 (10 squares), Cc 7.99 pF (one cmim at the PCell's limit), input pair 80/1.5 um
     - noise contributors at slow_hot_low_res; loop at every corner and crossing
     - sign-off run: the pair 9.74 e- (was 13.86); phase margin 73.8 deg at worst, 71.4 deg at the
       crossings (make crossings on 4d6dbd7)
   * - PC-2
     - a column target of 22.5 e- does not add up
     - 24.5 e- extracted at every corner with the buffers' output stage; 23 e- with M1 in the next issue
     - noise at every corner
     - sign-off run: 23.64 e- at worst (slow_hot_low_res)
   * - PC-3
     - both circuit faults patch design/cds.spice, which a drawn cds would hide
     - layout/cds.py reads its sizes from design/cds.spice and both faults rebuild the layout
       (``build = "make layout"``), so each reaches the extracted holds
     - signoff faults
     - fifth sign-off run: both caught (35.15 e- at slow_hot_low_res; the model 6.50 uV/e- at slow_hot);
       sixth: both caught (34.24 e-; 6.13 uV/e-)
   * - PC-4
     - "held error" read literally includes the hold's pedestal
     - kiecol_cds's hold bench reads each branch 0.5 us after its switch opens, after a 3 us window and
       after a 40 us one, and prints the pedestal beside the row
     - kiecol_cds's bench
     - fifth sign-off run: 0.022% at worst (slow_hot; limit 0.1%); pedestal -0.69 and -0.70 mV at tt;
       sixth sign-off run, the resistors 10% longer: 0.051% at worst (slow_hot)
   * - PC-5
     - three more block configurations in series push CI past its aim
     - make check runs the four block configurations side by side (-j 2 each), then the main one (since
       the seventh run: the main one on all cores but one and the eight block configurations one after
       another on the last); one
       corner of the main configuration was timed with the periphery extracted first (slow_hot,
       scratch copy of commit 1592cab with the holds merged: 1664 s for the 24 mismatch samples at
       -j 2, about 700 s for the other benches)
     - CI log's times
     - fifth sign-off run: 1403 s on 8 cores, runs 1.76 h in all; CI on 487a20d 1642 s, runs 2.23 h;
       sixth sign-off run 1456 s, runs 1.88 h; seventh 1728 s, runs 2.42 h (with every configuration at
       once 1814 s, runs 2.95 h, commit 5e12752)
   * - BR-1
     - the redesigned buffer's input capacitance (gate to body, about 155 fF) left the 3 us window
       0.36 mV of room at slow_hot, and 60 fF on a far buffer's input failed the settling row
     - hold resistors 272 to 245 kohm; the buffers' transistors beside the holds (doc/floorplan.md)
     - settle at every corner with the floorplan's wire loads
     - sign-off run: 2.69 us at slow_hot, 0.30 mV held error there (signoff sim); read noise 23.64 e-
   * - BR-2
     - held and bias lines planned under a Miller cap's bottom plate (OUT): 10 fF onto HR gave a dark
       row 7.85 mV after a bright one, onto VBP 22 mV
     - no held line passes a cap: OUTN's buffer turned over above the holds and OUTP's below, so HS
       and HR stay next to their buffers; only driven lines (COL, SHR, SHS, IBP, OUTN) pass a Miller
       cap (doc/floorplan.md)
     - doc/floorplan.md; the drawn holds' and buffers' wire estimates
     - floorplan drawn; the two-row read waits for the assembled column and is not run yet
   * - BR-3
     - LU.a: the pair's lower finger row over 20 um from the only n-tap
     - an n-tap strip between the pair's finger rows
     - kiecol_buffer's DRC
     - fifth sign-off run: DRC 0 (n-taps on the tail above and below the pair's rows)
   * - BR-4
     - Cc 8.43 pF over the cmim PCell's own 8 pF limit
     - Cc 21 x 253 um, 7.99 pF
     - loop and noise at every corner
     - sign-off run: 73.8 deg at worst; 9.74 e- for the pair at slow_hot_low_res
   * - BR-5
     - a 16-column strip's MIM area (about 193,000 um2) exceeds the kit's recommended 174,800 um2 a chip
     - stated in doc/floorplan.md; the strip needs the kit's consent or a smaller Cc
     - doc/floorplan.md
     - stated; not a rule of this column
   * - BR-6
     - wire estimates and documents stale after the buffer changed
     - estimates moved to the floorplan's positions; README, datasheet, crossings redone
     - the netlists; the sign-off run
     - sign-off run on commit 8c1b358
   * - RV-1
     - VDD reached the held difference through the input pair's body on VDD: 1.16 mV of OUTP - OUTN
       for a 10 mV step between the sample openings at tt; no bench stepped VDD
     - the pair's body on its tail; the mirror at W/L 8 (56/7 um) so that the pair stays saturated to
       0.2 V in; the hold resistors 245 to 276 kohm to keep the column's noise band; a supply bench and
       the project's row hold_buffer_supply_step (<= 0.1 mV); the datasheet states the supply noise
       allowed for 1 e-
     - supply at every corner; noise, loop, settle, mismatch at every corner
     - fourth sign-off run: the holds' and buffers' share 0.0111 mV at worst (fast_cold); read noise
       24.19 e- at worst (budget 24.5); column offset 1.13 mV sigma; buffer phase margin 71.8 deg at
       worst; settling 2.57 us. The whole column still moves 0.33 mV, all of it the pixel's (doc/failures.md)
   * - RV-2
     - the 1 pF caps (XCr, XCs, XCibp) were 25.77 um squares, 26.97 um wide with their plate: over the
       24.0 um pitch
     - 21.0 x 31.615 um (1.000 pF by the kit's model, 22.2 um wide with the plate), the holds' caps
       stacked along the column; floorplan rows and the HS and HR wire estimates moved
     - the drawn widths; settle and noise at every corner
     - a cmim PCell of that size is 22.20 x 32.81 um (KLayout, SG13_dev); fourth sign-off run: settling
       2.57 us at worst, read noise 24.19 e- at worst
   * - RV, lesser
     - the loop bench loaded the buffer with 2 pF; M5 had 0.089 V of margin at 1.7 V in at slow_cold,
       under the model's sweep to 1.8 V; the 155 fF gate-to-body figure named no run
     - the loop bench's load is 2 pF and OUTP's wire estimate (2.104 pF; with the holds and buffers drawn, OUTN's 98 fF, the longer output, 2.098 pF); with the body on the tail M5
       keeps 0.25 V at 1.7 V in and 0.15 V at 1.8 V (slow_cold, 3.0 V: an operating point of the buffer
       alone, scratch deck), so the model's sweeps stay in saturation; the 155 fF line is gone (the
       input is 14 fF now, an AC run of the buffer at tt, scratch deck)
     - loop at every corner; the model bench
     - fourth sign-off run: buffer phase margin 71.8 to 76.9 deg; model gap 0.178% at worst

Also found in this round
------------------------
- The first read after the operating point was 2 to 3 mV off: SHS closed at the instant SHR opened.
  The benches close SHS 0.3 us later; the sequencer's test mode leaves one cycle since LR-5's fix.
- The crossing ff, 3.0 V, 85 C left M2 0.083 V of margin at the reset end (budget 0.1 V, ctia_op).
  Mended in the VCN replica: 0.146 V.
- Every offset and dark read was taken on the blocks with wire estimates to VSS. On the assembled
  column SHR's line couples to HR and COL, so the pedestals differ. The README and datasheet name the
  netlist and say so.

Hand checks
-----------
- kT/C against the bench (DR-4): sqrt(2 kT/C) with C = 1 pF at 27 C is 91.0 uV, at the tt gain to HS
  of 11.87 uV/e- (sign-off run) 7.67 e-, as the bench's ktc_two_holds_e prints. The hold resistor's
  own share from .noise, CDS-weighted (contrib_xcds_rs_e), is 7.35 e-: 92% of that power, the rest
  being the switch's and the follower's share of the same sampled noise, so the poly resistor is
  noisy in .noise and the holds' kT/C is counted once each.
- The weighted total (LR-1): a scratch copy of the noise bench at tt, extracted (signoff sim on commit
  ef95748), wrote the chain's spectrum at HS on a grid of 400 points a decade from 10 Hz to 1 GHz;
  the CDS weight was integrated exactly over each interval with the spectrum linear between points
  (the formula of benches/refnoise.py): 18.267 e-, against the bench's noise_chain_cds_e of 18.277 e-
  in the same tree.
