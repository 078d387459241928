# kiecol

kiecol is the readout column of a visible-light image sensor on IHP SG13G2 (sg13_hv devices,
3.0 to 3.6 V, -20 to 85 C), delivered as product IP. It holds eight pixels. Each pixel has a
capacitive trans-impedance amplifier (CTIA) on its photodiode, a source follower and a row select.
The column reads the pixels with true correlated double sampling (CDS) through two 1 pF
sample-and-hold branches and two unity-gain buffers, into a differential output loaded with 2 pF.
The conversion gain is 10 to 16 uV per electron. A charge-injection test mode steps TREF across a
10 fF test capacitor in every pixel, so that a production tester can measure each pixel's gain
without light. A SystemVerilog sequencer runs the test mode and raises a done flag.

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
      +-- SHS -- Rs -- Cs 1 pF = HS -- buffer (Miller, unity) -- OUTP --||-- 2 pF
      +-- SHR -- Rr -- Cr 1 pF = HR -- buffer (Miller, unity) -- OUTN --||-- 2 pF     Vout = OUTP - OUTN
```

One block a file in `design/` (hand-written SPICE, the reason for each size beside the device):
`ctia`, `pixel`, `pixel_array`, `col_load`, `cds`, `buffer`, `bias`, `tref_sw`, `ls`, and the analog
top `kiecol_core`. The sequencer is `rtl/kiecol_ctrl.sv`. Benches are plain ngspice decks in
`benches/`; `benches/column.spice` puts the bench photodiodes, references and loads around the core.

## Results

Schematic figures (no layout yet: the array is simulated from its SPICE netlist with estimated wire
loads), from `signoff run signoff/kiecol.toml` in CI's script (`bash .ci/run`) on a clean clone of
commit 1ec630b, 2026-12-21 (repeated on commit 01a9806 with the same figures): verdict SIGNOFF OPEN, every transistor row met, the model and sequencer
rows open (not built yet). Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C), slow_hot (ss,
3.0 V, 85 C), fast_cold (ff, 3.6 V, -20 C); mismatch: 24 fixed-seed samples at tt.

| row (bench.figure) | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| conversion gain (cg.cg_uv_per_e) | 10 to 16 uV/e- | 13.13 | 11.97 | 11.79 | 14.72 |
| nonlinearity over 1.0 V (ramp.nl_pct) | <= 1 % FS | 0.365 | 0.316 | 0.388 | 0.336 |
| photodiode bias hold (ramp.pd_shift_mv) | <= 5 mV | 0.084 | 0.093 | 0.084 | 0.093 |
| read noise, CDS, 100 us (noise.read_noise_e), an estimate from .noise plus kT/C | <= 30 e- rms | 25.7 | 23.9 | 29.3 | 23.0 |
| settling, worse of both steps (settle.t_settle_us) | <= 4 us | 1.78 | 2.06 | 2.14 | 1.42 |
| test mode against photo gain (testmode.gain_err_pct) | <= 5 % at tt | 0.009 | | | |
| power at 3.3 V (cg.power_uw) | <= 600 uW at tt | 357 | | | |
| buffer phase margin, 2 pF (loop.buffer_pm_deg) | >= 45 deg | 76.2 | 80.9 | 77.7 | 73.4 |
| CTIA phase margin (loop.ctia_pm_deg) | >= 45 deg | 69.0 | 67.8 | 69.4 | 69.0 |
| whole column, test mode by the sequencer (seqrun.pixels_ok) | 8 pixels | 8 | 8 | 8 | 8 |

| mismatch row, 24 samples at tt | limit | result |
|---|---|---|
| pixel offset after CDS, sigma (mismatch.offset_dev_mv) | <= 1.5 mV | 0.037 mV |
| pixel gain, sigma (mismatch.gain_dev_pct) | <= 2 % | 0.33 % |
| relative gain, test mode against photo charge, worst gap (mismatch.relgain_gap_pct) | <= 1.5 % | 1.11 % (sample 8) |
| conversion gain of the model, model against transistors | 10 to 16 uV/e-, <= 2 % | not built yet (signoff/pending) |
| sequencer bench, reset test, routed flow and slacks | as locked | not built yet (signoff/pending) |

The stretch row for read noise (15 e-) is missed at every corner. Read noise at slow_hot, by part (noise bench, same run): the pixel chain with CDS 23.6 e-, the two
buffers 17.5 e-; largest devices CTIA M1 17.4 e-, CTIA M4 12.3 e-, hold resistor (the holds' kT/C)
8.3 e-. The whole column takes 357 uW at tt: eight CTIAs at 4 uA, one 4 uA column sink, two 25 uA
buffers and the bias.

`make sim` at tt (benches/readout.spice, run 2026-12-21 on the tree of commit c6682af, same circuit):
pixels 1 to 7 read 12.98 to 13.23 uV/e- against the dark pixel 0, over outputs of 0.11 to 0.81 V; the
sequencer's run reads 13.24 uV/e- in every pixel and raises DONE at 200 us.

Block benches (signoff sim, 2026-12-21, not sign-off rows): the level shifter's slowest edge is
2.68 ns at slow_cold and 2.45 ns at VDD 3.6 V against VDDD 1.08 V (DR-13), with no static current;
the TREF switch's Ron is at most 1.9 kohm at tt over 0.5 to 2.5 V; the bias block settles 0.40 us
after IBIAS steps on, and the held VBP steps 0.25 mV when the hold closes.

## Tools and set-up
The project needs the machine's EDA tools: ngspice 45 (with d_cosim and Icarus's ivlng shim), Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all
that failed is on the list of open items, `signoff/pending`.

    bash .ci/run          # what CI runs: installs what it uses, then make check
    make check            # builds the sequencer from source, then signoff run on each configuration in signoff/

Other targets: `make sim` (the main job at tt: a normal read of all eight pixels with a light pattern,
about 15 minutes, then the test mode run by the sequencer; prints each pixel's output and gain),
`make corners` (every bench at every corner of its rows), `make testmode`, `make bench B=cg CORNER=tt`.
The targets `make layout` and `make model` come with the layout and the model.

## Documents
- `doc/review.md`: the review table, each finding of the plan's review with the run that shows it.
- `doc/failures.md`: each design failure met, with its cause and fix, and the attempts on missed limits.
- `signoff/pending`: every unmet figure and every part of the specification not built yet.
