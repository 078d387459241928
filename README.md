# kiecol

kiecol is the readout column of a visible-light image sensor on IHP SG13G2 (sg13_hv devices,
3.0 to 3.6 V, -20 to 85 C), delivered as product IP. It holds eight pixels. Each pixel has a
capacitive trans-impedance amplifier (CTIA) on its photodiode, a source follower and a row select.
The column reads the pixels with true correlated double sampling (CDS) through two 1 pF
sample-and-hold branches and two unity-gain buffers, into a differential output loaded with 2 pF.
The conversion gain is 10 to 16 uV per electron. A charge-injection test mode steps TREF across a
10 fF test capacitor in every pixel, so that a production tester can measure each pixel's gain
without light. The test gain follows Ct/Cf and the follower, so it does not see the MIM's own
capacitance corner, which moves the conversion gain. It agrees with the photo gain within 5 % at tt,
and not at the slow and fast corners (the datasheet, The test-mode record and the tester). A
SystemVerilog sequencer runs the test mode and raises a done flag. Every block is
drawn by script from the kit's cells at the column's 24.0 um pitch (the eight-pixel array, the level
shifters, the bias block, the TREF switch, the column load, the two sample-and-hold branches and the
buffer, placed twice), and a short script assembles them into one column cell, 24.01 x 1403.8 um. Each
block signs off alone, the assembled column signs off its settling row on its whole extraction, and
the column's every row signs off with all blocks extracted. A real-number model of the
column, fed by block simulations at each corner, and the tester's gain extraction in Python come with
it. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 bench: PD0..7 (30 fF + Idark + Iph)   VS   TREFH TREFL   IBIAS      SEL[7:0] RST[7:0] SHR SHS TSTEP BHOLD (1.2 V)
          |                            |      |     |       |              |  (kiecol_ctrl drives them in test mode)
 +--------v----------------------------v------|-----|-------|--------------v------------------------------+
 | pixel_array: 8 x pixel                     |     |       |        ls x20 (1.2 V -> 3.3 V)              |
 |  pixel = ctia (M1..M4, Cf 10 fF, Mrst,      tref_sw <-----|------------ tstep                            |
 |          Ct 10 fF to TREF) + SF + select                 bias (IBIAS, VS -> VBP held by BHOLD,         |
 | COL: one line, eight follower sources                          VCP, VCN from a replica on VS, ibn, ibp)  |
 +----+-----------------------------------------------------------------------------------------------------+
      | col_load: cascoded NMOS sink, 4 uA, with its cascode bias
      +-- SHS -- Rs -- Cs 1 pF = HS -- buffer (Miller, unity) -- OUTP --||-- 2 pF     every block drawn
      +-- SHR -- Rr -- Cr 1 pF = HR -- buffer (Miller, unity) -- OUTN --||-- 2 pF     Vout = OUTP - OUTN
