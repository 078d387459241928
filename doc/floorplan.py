#!/usr/bin/env python3
"""floorplan: doc/floorplan.png, the column's blocks along its pitch (make floorplan)."""
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PITCH = 24.0

# blocks from the array's edge as layout/column.py places them: name, start and height in um (GDS boxes)
BLOCKS = [
    ("level\nshifters", 4.1, 108.4),
    ("bias", 119.8, 90.6),
    ("TREF\nswitch", 218.4, 10.1),
    ("column\nload", 233.5, 77.6),
    ("OUTN's buffer, turned over\nCc | transistors", 316.1, 395.6),
    ("holds\nHR | HS", 716.7, 126.6),
    ("OUTP's buffer\ntransistors | Cc", 848.2, 395.6),
]
END = 1243.8

# lines along the column: name, from, to (um from the array's edge), lane
LINES = [
    ("COL", -10, 716.7 + 8, 0),
    ("IBP", 210.4, 848.2 + 10, 1),
    ("SHR, SHS", 60, 716.7 + 8, 2),
    ("HR", 711.7 - 10, 716.7 + 60, 3),
    ("HS", 716.7 + 60, 843.2 + 10, 5),
    ("OUTN", 711.7 - 10, END, 4),
    ("OUTP", END - 254.2, END, 5),
]

fig, ax = plt.subplots(figsize=(10, 2.6))
ax.add_patch(Rectangle((-160, 0), 160, PITCH, facecolor="#9ecae1", edgecolor="k"))
ax.text(-80, PITCH / 2, "pixel array", ha="center", va="center", fontsize=8)
for name, x, height in BLOCKS:
    ax.add_patch(Rectangle((x, 0), height, PITCH, facecolor="#9ecae1", edgecolor="k"))
    if height < 60:
        ax.text(x + height / 2, PITCH + 2, name.replace("\n", " "), ha="center", va="bottom", fontsize=7,
                rotation=30)
    else:
        ax.text(x + height / 2, PITCH / 2, name, ha="center", va="center", fontsize=7)
x = END
for name, start, end, lane in LINES:
    y = -6 - 5 * lane
    ax.plot([start, end], [y, y], lw=1.5, color="C%d" % lane)
    ax.text(start - 6, y, name, ha="right", va="center", fontsize=7)
ax.text(x + 8, PITCH / 2, "column's edge\nOUTP, OUTN", va="center", fontsize=7)
ax.set_xlim(-200, x + 90)
ax.set_ylim(-6 - 5 * 6, PITCH + 22)
ax.set_xlabel("um along the column from the array's edge (24.0 um pitch across; every block drawn, as placed by layout/column.py)")
ax.set_yticks([])
fig.tight_layout()
fig.savefig(ROOT / "doc/floorplan.png", dpi=110)
print("wrote doc/floorplan.png")
