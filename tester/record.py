"""The test-mode record of one kiecol column: read it, each pixel's gain, the column's verdict."""
import math
import re
import statistics
import sys

Q = 1.602176634e-19                # elementary charge, C
PIXELS = 8
GAIN_MIN, GAIN_MAX = 10.0, 16.0    # uV/e-, the specification's row
DV_PROGRAMMED = 0.6                # V, the tester's TREF step (TREFH - TREFL)
# catches a halved or doubled dv and unit slips; it is not a calibration
DV_TOLERANCE = 0.05
CT_DRAWN = 10.0e-15                # F, the test cap as drawn (cap_cmim, the kit model's value)
# the record's ct is checked against it the same way; the gain never uses the record's value
CT_TOLERANCE = 0.05
READ_LIMIT = 3.6                   # V, the highest supply: no OUTP - OUTN read can exceed it
FORMAT = ["kiecol-testmode", "1"]
# ASCII digits only: Python's \d and float() also take other scripts' digits
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?\Z")
INTEGER = re.compile(r"[0-9]+\Z")


class RecordError(ValueError):
    """A record the tester refuses: garbled or truncated."""


def number(text, what, n):
    match = NUMBER.match(text)
    if not match:
        raise RecordError(f"line {n}: {what} {text!a} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise RecordError(f"line {n}: {what} {text!a} is out of range")
    if 0 < abs(value) < sys.float_info.min or (value == 0 and match.group(1).strip("0.")):
        raise RecordError(f"line {n}: {what} {text!a} underflows: too small to be a reading")
    return value


def fields(words, count, form, n):
    if len(words) != count:
        raise RecordError(f"line {n}: '{' '.join(words)}' is not '{form}' "
                          f"({len(words)} fields, not {count})")


def missing(pixels):
    gone = [str(k) for k in range(PIXELS) if k not in pixels]
    return f"; missing pixel {', '.join(gone)}" if gone else ""


def read_format(words, n):
    fields(words, 3, "format kiecol-testmode 1", n)
    if words[1] != FORMAT[0]:
        raise RecordError(f"line {n}: format {words[1]!a}: not a kiecol test-mode record")
    if words[2] != FORMAT[1]:
        raise RecordError(f"line {n}: format version {words[2]!a}; "
                          f"this tester reads version {FORMAT[1]}")


def read_positive(rec, words, n):
    key, unit = words[0], {"dv": "V", "ct": "F"}[words[0]]
    fields(words, 2, f"{key} VALUE", n)
    if key in rec:
        raise RecordError(f"line {n}: a second {key} line (first on line {rec[key + '_line']})")
    value = number(words[1], key, n)
    if value <= 0:
        raise RecordError(f"line {n}: {key} {words[1]} {unit} is not positive")
    # dv Ct is the divisor of every gain: refuse it here rather than divide by zero later
    if key == "dv" and value * CT_DRAWN < sys.float_info.min:
        raise RecordError(f"line {n}: dv {words[1]} V times Ct {CT_DRAWN * 1e15:g} fF underflows: "
                          "not a step in volts")
    fault = {"dv": dv_fault, "ct": ct_fault}[key](value)
    if fault:
        raise RecordError(f"line {n}: {fault}")
    rec[key], rec[key + "_line"] = value, n


def read_pixel(rec, words, n):
    fields(words, 4, "pixel K V_ZERO V_STEP", n)
    if not INTEGER.match(words[1]):
        raise RecordError(f"line {n}: pixel index {words[1]!a} is not an integer 0..{PIXELS - 1}")
    k = int(words[1])
    if k >= PIXELS:
        raise RecordError(f"line {n}: pixel index {k} out of range 0..{PIXELS - 1}")
    if k in rec["pixels"]:
        raise RecordError(f"line {n}: pixel {k} again (first on line {rec['pixels'][k][2]})")
    reads = []
    for name, text in (("V_ZERO", words[2]), ("V_STEP", words[3])):
        value = number(text, f"pixel {k} {name}", n)
        if abs(value) > READ_LIMIT:
            raise RecordError(f"line {n}: pixel {k} {name} {text} V is beyond the "
                              f"{READ_LIMIT:g} V supply: not in volts?")
        reads.append(value)
    rec["pixels"][k] = (reads[0], reads[1], n)


def read_end(rec, words, n):
    fields(words, 2, "end N", n)
    if not INTEGER.match(words[1]):
        raise RecordError(f"line {n}: end count {words[1]!a} is not an integer")
    count, held = int(words[1]), len(rec["pixels"])
    if count != held:
        raise RecordError(f"line {n}: end says {count} pixels, the record holds {held}: "
                          f"truncated or garbled{missing(rec['pixels'])}")
    if count != PIXELS:
        raise RecordError(f"line {n}: end says {count} pixels; a column has {PIXELS}"
                          f"{missing(rec['pixels'])}")
    for key in ("dv", "ct"):
        if key not in rec:
            raise RecordError(f"line {n}: end reached with no {key} line")


def read_line(rec, words, n):
    key = words[0]
    if "end" in rec:
        raise RecordError(f"line {n}: {' '.join(words)!a} after the end line (line {rec['end']})")
    if "format" not in rec and key != "format":
        raise RecordError(f"line {n}: {key!a} before the format line: "
                          "the record opens with 'format kiecol-testmode 1'")
    if key == "format":
        if "format" in rec:
            raise RecordError(f"line {n}: a second format line (first on line {rec['format']})")
        read_format(words, n)
        rec["format"] = n
    elif key in ("dv", "ct"):
        read_positive(rec, words, n)
    elif key == "pixel":
        read_pixel(rec, words, n)
    elif key == "end":
        read_end(rec, words, n)
        rec["end"] = n
    else:
        raise RecordError(f"line {n}: unknown keyword {key!a}")


def read_record(text):
    """The record as a dict: dv (V), ct (F), pixels {k: (v_zero, v_step, line)}."""
    rec = {"pixels": {}}
    lines = [(n, line.split()) for n, line in enumerate(text.split("\n"), 1)]
    lines = [(n, words) for n, words in lines if words and not words[0].startswith("#")]
    if not lines:
        raise RecordError("line 1: no format line: empty, or not a kiecol test-mode record")
    for n, words in lines:
        try:
            read_line(rec, words, n)
        except RecordError as e:
            if n == lines[-1][0] and words[0] != "end":
                raise RecordError(f"{e}; the record stops there with no end line: truncated?") from None
            raise
    if "end" not in rec:
        raise RecordError(f"line {lines[-1][0]}: the record stops here with no end line: truncated "
                          f"({len(rec['pixels'])} of {PIXELS} pixels{missing(rec['pixels'])}; "
                          "this last line may be cut off)")
    return rec


def gains(rec):
    """Each pixel's conversion gain in uV/e-: (V_step - V_zero) q / (dV Ct), Ct as drawn."""
    return {k: (vs - vz) * Q / (rec["dv"] * CT_DRAWN) * 1e6
            for k, (vz, vs, _) in sorted(rec["pixels"].items())}


def pixel_fault(g):
    if g < 0:
        return "negative: zero and step reads swapped?"
    if g == 0:
        return "no step between the reads: TREF step not applied?"
    if g < GAIN_MIN:
        return f"below {GAIN_MIN:g} uV/e-"
    if g > GAIN_MAX:
        return f"above {GAIN_MAX:g} uV/e-"
    return None


def slip(ratio, tolerance):
    """The slip that a ratio to the right value looks like: halved, doubled or a decimal point."""
    if abs(ratio - 0.5) <= 0.5 * tolerance:
        return "halved"
    if abs(ratio - 2) <= 2 * tolerance:
        return "doubled"
    if not 0 < ratio < math.inf:
        return None
    # up to a value written in fF where F was meant
    decades = round(math.log10(ratio))
    if 0 < abs(decades) <= 15 and abs(ratio / 10.0 ** decades - 1) <= tolerance:
        return f"a decimal slip, {abs(decades)} {'decade' if abs(decades) == 1 else 'decades'} " \
               f"{'high' if decades > 0 else 'low'}"
    return None


def times(ratio):
    if ratio == math.inf:
        return "over 1e308"
    return f"{ratio:.2f}" if 0.01 <= ratio < 100 else f"{ratio:.3g}"


def dv_fault(dv):
    ratio = dv / DV_PROGRAMMED
    if abs(ratio - 1) <= DV_TOLERANCE:
        return None
    kind = slip(ratio, DV_TOLERANCE)
    if kind == "halved":
        hint = ": halved dV? every gain reads doubled"
    elif kind == "doubled":
        hint = ": doubled dV? every gain reads halved"
    else:
        hint = f": {kind}?" if kind else ""
    return (f"dv {dv:g} V is {times(ratio)} x the tester's programmed TREF step {DV_PROGRAMMED:g} V "
            f"(held within {DV_TOLERANCE:.0%}){hint}")


def ct_fault(ct):
    ratio = ct / CT_DRAWN
    if abs(ratio - 1) <= CT_TOLERANCE:
        return None
    kind = slip(ratio, CT_TOLERANCE)
    if kind in ("halved", "doubled"):
        hint = f": {kind} Ct?"
    else:
        hint = f": {kind}?" if kind else ""
    return (f"ct {ct:g} F is {times(ratio)} x the drawn Ct {CT_DRAWN * 1e15:g} fF "
            f"(held within {CT_TOLERANCE:.0%}){hint}")


def outside(g):
    return max(GAIN_MIN - g, g - GAIN_MAX, 0.0)


def worst_pixel(g):
    """The pixel farthest outside the window; all inside, the one farthest from the column's
    median. Ties go to the lower index, so the line order of the record does not matter."""
    order = sorted(g)
    if any(outside(v) > 0 for v in g.values()):
        k = max(order, key=lambda k: outside(g[k]))
        return k, f"{outside(g[k]):.3f} uV/e- outside the window"
    m = statistics.median(g.values())
    k = max(order, key=lambda k: abs(g[k] - m))
    side = "below" if g[k] < m else "above"
    return k, f"{abs(g[k] - m):.3f} uV/e- {side} the column median {m:.3f} (every pixel inside the window)"


def report(rec):
    """The tester's report lines and exit code: 0 the column passes, 1 it fails."""
    g = gains(rec)
    lines = [f"dV {rec['dv']:g} V, Ct {CT_DRAWN * 1e15:g} fF as drawn, "
             f"window {GAIN_MIN:g} to {GAIN_MAX:g} uV/e-"]
    faults = {k: pixel_fault(v) for k, v in g.items()}
    for k, v in g.items():
        verdict = f"FAIL {faults[k]}" if faults[k] else "pass"
        lines.append(f"pixel {k}  gain {v:8.3f} uV/e-  {verdict}")
    k, why = worst_pixel(g)
    lines.append(f"worst pixel {k}: {g[k]:.3f} uV/e-, {why}")
    problems = [f"{sum(1 for f in faults.values() if f)} of {PIXELS} pixels outside "
                f"{GAIN_MIN:g} to {GAIN_MAX:g} uV/e-"] if any(faults.values()) else []
    if all(v < 0 for v in g.values()):
        problems.append("every gain negative: zero and step reads swapped?")
    lines.append("column FAIL: " + "; ".join(problems) if problems else
                 f"column PASS: {PIXELS} of {PIXELS} pixels inside {GAIN_MIN:g} to {GAIN_MAX:g} uV/e-")
    return lines, 1 if problems else 0


def decode(data):
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as e:
        n = data[:e.start].count(b"\n") + 1
        raise RecordError(f"line {n}: byte 0x{data[e.start]:02x} is not text: garbled") from None


def main(argv):
    """python3 -m tester RECORD: exit 0 pass, 1 the column fails, 2 the record is refused."""
    if argv in (["-h"], ["--help"]):
        print("usage: python3 -m tester RECORD")
        return 0
    if len(argv) != 1 or argv[0].startswith("-"):
        print("usage: python3 -m tester RECORD", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        print(f"tester: cannot read {path}: {e.strerror}", file=sys.stderr)
        return 2
    try:
        rec = read_record(decode(data))
    except RecordError as e:
        print(f"tester: {path} refused: {e}", file=sys.stderr)
        return 2
    lines, code = report(rec)
    print(f"record {path}")
    print("\n".join(lines))
    return code
