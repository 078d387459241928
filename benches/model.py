#!/usr/bin/env python3
"""model: the real-number model on block simulations at this corner, against the transistors' read."""
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

Q_E = 1.602176634e-19
CPD = 30e-15          # the bench photodiode's junction
DV = 0.6              # TREFH - TREFL of the benches
CT_DRAWN = 10.0e-15   # the kit model's value of the drawn Ct (DR-5), as the tester takes it
CF_DRAWN = 10.0e-15   # the same for Cf: only a first guess at the read's middle

ROOT = pathlib.Path.cwd()
BENCH = ROOT / "benches"
RUN = pathlib.Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def fail(msg):
    print(f"model: {msg}", file=sys.stderr)
    sys.exit(1)


def flatten(path):
    """A bench's lines, its includes from benches/ inlined and the others made absolute."""
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not m:
            out.append(line)
            continue
        inc = (path.parent / m.group(1)).resolve()
        out += flatten(inc) if inc.parent == BENCH else [f".include {inc}"]
    return out


def ngspice(name, body):
    """Run a deck on this corner's header and cells; return what it printed."""
    deck = RUN / f"model_{name}.spice"   # a cell's relative include may name a block's file here
    head = [f"{name}: written by benches/model.py", f".include {HEADER}", f".include {NETLIST}",
            f".include {BENCH / 'photodiode.spice'}"]
    deck.write_text("\n".join(head + body) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, env=env, capture_output=True, text=True)
    out = r.stdout + r.stderr
    (RUN / f"model_{name}.log").write_text(out)
    bad = re.search(r"^(Error|.*[Tt]imestep too small|.*simulation\(s\) aborted|.*failed)", out, re.M)
    if r.returncode != 0 or bad:
        fail(f"{name} failed ({bad.group(0) if bad else 'exit ' + str(r.returncode)}), see model_{name}.log")
    return out


def block(name):
    return ngspice(name, (BENCH / "model" / f"{name}.spice").read_text().splitlines()[1:])


def rows(out, key, n):
    """Lines 'key v1 .. vn' as tuples of floats."""
    got = [tuple(float(x) for x in l.split()[1:]) for l in out.splitlines() if l.split()[:1] == [key]]
    if not got or any(len(g) != n for g in got):
        fail(f"no '{key}' lines of {n} values")
    return got


def figure(out, name):
    m = re.findall(rf"^{name} = (\S+)$", out, re.M)
    if len(m) != 1:
        fail(f"figure {name} printed {len(m)} times")
    return float(m[0])


