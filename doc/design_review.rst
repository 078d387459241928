kiecol design review table
==========================

Each finding of the plan's review (DR-n), the second review's case (R2-1) and the first landing's
review (LR-n), with its fix and the test or run that shows it. "Sign-off run" is ``bash .ci/run`` on a
clean clone of commit 5c6804f (2026-12-22, shared/ beside it, HOME empty): ``signoff run`` on
signoff/kiecol.toml (five corners, 24 mismatch samples at tt, pixel_array extracted; SIGNOFF PASS) and
on signoff/kiecol_array.toml (SIGNOFF PASS). Its transistor figures equal, to the last digit, those of
the same script on commits 6ad2f49 (2026-12-22) and 14c47e0, ef95748 and 567112e (2026-12-21). Block benches (schematic) were
run by ``signoff sim`` on commit ef95748 that day; each such figure names its bench. ``make bright``
ran on the sign-off run's clone after it.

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
     - sign-off run: noise_bw_mhz 0.69 to 1.06 MHz (0.85 at tt); t_settle_us at most 2.51 us (slow_hot)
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
     - sign-off run, slow_cold: nl_pct 0.332, pd_shift_mv 0.174 mV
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
     - sign-off run: contributors printed at every corner; read noise at most 25.82 e-; stretch
       missed (see LR-2)
   * - DR-9
     - mismatch run too long for CI
     - short reads (22 us a pixel slot); transient steps of at most 200 ns (benches/mismatch.spice)
     - CI log: each bench's time
     - sign-off run: mismatch 24 runs, 2720 s in all, at most 121 s each; all runs 5457 s (1.52 h) in
       all; CI 1098 s on 8 cores
   * - DR-10
     - bright light reads dark (eclipse)
     - stated in doc/datasheet.md from a sweep (benches/bright.spice)
     - make bright: a read of pixel 0 under steady light, 0 to 100x the full-scale rate, extracted
     - make bright at tt on the sign-off run's clone, above the dark read: 1.74 V at 2x (the CTIA's
       swing), turning back from there (1.70 V at 4x, 0.62 V at 37x), -0.04 V (black) at 100x
   * - DR-11
     - asynchronous TEST can wedge the sequencer
     - two-flop synchroniser; modes change only between rows (rtl/kiecol_ctrl.sv)
     - seqbench: TEST falling at every cycle of a row, TEST pulses mid-row and from pass-through,
       TEST rising and falling during pass-through reads, random pass-through pins, each at 28 phases
       of CLK; seqreset: 72 reset cases
     - sign-off run: seqbench 0 failures of 57243 checks; seqreset 0 unknown outputs; the planted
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
     - sign-off run: t_settle_us at most 2.51 us (slow_hot)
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
     - schematic (signoff sim noise --schematic, commit ef95748): 18.2 to 24.5 e-; sign-off run,
       extracted: 19.02 to 25.82 e-. Stretch 15 e-: three attempts and a floor of 17.4 e-
       (doc/failures.md)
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
     - sign-off run: 0 failures of 57243 checks (the RTL before the fix: 1566 failures, by the same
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
     - sign-off run: buffer >= 80.0 deg, CTIA >= 70.1 deg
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

Also found in this round
------------------------
- The first read after the operating point was 2 to 3 mV off: SHS closed at the instant SHR opened.
  The benches close SHS 0.3 us later; the sequencer's test mode leaves one cycle since LR-5's fix.
- The crossing ff, 3.0 V, 85 C left M2 0.083 V of margin at the reset end (budget 0.1 V, ctia_op).
  Mended in the VCN replica: 0.146 V.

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
