# kiecol datasheet

kiecol is one readout column of a visible-light image sensor on IHP SG13G2 (sg13_hv devices, 3.0 to
3.6 V, -20 to 85 C): eight pixels, each a capacitive trans-impedance amplifier (CTIA) on its
photodiode with a source follower and a row select, read with true correlated double sampling (CDS)
into a differential output. A charge-injection test mode lets a production tester measure every
pixel's gain without light, at tt within 5 % of the photo gain (The test-mode record and the tester,
below); a SystemVerilog sequencer runs it and raises DONE. The column comes with
a real-number model of itself and the tester's gain extraction in Python. Every block is drawn at the
column's 24.0 um pitch and the column is assembled into one cell, 24.01 x 1403.8 um (doc/floorplan.md).

Runs named below. **Sign-off run**: `bash .ci/run` on a clean clone of commit 4aed148, 2026-12-23,
shared/ beside it, an empty HOME: `signoff run` on the eight drawn blocks' configurations (the
assembled column among them) and on signoff/kiecol.toml (five corners, 24 mismatch samples, every
block extracted), SIGNOFF PASS each; gmin 1e-15 S in every run. **make linearity**, **make bright**,
**make sim**, **make testmode** and **make refnoise**: run on the same clone after it. **make crossings**:
on CI's clone of commit 5f2ecb8, before the bias, TREF switch and level shifters were drawn.
Each figure and curve names its run; the curves are drawn by `doc/plots.py` (`make plots`)
from those runs' folders, and each PNG carries its run and commit in its corner. Figures cited from
earlier runs name their commit.

## The column

```
 PD0..7 (30 fF each)        VS  TREFH TREFL  IBIAS      kiecol_ctrl (VDDD): CLK RSTN TEST, SEL_IN RST_IN SHR_IN SHS_IN
   |                         |    |     |      |           | SEL[7:0] RST[7:0] SHR SHS TSTEP BHOLD (1.2 V)   DONE VALID
 +-v-------------------------v----|-----|------|-----------v-------------------------------------+
 | pixel_array (drawn): 8 x (CTIA: M1..M4, Cf, Ct, Mrst; follower; select)   ls x20 (to VDD)    |
 |   Ct's bottom plates on TREF <-- tref_sw (TREFH, or TREFL while TSTEP)                        |
 |   bias: IBIAS 5 uA -> VBP (held by BHOLD), VCP, VCN (on VS), the column load's and buffers'   |
 +--+--------------------------------------------------------------------------------------------+
    COL -- col_load (drawn; cascoded sink, 4 uA)
    COL -- SHS -- 300 kohm -- 1 pF (HS) -- buffer (two-stage Miller, unity) -- OUTP -- 2 pF   holds, buffers drawn
    COL -- SHR -- 300 kohm -- 1 pF (HR) -- buffer (two-stage Miller, unity) -- OUTN -- 2 pF
                                                          Vout = OUTP - OUTN, rising with light
```

Each CTIA integrates its photocurrent on Cf = 10.0 fF (a 9.60 fF cap_cmim and its 0.41 fF of wiring to OUT) with its
input held at VS plus a threshold; the follower copies its output onto COL. CDS samples COL once just
after the reset is released (SHR, onto HR) and once at the end of the integration (SHS, onto HS),
with no reset between: the CTIA's kT/C, the held VBP and every offset of the pixel cancel in OUTP -
OUTN. Conversion gain = q / Cf_eff x (1 - 1/(A0 beta)) x follower x hold x buffer, 12.78 uV/e- at tt.

## Pins

