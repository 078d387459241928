"""Post step of refnoise: white noise density on each reference that adds 1 e- rms of read noise."""
import os
import pathlib
import numpy as np

T, Q = 100e-6, 1.602176634e-19
OM = 2 * np.pi * T
folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def cds_weighted(f, s):
    """Integral of s(f) 4 sin^2(pi f T), s linear between grid points, the weight exactly."""
    a, b, sa, sb = f[:-1], f[1:], s[:-1], s[1:]
    h = b - a
    c1 = (np.sin(OM * b) - np.sin(OM * a)) / OM
    cx = h * np.sin(OM * b) / OM + (np.cos(OM * b) - np.cos(OM * a)) / OM ** 2
    return ((sa + sb) * h - 2 * (sa * c1 + (sb - sa) / h * cx)).sum()


d = np.loadtxt(folder / "sens_q.txt")
gain = np.interp(1e3, d[:, 0], d[:, 1] * 2 * np.pi * d[:, 0]) * Q  # V per electron at HS
print(f"refnoise_gain_uv_per_e = {gain * 1e6:.4g}")
for src, unit, scale in (("vs", "nv", 1e9), ("tref", "nv", 1e9), ("ibias", "pa", 1e12)):
    d = np.loadtxt(folder / f"sens_{src}.txt")
    f, hs, on = d[:, 0], d[:, 1] ** 2, d[:, 3] ** 2
    m = f >= 1e3
    e_per_unit = np.sqrt(cds_weighted(f, hs) + 2 * np.trapezoid(on[m], f[m])) / gain
    print(f"{src}_for_1e_{unit}_per_rthz = {scale / e_per_unit:.3g}")
