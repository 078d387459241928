# tester: the gain extraction of kiecol's test mode

Product code that the production tester runs on the record of one column's test mode (TEST = 1:
the sequencer walks pixels 0..7; for each, a zero read, then TREF steps by dV across Ct and a step
read). It prints each pixel's conversion gain, judges it against the specification's row, 10 to
16 uV/e-, and names the worst pixel. Python 3 standard library only.

    python3 -m tester RECORD        # from the project's root

Exit 0: every pixel inside the window. Exit 1: the column fails (a pixel outside the window).
Exit 2: the record is refused (garbled or truncated, a dv that is not the programmed step, or a ct
that is not the drawn Ct), with one line on stderr naming the record's line and what is wrong.

## Record format (`kiecol-testmode 1`)

```
# kiecol test-mode record: differential reads OUTP - OUTN in volts, dV in volts, Ct in farads
format kiecol-testmode 1
dv 0.6
ct 1e-14
pixel 0 0.0123456 0.4879486
...
end 8
```

- `format kiecol-testmode 1` is the first line that is not blank or a comment (`#`).
- `dv`: the TREF step, TREFH - TREFL, in V. `ct`: the test capacitor in F, the kit model's value of
  the drawn cap, 10.0 fF (DR-5). One line each, positive. The tester does not scale by the record's
  ct: it checks it against the drawn Ct and refuses a record that states another.
- `pixel K V_ZERO V_STEP`: one line a pixel, K = 0..7 in any order; the zero read and the step read,
  OUTP - OUTN in V, each within the 3.6 V supply.
- `end N`: the last line; N is the number of pixel lines and must be 8.

Numbers are decimal with ASCII digits (`0.45`, `-1.2e-3`). `nan`, `inf`, digits of other scripts
(Python's `float()` would take `١` as 1), a number too small for a double (`1e-400`) and anything
else are refused.

## Gain

    gain_k = (V_step - V_zero) q / (dV Ct)   in uV/e-, q = 1.602176634e-19 C

dV is the record's. Ct is the drawn test cap, 10 fF (cap_cmim, the kit model's value), a constant of
the product held in the tester, never the record's line. With dV = 0.6 V, 12 uV/e- is a step of
0.449 V.

## Checks

- Each pixel: 10 <= gain <= 16 uV/e-. A negative gain is flagged "zero and step reads swapped?",
  a zero gain "TREF step not applied?".
- dv against the tester's programmed TREF step, 0.6 V, held within 5%. A mismatch refuses the record
  and names the slip ("halved dV?", "doubled dV?", "a decimal slip, 1 decade low?"). A dv line that
  says half the applied step would read every gain doubled, which leaves a good column outside the
  window but can lift a column at 5 to 8 uV/e- into it. The 5% is a check against slips (halved,
  doubled, units), not a calibration.
- ct against the drawn Ct, 10 fF, held within 5%, the same way. A mismatch refuses the record and
  names the slip: "halved Ct?", "doubled Ct?", or "a decimal slip, 1 decade low?" for `ct 1e-15`.
  Were the gain scaled by that line, a column truly at 6.1 to 7.6 uV/e- recorded with `ct 5e-15`
  would read 12.2 to 15.2 and pass.
- Refused: a missing or wrong format line or version, an unknown keyword, a wrong field count, a
  number that does not parse, dv or ct not positive, a dv so small that dV Ct underflows, a dv or
  ct off its value by more than 5%, a read beyond 3.6 V (not in volts?), a pixel
  index outside 0..7, a pixel twice, a second dv, ct or format line, no end line, an end count that
  differs from the pixel lines or from 8 (the missing pixels are named), anything after the end line.

## Worst pixel

The pixel whose gain lies farthest outside the 10 to 16 uV/e- window; with every pixel inside, the
pixel farthest from the column's median gain (the mean of the fourth and fifth of eight), above or
below it. Ties go to the lower pixel index, so the order of the record's pixel lines never changes
the answer.