| pin | direction | domain | level | function |
|---|---|---|---|---|
| PD0..PD7 | in | analog | about 1.0 V (VS plus M1's gate-source voltage), held within 0.18 mV | photodiode cathodes (CTIA inputs); 30 fF each in the benches |
| VS | in | reference | 0.28 V, one value at every corner | sources of the CTIAs' input transistors M1; VCN follows it |
| TREFH, TREFL | in | reference | 1.5 V, 0.9 V (dV = 0.6 V) | test step across Ct; TREF rests at TREFH |
| IBIAS | in | bias | 5 uA sourced into the pin, 0.3 V of compliance | the column's only current reference |
| SEL0..7, RST0..7, SHR, SHS, TSTEP, BHOLD | in | VDDD logic | 0 / 1.2 V | row select, CTIA reset, the two sample switches, test step, VBP hold; from kiecol_ctrl |
| OUTP, OUTN | out | analog | 2 pF each; OUTP - OUTN 0 to 1.0 V at full scale, 1.79 V at the top of the swing (tt) | the two held samples, buffered; Vout = OUTP - OUTN |
| VDD | supply | | 3.0 to 3.6 V | analog |
| VDDD | supply | | 1.08 to 1.32 V | level shifters' input side and kiecol_ctrl |
| VSS | supply | | 0 V | |
| CLK | in (kiecol_ctrl) | VDDD | 1 MHz in use, timed at 10 MHz | the test sequencer's clock |
| RSTN | in (kiecol_ctrl) | VDDD | active low, asynchronous | clears the sequencer, with or without CLK edges while it is low |
| TEST | in (kiecol_ctrl) | VDDD | asynchronous | 0: pass-through; 1: the test sequence |
| SEL_IN[7:0], RST_IN[7:0], SHR_IN, SHS_IN | in (kiecol_ctrl) | VDDD | | the normal read's controls, passed through when TEST = 0 |
| DONE, VALID | out (kiecol_ctrl) | VDDD | | test run complete; OUTP - OUTN may be read |

## Operating modes and timing

**Normal read (TEST = 0, pass-through).** kiecol_ctrl passes SEL_IN, RST_IN, SHR_IN and SHS_IN to the
column and makes BHOLD = OR over i of (SEL_i and not RST_i). One row at a time; the other rows stay in
reset. For row i: SEL_i and RST_i high; RST_i falls at t0 (BHOLD rises and freezes VBP); SHR high for
3 us from t0 + 1 us; SHS closes at least 0.3 us after SHR opens (it must not close on the same edge:
HS's old charge on COL moves the reset sample by 2 to 3 mV); SHS high for 3 us, ending the integration
time after SHR fell (100 us in the read-noise row; 13 us in the cg bench); SHS falls at least 100 ns
before SEL_i (DR-12); OUTP - OUTN is valid from 4 us after SHS falls until the next SHR (settling
<= 2.83 us at every corner).

**Test mode (TEST = 1).** TEST passes a two-flop synchroniser; the mode changes only between rows,
when the pass-through inputs hold no row out of reset and no sample switch closed (that condition
is synchronised too). The sequencer then reads pixels 0 to 7, 25 CLK cycles each (25 us at 1 MHz,
200 us a column), and raises DONE until TEST falls. Cycles of pixel k as the outputs show them, each
output changing on a rising CLK edge (cycle c starts c CLK periods after SEL_k rises):

| cycles | outputs |
|---|---|
| 0-24 | SEL_k high; at the end of cycle 24 SEL_k falls, and SEL_k+1 rises on the same edge unless the run ends |
| 0-1 | RST_k high: reset |
| 2 | RST_k falls, BHOLD rises |
| 3-5 | SHR: reset sample |
| 6 | gap |
| 7-9 | SHS: zero read |
| 10-13 | VALID: read V_zero = OUTP - OUTN |
| 14-23 | TSTEP: TREF steps from TREFH to TREFL, injecting dV Ct of the photocharge's sign |
| 16-18 | SHS: step read |
| 19-22 | VALID: read V_step |
| 23 | RST_k rises and BHOLD falls, before TSTEP falls |
| 24 | TSTEP low; SEL_k falls after this cycle, 6 us after SHS |
| 25 of pixel 7 | DONE rises as SEL_7 falls, after a whole run with TEST still high |

The other rows stay deselected and in reset, and an output not listed is low. TSTEP rises two cycles
(2 us at 1 MHz) before the step read's SHS closes, so the CTIA and COL have settled on the step before
the hold samples it. This gap must stay at least 2 us: the model samples COL the instant SHS opens and
would not show a step that comes too late.

The tester takes gain_k = (V_step - V_zero) q / (dV Ct) with Ct = 10.0 fF (the kit model's value of
the drawn cap) and dV = TREFH - TREFL. TEST falling mid-run ends the run after the current pixel; the
rows stay idle until the pass-through inputs are idle.

**Reset and power-up.** While RSTN is low every output of kiecol_ctrl is idle: no row selected, every
row in reset, SHR = SHS = TSTEP = BHOLD = DONE = VALID = 0. A release synchroniser holds every flop
until the second CLK edge after RSTN rises. The bias has no start-up circuit and no zero-current
state: every bias node is within 1% of its final value 1.99 us after the supplies ramp up with IBIAS
on (the 2 us ramp itself, startup bench).

## Characteristics

Every row of the specification (signoff/kiecol.limits.toml), at 3.0 to 3.6 V and -20 to 85 C.
Netlist: "extracted" is every block as extracted (devices and wiring capacitance) with estimated wire
loads between blocks; "assembled" is the drawn column extracted whole, its wires included; "schematic" has no drawn block in its bench;
"model" is the real-number model; "logic" is the sequencer's RTL or routed netlist.

| row (bench.figure) | limit | figure, worst | corner | netlist | run |
|---|---|---|---|---|---|
| conversion gain (cg.cg_uv_per_e) | 10 to 16 uV/e- | 11.54 (12.79 at tt, 14.23 at fast_cold) | slow_hot | extracted | sign-off |
| nonlinearity over 1.0 V (ramp.nl_pct) | <= 1 % FS | 0.417 | slow_hot | extracted | sign-off |
| photodiode bias hold (ramp.pd_shift_mv) | <= 5 mV | 0.161 | slow_hot_low_res | extracted | sign-off |
| read noise, CDS, 100 us, an estimate from .noise plus kT/C (noise.read_noise_e) | <= 30 e- rms | 22.54 (18.99 at tt) | slow_hot_low_res | extracted | sign-off |
| read noise, stretch | <= 15 e- rms | out of reach: 16.89 at best (fast_cold) | every corner | extracted | sign-off |
| settling to 0.1% of a full-scale step, 2 pF (settle.t_settle_us) | <= 4 us | 2.83 (step 1.012 V) | slow_hot | extracted | sign-off |
| the same on the assembled column (settle.t_settle_us, kiecol_column) | <= 4 us | 2.84 | slow_hot | assembled | sign-off (kiecol_column) |
| test-mode gain against photo gain (testmode.gain_err_pct) | <= 5 % at tt | 2.09 | tt | extracted | sign-off |
| power at 3.3 V (cg.power_uw) | <= 600 uW at tt | 341.2 | tt | extracted | sign-off |
| buffer phase margin, 2 pF (loop.buffer_pm_deg) | >= 45 deg | 71.2 | fast_cold | buffer extracted | sign-off |
| drawn buffer alone, phase margin into 2 pF (buffer.pm_deg) | >= 45 deg | 71.27 | fast_cold | extracted | sign-off (kiecol_buffer) |
| drawn holds alone, 3 us window against a long one (hold.settle_err_pct) | <= 0.1 % | 0.051 | slow_hot | extracted | sign-off (kiecol_cds) |
| drawn column load alone, sink current over COL (sink.i_dev_pct) | <= 2 % | 0.429 | slow_hot | extracted | sign-off (kiecol_col_load) |
| drawn bias alone, start-up to 1 mV (bias.t_settle_us) | <= 20 us | 1.26 | slow_hot | extracted | sign-off (kiecol_bias) |
| drawn TREF switch alone, on-resistance (tref.ron_max_kohm) | <= 10 kohm | 2.81 | slow_hot | extracted | sign-off (kiecol_tref_sw) |
| one drawn level shifter alone into 100 fF (ls.tpd_max_ns) | <= 10 ns | 4.14 | slow_hot | extracted | sign-off (kiecol_ls) |
| CTIA phase margin (loop.ctia_pm_deg) | >= 45 deg | 70.0 | slow_cold | schematic | sign-off |
| whole column in test mode by the sequencer (seqrun.pixels_ok) | 8 pixels | 8 | every corner | extracted, logic in d_cosim | sign-off |
| bias start-up (startup.t_settle_us) | <= 20 us | 1.99 | every corner | extracted | sign-off |
| pixel offset after CDS, sigma (mismatch.offset_dev_mv) | <= 1.5 mV | 0.0014 | tt, 24 samples | extracted | sign-off |
| pixel gain, sigma (mismatch.gain_dev_pct) | <= 2 % | 0.263 | tt, 24 samples | extracted | sign-off |
| relative gain, test mode against photo charge (mismatch.relgain_gap_pct) | <= 1.5 % | 1.27 (sample 12) | tt, 24 samples | extracted | sign-off |
| column offset, OUTP - OUTN of a dark read, sigma (mismatch.column_offset_mv; the project's row) | <= 1.5 mV | 0.90 | tt, 24 samples | extracted | sign-off |
| drawn array alone, relative gain (array.relgain_gap_pct) | <= 1.5 % | 0.011 | slow_hot | extracted | sign-off (kiecol_array) |
| 10 mV VDD step between the sample openings, the holds' and buffers' share (supply.hold_buffer_step_mv; the project's row) | <= 0.1 mV | 0.013 | fast_cold | extracted | sign-off |
| model's conversion gain (model.cg_uv_per_e) | 10 to 16 uV/e- | 11.51 (12.76 at tt) | slow_hot | model | sign-off |
| model against transistors (model.cg_gap_pct) | <= 2 % | 0.296 | slow_hot | model and extracted | sign-off |
| sequencer bench (seqbench.failures) | 0 | 0 | | logic | sign-off |
| its checks (seqbench.checks) | >= 8 | 95376 | | logic | sign-off |
| unknown outputs after reset (seqreset.unknown_outputs) | 0 | 0 | | logic | sign-off |
| routing violations (flow.route_violations) | 0 | 0 | | routed | sign-off |
| setup and hold slack, slow Liberty, 5% derate | >= 0 ns | 58.63, 0.343 | 1.08 V, 125 C | routed | sign-off |
| setup and hold slack, fast Liberty, 5% derate | >= 0 ns | 59.31, 0.117 | 1.32 V, -40 C | routed | sign-off |

Also stated, not limits: the offsets and the dark read (below); the dark shot noise beside the read
noise (below). Cf and Ct are drawn smaller by their real wiring (Cf 9.60 fF and 0.41 fF of wiring to
OUT, Ct 9.81 fF and 0.19 fF to TREF), so that each is 10.0 fF with it. Against a schematic with both at
10.0 fF (13.06 uV/e- at tt, `signoff sim` of cg on a copy of commit baf1d2a without the array's
layout key, both caps 2.53 x 2.53 um) the extracted gain is 2.1% low, and the test gain reads 2.09%
high at tt; on that copy the test gain agrees with the photo gain within 0.05% (testmode). Both are nearly
all the extractor's own share of a bare cmim, about 0.2 fF on each cap, which the kit's model already
holds (signoff/pending, cmim-edge-counted-twice).

## Offsets

Every offset with no trim, at tt unless named, on the extracted netlist: every block extracted, with
the estimated wires between them, whose loads all go to VSS (sign-off run; the model bench's block runs
for the pedestal and the buffers' own offset).

| offset | figure | what removes it |
|---|---|---|
| CTIA reset level | 1.025 V, pixel 0 7.3 mV below the other seven | CDS: both samples carry it |
| pixel offset after CDS, pixel to pixel | 0.0014 mV sigma (24 samples) | nothing needed |
| hold pedestal | -0.93 mV in each branch (-0.68 to -1.13 mV over the corners; -0.69 and -0.70 mV in the drawn holds' own bench) | the same in HS and HR, so it cancels in OUTP - OUTN (on the assembled column it does not) |
| each buffer's systematic offset | -0.15 mV (-0.09 to -0.17 mV over the corners) | the same in both buffers: cancels |
| column offset, OUTP - OUTN, random | 0.90 mV sigma, mean 0.21 mV (24 samples; -0.99 to 3.34 mV) | nothing in the column; a strip must take it out per column |
| one buffer's random offset | 0.851 mV sigma (buffer_offset on the drawn buffer, 24 samples, `signoff sim` on a clone of commit 5f2ecb8; 0.663 mV on its schematic at commit 043b0dd) | part of the column offset |
| dark read, 100 us | 0.08 mV at tt, 2.4 mV at 85 C | the photodiode's dark current (below) |

On the assembled column the two pedestals are not equal. There the level-shifted SHR line runs beside
HR and beside COL, and its falling edge kicks both just as the reset sample is taken, while SHS's line
couples far less to HS and to COL. The assembled column's extraction (kiecol_column, in CI's run on
commit 27fc7f3) carries these couplings:

| line | to HR | to HS | to COL |
|---|---|---|---|
| shr_h (SHR, level-shifted) | 0.44 fF | 0.049 fF | 7.40 fF |
| shs_h (SHS, level-shifted) | 0.18 fF | 0.014 fF | 0.32 fF |

They make HR's pedestal larger than HS's. By hand, 0.44 fF on HR's 1 pF with SHR's 3.3 V swing at tt
is about 1.5 mV, before the kick through COL. A dark read therefore carries a larger black level than
the table's, the same in every pixel of the column, because SHR samples each pixel at its reset
level whatever the light. The pixel-to-pixel rows, the test mode and settling do not see it. The project's runs do not measure it yet, as kiecol_column runs its settling row only.

The column offset is common to the column's eight pixels, so within a column it is a black level. In
the 16-column strip it becomes a column-to-column offset of about 0.9 mV sigma, some 70 e- at the tt
gain: a dark-row subtraction per column (or a later column ADC's offset cancellation) takes it out.
The random part comes from the two buffers, whose input pairs (80/1.5 um, 120 um2 each) and mirrors
(56/7 um, 392 um2 each, W/L 8 for the input range) were sized for it.

## Dark read and the held bias

A 100 us dark read on the extracted netlist (cg bench, OUTP - OUTN with no light, the normal CDS
timing) gives 0.08 mV at tt,
0.16 mV at slow_cold, 2.44 mV at slow_hot, 2.35 mV at slow_hot_low_res and 0.06 mV at fast_cold
(sign-off run). At 85 C it is the bench photodiode's dark current (304 fA, 190 e- in 100 us, about
2.2 mV), not the readout. The assembled column adds SHR's black level (Offsets). The held VBP moves
by 2.8 uV at tt and rises by 8.2 uV at 85 C over that
read (cg.vbp_droop_mv; the transient resolves VBP to about 3 uV). Its real leakage at 85 C is the
generation current of the hold switch's and dummy's junctions, 107 fA into the node (leak bench at
slow_hot, `signoff sim` on commit 81bd2b8, the bias block unchanged since; 113 fA by hand from the
kit's JUNCAP200 parameters, mostly at the 0.6 um gate edges): VBP on its 1.23 pF rises about 9 uV in
100 us, about 0.2 mV at the output. At 27 C it is 0.33 fA.

## Curves

![output against charge](output_vs_charge.png)

Output against charge by the model at tt (make linearity), with its parameters from the model bench's
block simulations and the noise bench's read noise (18.99 e-) drawn on each read (seed 1): 12.90
uV/e- over 0 to 1.0 V, full scale (1.0 V) at 77.8 ke-; below, each read's distance from the straight
line over that 1.0 V, 0.37% of 1.0 V at most by the model (0.391% on the transistors, ramp at tt).
The curve is the follower's (its body effect); the model tops out at 1.84 V, where the CTIA's
amplifier's own gain falls to 1 in its table (the transistors at 1.80 V under steady light at twice
the full-scale rate, make bright, where the charge before the reset sample already takes about 0.09 V).

![conversion gain over the corners](gain_corners.png)

Conversion gain at each corner, the transistors (cg, signal path extracted) beside the model (model), from
the sign-off run.

![read-noise contributors](noise_contributors.png)

The largest contributors to the read noise at its worst corner, slow_hot_low_res (noise bench,
sign-off run, each extracted device named by its own cell's nets): 22.54 e- in all. Pixel 0's input
transistor M1 leads (15.27 e-, mostly its flicker noise), then the signal hold's resistor (7.83 e-, the
hold's kT/C as .noise sees it), the CTIA's load M4 (7.58 e-), the buffers' second-stage M6 (5.05 e-,
both buffers) and their nulling resistors Rz (4.60 e-), and pixel 0's reset dummy (3.49 e-, its
junctions' shot noise at 85 C). The two buffers give 9.72 e- together, 13.86 e- before their
redesign.

![settling](settling.png)

OUTP through the settle bench at tt (sign-off run): full-scale steps from the row-select edge, each
held on 2 pF, each 1.01 V (the charge set from the corner's own gain); within 0.1% in 2.31 us at tt,
2.83 us at worst (slow_hot).

![test-mode record](testmode_record.png)

One test-mode record: the sequencer's run of all eight pixels at tt (seqrun, sign-off run), its
record read by `python3 -m tester`. Each pixel reads 13.07 uV/e- against 12.78 from a photocharge
(the cg bench), 2.3% high: the extractor counts the bare cmim's edge once more on Ct (signoff/pending,
cmim-edge-counted-twice).

![bright light](bright.png)

The output under steady light (make bright, below).

![pixel array](pixel_array.png)

Two of the eight drawn pixels (`make layout-plot`): 23.41 x 160.00 um for the eight at a 20.0 um
pitch, Cf and Ct side by side in one orientation in every pixel, the via stack to the input between
them.

![buffer](buffer.png) ![holds](cds.png) ![column load](col_load.png) ![bias](bias.png)
![TREF switch](tref_sw.png) ![level shifter](ls.png)

The buffer's transistors and the end of its Cc (23.00 x 395.60 um in all), the two hold branches
(22.69 x 126.56 um), the column load (23.85 x 77.60 um), the bias block (23.60 x 90.60 um), the TREF
switch (4.33 x 10.06 um) and one level shifter (23.70 x 6.64 um, placed as twenty rows at 5.42 um),
each from its script under layout/ and signed off alone (DRC, LVS, its row at every corner).

## The drawn column

![the assembled column, turned on its side, the array on the right](column.png)

layout/column.py places the blocks along the column and draws the wires between them (doc/floorplan.md
gives their places and each line's tracks). The column cell is 24.01 x 1403.8 um (33,700 um2), all its
metal between 0 and 23.7 um across; its box is 24.01 um wide because of the array's thick-oxide layer,
which may merge with a neighbour's. It holds 13,048 um2 of MIM. Its pins, as labelled in the top cell
(x across the column, y along it from the output end; the array is at the top):

| pin | layer | x (um) | y (um) |
|---|---|---|---|
| PD0..PD7 | Metal1 | 3.03 | 1253.42 + 20 k |
| SEL0..7, RST0..7, SHR, SHS, BHOLD, TSTEP | Metal1, each level shifter's input | 4.85 | 1134.27 to 1236.77, a row each (SEL0 1155.95, RST0 1160.89, then 10.84 um a pixel) |
| VS | Metal3 | 6.04 | 1134.32 |
| VDDD | Metal2 | 0.85 | 1134.32 |
| IBIAS | Metal3 | 1.15 | 1033.62 |
| TREFH, TREFL | Metal1 | 12.65, 15.21 | 1018.74 |
| VDD | Metal2 | 21.55 | 400.9 (the line runs the column's height) |
| OUTP | Metal5 | 12.0 | 0.3 |
| OUTN | Metal4 | 2.8 | 0.3 |
| VSS | Metal4 | 0.9 | 0.3 (the line runs the column's height) |

The logic pins are the level shifters' own inputs, inside the column: a strip brings its logic lines
to them over the column. The reference pins (VS, TREFH, TREFL, IBIAS) sit where their blocks take them.

## What the references and bias must provide

The benches feed the references through stated source impedances (benches/column.spice): VS through
20 ohm with 100 pF on chip, TREFH and TREFL through 200 ohm with 10 pF each, IBIAS from a source of
200 Mohm with 0.3 V of compliance and 1 pF of line, each logic pin through 3 kohm into 50 fF. For 1 e-
rms of added read noise each (in quadrature), at slow_hot_low_res with the signal path extracted
(make refnoise on the sign-off run's clone): VS may carry 1.61 nV/rtHz of white noise, TREFH
12.0 nV/rtHz, IBIAS 0.38 pA/rtHz. VS reaches the hold with a gain of about 5, so it needs a quiet,
filtered reference; a plain 5 uA mirror for IBIAS carries about 1 pA/rtHz, which would add about 3 e-:
filter it. TREFH and TREFL
set the test gain through dV: the tester's record carries the dV it applied.

## Supply coupling (RV-1)

VDD reaches a read only through what changes between its two samples. The supply bench reads a dark
row of the whole column twice, with a flat VDD and with a 10 mV step (in 100 ns) 1 us after SHR opens
and 2.3 us before SHS opens, and takes the difference of OUTP - OUTN (sign-off run):

| corner | whole column (supply.column_step_mv) | COL's own change (pixel_step_mv) | holds and buffers (hold_buffer_step_mv, the row, <= 0.1 mV) |
|---|---|---|---|
| tt | 0.396 mV | 0.409 mV | 0.0125 mV |
| slow_cold | 0.376 | 0.389 | 0.0128 |
| slow_hot | 0.382 | 0.394 | 0.0118 |
| slow_hot_low_res | 0.383 | 0.394 | 0.0107 |
| fast_cold | 0.422 | 0.435 | 0.0133 |

The holds and buffers pass about 1/700 of a step: the buffers' input pairs have their bodies on
their tails, which follow the inputs (with the bodies on VDD the review's deck read 1.16 mV at tt).
The pixel passes about 1/25: the held VBP follows VDD by about 97% (its line's estimated wire load is
to VSS), so each CTIA's load current moves; the reset dummy's gate sits at VDD while it integrates;
the follower's drain is on VDD (scratch decks at tt, doc/failures.md). No row holds the pixel's share
yet. Allowed supply noise, for 1 e- rms added to a read: a VDD change between the two samples of
0.30 mV moves a read by 1 e- at slow_hot (11.54 uV/e-, 0.382 mV of output for 10 mV); for supply noise
that is independent at the two samples (below the CDS weight's band, 100 us apart), 0.21 mV rms at
worst (slow_hot), 0.23 mV at tt. The holds and buffers alone would allow about 6 mV rms. These follow
from the sign-off run's steps by scaling: 1 e- over the column's step per mV, and a further 1/sqrt(2)
for independent noise at the two samples. The bench steps VDD only; faster
supply noise, above the hold's band, was not simulated.

## Bright light (DR-10)

A read of pixel 0 under steady light, 100 us of integration, at tt (make bright, transistors, the
signal path extracted, on the sign-off run's clone): the bench's full-scale rate is 133 pA (1.0 V in
100 us at 12 uV/e-; 1.08 V at this gain). From the
dark read (0.07 mV with the estimated wires), the output rises with light to 1.80 V at 2x that rate, where the CTIA runs out
of swing, and turns back from there: the charge gathered before the reset sample eats the signal
(1.78 V at 3x, 1.75 V at 4x, 1.61 V at 8x, 1.34 V at 16x, 0.61 V at 37x), and at 100x the CTIA is
already at its top at the reset sample and the pixel reads black (0.005 V): a very bright pixel reads
dark (eclipse). With ngspice's default gmin the same deck's dark read was 48 mV (LR-12). Anti-eclipse is
a later mode.

## Dark current (LR-3)

The read noise above is the readout's own. The bench photodiode carries a dark current of 2 fA at
27 C, doubling every 8 C; its shot noise over 100 us adds beside the read noise: 1.12 e- at tt, 0.15 e-
at -20 C, 13.78 e- at 85 C (noise.dark_shot_e, sign-off run), so at slow_hot_low_res 22.54 e- and
13.78 e- make 26.4 e- in all. A real photodiode's dark current sets its own figure.

## The model

`rtl/kiecol_model.sv` is the column in real numbers, one pixel chain a pixel: charge over Cf_eff with
the loop's loss (1 - 1/(A0 beta)), clipped where the amplifier runs out of swing; each pixel's offset;
the follower and column load as a table over the swing; each hold as a gain and a pedestal; each buffer
as a gain and an offset; noise drawn from a seeded generator with the read noise's sigma. The model
bench (`benches/model.py`, `make model` at tt) takes its parameters at each corner from block
simulations through the sign-off netlists: the CTIA amplifier open loop on the bias block (A0 and its
input capacitance over the swing); the drawn array's eight reset levels; Cf_eff and Ct_eff as
capacitance, from pixel 0 with its input held at its reset level by a source and its output, then
TREF, driven at 10 kHz (the current into the input source per volt: the kit's cmim with the drawn
wiring and devices between the input and OUT or TREF); the follower with the column load (its curve);
both holds through a level shifter; and both buffers, each with its own gain and offset. The CTIA's
gain then follows from Q / Cf_eff (1 - 1/(A0 beta)) with beta = Cf_eff / (Cf_eff + Ct_eff + 30 fF +
the amplifier's input): nothing is taken from a charge read. The bench then runs the cg bench's
transistor read and the same read on the model in Icarus. At tt: Cf_eff 10.26 fF, Ct_eff 10.20 fF, A0 8010, beta 0.034 (the amplifier's
input 256 fF), follower 0.821, hold 1.0001, buffers 1.0000 and -0.15 mV each; 12.758 against 12.783
uV/e- on the transistors (0.20%), 0.269% at worst (slow_hot). Under the hold capacitor's planted slip
the model reads 6.13 uV/e- at slow_hot, so it follows a hold that does not settle. The model's hold assumes complete
settling in its window, which the settling row ensures; its noise is off in the gain comparison.

## The test-mode record and the tester

`seqrun` writes the record that the tester reads; its format is in tester/README.md (`format
kiecol-testmode 1`: dv, ct, one line a pixel with V_zero and V_step, and an end line with the count).
`python3 -m tester RECORD` prints each pixel's gain, judges it against 10 to 16 uV/e-, names the worst
pixel, and refuses a garbled or truncated record, naming the line. The gain is scaled by the
record's dv and by the drawn Ct (10.0 fF), a constant of the product held in the tester, not by the
record's ct line. The dv line is checked against the programmed 0.6 V step and the ct line against
the drawn value, each within 5%, and a record that states another is refused (exit 2) with the slip
named (a halved dV or Ct, a decimal slip). `make testmode` runs the test mode by the sequencer and the tester on its
record; `make test` runs the tester's pytest cases.

The test gain follows Ct/Cf and the follower, so it does not see the MIM's own capacitance corner,
which moves the conversion gain (Cf and Ct are the same cap type). It agrees with the photo gain within
5 % at tt, and not at the slow and fast corners, so the tester's figure stands for the conversion
gain at tt only. CI's run on commit 27fc7f3, every block extracted with the estimated wires (the test
gain is the mean of seqrun's eight pixels, the photo gain the cg bench's):

| corner | test gain (uV/e-) | photo gain (uV/e-) | test against photo |
|---|---|---|---|
| tt | 13.07 | 12.79 | +2.2 % |
| slow_cold | 13.10 | 11.73 | +11.7 % |
| slow_hot | 12.89 | 11.54 | +11.7 % |
| slow_hot_low_res | 12.90 | 11.54 | +11.8 % |
| fast_cold | 13.20 | 14.23 | -7.2 % |

The row testmode.gain_err_pct (2.09 % at tt) compares one pixel's test step and photocharge in a
single bench.

## The sequencer

`rtl/kiecol_ctrl.sv`, 39 flops. Through the kit's OpenROAD flow (flow/flow.sh, the sign-off run's
flow bench): 274 cells (fill cells besides, 49.5% of a 90.24 x 90.72 um core), 128.64 x 128.52 um
die, routed with no violation; timed at 10 MHz with a 5%
derate on cells and nets, one Liberty at a time. Its asynchronous pins (TEST, the pass-through inputs,
RSTN) are synchronised where the logic decides on them, and each decision on a synchronised pin changes
one state flop.
