#!/usr/bin/env python3
"""floorplan: doc/floorplan.png, the column's blocks along its pitch (make floorplan)."""
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PITCH = 24.0

# blocks from the array's edge: name, height in um, drawn; the drawn heights are their GDS boxes
BLOCKS = [
    ("level shifters", 120.0, False),
    ("bias", 80.0, False),
    ("TREF\nswitch", 20.0, False),
    ("column\nload", 77.6, True),
    ("OUTN's buffer, turned over\nCc | transistors", 395.6, True),
    ("holds\nHR | HS", 126.6, True),
    ("OUTP's buffer\ntransistors | Cc", 395.6, True),
]

# lines along the column: name, from, to (um from the array's edge), lane
LINES = [
    ("COL", -10, 298 + 395.6 + 8, 0),
    ("IBP", 160, 298 + 395.6 + 126.6 + 10, 1),
    ("SHR, SHS", 60, 298 + 395.6 + 8, 2),
    ("HR", 298 + 395.6 - 10, 298 + 395.6 + 60, 3),
    ("HS", 298 + 395.6 + 60, 298 + 395.6 + 126.6 + 10, 5),
    ("OUTN", 298 + 395.6 - 10, 1216.2, 4),
    ("OUTP", 1216.2 - 254.2, 1216.2, 5),
]

fig, ax = plt.subplots(figsize=(10, 2.6))
ax.add_patch(Rectangle((-160, 0), 160, PITCH, facecolor="#9ecae1", edgecolor="k"))
ax.text(-80, PITCH / 2, "pixel array", ha="center", va="center", fontsize=8)
x = 0.0
for name, height, drawn in BLOCKS:
    ax.add_patch(Rectangle((x, 0), height, PITCH, facecolor="#9ecae1" if drawn else "white",
                           edgecolor="k", hatch=None if drawn else "//"))
    if height < 60:
        ax.text(x + height / 2, PITCH + 2, name.replace("\n", " "), ha="center", va="bottom", fontsize=7,
                rotation=30)
    else:
        ax.text(x + height / 2, PITCH / 2, name, ha="center", va="center", fontsize=7)
    x += height
for name, start, end, lane in LINES:
    y = -6 - 5 * lane
    ax.plot([start, end], [y, y], lw=1.5, color="C%d" % lane)
    ax.text(start - 6, y, name, ha="right", va="center", fontsize=7)
ax.text(x + 8, PITCH / 2, "column's edge\nOUTP, OUTN", va="center", fontsize=7)
ax.set_xlim(-200, x + 90)
ax.set_ylim(-6 - 5 * 6, PITCH + 22)
ax.set_xlabel("um along the column from the array's edge (24.0 um pitch across; drawn blocks blue, estimated hatched)")
ax.set_yticks([])
fig.tight_layout()
fig.savefig(ROOT / "doc/floorplan.png", dpi=110)
print("wrote doc/floorplan.png")
