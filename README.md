# kiecol

kiecol is the readout column of a visible-light image sensor on IHP SG13G2 (sg13_hv devices,
3.0 to 3.6 V, -20 to 85 C), delivered as product IP. It holds eight pixels. Each pixel has a
capacitive trans-impedance amplifier (CTIA) on its photodiode, a source follower and a row select.
The column reads the pixels with true correlated double sampling (CDS) through two 1 pF
sample-and-hold branches and two unity-gain buffers, into a differential output loaded with 2 pF.
The conversion gain is 10 to 16 uV per electron. A charge-injection test mode steps TREF across a
10 fF test capacitor in every pixel, so that a production tester can measure each pixel's gain
without light. A SystemVerilog sequencer runs the test mode and raises a done flag. The eight-pixel
array is drawn by script from the kit's cells and signed off extracted. A real-number model of the
column, fed by block simulations at each corner, and the tester's gain extraction in Python come with
it. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 bench: PD0..7 (30 fF + Idark + Iph)   VS   TREFH TREFL   IBIAS      SEL[7:0] RST[7:0] SHR SHS TSTEP BHOLD (1.2 V)
          |                            |      |     |       |              |  (kiecol_ctrl drives them in test mode)
 +--------v----------------------------v------|-----|-------|--------------v------------------------------+
 | pixel_array (drawn): 8 x pixel             |     |       |        ls x20 (1.2 V -> 3.3 V)              |
 |  pixel = ctia (M1..M4, Cf 10 fF, Mrst,      tref_sw <-----|------------ tstep                            |
 |          Ct 10 fF to TREF) + SF + select                 bias (IBIAS, VS -> VBP held by BHOLD,         |
 | COL: one line, eight follower sources                          VCP, VCN from a replica on VS, ibn, ibp)  |
 +----+-----------------------------------------------------------------------------------------------------+
      | col_load: cascoded NMOS sink, 4 uA, with its cascode bias
      +-- SHS -- Rs -- Cs 1 pF = HS -- buffer (Miller, unity) -- OUTP --||-- 2 pF
      +-- SHR -- Rr -- Cr 1 pF = HR -- buffer (Miller, unity) -- OUTN --||-- 2 pF     Vout = OUTP - OUTN
