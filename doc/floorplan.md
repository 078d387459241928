# Column floorplan

A column is 24.0 um wide, so that sixteen columns stand side by side, and its blocks stack along it
below the pixel array. Every block is drawn (layout/*.py) and fits the pitch, and layout/column.py
assembles them into one cell, 24.01 x 1403.8 um (doc/column.png). The order keeps every held node short
and away from the buffers' Miller caps, whose bottom plates swing with OUTP and OUTN.

![floorplan](floorplan.png)

| block, as drawn | from the array's edge (um) | height (um) | drawn box (um) | lines it takes or gives |
|---|---|---|---|---|
| pixel_array | -160 to 0 | 160 | 23.41 x 160.00 | COL, TREF, VS, VBP, VCP, VCN, SEL0..7, RST0..7 |
| level shifters (20 rows at 5.42 um) | 4.1 to 112.5 | 108.4 | 23.70 x 6.64 a row | SEL, RST up to the array; SHR, SHS down to the holds; BHOLD, TSTEP |
| bias | 119.8 to 210.4 | 90.6 | 23.60 x 90.60 | VBP, VCP, VCN up; IBN, IBP down |
| TREF switch | 218.4 to 228.5 | 10.1 | 4.33 x 10.06 | TREF up |
| column load | 233.5 to 311.1 | 77.6 | 23.85 x 77.60 | COL, IBN |
| OUTN's buffer, turned over (Cc first) | 316.1 to 711.7 | 395.6 | 23.0 x 395.6 | HR in at its lower end; OUTN |
| holds, HR's branch first | 716.7 to 843.2 | 126.6 | 22.69 x 126.56 | COL, SHR, SHS in at the upper end; HR up, HS down |
| OUTP's buffer (transistors first) | 848.2 to 1243.8 | 395.6 | 23.0 x 395.6 | HS in at its upper end; OUTP |

Where the column is simulated as blocks (signoff/kiecol.toml), the wires between them are estimates at
0.15 fF/um along these positions (kiecol_wires in design/kiecol_core.spice), and each block's own
wiring comes from its extraction. The assembled column (signoff/kiecol_column.toml) is extracted whole,
wires included.

Each buffer's transistors face the holds, so HS and HR are about 20 um each (3 fF). The price is that
OUTN's buffer stands between the array and the holds: COL (108 fF), SHR and SHS (98 fF each) and IBP
(96 fF) run past its cap, and OUTN (80 fF) runs down past the holds and OUTP's buffer. None of these
is held: COL is driven by the selected follower, SHR and SHS by their level shifters and IBP by the
bias block's diode, and OUTN moves only while HR is sampled, when HS is not yet held. VDD and VSS run
the whole height on both edges and are shared with the neighbours. A strip shares nothing else: VS,
TREFH, TREFL, IBIAS and the logic lines enter each column at its level shifters.

## MIM area

The column holds 13,048 um2 of MIM (the MIM layer of build/layout/column.gds): the two Miller caps
10,626 um2 (81%), the two 1 pF holds 1,328 um2, the bias's Cibp and Chold 995 um2, and the eight
pixels' Cf and Ct 99 um2. A 16-column strip would need 208,800 um2, 19% above the kit's recommended
total MIM area a chip (MIM.gR, 174,800 um2). The strip's plan must take that up before it is drawn,
for example by feeding a column ADC from the holds and sharing the analog output buffers between
columns, which removes most of the Miller caps' area.

## The assembled column

layout/column.py reads the drawn blocks from build/layout/, stacks them in the order above and draws the
wires between them as straight segments with vias. The blocks stand 5 um apart, 8 um below the bias and
7 um above it, where most lines change track. The column is 1403.8 um tall. Its box is 24.01 um wide
because of the array's thick-oxide layer, and all metal lies between 0 and 23.7 um. The level shifters
are twenty rows of one cell, every other row turned over so that neighbours share their rails.

The tracks were chosen from each block's metal use. The bias leaves only Metal4 free (Metal3 trunks,
Metal5 cap plates), the buffers only Metal4 beside or under their Miller caps, and the holds Metal3 and
Metal4 under their grounded plates.

| line | its tracks, from the array down (x in um) |
|---|---|
| SEL0..7, RST0..7 | Metal5, 0.2 um wide on a 0.42 um pitch, from each level shifter up to its row's Metal3 line at the array's right edge: selects at 17.0 to 19.94, resets at 20.36 to 23.30, the nearest 0.5 um clear of VBP's line |
| VBP | Metal3 on the left edge (1.15) from the bias's port past the level shifters, away from the row lines, then Metal4 across to the array's line (16.21) |
| VCP, VCN, VS | the array's own x (12.55, 7.09, 6.04) on Metal3 over the level shifters, crossed on Metal2 jogs above the bias to its Metal3 ports |
| TREF | Metal5 at 9.18 over the level shifters, Metal4 at 7.2 through the bias, Metal3 into the switch |
| COL | Metal3 at 10.22, Metal4 at 8.6 through the bias, the load's trunk, Metal4 at 13.6 past OUTN's buffer, the holds' lane |
| SHR_H, SHS_H | Metal5 from their level shifters, Metal4 at 17.0 and 20.0 through the bias, 17.0 and 19.4 past the load and OUTN's buffer, then the holds' lanes |
| IBP | Metal4 at 10.4 from below the bias past the load and OUTN's buffer, Metal3 through the holds, into each buffer's ibp line |
| IBN | Metal3 from the bias, a Metal2 jog, the load's trunk at 22.3 |
| OUTN | its buffer's inn trunk (Metal3 at 8.8) on through the holds, Metal4 at 2.8 past OUTP's buffer to the foot |
| VSS | the level shifters' Metal2 line, the bias's rail, Metal4 at 0.9 to the foot; Metal4 across to the array's line at its right edge |
| VDD | the level shifters' Metal2 line, the bias's rail, Metal4 at 22.0 to the holds' lane and into OUTP's buffer; Metal2 across to the array's line |

HR and HS leave their holds' via stacks on Metal4 and reach the buffers' inp trunks at 15.2 um. Each
buffer's out is strapped to its inn on Metal5 over the input pair.

`signoff run signoff/kiecol_column.toml -j 2` on commit c2cbd8e ends SIGNOFF PASS in 6 min 41 s. DRC is
clean, LVS matches the whole column against design/kiecol_column.spice, and the settling row (at most
4 us) is met at every corner on the column extracted whole, with 2641 fF of wiring.

| corner | t_settle (us) | step (V) |
|---|---|---|
| tt | 2.312 | 1.010 |
| slow_cold | 2.754 | 1.011 |
| slow_hot | 2.837 | 1.012 |
| slow_hot_low_res | 2.341 | 1.012 |
| fast_cold | 1.854 | 1.008 |

Simulated as blocks with the wire estimates, the column settles in 2.829 us at slow_hot (`signoff sim
signoff/kiecol.toml settle --corner slow_hot`, commit 388efaf), 8 ns sooner. In the extraction, VBP
couples 3.1 fF to the switched lines (1.3 fF of it inside the array), and SHR_H and SHS_H couple 38 fF
to each other, mostly where they run side by side past OUTN's buffer.

## The drawn holds

layout/cds.py draws the two branches as one cell placed twice along the column in one orientation:
switch, one bent rppd (29 stripes, 602.5 um drawn, which the kit's model counts as 590 um, 300 kohm at
tt) and the 21.0 x 31.615 um cap (1.000 pF). Each 1 pF cap is 22.2 x 32.8 um with its Metal5 margin;
a square of the same value (25.77 um) would not fit the pitch (RV-2). The script reads every size
from design/cds.spice, so the drawn block follows the schematic. SHR and SHS run under the caps'
bottom plates and change tracks between the branches, so that each branch sees its own clock on the
same track, and a VDD line separates COL from the clocks. The pedestals then agree within 0.03 mV
(-0.69 and -0.70 mV at tt, kiecol_cds's hold bench).

## The drawn column load

layout/col_load.py draws M1 with M3 and Mc1 with Mc3 each in two rows, the halves crossed (a common
centroid) with dummies at both ends of every row, and the cascode bias (M6 and M5, then M7 and M8 in
one NWell over their n-tap) above them, all under one thick-oxide region.

## The drawn buffer

layout/buffer.py draws the buffer in a box of 23.0 x 395.6 um (9099 um2), the thick-oxide layer
0.5 um inside each edge of the 24.0 um pitch (doc/buffer.png shows its upper 152 um). The rows differ
from the first estimate where the devices forced it: the mirror is one row of ten fingers turned
upright, because two 14 um fingers and two dummies do not fit across the pitch at L = 7 um, and Rz
stands upright beside M6 rather than across the column.

| row, from the holds' end | contents | height (um) |
|---|---|---|
| 1 | M5 and M7 side by side in a well on vdd, n-tap above | 11.1 |
| 2 | NW.b1 gap | 1.9 |
| 3 | input pair: two rows of ten 10 um fingers in a well on the tail, n-taps above and below | 32.0 |
| 4 | mirror: ten 14 um fingers in one upright row, dummies at both ends; substrate tie along it | 78.4 |
| 5 | M6 and a substrate tie, Rz upright beside them | 16.0 |
| 6 | via stacks to Cc's plates | 1.9 |
| 7 | Cc | 254.2 |

The Metal2 lines of each device row run across the pitch; Metal3 trunks run along the column (vss on
the left edge, out on the right edge, d1, d2, the tail, inn and inp between). inn and inp leave at
the holds' end, out by its trunk to the cap's plate, and ibp and vdd on their Metal2 lines in row 1.

## Matching

The input pair sets most of the offset (0.6 mV sigma for the pair's threshold at 120 um2 a device),
so its layout must not add a gradient term. Each drain strip serves two neighbouring fingers of one
device, so the first row holds A A B B B B A A between dummies and the second row the complement,
B B A A A A B B. Both devices then share one centroid in both directions, and every active finger has
an active or dummy finger on each side. The dummies sit on the tail, gate and both sides. The pair's body is its tail (RV-1), so the pair sits in an NWell of its own,
apart from M5's and M7's well at vdd. Each column's tail is its own net, so the pair's well (about
20.1 um wide as drawn) keeps 1.8 um of PWell (NW.b1) to the next column's pair well; the vdd wells of M5 and
M7 and of the pixels may run across the pitch and merge with the neighbours' (same net, NW.b).

The mirror's threshold mismatch reaches the input scaled by gm3/gm1 (about 0.78 at tt: W/L 8 for the
input range, so 392 um2 a device for its offset). M3 and M4 are each split into four 14 um fingers,
drawn in one row along the column as A A B B B B A A between two dummies on vss: a common centroid
with the sources shared. M5, M6 and M7 need no matching, because their mismatch reaches the input
divided by the first stage's gain.

## Cc and Rz

The cap's bottom plate (Metal5) is OUT and its top plate is the node between Cc and Rz. The plate
nearer the substrate thus loads the driven output and not the high-impedance gate of M6. The top plate
is reached by a TopMetal1 strip at least 1.64 um wide (TM1.a) to a via stack just past the cap's end,
and the bottom plate by a via stack in its 0.6 um Metal5 margin, both in row 6.

At 10 squares Rz is short enough to stand straight beside M6 (11.2 um with its heads), between M6's
gate and the cap's top-plate via. It needs no folding. Placed beside the cap instead, it would take
3 um of the cap's width, and the cap would grow 29 um taller to keep its area.

The transistors are kept out from under the cap. Its bottom plate swings with OUT and leaves only
Metal1 to Metal4 for wiring below it. Placing the first stage there would save about 141 um a buffer,
but only with a Metal4 shield between the plate and the pair and mirror, which would add about 0.4 pF
to OUT.

## MIM area of a strip

The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR, a recommended rule). A column holds
two 1 pF holds (664 um2 each), two Miller caps (5313 um2 each) and sixteen 10 fF pixel caps (6.4 um2
each), about 12,060 um2, so a 16-column strip needs about 193,000 um2, of which the Miller caps are
170,000. The strip will need the kit's consent
to that area, or a smaller Cc at the price of the buffers' first-stage noise.
