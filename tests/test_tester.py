"""pytest cases of the tester's gain extraction (tester/), on the records in tests/cases/."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))  # the package from the checkout, as `python3 -m tester` runs it

import tester  # noqa: E402

CASES = ROOT / "tests" / "cases"
# the gains record_known_gain.rec was built with; its reads carry 0.1 uV (2.7e-6 uV/e-)
KNOWN_GAINS = [12.7, 11.2, 13.9, 10.4, 15.6, 12.1, 14.3, 11.8]
TOLERANCE = 1e-4  # uV/e-


def run(case):
    """python3 -m tester on a case: exit code, stdout, stderr."""
    p = subprocess.run([sys.executable, "-m", "tester", str(CASES / case)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def record(case):
    return tester.read_record((CASES / case).read_text())


def refusal(case):
    with pytest.raises(tester.RecordError) as e:
        record(case)
    return str(e.value)


def test_known_gain_synthetic_record():
    g = tester.gains(record("record_known_gain.rec"))
    assert list(g) == list(range(8))
    for k, built in enumerate(KNOWN_GAINS):
        assert abs(g[k] - built) < TOLERANCE, (k, g[k], built)
    code, out, err = run("record_known_gain.rec")
    assert code == 0, err
    assert "pixel 4  gain   15.600 uV/e-  pass" in out
    assert "worst pixel 4:" in out
    assert out.strip().endswith("column PASS: 8 of 8 pixels inside 10 to 16 uV/e-")


@pytest.mark.parametrize("case, message", [
    ("record_halved_dv.rec",
     "line 4: dv 0.3 V is 0.50 x the tester's programmed TREF step 0.6 V (held within 5%): "
     "halved dV? every gain reads doubled"),
    ("record_halved_dv_inside.rec",
     "line 4: dv 0.3 V is 0.50 x the tester's programmed TREF step 0.6 V (held within 5%): "
     "halved dV? every gain reads doubled"),
    ("record_dv_decimal_slip.rec",
     "line 4: dv 0.06 V is 0.10 x the tester's programmed TREF step 0.6 V (held within 5%): "
     "a decimal slip, 1 decade low?"),
], ids=["halved", "halved_inside_window", "one_decade"])
def test_dv_slip_refused(case, message):
    # a dv line that is not the programmed step refuses the record, as a ct line does
    assert message in refusal(case)
    code, out, err = run(case)
    assert code == 2 and out == ""
    assert f"{case} refused: {message}" in err


def test_halved_dv_inside_window_would_pass():
    # a column at 6.2 to 7.6 uV/e-: with the record's halved dv its gains would read doubled, inside
    # the window, which is why the dv line is checked at all
    text = (CASES / "record_halved_dv_inside.rec").read_text().replace("\ndv 0.3\n", "\ndv 0.6\n")
    g = tester.gains(tester.read_record(text))
    assert all(tester.pixel_fault(v) == "below 10 uV/e-" for v in g.values())
    assert all(10 <= 2 * v <= 16 for v in g.values())


@pytest.mark.parametrize("case, message", [
    ("record_ct_decimal_slip.rec",
     "line 5: ct 1e-15 F is 0.10 x the drawn Ct 10 fF (held within 5%): a decimal slip, 1 decade low?"),
    ("record_ct_three_decades_low.rec",
     "line 5: ct 1e-17 F is 0.001 x the drawn Ct 10 fF (held within 5%): a decimal slip, 3 decades low?"),
], ids=["one_decade", "three_decades"])
def test_ct_decimal_slip_refused(case, message):
    assert message in refusal(case)
    code, out, err = run(case)
    assert code == 2 and out == ""
    assert f"{case} refused: {message}" in err


def test_halved_ct_inside_window_refused():
    # a column at 6.1 to 7.6 uV/e- whose ct line says half the drawn Ct: scaled by that line its
    # gains would read doubled, inside the window
    message = "line 5: ct 5e-15 F is 0.50 x the drawn Ct 10 fF (held within 5%): halved Ct?"
    assert message in refusal("record_halved_ct_inside.rec")
    code, out, err = run("record_halved_ct_inside.rec")
    assert code == 2 and out == ""
    assert message in err
    # the gain takes the drawn Ct: the same reads with the right ct line fail the column
    text = (CASES / "record_halved_ct_inside.rec").read_text().replace("\nct 5e-15\n", "\nct 1e-14\n")
    g = tester.gains(tester.read_record(text))
    assert min(g.values()) > 6.1 - TOLERANCE and max(g.values()) < 7.6 + TOLERANCE
    assert all(tester.pixel_fault(v) == "below 10 uV/e-" for v in g.values())
    assert all(10 <= 2 * v <= 16 for v in g.values())


def test_swapped_samples_caught():
    g = tester.gains(record("record_swapped_samples.rec"))
    for k, built in enumerate(KNOWN_GAINS):
        assert abs(g[k] + built) < TOLERANCE
    code, out, _ = run("record_swapped_samples.rec")
    assert code == 1
    assert out.count("FAIL negative: zero and step reads swapped?") == 8
    assert "every gain negative: zero and step reads swapped?" in out


@pytest.mark.parametrize("pair, worst, why", [
    (("record_worst_ascending.rec", "record_worst_descending.rec"), 2, "above the column median"),
    (("record_worst_outside_ascending.rec", "record_worst_outside_descending.rec"), 1,
     "outside the window"),
    (("record_worst_below_ascending.rec", "record_worst_below_descending.rec"), 5,
     "below the column median 12.750"),
], ids=["inside_window", "outside_window", "below_median"])
def test_worst_pixel_found_with_values_in_both_orders(pair, worst, why):
    up, down = ((CASES / c).read_text() for c in pair)
    lines = [ln for ln in up.splitlines() if ln.startswith("pixel ")]
    assert lines == sorted(lines)
    assert [ln for ln in down.splitlines() if ln.startswith("pixel ")] == lines[::-1]
    for case in pair:
        assert tester.worst_pixel(tester.gains(record(case)))[0] == worst
        code, out, _ = run(case)
        assert f"worst pixel {worst}:" in out and why in out
    # inside the window: pixels 2 and 6 tie (the same reads) and the rule takes the lower index;
    # outside it: pixel 1 (0.8 outside) over pixel 4 (0.3 outside, but farther from the median);
    # below the median: pixel 5 (2.45 below) over pixel 6, the highest gain (1.15 above)


@pytest.mark.parametrize("case, message", [
    ("record_truncated_mid_number.rec",
     "line 11: the record stops here with no end line: truncated (6 of 8 pixels; missing pixel 6, 7"),
    ("record_truncated_missing_pixel.rec",
     "line 13: end says 8 pixels, the record holds 7: truncated or garbled; missing pixel 6"),
], ids=["mid_number", "missing_pixel"])
def test_truncated_record_fails(case, message):
    assert message in refusal(case)
    code, out, err = run(case)
    assert code == 2 and out == ""
    assert f"{case} refused: {message}" in err


GARBLED = [
    ("record_garbled_non_numeric.rec", "line 9: pixel 3 V_ZERO '0.OO12345' is not a number"),
    ("record_garbled_unknown_keyword.rec", "line 6: unknown keyword 'gain'"),
    ("record_garbled_duplicate_pixel.rec", "line 11: pixel 4 again (first on line 10)"),
    ("record_garbled_index_out_of_range.rec", "line 13: pixel index 8 out of range 0..7"),
    ("record_garbled_dv_zero.rec", "line 4: dv 0 V is not positive"),
    ("record_garbled_ct_negative.rec", "line 5: ct -1e-14 F is not positive"),
    ("record_garbled_wrong_version.rec", "line 3: format version '2'; this tester reads version 1"),
    ("record_garbled_read_in_mv.rec", "line 8: pixel 2 V_STEP 529.3069 V is beyond the 3.6 V supply"),
    ("record_garbled_end_count.rec", "line 14: end says 9 pixels, the record holds 8"),
    ("record_garbled_digit_not_ascii.rec", "line 9: pixel 3 V_ZERO '0.00\\u06612345' is not a number"),
    ("record_garbled_dv_underflow.rec", "line 4: dv 1e-300 V times Ct 10 fF underflows: not a step in volts"),
    ("record_garbled_ct_underflow.rec", "line 5: ct 1e-300 F is 1e-286 x the drawn Ct 10 fF"),
]


@pytest.mark.parametrize("case, message", GARBLED, ids=[c[len("record_garbled_"):-4] for c, _ in GARBLED])
def test_garbled_record_refused(case, message):
    assert message in refusal(case)
    code, out, err = run(case)
    assert code == 2 and out == ""
    assert message in err


def test_number_underflow_refused():
    # a read that parses to zero or below the smallest normal float is garbled, not a reading
    text = (CASES / "record_known_gain.rec").read_text()
    for small in ("1e-400", "4e-320"):
        with pytest.raises(tester.RecordError) as e:
            tester.read_record(text.replace("pixel 0 0.0123456", f"pixel 0 {small}"))
        assert f"line 6: pixel 0 V_ZERO '{small}' underflows" in str(e.value)
