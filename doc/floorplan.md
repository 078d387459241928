# Column floorplan

A column is 24.0 um wide, so that sixteen columns stand side by side, and its blocks stack along it
below the pixel array. The order keeps every held node and bias line short and away from the buffers'
Miller caps, whose bottom plates swing with OUTP and OUTN:

| block | from the array's edge (um) | lines it takes or gives |
|---|---|---|
| pixel_array (drawn) | -160 to 0 | COL, TREF, VS, VBP, VCP, VCN, SEL0..7, RST0..7 |
| level shifters (20) | 0 to 120 | SEL, RST up to the array; SHR, SHS down to the holds; BHOLD, TSTEP |
| bias | 120 to 200 | VBP, VCP, VCN up; IBN, IBP down |
| TREF switch | 200 to 220 | TREF up |
| column load | 220 to 260 | COL |
| holds: both switches and resistors side by side, then HR's cap and HS's cap | 260 to 385 | COL in, HS and HR down |
| two buffers' transistors, OUTP's then OUTN's | 385 to 635 | HS, HR in; IBP |
| two Miller caps, OUTP's then OUTN's | 635 to 1175 | OUTP, OUTN leave at the bottom |

About 1175 um in all, which the wire estimates in design/kiecol_core.spice follow. VDD and VSS run
the whole height on both edges and are shared with the neighbours. A strip shares nothing else: VS,
TREFH, TREFL, IBIAS and the logic lines enter each column at its level shifters.

The level shifters and the bias sit next to the array because they drive it. Nothing held passes a
Miller cap: below the buffers' transistors run only OUTP, OUTN and the supplies. A line under a cap's
bottom plate couples about 10 fF per 268 um (Metal2), and 10 fF from OUTP onto HR made a dark row after
a bright one read 7.85 mV; onto the held VBP, 22 mV (the buffer review's two-row read at tt, schematic
periphery, extracted array, `signoff sim` of a scratch deck on commit ddc586b's tree, before the hold
resistors were shortened).

## The holds

