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

Sign-off run: `bash .ci/run` on a clean clone of commit 5c6804f with shared/ beside it and an empty
HOME, 2026-12-22, 1098 s on 8 cores (its runs 1.52 h in all, the faults' runs besides); commit 6ad2f49
gave the same figures (1001 s). `signoff run
signoff/kiecol.toml`: SIGNOFF PASS, every row met at every corner (the stretch row missed, printed, and
on signoff/pending), the model's and the sequencer's rows met, the three faults caught (the hold
resistor's and the hold capacitor's decimal slips, the pass-through's swapped sample switches).
`signoff run signoff/kiecol_array.toml`: SIGNOFF PASS (DRC 0, LVS match, its row met at four corners,
the layout fault caught). The transistor figures are those of the runs on commits 14c47e0, ef95748
and 567112e of the previous issue, to the last digit. pytest: 16 passed.

Netlist: "array extracted" is the drawn pixel_array as Magic extracts it (devices and wiring
capacitance), with the periphery (column load, S/H, buffers, bias, TREF switch, level shifters) from
its schematic and estimated wire loads; signoff's table calls such a row "met on the schematic" since
the periphery has no layout. "Schematic" rows run blocks that have no drawn view in their bench.
Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C), slow_hot (ss, 3.0 V, 85 C), slow_hot_low_res
(ss, 3.0 V, 85 C, resistors low, capacitors high), fast_cold (ff, 3.6 V, -20 C).

| row (bench.figure) | limit | tt | slow_cold | slow_hot | slow_hot_low_res | fast_cold | netlist |
|---|---|---|---|---|---|---|---|
| conversion gain (cg.cg_uv_per_e) | 10 to 16 uV/e- | 12.06 | 11.08 | 10.91 | 10.91 | 13.41 | array extracted |
| nonlinearity over 1.0 V (ramp.nl_pct) | <= 1 % FS | 0.384 | 0.332 | 0.408 | 0.406 | 0.353 | array extracted |
| photodiode bias hold (ramp.pd_shift_mv) | <= 5 mV | 0.176 | 0.174 | 0.180 | 0.180 | 0.180 | array extracted |
| read noise, CDS, 100 us (noise.read_noise_e), an estimate from .noise plus kT/C | <= 30 e- rms | 21.66 | 20.36 | 25.21 | 25.82 | 19.02 | array extracted |
| the same on the schematic (target <= 25.5 e-, LR-2) | | 20.67 | 19.44 | 23.90 | 24.51 | 18.16 | schematic |
| read noise, stretch row | <= 15 e- rms | missed | missed | missed | missed | missed | array extracted |
| dark shot noise in 100 us, beside the read noise (noise.dark_shot_e) | stated | 1.12 | 0.15 | 13.78 | 13.78 | 0.15 | bench photodiode |
| settling, worse of both steps (settle.t_settle_us) | <= 4 us | 2.06 | 2.41 | 2.51 | 2.10 | 1.69 | array extracted |
| test mode against photo gain (testmode.gain_err_pct) | <= 5 % at tt | 3.05 | | | | | array extracted |
| power at 3.3 V (cg.power_uw) | <= 600 uW at tt | 357.9 | | | | | array extracted |
| buffer phase margin, 2 pF, worst of 0.2, 0.9, 1.7 V in (loop.buffer_pm_deg) | >= 45 deg | 84.0 | 89.3 | 84.5 | 80.0 | 82.3 | schematic |
| CTIA phase margin with follower and column (loop.ctia_pm_deg) | >= 45 deg | 71.6 | 70.1 | 72.3 | 72.4 | 71.0 | schematic |
| whole column, test mode by the sequencer (seqrun.pixels_ok) | 8 pixels | 8 | 8 | 8 | 8 | 8 | array extracted |
| bias start-up (startup.t_settle_us) | <= 20 us | 1.99 | 1.99 | 1.99 | 1.99 | 1.99 | array extracted |

The schematic read noise is `signoff sim` of the noise bench with `--schematic` on commit ef95748,
2026-12-21 (no block of the noise path has changed since). The read noise is the readout's own; the bench photodiode's dark current (2 fA at 27 C,
doubling every 8 C) adds its shot noise beside it: at 85 C, 25.82 e- and 13.78 e- make 29.3 e- in
all. The start-up figure is the 2 us supply ramp itself: every bias node is within 1% by then.
Read noise at slow_hot_low_res, by part (same run): the pixel chain with CDS 21.78 e- (of which the
holds' kT/C 9.28 e-), the two buffers 13.86 e-; largest devices pixel 0's M1 16.7 e-
(contrib_arr_pd0_xpix0_n1_e, its two drawn fingers), the hold resistor 8.4 e-, M4 8.0 e-.
The 15 e- stretch row is out of reach for this topology: three attempts and the
floor (M1's flicker, the holds' kT/C and the buffers' kT/CL give 17.4 e- alone) are in
doc/failures.md.

| mismatch row, 24 fixed-seed samples at tt, array extracted | limit | result |
|---|---|---|
| pixel offset after CDS, sigma (mismatch.offset_dev_mv) | <= 1.5 mV | 0.0012 mV |
| pixel gain, sigma (mismatch.gain_dev_pct) | <= 2 % | 0.265 % |
| relative gain, test mode against photo charge, worst gap (mismatch.relgain_gap_pct) | <= 1.5 % | 1.13 % (sample 2); least 0.35 % |
| drawn array alone, no mismatch (array.relgain_gap_pct, kiecol_array) | <= 1.5 % | 0.0049 % at most, four corners |


| model and logic row (bench.figure), sign-off run | limit | result |
|---|---|---|
| model's conversion gain (model.cg_uv_per_e) | 10 to 16 uV/e- | 12.07 tt, 11.08 slow_cold, 10.90 slow_hot, 10.90 slow_hot_low_res, 13.42 fast_cold |
| model against the transistors' read, array extracted (model.cg_gap_pct) | <= 2 % | 0.054 % at worst (fast_cold) |
| sequencer bench around the model (seqbench.failures, seqbench.checks) | 0, >= 8 | 0 failures, 57243 checks |
| unknown outputs after reset, Icarus (seqreset.unknown_outputs) | 0 | 0 (72 cases) |
| kit's OpenROAD flow: routing violations (flow.route_violations) | 0 | 0 |
| setup and hold slack at 10 MHz, 5% derate, slow Liberty (1.08 V, 125 C) | >= 0 ns | 58.63 ns, 0.343 ns |
| setup and hold slack, fast Liberty (1.32 V, -40 C) | >= 0 ns | 59.31 ns, 0.117 ns |
| tester's pytest cases (tests/test_tester.py, make test) | pass | 16 passed (the five of the specification among them) |

Extraction costs gain: 0.82 fF from each input node to its CTIA output adds to Cf's 10 fF, so the
conversion gain is 7.8% below the schematic's at tt (13.09 uV/e-, `signoff sim` of cg with
`--schematic`, commit ef95748); 0.28 fF to TREF adds to Ct, and the test gain reads 3% high at tt
(doc/failures.md).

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

**Main job.** `make sim` at tt (the array extracted, run 2026-12-21 on commit 14c47e0): pixels 1
to 7 read 11.95 to 12.23 uV/e- against the dark pixel 0, over outputs of 0.09 to 0.64 V; 66 s. `make testmode` runs the sequencer's test mode and the tester on its
record: 12.45 uV/e- in every pixel, DONE at 209 us (sign-off run's seqrun at tt). Crossings (`make crossings`, doc/crossings.md): every figure met at the
eleven crossings.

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
- `signoff/pending`: every unmet figure (now the stretch row alone; every part of the specification
  is built).
