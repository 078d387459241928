#!/usr/bin/env python3
"""linearity: the model's output against charge over the whole swing, without and with its read noise."""
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
POINTS = 120        # reads over the sweep
QMAX = 150e3        # electrons: past the top of the CTIA's swing at every corner
SEED = 1


def sweep(params, out, sigma_v):
    """One read a charge; (electrons, volts) pairs."""
    p = out / f"sigma_{sigma_v:.3g}.params"
    p.write_text(params.read_text() + f"sigma_v {sigma_v}\n")
    r = subprocess.run(["vvp", "-n", str(out / "sweep.vvp"), f"+model_params={p}", f"+n={POINTS}",
                        f"+qmax={QMAX}", f"+model_seed={SEED}"], capture_output=True, text=True)
    reads = [tuple(map(float, l.split()[1:])) for l in r.stdout.splitlines() if l.startswith("read ")]
    if r.returncode != 0 or "ERROR" in r.stdout + r.stderr or len(reads) != POINTS + 1:
        sys.exit(f"linearity: the model's sweep failed:\n{r.stdout}{r.stderr}")
    return reads


def main():
    params, noise_log, out = map(pathlib.Path, sys.argv[1:4])
    out.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(out / "sweep.vvp"), str(ROOT / "rtl/kiecol_model.sv"),
                    str(ROOT / "benches/model/sweep.sv")], check=True)
    m = re.findall(r"^read_noise_e = (\S+)$", noise_log.read_text(), re.M)
    if len(m) != 1:
        sys.exit(f"linearity: no single read_noise_e in {noise_log}")
    noise_e = float(m[0])

    clean = sweep(params, out, 0.0)
    # the straight line over a 1.0 V output swing, as the ramp row takes it
    span = [(q, v) for q, v in clean if v <= 1.0]
    g, c = statistics.linear_regression([q for q, _ in span], [v for _, v in span])
    nl = max(abs(v - g * q - c) for q, v in span) / 1.0 * 100
    top = max(v for _, v in clean)
    q_top = min(q for q, v in clean if v >= top - 1e-4)
    noisy = sweep(params, out, noise_e * g)
    rms = (sum((vn - vc) ** 2 for (_, vc), (_, vn) in zip(clean, noisy)) / len(clean)) ** 0.5

    with open(out / "linearity.csv", "w") as f:
        f.write("# the model's output against charge (benches/linearity.py); volts, OUTP - OUTN, CDS\n")
        f.write(f"# v_line: the straight line over 0 to 1.0 V out, {g * 1e6:.4f} uV/e-\n")
        f.write("electrons,v_out,v_out_with_noise,v_line\n")
        for (q, vc), (_, vn) in zip(clean, noisy):
            f.write(f"{q:.1f},{vc:.9f},{vn:.9f},{g * q + c:.9f}\n")
    print(f"gain over 0 to 1.0 V: {g * 1e6:.4f} uV/e-; full scale (1.0 V): {(1.0 - c) / g:.0f} e-")
    print(f"nonlinearity over 1.0 V: {nl:.4f} % FS (the model's follower curve and clip; the ramp row"
          " measures the transistors)")
    print(f"output top: {top:.4f} V, reached at {q_top:.0f} e- (the CTIA's swing)")
    print(f"read noise fed: {noise_e:.2f} e- ({noise_e * g * 1e6:.1f} uV rms); drawn on {len(clean)} reads:"
          f" {rms * 1e6:.1f} uV rms, seed {SEED}")
    print(f"record: {out / 'linearity.csv'}")


if __name__ == "__main__":
    main()
