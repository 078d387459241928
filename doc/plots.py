#!/usr/bin/env python3
"""plots: the datasheet's curves from the runs in build/ (make plots)."""
import csv
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tester.record import gains, read_record  # noqa: E402

SIGNOFF = ROOT / "build/signoff/kiecol/spec"
CORNERS = ["tt", "slow_cold", "slow_hot", "slow_hot_low_res", "fast_cold"]
COMMIT = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                        text=True).stdout.strip() or "unknown"


def need(path):
    if not path.exists():
        sys.exit(f"plots: {path.relative_to(ROOT)} is missing: run make check, make linearity, make bright")
    return path


def save(fig, name, run):
    fig.text(0.01, 0.01, f"{run}, commit {COMMIT}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(ROOT / "doc" / name, dpi=110)
    plt.close(fig)
    print(f"doc/{name}")


def linearity():
    rows = list(csv.reader(line for line in need(ROOT / "build/linearity/linearity.csv").open()
                           if not line.startswith("#")))[1:]
    q = [float(r[0]) / 1e3 for r in rows]
    clean = [float(r[1]) for r in rows]
    noisy = [float(r[2]) for r in rows]
    line = [float(r[3]) for r in rows]   # the straight line over 0 to 1.0 V out
    g = (line[-1] - line[0]) / (q[-1] - q[0])
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(5, 4.4), sharex=True, height_ratios=(3, 2))
    ax.plot(q, clean, "-", color="C0")
    ax.set(ylabel="OUTP - OUTN, CDS (V)", title="Output against charge, model at tt")
    ax.grid(alpha=0.3)
    # below the clip only
    keep = [i for i, c in enumerate(clean) if c < 0.98 * max(clean)]
    bx.plot([q[i] for i in keep], [(noisy[i] - line[i]) * 1e3 for i in keep], ".", ms=3, color="0.6",
            label="with read noise")
    bx.plot([q[i] for i in keep], [(clean[i] - line[i]) * 1e3 for i in keep], "-", color="C0",
            label="noiseless")
    bx.axvspan(0, (1.0 - line[0]) / g, color="C2", alpha=0.08, label="the 1.0 V of the row")
    bx.set(xlabel="charge (ke-)", ylabel="from the line (mV)")
    bx.grid(alpha=0.3)
    bx.legend(fontsize=7)
    save(fig, "output_vs_charge.png", "make linearity")


def gain_corners():
    vals = {}
    for r in csv.DictReader(need(SIGNOFF / "values.csv").open()):
        vals[(r["row"], r["where"])] = float(r["value"])
    fig, ax = plt.subplots(figsize=(5, 3.2))
    x = range(len(CORNERS))
    ax.bar([i - 0.2 for i in x], [vals[("conversion_gain", c)] for c in CORNERS], 0.4,
           label="transistors, array extracted (cg)")
    ax.bar([i + 0.2 for i in x], [vals[("model_conversion_gain", c)] for c in CORNERS], 0.4,
           label="model (model)")
    ax.axhspan(10, 16, color="C2", alpha=0.08, label="row: 10 to 16")
    ax.set_xticks(list(x), [c.replace("_", "\n") for c in CORNERS], fontsize=7)
    ax.set(ylabel="uV/e-", ylim=(0, 17), title="Conversion gain over the corners")
    ax.legend(fontsize=7, loc="lower right")
    save(fig, "gain_corners.png", "signoff run signoff/kiecol.toml")


def label(name):
    """A contributor's name as the noise bench prints it, in words."""
    words = {"arr_pd0_xpix0_n1": "pixel 0 M1 (input)", "arr_vbp_xpix0_n3": "pixel 0 M4 (load)",
             "arr_pix0_rstb_pd0_pd0": "pixel 0 reset dummy", "arr_pix0_out_xpix0_ns": "pixel 0 follower",
             "xcds_r_hs_xs": "signal hold R", "xcds_r_hr_xr": "reset hold R",
             "xbufs_d2_out": "both buffers' M6", "xbufs_r_cz_d2": "both buffers' Rz",
             "xbufs_ibp_out": "both buffers' M7", "xbufs_inp_d2_tail": "both buffers' M2",
             "xbufs_inn_d1_tail": "both buffers' M1"}
    for k, v in (("xbias_", "bias "), ("xload_", "column load ")):
        if name.startswith(k):
            return v + name[len(k):].upper()
    return words.get(name, name)


def noise():
    corner = "slow_hot_low_res"
    text = need(SIGNOFF / "noise" / corner / "run.log").read_text()
    text += need(SIGNOFF / "noise" / corner / "post.log").read_text()
    got = dict(re.findall(r"^contrib_(\w+)_e = (\S+)$", text, re.M))
    got.pop("sum", None)
    got = sorted(((label(n), float(v)) for n, v in got.items()), key=lambda p: -p[1])[:10]
    total = re.search(r"^read_noise_e = (\S+)$", text, re.M).group(1)
    fig, ax = plt.subplots(figsize=(5, 3.4))
    ax.barh([n for n, _ in got][::-1], [v for _, v in got][::-1], color="C1")
    ax.set(xlabel="e- rms", title=f"Read noise at {corner}: {float(total):.1f} e- in all")
    ax.tick_params(axis="y", labelsize=7)
    save(fig, "noise_contributors.png", "signoff run signoff/kiecol.toml, noise bench")


def settle():
    pts = [tuple(map(float, line.split()[:2]))
           for line in need(SIGNOFF / "settle/tt/settle_outp.txt").open() if line.strip()]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot([t * 1e6 for t, _ in pts], [v for _, v in pts], color="C0")
    ax.set(xlabel="time (us)", ylabel="OUTP (V)", title="Full-scale steps at OUTP, 2 pF, tt")
    ax.grid(alpha=0.3)
    save(fig, "settling.png", "signoff run signoff/kiecol.toml, settle bench at tt")


def testmode():
    rec = read_record(need(SIGNOFF / "seqrun/tt/testmode.rec").read_text())
    g = gains(rec)
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.bar(list(g), list(g.values()), color="C0")
    for k, v in g.items():
        ax.text(k, v + 0.2, f"{v:.2f}", ha="center", fontsize=7)
    ax.axhspan(10, 16, color="C2", alpha=0.08, label="row: 10 to 16")
    ax.set(xlabel="pixel", ylabel="gain (uV/e-)", ylim=(0, 17),
           title="Test mode by the sequencer, the tester's gains, tt")
    ax.legend(fontsize=7, loc="lower right")
    save(fig, "testmode_record.png", "signoff run signoff/kiecol.toml, seqrun at tt, python3 -m tester")


def bright():
    text = need(ROOT / "build/signoff/kiecol.sim.bright/spec/bright/tt/run.log").read_text()
    pts = [tuple(map(float, l.split()[1:3])) for l in text.splitlines() if l.startswith("bright ")]
    dark = pts[0][1]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.semilogx([x for x, _ in pts[1:]], [v - dark for _, v in pts[1:]], "o-", color="C3")
    ax.set(xlabel="photocurrent / full-scale rate", ylabel="OUTP - OUTN less dark (V)",
           title="Bright light: the output turns back (eclipse), tt")
    ax.grid(alpha=0.3, which="both")
    save(fig, "bright.png", "make bright")


if __name__ == "__main__":
    for plot in (linearity, gain_corners, noise, settle, testmode, bright):
        plot()