```

One block a file in `design/` (hand-written SPICE, the reason for each size beside the device):
`ctia`, `pixel`, `pixel_array`, `col_load`, `cds`, `buffer`, `bias`, `tref_sw`, `ls`, and the analog
top `kiecol_core` (the array, `kiecol_periph`, the rest, and `kiecol_wires`, the estimated wires
between blocks); `kiecol_column` is the assembled column's schematic (the array and the periphery,
no estimates). The sequencer is `rtl/kiecol_ctrl.sv`,
the model `rtl/kiecol_model.sv`, the tester's gain extraction `tester/` (its record format in
tester/README.md), the sequencer's flow script `flow/flow.sh`.
`layout/` holds one script a drawn block (`pixel_array.py`, `ls.py`, `bias.py`, `tref_sw.py`,
`col_load.py`, `cds.py`, `buffer.py`), which share the kit's layers and PCell helpers in
`layout/kit.py`, and `column.py`, which places them and draws the wires between them. The column's floorplan, with each
block's place along the pitch, is `doc/floorplan.md`. Benches are plain ngspice decks in `benches/`;
`benches/column.spice` puts the bench photodiodes, references, logic drivers and loads around the core.

![pixel array, two of eight pixels](doc/pixel_array.png)

![the column's floorplan: blocks along the 24.0 um pitch](doc/floorplan.png)

## Results

Sign-off run: `bash .ci/run` on a clean clone of commit 4aed148 with shared/ beside it and an empty
HOME, 2026-12-23, exit 0 in 1728 s on 8 cores, its runs 2.42 h in all. Its `make check` ran `signoff
run` on signoff/kiecol.toml (SIGNOFF PASS, 26 of 26 rows met at every corner, the stretch row missed,
printed, out of reach and on signoff/pending, the five circuit and logic faults caught) and, beside it,
on the eight drawn blocks' configurations one after another (kiecol_column, kiecol_array,
kiecol_bias, kiecol_buffer, kiecol_cds, kiecol_col_load, kiecol_ls, kiecol_tref_sw: SIGNOFF PASS each,
DRC 0, LVS match, its row at every corner, the two layout faults caught). Every run uses gmin =
1e-15 S.

Netlist: "extracted" is every block of the column (the array, the twenty level shifters, the bias,
the TREF switch, the column load, both holds and both buffers) as Magic extracts it (devices and
wiring capacitance), with estimated wire loads on every net between blocks (kiecol_wires in
design/kiecol_core.spice, at the assembled column's positions, doc/floorplan.md). The assembled
column, extracted whole with its wires, carries the settling row in kiecol_column (below). Every
offset and dark read in this README is on the extracted netlist, whose wire estimates all load VSS
(the assembled column's black level follows the drawn blocks' table). Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C), slow_hot (ss,
3.0 V, 85 C), slow_hot_low_res (ss, 3.0 V, 85 C, resistors low, capacitors high), fast_cold (ff,
3.6 V, -20 C).

| row (bench.figure) | limit | tt | slow_cold | slow_hot | slow_hot_low_res | fast_cold | netlist |
|---|---|---|---|---|---|---|---|
| conversion gain (cg.cg_uv_per_e) | 10 to 16 uV/e- | 12.79 | 11.73 | 11.54 | 11.54 | 14.23 | extracted |
| nonlinearity over 1.0 V (ramp.nl_pct) | <= 1 % FS | 0.391 | 0.338 | 0.417 | 0.415 | 0.358 | extracted |
| photodiode bias hold (ramp.pd_shift_mv) | <= 5 mV | 0.156 | 0.155 | 0.161 | 0.161 | 0.159 | extracted |
| read noise, CDS, 100 us (noise.read_noise_e), an estimate from .noise plus kT/C | <= 30 e- rms | 18.99 | 17.67 | 21.96 | 22.54 | 16.89 | extracted |
| of which the two buffers (noise.noise_buffers_e) | | 8.16 | 8.07 | 9.79 | 9.72 | 6.84 | extracted |
| read noise, stretch row | <= 15 e- rms | missed | missed | missed | missed | missed | out of reach |
| dark read, 100 us, OUTP - OUTN (cg.dark_out_mv) | stated | 0.077 | 0.157 | 2.44 | 2.35 | 0.057 | extracted |
| held VBP's droop over that read (cg.vbp_droop_mv) | stated | 0.0028 | 0.0013 | -0.0082 | -0.0082 | 0.0036 | extracted |
| dark shot noise in 100 us, beside the read noise (noise.dark_shot_e) | stated | 1.12 | 0.15 | 13.78 | 13.78 | 0.15 | bench photodiode |
| settling, worse of both steps (settle.t_settle_us) | <= 4 us | 2.31 | 2.75 | 2.83 | 2.34 | 1.85 | extracted |
| its step (settle.step_v) | >= 1.0 V | 1.010 | 1.011 | 1.012 | 1.012 | 1.007 | extracted |
| test mode against photo gain (testmode.gain_err_pct) | <= 5 % at tt | 2.09 | | | | | extracted |
| power at 3.3 V (cg.power_uw) | <= 600 uW at tt | 341.2 | | | | | extracted |
| buffer phase margin, 2 pF, worst of 0.2, 0.9, 1.7 V in (loop.buffer_pm_deg) | >= 45 deg | 72.9 | 76.5 | 73.9 | 71.9 | 71.2 | buffer extracted |
| CTIA phase margin with follower and column (loop.ctia_pm_deg) | >= 45 deg | 71.5 | 70.0 | 72.3 | 72.4 | 70.9 | pixel schematic |
| whole column, test mode by the sequencer (seqrun.pixels_ok) | 8 pixels | 8 | 8 | 8 | 8 | 8 | extracted |
| bias start-up (startup.t_settle_us) | <= 20 us | 1.99 | 1.99 | 1.99 | 1.99 | 1.99 | extracted |
| 10 mV VDD step between the sample openings: the holds' and buffers' share of OUTP - OUTN, mV (supply.hold_buffer_step_mv; the project's row) | <= 0.1 mV | 0.0125 | 0.0128 | 0.0118 | 0.0107 | 0.0133 | extracted |
| the same step, the whole column's OUTP - OUTN, mV (supply.column_step_mv) | stated | 0.396 | 0.376 | 0.382 | 0.383 | 0.422 | extracted |

| drawn block (its configuration) | drawn box (um) | row, limit | worst, where |
|---|---|---|---|
| pixel_array (kiecol_array) | 23.41 x 160.00 | relative gain, test mode against photo charge, no mismatch (array.relgain_gap_pct), <= 1.5 % | 0.011 %, slow_hot |
| buffer (kiecol_buffer) | 23.00 x 395.60 | phase margin at unity gain into 2 pF, 0.2, 0.9 and 1.7 V in (buffer.pm_deg), >= 45 deg | 71.27 deg, fast_cold |
| cds (kiecol_cds) | 22.69 x 126.56 | held value after 3 us against a long window, worse branch (hold.settle_err_pct), <= 0.1 % | 0.051 %, slow_hot |
| col_load (kiecol_col_load) | 23.85 x 77.60 | sink current over COL 0.25 to 2.0 V against 1.0 V (sink.i_dev_pct), <= 2 % | 0.429 %, slow_hot |
| bias (kiecol_bias) | 23.60 x 90.60 | start-up from VDD ramped from 0 V, every bias node within 1 mV (bias.t_settle_us), <= 20 us | 1.26 us, slow_hot |
| tref_sw (kiecol_tref_sw) | 4.33 x 10.06 | on-resistance of both gates at TREF 0.9 and 1.5 V (tref.ron_max_kohm), <= 10 kohm | 2.81 kohm, slow_hot |
| ls (kiecol_ls) | 23.70 x 6.64, twenty rows at 5.42 um | longest delay into 100 fF, the heaviest line (ls.tpd_max_ns), <= 10 ns | 4.14 ns, slow_hot |
| column (kiecol_column) | 24.01 x 1403.82 | the assembled column extracted whole: output within 0.1% of a 1.0 V step into 2 pF (settle.t_settle_us), <= 4 us | 2.84 us, slow_hot (2.31 at tt, 2.75 slow_cold, 2.34 slow_hot_low_res, 1.85 fast_cold) |

Every drawn block fits the column's 24.0 um pitch (the array's box, and with it the column's, is
24.01 um with its thick-oxide margin, which may merge with a neighbour's; all metal lies within
23.7 um). In the drawn holds' own bench the pedestal, printed beside their row, is -0.69 and
-0.70 mV at tt for HR and HS, the same at COL = 0.3 and 1.3 V, so it cancels in OUTP - OUTN there
and on the extracted netlist. On the assembled column the two pedestals are not equal. The
level-shifted SHR line runs beside HR and beside COL, and its falling edge kicks both as the reset
sample is taken, while SHS's line couples far less to HS and COL. A dark read of the assembled column
therefore carries a larger black level than the figures below, the same in every pixel of the
column. The project's runs do not measure it yet (kiecol_column runs its settling row only); the
datasheet's Offsets section gives the cause.

The supply row is the project's own (the lock has none; RV-1). The supply bench reads a dark row twice,
with and without a 10 mV VDD step 1 us after SHR opens, and splits the change of OUTP - OUTN into
COL's own change as SHS opens (the pixel's share, supply.pixel_step_mv) and the rest, which the holds
and buffers add. The buffers' input pairs have their bodies on their tails, so the holds and buffers
add about 13 uV at most. The pixel's share, 0.39 to 0.44 mV for 10 mV, is not yet designed for and no
row holds it (doc/failures.md; the datasheet states the supply noise it allows).

On the extracted netlist the dark read is the bench photodiode's dark current (304 fA at 85 C, 190 e-
in 100 us, about 2.2 mV) and almost nothing else (0.06 to 0.16 mV at the cold corners and tt). With ngspice's default gmin (1e-12 S) the bright bench's dark read
at tt was 48 mV, through the held VBP; every run now sets 1e-15. The held VBP does not droop: at 85 C
its hold switch's and dummy's junctions push about 0.11 pA into it (leak bench at slow_hot, and
0.113 pA by hand from the kit's junction parameters), so it rises about 9 uV in 100 us. The read noise
is the readout's own; at 85 C the dark current's shot noise adds beside it: 22.54 e- and 13.78 e- make
26.4 e- in all. Read noise at slow_hot_low_res, by part (same run): the pixel chain with CDS 20.33 e-
(of which the holds' kT/C 8.79 e-), the two buffers 9.72 e-; largest devices pixel 0's M1 15.27 e-
(contrib_arr_pd0_xpix0_n1_e), the signal hold's resistor 7.83 e-, pixel 0's M4 7.58 e-, the buffers'
M6 5.05 e- and their Rz 4.60 e- (the extracted devices named by their own cell's nets). The hold
resistors are 10% longer and the bias block's NMOS mirrors at L = 4 um since commit 56b6137, which
took the worst corner from 23.13 to 22.53 e- (CI on 5f2ecb8; doc/failures.md). The 15 e- stretch row is out of reach for this topology: the
floor at that corner is 17.4 e- (doc/failures.md, "Limits still missed").

| mismatch row, 24 fixed-seed samples at tt, extracted | limit | result |
|---|---|---|
| pixel offset after CDS, sigma (mismatch.offset_dev_mv) | <= 1.5 mV | 0.0014 mV |
| pixel gain, sigma (mismatch.gain_dev_pct) | <= 2 % | 0.263 % |
| relative gain, test mode against photo charge, worst gap (mismatch.relgain_gap_pct) | <= 1.5 % | 1.27 % (sample 12); least 0.39 % |
| column offset, OUTP - OUTN of a dark read, sigma (mismatch.column_offset_mv, row column_offset_sigma) | <= 1.5 mV | 0.90 mV (mean 0.21 mV, samples from -0.99 to 3.34 mV) |

The column offset row is the project's own (the lock has no row for it); it is common to a column's
eight pixels, so in a strip it is a column-to-column offset. One drawn buffer alone gives 0.851 mV
sigma (buffer_offset, 24 samples at tt, `signoff sim` on a clone of commit 5f2ecb8; 0.663 mV on its
schematic at commit 043b0dd, other samples of the same statistics).

| model and logic row (bench.figure), sign-off run | limit | result |
|---|---|---|
| model's conversion gain (model.cg_uv_per_e) | 10 to 16 uV/e- | 12.76 tt, 11.70 slow_cold, 11.51 slow_hot, 11.51 slow_hot_low_res, 14.20 fast_cold |
| model against the transistors' read, extracted (model.cg_gap_pct) | <= 2 % | 0.296 % at worst (slow_hot), with Cf_eff from a capacitance run and no parameter taken from a charge read |
| sequencer bench around the model (seqbench.failures, seqbench.checks) | 0, >= 8 | 0 failures, 95376 checks, every output's cycle against the timing table |
| unknown outputs after reset, Icarus (seqreset.unknown_outputs) | 0 | 0 (72 cases, counted from RSTN's falling edge) |
| kit's OpenROAD flow: routing violations (flow.route_violations) | 0 | 0 |
| setup and hold slack at 10 MHz, 5% derate, slow Liberty (1.08 V, 125 C) | >= 0 ns | 58.63 ns, 0.343 ns |
| setup and hold slack, fast Liberty (1.32 V, -40 C) | >= 0 ns | 59.31 ns, 0.117 ns |
| tester's pytest cases (tests/test_tester.py, make test) | pass | 24 passed (the five of the specification among them) |

Faults in the sign-off run: the hold resistor's slip read 34.23 e- at slow_hot_low_res and the hold
capacitor's slip gave the model 6.13 uV/e- at slow_hot (both patch design/cds.spice, from which
layout/cds.py takes its sizes, so the drawn holds are rebuilt with each slip); the swapped sample
switches gave 1966 seqbench failures, TSTEP at cycle 18 4620 failures, DONE's synchronous reset 12
unknown outputs. The layout faults: a TREF strap beside pixel 3's input read 5.11% in the array's row,
and the buffer's Cc drawn a tenth of its length 33.7 deg of phase margin. LVS also reports the
second, since it compares the cap's area. No slip was found that LVS passes and the row of the
buffer, the holds, the column load, the bias, the TREF switch, the level shifter or the assembled
column catches (doc/failures.md, "Planted layout faults"), so the blocks drawn after the array carry
no planted layout fault of that kind.

Extraction and the caps: Cf and Ct are drawn smaller by their real wiring (Cf 9.60 fF with 0.41 fF to
OUT, Ct 9.81 fF with 0.19 fF to TREF), so each is 10.0 fF with it. Against a schematic with both at
10.0 fF (13.06 uV/e- at tt, `signoff sim` of cg on a copy of commit baf1d2a without the array's
layout key, both caps 2.53 x 2.53 um), the extracted gain is 2.1% low, and the test gain reads 2.09%
high at tt. Both are nearly all the extractor's own share of a bare cmim (about 0.2 fF on each 10 fF
cap), which the kit's model already holds: the 'tool:' row cmim-edge-counted-twice in
signoff/pending. On that schematic copy the test gain agrees with the photo gain within 0.05% at tt
(`signoff sim` of testmode), the check that stands in for the test-mode row's 2% aim. The model's capacitance run
reads Cf_eff = 10.26 fF and Ct_eff = 10.20 fF at tt.

**Layout.** `make layout` draws every block, each within the column's 24.0 um pitch, and assembles
the column (layout/column.py, 24.01 x 1403.82 um, doc/column.png): the twenty level shifters (one
cell, 23.70 x 6.64 um, placed as rows at 5.42 um, every other row turned over), the bias block
(23.60 x 90.60 um, its NMOS mirror in one row with the reference between its copies and dummies at
both ends, its PMOS in rows with dummies under Cibp, the hold switch and its dummy beside Chold), the
TREF switch (4.33 x 10.06 um), eight pixels at a 20.0 um pitch (23.41 x 160.00 um, Cf and Ct side by side in one orientation
in every pixel, the via stack to the input between them), the buffer (23.00 x 395.60 um, its input
pair in two common-centroid rows with dummies in a well on its tail, its mirror interdigitated in one
row with dummies, Cc as one 21 x 253 um cmim), the two hold branches as one cell placed twice
(22.69 x 126.56 um, one bent rppd each) and the column load (23.85 x 77.60 um, its matched pairs in
common-centroid rows with dummies). Each input node carries 1.80 fF of extracted wiring beyond its
devices (limit 2 fF, LR-4): 0.48 to VSS, 0.37 to OUT, 0.19 to TREF, 0.76 to others (`make
input-wiring`, in CI). The pictures (`make layout-plot`) are doc/pixel_array.png (two of the eight
pixels), doc/buffer.png (its transistors and the end of Cc), doc/cds.png, doc/col_load.png,
doc/bias.png, doc/tref_sw.png, doc/ls.png and doc/column.png (the whole column on its side); the
floorplan is doc/floorplan.png (`make floorplan`).

**References and pins (LR-8).** The benches feed VS through 20 ohm with 100 pF on chip, TREFH and
TREFL through 200 ohm with 10 pF each, IBIAS from a source of 200 Mohm with 0.3 V of compliance and
1 pF of line, and each logic pin through 3 kohm into 50 fF. For 1 e- rms of read noise each (added in
quadrature to the figures above), at slow_hot_low_res with the signal path extracted (`make refnoise`
on the sign-off run's clone): VS may carry 1.61 nV/rtHz of white noise, TREFH 12.0 nV/rtHz, IBIAS
0.38 pA/rtHz. VS
reaches the hold with a gain of about 5 (the input node's 40 fF to ground and TREF over Cf), so it
needs a quiet, filtered reference; IBIAS needs filtering too (a plain mirror's 5 uA carries about
1 pA/rtHz, which would add about 3 e- in quadrature).

**Main job.** `make sim` at tt (the array extracted, the rest from its schematic, run on the sign-off
run's clone): pixels 1 to 7 read 12.65 to 12.96 uV/e- against the dark pixel 0, over outputs of 0.09
to 0.68 V. `make testmode` runs the sequencer's test mode and the tester on its record: 13.07 uV/e- in
every pixel, DONE at 209 us (same clone). Crossings (`make crossings`, doc/crossings.md, on
the CI clone of commit 5f2ecb8 after the datasheet's curves were redrawn in it, with the noise bench's
post step of commit 56aac8a in its tree): 198 of 198 figures met at the eleven crossings, the buffer's
phase margin 69.0 deg at worst (ff, 3.0 V, 85 C), the CTIA's 69.7 deg (ff, 3.6 V, -20 C, resistors and
caps wcs), read noise 21.63 e- at worst (sf, 3.0 V, 85 C).

**CI.** The sign-off run above is CI's run (`bash .ci/run`) on commit 4aed148: input wiring 1.80 fF,
pytest 27 passed. `make check` runs the main configuration on all cores but one and the eight block
configurations one after another on the last; the two runs before it, with the blocks beside the main
run on more cores, took 1814 s (commit 5e12752, every configuration at once) and 1981 s (fafa9cf, two
cores for the blocks), with the same figures. CI's run on commit 27fc7f3 (2026-12-23, a clean
clone, shared/ beside it, an empty HOME) passed with every figure of the tables above unchanged:
nine configurations SIGNOFF PASS, five faults caught, input wiring 1.80 fF, pytest 27 passed. It took
3484 s, over the 30-minute aim, its runs 5.13 h in all against 2.42 h for the same benches on 4aed148.
The run before it, on commit 38092df, failed the hold cap's fault, whose layout build stopped when
two KLayout runs raced on the kit's files in /tmp (doc/failures.md, Column assembly). The commits
after 27fc7f3 change documents only.

## Tools and set-up
The project needs the machine's EDA tools: ngspice 45 (with d_cosim and Icarus's ivlng shim), Icarus
Verilog, KLayout with the kit's PCells, Magic, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts
under `$FLOW_HOME` (its ihp-sg13g2 platform), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
pytest and matplotlib from PyPI (the make targets that use them install them), and `signoff`, the
project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that all that failed is on the list of open items, `signoff/pending`.

    bash .ci/run          # what CI runs: installs what it uses, then make check
    make check            # builds the sequencer and the layout, signoff run on each configuration in signoff/,
                          # then the input node's wiring and the tester's pytest cases

Other targets: `make sim` (the main job at tt, about a minute: a normal read of all eight pixels
with a light pattern and the array extracted, a line a pixel), `make layout`
(the GDS under build/layout/), `make input-wiring`, `make layout-plot`, `make floorplan`, `make corners` (every bench at
every corner of its rows), `make crossings` (doc/crossings.md), `make refnoise`, `make testmode`,
`make bench B=cg CORNER=tt`, `make blocks`, `make powerup`, `make ls-weak`, `make model` (the model
bench at tt, each parameter with the block simulation it came from), `make linearity` (the whole swing
by the model, with its read noise), `make bright` (steady light to 100x the full-scale rate), `make seq`
(the sequencer's reset test and bench), `make flow` (the sequencer through the kit's OpenROAD flow),
`make test` (the tester's pytest cases), `make plots` (the datasheet's curves from the runs in build/).

## Documents
- `doc/datasheet.md`: pins, modes and timing, every row with its figure and run, the curves, what the
  references must provide, the bright-light limit, the model and the tester.
- `doc/design_review.rst`: the review table, each finding of the reviews with the run that shows it.
- `doc/failures.md`: each design failure met, with its cause and fix, and the attempts on missed limits.
- `doc/crossings.md`: each block's shortest bench at the crossings the locked corners leave out.
- `doc/floorplan.md`: the column's blocks along its 24.0 um pitch, the lines between them and each
  drawn block's rows and matching.
- `signoff/pending`: every unmet figure (the stretch row, out of reach) and one 'tool:' row.
