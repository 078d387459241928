"""Each block's shortest bench at the crossings of crossings/kiecol_crossings.toml; writes doc/crossings.md."""
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = "crossings/kiecol_crossings.toml"
LOCKED = ("tt", "slow_cold", "slow_hot", "slow_hot_low_res", "fast_cold")

# bench: [(figure, least, greatest, what the bound is)]
LIMITS = {
    "loop": [("buffer_pm_deg", 45, None, "row buffer_stability"),
             ("ctia_pm_deg", 45, None, "row ctia_stability")],
    "noise": [("read_noise_e", None, 30, "row read_noise")],
    "ctia_op": [("a0_min", 2000, None, "budget: A0"),
                ("m1_margin_bot", 0.1, None, "budget: M1 margin, reset end"),
                ("m2_margin_bot", 0.1, None, "budget: M2 margin, reset end"),
                ("m4_margin_bot", 0.1, None, "budget: M4 margin, reset end"),
                ("m1_margin_top", 0.1, None, "budget: M1 margin, top"),
                ("m3_margin_top", 0.1, None, "budget: M3 margin, top"),
                ("m4_margin_top", 0.1, None, "budget: M4 margin, top"),
                ("pd_shift_mv", None, 5, "row pd_bias_hold"),
                ("col_reset", 0.25, None, "budget: COL above the sink's 0.2 V")],
    "col_settle": [("sink_compliance_v", None, 0.25, "budget: sink compliance"),
                   ("t_settle_us", None, 4, "row settling (COL and hold)")],
    "tref_ron": [("ron_max_kohm", None, 10, "budget: TREF switch")],
    "ls_delay": [("tpd_max_ns", None, 20, "budget: level shifter delay")],
    "startup": [("t_settle_us", None, 20, "row bias_startup")],
    "cg": [("cg_uv_per_e", 10, 16, "row conversion_gain")],
}


def run(bench, corner):
    """One signoff sim; the figures of its run.log, or the reason it gave none."""
    proc = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                          capture_output=True, text=True)
    log = pathlib.Path(f"build/signoff/kiecol_crossings.sim.{bench}/spec/{bench}/{corner}/run.log")
    if not log.exists():
        return {}, f"no run.log (exit {proc.returncode})"
    figures = {}
    for name, value in re.findall(r"(?m)^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", log.read_text()):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, "" if proc.returncode == 0 else f"exit {proc.returncode}"


def bench_rows(bench, corners):
    rows = []
    for corner in corners:
        figures, trouble = run(bench, corner)
        for figure, least, greatest, what in LIMITS[bench]:
            value = figures.get(figure)
            if value is None:
                rows.append((corner, bench, figure, "none", what, "FAILED: " + (trouble or "not printed")))
                continue
            ok = (least is None or value >= least) and (greatest is None or value <= greatest)
            bound = (f">= {least}" if greatest is None else f"<= {greatest}" if least is None
                     else f"{least} to {greatest}")
            rows.append((corner, bench, figure, f"{value:.4g}", f"{what} {bound}", "met" if ok else "MISSED"))
        print(f"{bench} {corner} done", flush=True)
    return rows


def main():
    benches = sys.argv[1:] or list(LIMITS)
    corners = tomllib.loads(pathlib.Path(CONFIG).read_text())["corner"]
    names = [c["name"] for c in corners if c["name"] not in LOCKED]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda b: bench_rows(b, names), benches))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = " with uncommitted changes" if subprocess.run(["git", "diff", "--quiet", "HEAD"]).returncode else ""
    out = [
        "# Crossings",
        "",
        f"`make crossings` (crossings/run.py), run {datetime.date.today()} on the tree of commit "
        f"{commit}{dirty}. Each block's shortest bench once at each crossing of "
        "crossings/kiecol_crossings.toml: cg, noise and startup on the column with the drawn array "
        "extracted, the block benches on the schematic. Rows are the specification's limits, budgets "
        "the plan's.",
        "",
    ]
    out += ["| crossing | process | vdd | temp | res | cap |", "|---|---|---|---|---|---|"]
    out += [f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typ')} | "
            f"{c.get('cap', 'typ')} |" for c in corners if c["name"] in names]
    out += ["", "| crossing | bench | figure | value | bound | result |", "|---|---|---|---|---|---|"]
    misses = 0
    for rows in results:
        for row in rows:
            out.append("| " + " | ".join(row) + " |")
            misses += row[-1] != "met"
    out += ["", f"{misses} of {sum(len(r) for r in results)} figures missed or failed."]
    pathlib.Path("doc/crossings.md").write_text("\n".join(out) + "\n")
    print(f"doc/crossings.md: {misses} missed or failed")


main()