Each 1 pF hold is a cmim of 21.0 x 31.615 um (1.000 pF by the kit's model, area and edge), 22.2 x
32.8 um with its Metal5 margin, so it fits the pitch; a square of the same value (25.77 um) would not
(RV-2). The two caps stack along the column, HR's first and HS's after it, below the two switches and
the two series resistors, which stand side by side in one orientation (each about 11 um wide, one bent
rppd). The bias block's 1 pF filter cap on IBP has the same shape.

| row | contents | height (um) |
|---|---|---|
| 1 | both switches, side by side | 5 |
| 2 | both resistors (535 um of 0.5 um rppd each), bent, side by side | about 48 |
| 3 | HR's cap | 32.8 |
| 4 | HS's cap | 32.8 |
| | the holds, with gaps for the plates' via stacks | about 125 |

HS runs from its resistor past HR's cap to HS's cap and on to OUTP's buffer, about 80 um; HR from its
cap past HS's cap and OUTP's buffer to OUTN's, about 190 um (the estimates in design/kiecol_core.spice).

## The buffer

Each column carries two buffers (design/buffer.spice, Xbufp on HS and Xbufn on HR). Their
transistors sit next to the holds, so that HS and HR stay under about 30 fF, and their caps follow.
Most of a buffer's height is its Miller capacitor, 7.99 pF: the cmim PCell's own limit is 8 pF, and
MIM.g allows 5625 um2 for one MIM. At this pitch it is a strip 21 um wide and 253 um tall. The
transistors and Rz take about 125 um, so one buffer is about 380 um of the column.

## Device footprint

The boxes are those of the kit's PCells (library SG13_dev, made in KLayout from Python), with the
NWell that each PMOS cell draws. The MOS PCells run their gates along the column, so a finger's width
is vertical and the fingers line up across the pitch.

| device | size | fingers | PCell box (um) | area (um2) |
|---|---|---|---|---|
| M1, M2 (input pair, PMOS) | W/L 80/1.5 each | 8 x 10 um | 16.6 x 11.2 each | 373 |
| M3, M4 (mirror, NMOS) | W/L 56/7 each | 4 x 14 um, one PCell a finger | 8.2 x 15.0 a finger | 987 |
| M5 (tail, PMOS) | W/L 8/2 | 2 x 4 um | 6.3 x 5.2 | 33 |
| M6 (second stage, NMOS) | W/L 96/0.5 | 8 x 12 um | 7.9 x 13.0 | 103 |
| M7 (current source, PMOS) | W/L 10/2 | 2 x 5 um | 6.3 x 6.2 | 39 |
| Rz (rppd) | 1 x 10 um, 10 squares | | 1.4 x 11.2 | 16 |
| Cc (cmim) | 21 x 253 um, 5313 um2 of MIM | | 22.2 x 254.2 | 5643 |

The transistors and Rz alone come to about 1550 um2 of PCell boxes, against the cap's 5643 um2.

## Floorplan of one buffer

The rows run from the end nearest the holds down to the far end of the cap. Every row fits within
the pitch: the widest are the cap with its Metal5 margin at 22.2 um and the pair at 20.3 um.

| row | contents | width (um) | height (um) |
|---|---|---|---|
| 1 | n-tap strip, then M5 and M7 side by side, in a well at vdd | 13.6 | 8 |
| 2 | PWell gap between the two wells (NW.b1, 1.8 um) | 24.0 | 2 |
| 3 | input pair in its own well on the tail: two rows of ten 10 um fingers (eight active, two dummies), an n-tap strip on the tail between them | 20.3 | 25.5 |
| 4 | NWell edge (0.62 um to N+ active) and p-tap strip | 24.0 | 2.5 |
| 5 | mirror: four rows of two 14 um fingers, M3 M4 / M4 M3 / M3 M4 / M4 M3 | 17.5 | 65 |
| 6 | p-tap strip | 24.0 | 1.5 |
| 7 | M6, with Rz lying across the column beside it | 20.6 | 13.5 |
| 8 | via stacks to the cap's two plates | 22.2 | 3 |
| 9 | Cc | 22.2 | 254.2 |
| | one buffer | 24.0 | about 380 |

One buffer is about 24.0 x 380 um, or 9100 um2. In the column the two buffers' rows 1 to 8 lie
together next to the holds and their two caps follow, 790 um of the column in all. The n-tap strip
between the pair's finger rows keeps every P+ active in the well within LU.a's 20 um of a tap.
The estimate allows 1.5 um between device rows for gate straps and the Metal1 and Metal2 wiring; the
drawn rows will move by a few micrometres.

## The drawn buffer

layout/buffer.py draws the buffer in a box of 23.0 x 395.6 um (9099 um2), the thick-oxide layer
0.5 um inside each edge of the 24.0 um pitch (doc/buffer.png shows its upper 152 um). The rows differ
from the estimate above where the devices forced it: the mirror is one row of ten fingers turned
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
and the bottom plate by a via stack in its 0.6 um Metal5 margin, both in row 8.

At 10 squares Rz is short enough to lie straight across the column next to M6 (11.2 um with its
heads), between M6's gate and the cap's top-plate via. It needs no folding. Placed beside the cap
instead, it would take 3 um of the cap's width, and the cap would grow 29 um taller to keep its area.

The transistors are kept out from under the cap. Its bottom plate swings with OUT and leaves only
Metal1 to Metal4 for wiring below it. Placing the first stage there would save about 125 um a buffer,
but only with a Metal4 shield between the plate and the pair and mirror, which would add about 0.4 pF
to OUT.

## MIM area of a strip

The kit recommends at most 174,800 um2 of MIM on a chip (MIM.gR, a recommended rule). A column holds
two 1 pF holds (664 um2 each), two Miller caps (5313 um2 each) and sixteen 10 fF pixel caps (6.4 um2
each), about 12,060 um2, so a 16-column strip needs about 193,000 um2, of which the Miller caps are
170,000. The strip will need the kit's consent
to that area, or a smaller Cc at the price of the buffers' first-stage noise.
