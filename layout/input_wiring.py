# Input node of each drawn pixel: extracted wiring capacitance beyond its devices, split to VSS, OUT, TREF.
import re
import subprocess
import sys
from collections import defaultdict

NET = "build/extracted/pixel_array.spice"
RC = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
LIMIT = 2.0  # fF, design review LR-4
TCL = f"""drc off
gds read input_devices.gds
load input_devices
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o input_devices.spice
quit -noprompt
"""


def caps(text):
    for m in re.finditer(r"^C\w* (\S+) (\S+) ([\d.e+-]+)(f?)", text, re.M):
        yield m[1], m[2], float(m[3]) * (1 if m[4] else 1e15)


# Magic's own capacitance of the bare devices (Cf, Ct, M1's gate, Mrst, Mdum): the devices' share
open("build/layout/input_devices.tcl", "w").write(TCL)
subprocess.run(f"cd build/layout && magic -dnull -noconsole -rcfile {RC} input_devices.tcl > magic.log",
               shell=True, check=True)
ref = open("build/layout/input_devices.spice").read()
tops = [m.split()[1:3] for m in re.findall(r"^X\S* \S+ \S+ cap_cmim", ref, re.M)]
mos = [m.split()[1:4] for m in re.findall(r"^X\S* \S+ \S+ \S+ \S+ sg13_hv_nmos", ref, re.M)]
gates = {g for d, g, s in mos if not {d, s} & {"rst_in", "rst_out", "dum_a", "dum_b"}}
inside = {t for t, _ in tops} | gates | {"rst_in", "dum_a", "dum_b"}
kind = {"sub": "vss", tops[0][1]: "out", tops[1][1]: "tref", "rst_out": "out"}
dev = defaultdict(float)
for a, b, c in caps(ref):
    if (a in inside) != (b in inside):
        dev[kind.get(b if a in inside else a, "other")] += c

# the extracted array, per pixel
net = defaultdict(lambda: defaultdict(float))
for a, b, c in caps(open(NET).read()):
    for pd, other in ((a, b), (b, a)):
        if re.fullmatch(r"pd\d", pd):
            k = pd[2]
            group = {"vss": "vss", "tref": "tref", f"xpix{k}_out": "out"}.get(other, "other")
            net[k][group] += c
print("pixel  total  devices  wiring   vss    out   tref  other  (fF; wiring = total - devices)")
worst = 0
for k in sorted(net):
    t = net[k]
    w = {g: t[g] - dev[g] for g in ("vss", "out", "tref", "other")}
    total, wire = sum(t.values()), sum(w.values())
    worst = max(worst, wire)
    print(f"pd{k}  {total:6.2f}  {sum(dev.values()):6.2f}  {wire:6.2f}  "
          + "  ".join(f"{w[g]:5.2f}" for g in ("vss", "out", "tref", "other")))
print(f"input_wiring_fF = {worst:.2f} (limit {LIMIT})")
sys.exit(0 if worst <= LIMIT else 1)