```

One block a file in `design/` (hand-written SPICE, the reason for each size beside the device):
`ctia`, `pixel`, `pixel_array`, `col_load`, `cds`, `buffer`, `bias`, `tref_sw`, `ls`, and the analog
top `kiecol_core` (the array and `kiecol_periph`, the rest). The sequencer is `rtl/kiecol_ctrl.sv`,
the model `rtl/kiecol_model.sv`, the tester's gain extraction `tester/` (its record format in
tester/README.md), the sequencer's flow script `flow/flow.sh`.
`layout/pixel_array.py` draws the array. Benches are plain ngspice decks in `benches/`;
`benches/column.spice` puts the bench photodiodes, references, logic drivers and loads around the core.

![pixel array, two of eight pixels](doc/pixel_array.png)

## Results

Sign-off run: `signoff run signoff/kiecol.toml -j 7` on a clean clone of commit 043b0dd with
shared/ beside it, after `make rtl layout`, 2026-12-22: SIGNOFF PASS, 26 of 26 rows met at every
corner (the stretch row missed, printed, out of reach and on signoff/pending), the five faults caught
(the hold resistor's and the hold capacitor's decimal slips, the pass-through's swapped sample
switches, TSTEP at cycle 18, DONE's flop with a synchronous reset), in 20.6 min on 8 cores. CI's run of
the whole (`bash .ci/run`, both configurations and the tests) is in the last paragraph of this part.
Every run uses gmin = 1e-15 S.

Netlist: "array extracted" is the drawn pixel_array as Magic extracts it (devices and wiring
capacitance), with the periphery (column load, holds, buffers, bias, TREF switch, level shifters) from
its schematic and estimated wire loads on every net between blocks (design/kiecol_core.spice, placed by
doc/floorplan.md); signoff's table calls such a row "met on the schematic" since the periphery has no
layout. "Schematic" rows run blocks that have no drawn view in their bench. Corners: tt (3.3 V, 27 C),
slow_cold (ss, 3.0 V, -20 C), slow_hot (ss, 3.0 V, 85 C), slow_hot_low_res (ss, 3.0 V, 85 C,
resistors low, capacitors high), fast_cold (ff, 3.6 V, -20 C).

| row (bench.figure) | limit | tt | slow_cold | slow_hot | slow_hot_low_res | fast_cold | netlist |
|---|---|---|---|---|---|---|---|
| conversion gain (cg.cg_uv_per_e) | 10 to 16 uV/e- | 12.06 | 11.08 | 10.91 | 10.91 | 13.41 | array extracted |
| nonlinearity over 1.0 V (ramp.nl_pct) | <= 1 % FS | 0.383 | 0.333 | 0.409 | 0.405 | 0.353 | array extracted |
| photodiode bias hold (ramp.pd_shift_mv) | <= 5 mV | 0.175 | 0.174 | 0.179 | 0.179 | 0.179 | array extracted |
| read noise, CDS, 100 us (noise.read_noise_e), an estimate from .noise plus kT/C | <= 30 e- rms | 20.34 | 19.01 | 23.60 | 24.19 | 17.96 | array extracted |
| of which the two buffers (noise.noise_buffers_e) | | 8.82 | 8.71 | 10.56 | 10.49 | 7.40 | array extracted |
| read noise, stretch row | <= 15 e- rms | missed | missed | missed | missed | missed | out of reach |
| dark read, 100 us, OUTP - OUTN (cg.dark_out_mv) | stated | 0.029 | -0.021 | 2.20 | 2.17 | 0.004 | array extracted |
| held VBP's droop over that read (cg.vbp_droop_mv) | stated | 0.0026 | 0.0019 | -0.0073 | -0.0074 | 0.0029 | array extracted |
| dark shot noise in 100 us, beside the read noise (noise.dark_shot_e) | stated | 1.12 | 0.15 | 13.78 | 13.78 | 0.15 | bench photodiode |
| settling, worse of both steps (settle.t_settle_us) | <= 4 us | 2.09 | 2.50 | 2.57 | 2.10 | 1.67 | array extracted |
| its step (settle.step_v) | >= 1.0 V | 1.011 | 1.013 | 1.014 | 1.014 | 1.009 | array extracted |
| test mode against photo gain (testmode.gain_err_pct) | <= 5 % at tt | 3.06 | | | | | array extracted |
| power at 3.3 V (cg.power_uw) | <= 600 uW at tt | 340.9 | | | | | array extracted |
| buffer phase margin, 2 pF, worst of 0.2, 0.9, 1.7 V in (loop.buffer_pm_deg) | >= 45 deg | 73.4 | 76.9 | 74.3 | 72.3 | 71.8 | schematic |
| CTIA phase margin with follower and column (loop.ctia_pm_deg) | >= 45 deg | 71.6 | 70.1 | 72.3 | 72.4 | 71.0 | schematic |
| whole column, test mode by the sequencer (seqrun.pixels_ok) | 8 pixels | 8 | 8 | 8 | 8 | 8 | array extracted |
| bias start-up (startup.t_settle_us) | <= 20 us | 1.99 | 1.99 | 1.99 | 1.99 | 1.99 | array extracted |
| 10 mV VDD step between the sample openings: the holds' and buffers' share of OUTP - OUTN, mV (supply.hold_buffer_step_mv; the project's row) | <= 0.1 mV | 0.0098 | 0.0093 | 0.0003 | 0.0001 | 0.0111 | array extracted |
| the same step, the whole column's OUTP - OUTN, mV (supply.column_step_mv) | stated | 0.319 | 0.309 | 0.326 | 0.327 | 0.328 | array extracted |

The supply row is the project's own (the lock has none; RV-1). The supply bench reads a dark row twice,
with and without a 10 mV VDD step 1 us after SHR opens, and splits the change of OUTP - OUTN into
COL's own change as SHS opens (the pixel's share, supply.pixel_step_mv) and the rest, which the holds
and buffers add. The buffers' input pairs now have their bodies on their tails, so the holds and
buffers add about 10 uV at most; the pixel's share, about 0.32 mV for 10 mV at every corner, is not
yet designed for and no row holds it (doc/failures.md; the datasheet states the supply noise it
allows).

The dark read is the bench photodiode's dark current (304 fA at 85 C, 190 e- in 100 us, about
2.07 mV) and almost nothing else. With ngspice's default gmin (1e-12 S) the bright bench's dark read
at tt was 48 mV, through the held VBP; every run now sets 1e-15. The held VBP does not droop: at 85 C its hold switch's and dummy's
junctions push about 0.11 pA into it (leak bench at slow_hot, and 0.113 pA by hand from the kit's
junction parameters), so it rises about 9 uV in 100 us, 0.2 mV at the output. The read noise is the
readout's own; at 85 C the dark current's shot noise adds beside it: 24.19 e- and 13.78 e- make
27.8 e- in all. Read noise at slow_hot_low_res, by part (same run): the pixel chain with CDS 21.79 e-
(of which the holds' kT/C 9.28 e-), the two buffers 10.49 e- (13.86 e- before the buffer's redesign,
9.74 e- with its pair's body on VDD); largest devices pixel 0's M1 16.6 e- (contrib_arr_pd0_xpix0_n1_e),
the signal hold's resistor 8.2 e-, M4 7.8 e-, the buffers' M6 5.5 e- and Rz 4.9 e-. The 15 e- stretch row is out of reach for this
topology: the floor at that corner is 17.4 e- (doc/failures.md, "Limits still missed").

| mismatch row, 24 fixed-seed samples at tt, array extracted | limit | result |
|---|---|---|
| pixel offset after CDS, sigma (mismatch.offset_dev_mv) | <= 1.5 mV | 0.0022 mV |
| pixel gain, sigma (mismatch.gain_dev_pct) | <= 2 % | 0.265 % |
| relative gain, test mode against photo charge, worst gap (mismatch.relgain_gap_pct) | <= 1.5 % | 1.13 % (sample 2); least 0.35 % |
| column offset, OUTP - OUTN of a dark read, sigma (mismatch.column_offset_mv, row column_offset_sigma) | <= 1.5 mV | 1.13 mV (samples from -2.74 to 2.21 mV) |
| drawn array alone, no mismatch (array.relgain_gap_pct, kiecol_array) | <= 1.5 % | 0.0049 % at most, four corners |

The column offset row is the project's own (the lock has no row for it); it is common to a column's
eight pixels, so in a strip it is a column-to-column offset. One buffer alone gives 0.663 mV sigma
(buffer_offset, 24 samples at tt, `signoff sim` on the sign-off run's clone), 0.94 mV for the pair.

| model and logic row (bench.figure), sign-off run | limit | result |
|---|---|---|
| model's conversion gain (model.cg_uv_per_e) | 10 to 16 uV/e- | 12.05 tt, 11.07 slow_cold, 10.89 slow_hot, 10.89 slow_hot_low_res, 13.39 fast_cold |
| model against the transistors' read, array extracted (model.cg_gap_pct) | <= 2 % | 0.178 % at worst (slow_hot), with Cf_eff from a capacitance run and no parameter taken from a charge read |
| sequencer bench around the model (seqbench.failures, seqbench.checks) | 0, >= 8 | 0 failures, 95376 checks, every output's cycle against the timing table |
| unknown outputs after reset, Icarus (seqreset.unknown_outputs) | 0 | 0 (72 cases, counted from RSTN's falling edge) |
| kit's OpenROAD flow: routing violations (flow.route_violations) | 0 | 0 |
| setup and hold slack at 10 MHz, 5% derate, slow Liberty (1.08 V, 125 C) | >= 0 ns | 58.63 ns, 0.343 ns |
| setup and hold slack, fast Liberty (1.32 V, -40 C) | >= 0 ns | 59.31 ns, 0.117 ns |
| tester's pytest cases (tests/test_tester.py, make test) | pass | 24 passed (the five of the specification among them) |

Faults in the sign-off run: the hold resistor's slip read 35.87 e- at slow_hot_low_res, the hold
capacitor's slip gave the model 6.92 uV/e- at slow_hot, the swapped sample switches 1966 seqbench
failures, TSTEP at cycle 18 4620 failures, DONE's synchronous reset 12 unknown outputs.

Extraction costs gain: 0.82 fF from each input node to its CTIA output adds to Cf's 10 fF, so the
conversion gain is 7.8% below the schematic's at tt (13.09 uV/e-, `signoff sim` of cg with
`--schematic`, commit ef95748); 0.28 fF to TREF adds to Ct, and the test gain reads 3% high at tt
(doc/failures.md). The model's capacitance run reads Cf_eff = 10.87 fF and Ct_eff = 10.29 fF at tt.

**Layout.** `make layout` draws eight pixels at a 20.0 um pitch, 23.41 x 160.00 um (signoff's
pixel_array.area_um2 = 3860.8), Cf and Ct side by side in one orientation in every pixel, COL, TREF,
VS, the biases and the supplies on straight lines. Each input node carries 1.86 fF of extracted wiring
beyond its devices (limit 2 fF, LR-4): 0.51 to VSS, 0.59 to OUT, 0.08 to TREF, 0.69 to others
(`make input-wiring`, in CI). The picture above is two of the eight pixels (`make layout-plot`).

**References and pins (LR-8).** The benches feed VS through 20 ohm with 100 pF on chip, TREFH and
TREFL through 200 ohm with 10 pF each, IBIAS from a source of 200 Mohm with 0.3 V of compliance and
1 pF of line, and each logic pin through 3 kohm into 50 fF. For 1 e- rms of read noise each (added in
quadrature to the figures above), at slow_hot_low_res with the array extracted (`make refnoise`,
commit ef95748): VS may carry 1.53 nV/rtHz of white noise, TREFH 11 nV/rtHz, IBIAS 0.28 pA/rtHz. VS
reaches the hold with a gain of about 5 (the input node's 40 fF to ground and TREF over Cf), so it
needs a quiet, filtered reference; IBIAS needs filtering too (a plain mirror's 5 uA carries about
1 pA/rtHz, which would add 3.5 e- in quadrature).

**Main job.** `make sim` at tt (the array extracted, run 2026-12-22 on the sign-off run's clone): pixels
1 to 7 read 11.95 to 12.23 uV/e- against the dark pixel 0, over outputs of 0.09 to 0.64 V. `make
testmode` runs the sequencer's test mode and the tester on its record: 12.45 uV/e- in every pixel, DONE
at 209 us (sign-off run's seqrun at tt). Crossings (`make crossings`, doc/crossings.md, on the sign-off
run's clone of commit 043b0dd): every figure met at the eleven crossings, the buffer's phase margin
69.5 deg at worst (ff, 3.0 V, 85 C), read noise 23.17 e- at worst (sf, 3.0 V, 85 C).

**CI.** `bash .ci/run` on a clean clone of commit 4bca3a2 (shared/ beside it, an empty HOME, no other
environment than the tools' paths, the clone's path with capitals), 2026-12-22: exit 0 in 1296 s on 8
cores, its runs 1.68 h in all (the faults' runs besides). `signoff run signoff/kiecol.toml`: SIGNOFF
PASS, every figure the same as the sign-off run's (values.csv compared); `signoff run
signoff/kiecol_array.toml`: SIGNOFF PASS (DRC 0, LVS match, its row at most 0.005% at four corners,
the layout fault caught); pytest 24 passed. The commit after it adds this paragraph only.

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
(the GDS under build/layout/), `make input-wiring`, `make layout-plot`, `make corners` (every bench at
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
- `doc/floorplan.md`: the column's blocks along its 24.0 um pitch, and the buffer's rows.
- `signoff/pending`: every unmet figure (now the stretch row alone, out of reach; every part of the
  specification is built).