def interp(x, pts):
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x <= x1 or (x1, y1) == pts[-1]:
            return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def fit(pts):
    """Straight line through (x, y): slope, intercept, largest residual."""
    g, c = statistics.linear_regression([x for x, _ in pts], [y for _, y in pts])
    return g, c, max(abs(y - g * x - c) for x, y in pts)


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (RUN / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    netlist = pathlib.Path(NETLIST).read_text()
    drawn = "xpix0_out" in netlist
    node = "xarr.xpix{}_out" if drawn else "xarr.xpix{}.out"

    # CTIA amplifier: open-loop gain and input capacitance against its output level
    amp = [(t, a, c) for t, a, c in rows(block("amp"), "amp", 3)]

    # the cg bench's charge, which the model reads
    cg = flatten(BENCH / "cg.spice")
    q = dict(re.findall(r"(iph0|tq0)=(\S+)", [l for l in cg if l.startswith(".param iph0")][-1]))
    unit = {"n": 1e-9, "u": 1e-6}
    electrons = float(q["iph0"][:-1]) * unit[q["iph0"][-1]] * float(q["tq0"][:-1]) * unit[q["tq0"][-1]] / Q_E

    # every pixel's reset level in the array
    body = (BENCH / "model" / "ctia.spice").read_text().splitlines()[1:]
    body = [re.sub(r"OUT(\d)", lambda m: f"v({node.format(m.group(1))})", l) for l in body]
    v_rst_k = dict(rows(ngspice("ctia", body), "ctia_rst", 2))
    if sorted(v_rst_k) != list(range(8)):
        fail("not every pixel's reset level")
    v_rst = sum(v_rst_k.values()) / 8

    # Cf and Ct as capacitance: pixel 0's input held at its reset level, its output at the read's
    # middle; the kit's caps with the drawn wiring and devices between the input and OUT or TREF
    v_mid = v_rst + electrons * Q_E / CF_DRAWN / 2
    body = (BENCH / "model" / "cap.spice").read_text().splitlines()[1:]
    body = [re.sub(r"OUT(\d)", lambda m: node.format(m.group(1)), l) for l in body]
    out = ngspice("cap", [f".param vin={v_rst_k[0]:.6f} vout={v_mid:.6f}"] + body)
    cf_eff, ct_eff = figure(out, "cap_cf"), figure(out, "cap_ct")
    v_mid = v_rst + electrons * Q_E / cf_eff / 2

    # the loop's gain at the read's middle, from the amplifier's open loop and input capacitance
    a0 = interp(v_mid, [(t, a) for t, a, _ in amp])
    cin = interp(v_mid, [(t, c) for t, _, c in amp])
    beta = cf_eff / (cf_eff + ct_eff + CPD + cin)
    # top of the swing: where the amplifier's own gain falls to 1, on a log scale between two points
    above = [(t, a) for t, a, _ in amp if t > v_mid]
    v_top = above[-1][0] if above else v_mid
    for (t0, g0), (t1, g1) in zip(above, above[1:]):
        if g1 < 1 <= g0:
            v_top = t0 + (t1 - t0) * math.log(g0) / math.log(g0 / g1)
            break

    # follower with the column load; the holds; the buffer
    out = block("sf")
    sf = rows(out, "sf", 2)
    col_idle = figure(out, "col_idle")
    hold = rows(block("hold"), "hold", 3)
    g_hold_r, ped_r, res_r = fit([(c, r) for c, r, _ in hold])
    g_hold_s, ped_s, res_s = fit([(c, s) for c, _, s in hold])
    buf = rows(block("buf"), "buf", 3)
    g_buf_p, off_p, res_p = fit([(a, b) for a, b, _ in buf])
    g_buf_n, off_n, res_n = fit([(a, c) for a, _, c in buf])

    params = {
        "cf_eff": (cf_eff, "cap: pixel 0, current into its held input per volt on OUT at 10 kHz"),
        "ct_eff": (ct_eff, "cap: pixel 0, current into its held input per volt on TREF at 10 kHz"),
        "ct_drawn": (CT_DRAWN, "the kit model's value of the drawn Ct (DR-5)"),
        "a0": (a0, f"amp: open-loop gain at {v_mid:.3f} V, the read's middle"),
        "beta": (beta, f"cf_eff / (cf_eff + ct_eff + 30 fF photodiode + the amplifier's input, {cin * 1e15:.1f} fF)"),
        "v_rst": (v_rst, "ctia: mean of the eight drawn pixels' outputs after release"),
        "v_top": (v_top, "amp: output level where the amplifier's own gain falls to 1, the top of its swing"),
        "dv": (DV, "TREFH - TREFL"),
        "col_idle": (col_idle, "sf: the column with no row selected"),
        "g_hold_s": (g_hold_s, f"hold: HS against COL, 0.2 to 1.8 V (residue {res_s * 1e6:.0f} uV)"),
        "ped_s": (ped_s, "hold: HS's pedestal"),
        "g_hold_r": (g_hold_r, f"hold: HR against COL, 0.2 to 1.8 V (residue {res_r * 1e6:.0f} uV)"),
        "ped_r": (ped_r, "hold: HR's pedestal"),
        "g_buf_p": (g_buf_p, f"buf: OUTP against its input, 0.2 to 1.8 V (residue {res_p * 1e6:.0f} uV)"),
        "off_p": (off_p, "buf: OUTP's buffer, offset"),
        "g_buf_n": (g_buf_n, f"buf: OUTN against its input, 0.2 to 1.8 V (residue {res_n * 1e6:.0f} uV)"),
        "off_n": (off_n, "buf: OUTN's buffer, offset"),
        "sigma_v": (0.0, "noise off: the gain is compared on a noiseless read"),
    }
    lines = [f"{k} {v:.9g}  # {why}" for k, (v, why) in params.items()]
    lines += [f"off_pix {k} {v_rst_k[k] - v_rst:.9g}  # ctia: pixel {k}'s reset level less the mean"
              for k in range(8)]
    lines += [f"sf {a:.6f} {b:.9g}  # sf: COL at this CTIA output" for a, b in sf]
    (RUN / "model.params").write_text("".join(l.split("  #")[0] + "\n" for l in lines))
    for l in lines:
        print("param " + l)

    # the model's read of pixel 0 in Icarus, with the cg bench's charge
    sim = RUN / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(ROOT / "rtl/kiecol_model.sv"),
                    str(BENCH / "model/sweep.sv")], check=True)
    r = subprocess.run(["vvp", "-n", str(sim), f"+model_params={RUN / 'model.params'}", "+n=1",
                        f"+qmax={electrons}"], capture_output=True, text=True)
    (RUN / "read.log").write_text(r.stdout + r.stderr)
    reads = [l.split() for l in r.stdout.splitlines() if l.startswith("read ")]
    if r.returncode != 0 or "ERROR" in r.stdout + r.stderr or len(reads) != 2:
        fail("the model's read failed, see read.log")
    cg_model = float(reads[1][2]) / electrons * 1e6

    # the transistors' read: the cg bench's deck at this corner, the sequencer compiled here
    vvp = RUN / "kiecol_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "kiecol_ctrl", "-o", str(vvp),
                    str(ROOT / "rtl/kiecol_ctrl.sv")], check=True)
    # a relative path: ngspice lower-cases the deck's text, and the run folder's path may have capitals
    cg = [l.replace("$ROOT/build/rtl/kiecol_ctrl.vvp", f"./{vvp.name}") for l in cg[1:]
          if not re.match(r"\s*\.lib\s|\s*\.param\s+vdd=", l, re.I)]
    cg_tr = figure(ngspice("transistors", cg), "cg_uv_per_e")

    g_sf = (interp(v_mid + 0.05, sf) - interp(v_mid - 0.05, sf)) / 0.1
    print(f"cf_eff_ff = {cf_eff * 1e15:.4f}")
    print(f"a0 = {a0:.1f}")
    print(f"g_sf = {g_sf:.5f}")
    print(f"g_hold = {g_hold_s:.5f}")
    print(f"g_buf_p = {g_buf_p:.5f}")
    print(f"g_buf_n = {g_buf_n:.5f}")
    print(f"cg_transistor_uv_per_e = {cg_tr:.4f}")
    print(f"cg_uv_per_e = {cg_model:.4f}")
    print(f"cg_gap_pct = {abs(cg_model - cg_tr) / cg_tr * 100:.4f}")


if __name__ == "__main__":
    main()
