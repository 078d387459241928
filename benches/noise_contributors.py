"""Noise bench post step: each device's share of read_noise_e, weighted as the total is."""
import array
import math
import os
import pathlib
import re
import sys

T = 100e-6
folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
text = (folder / "noise_devices.txt").read_text()
gain = float(re.search(r"charge_gain_v_per_e = (\S+)", text)[1])
total_e = float(re.search(r"read_noise_e = (\S+)", text)[1])
chain, buffer = text.split("* buffer at OUTN")


def device(name):
    """The device a generator belongs to: ngspice's own device lines are wrong for some PSP devices."""
    m = re.match(r"(n\..*?\.(?:nsg13_\w+?_[np]mos|nr1))(_.*)?$", name)
    return m[1] if m else None


def totals(section, scale, power):
    # onoise_total_<device>_<generator> = V rms
    for name, value in re.findall(r"(?m)^onoise_total_(\S.*?) = (\S+)$", section):
        dev = device(name)
        if dev and name != dev:
            power[dev] = power.get(dev, 0.0) + scale * float(value) ** 2


def low_band(path, power):
    # linear grid below 10 kHz: each generator's spectrum times the CDS weight, trapezoids
    raw = path.read_bytes()
    head, data = raw.split(b"Binary:\n", 1)
    head = head.decode()
    nvar = int(re.search(r"No. Variables: (\d+)", head)[1])
    npts = int(re.search(r"No. Points: (\d+)", head)[1])
    names = re.findall(r"(?m)^\t\d+\t(\S.*?)\t\S+$", head.split("Variables:", 1)[1])
    values = array.array("d")
    values.frombytes(data[: 8 * nvar * npts])
    f = [values[i * nvar] for i in range(npts)]
    w = [4 * math.sin(math.pi * x * T) ** 2 for x in f]
    for k, name in enumerate(names):
        if not name.startswith("onoise_"):
            continue
        dev = device(name[len("onoise_"):])
        if not dev or name[len("onoise_"):] == dev:
            continue
        s = [values[i * nvar + k] ** 2 * w[i] for i in range(npts)]
        integral = sum((f[i + 1] - f[i]) * (s[i + 1] + s[i]) / 2 for i in range(npts - 1))
        power[dev] = power.get(dev, 0.0) + integral


power = {}
low_band(folder / "noise_low.raw", power)
totals(chain, 2.0, power)
# OUTN's buffer stands for both: its devices count twice, under the name "bufs"
buf = {}
totals(buffer, 2.0, buf)
for dev, p in buf.items():
    name = dev.replace(".xbufn.", ".xbufs.")
    power[name] = power.get(name, 0.0) + p
if not power:
    sys.exit("no noise generators found")


# extracted cells by their instance path; their netlists number the devices from X0 each
CELLS = {"n.xarr": "pixel_array", "n.xcore.xcds": "cds", "n.xcore.xbufs": "buffer", "n.xcore.xload": "col_load"}


def drawn_names(power):
    """Extracted devices (xarr.x88) named by their nets, gate first, their fingers summed."""
    cells = folder / "cells.spice"
    nets = {}
    cell = None
    if cells.exists():
        for line in cells.read_text().splitlines():
            t = line.split()
            if t and t[0].lower() == ".subckt":
                cell = t[1]
            elif t and t[0].lower() == ".ends":
                cell = None
            elif cell and re.fullmatch(r"X\d+", t[0]) and len(t) > 4:
                nets[(cell, t[0].lower())] = ("r", t[1], t[2]) if "rppd" in t else tuple(t[1:4])
    merged = {}
    for name, p in power.items():
        m = re.match(r"(n\.xarr|n\.xcore\.x\w+?)\.(x\d+)\.", name)
        if m and (CELLS.get(m[1]), m[2]) in nets:
            d, g, s = (re.sub(r"^(xpix\d)_.*_", r"\1_", n) for n in nets[(CELLS[m[1]], m[2])])
            name = m[1] + "." + "_".join([d] + sorted((g, s)) if d == "r" else
                                         [g] + sorted(n for n in (d, s) if n not in ("vdd", "vss", "vs"))) + ".drawn"
        merged[name] = merged.get(name, 0.0) + p
    return merged


power = drawn_names(power)
sum_e = math.sqrt(sum(power.values())) / gain
if abs(sum_e / total_e - 1) > 0.01:
    sys.exit(f"contributors add up to {sum_e:.4g} e-, the total is {total_e:.4g} e-")
print(f"contrib_sum_e = {sum_e:.4g}")
for name, p in sorted(power.items(), key=lambda item: -item[1])[:8]:
    short = re.sub(r"^n\.xcore\.", "", device(name) or name).replace(".drawn", "")
    short = re.sub(r"\.(nsg13_\w+?_[np]mos|nr1)$", "", short).replace(".x", "_").replace(".", "_")
    short = re.sub(r"^n_arr_", "arr_", short)
    print(f"contrib_{short}_e = {math.sqrt(p) / gain:.4g}")
