"""romad_fb layout, drawn shape by shape on the sky130 GDS layers. Usage: romad_fb.py OUT.gds"""

import sys

from primitives import begin, label, mim, rect, resistor, resistor_implants, ring, via1, via2, via3, write

begin("romad_fb")


# Resistor column

LENGTH = 42.2
HALF = LENGTH / 2
RES_X = 1.41 + HALF + 2.28
PITCH = 1.89
RW = 2 * RES_X
RH = 2 * 2.315 + 9 * PITCH
ring(0, 0, RW, RH, "p")

# rows, bottom to top: dummy, A B B A A B B A, dummy (A in Rf, B in Rg)
# both halves share one centroid, so a gradient along y leaves the ratio alone; the dummies even the etch at the ends
ORDER = "dABBAABBAd"
res_y = [2.315 + PITCH * i for i in range(len(ORDER))]
for y in res_y:
    left_head, right_head = resistor(RES_X, y, LENGTH)
resistor_implants(RES_X, res_y[0], res_y[-1], LENGTH)
HEAD_IN, HEAD_OUT = RES_X + HALF - 0.055, RES_X + HALF + 2.05


def jump(x, row_a, row_b):
    """A metal 2 track over the heads between two rows."""
    via1(x, res_y[row_a])
    via1(x, res_y[row_b])
    rect("met2", x - 0.16, res_y[row_a], x + 0.16, res_y[row_b])


# Series chains
# Rf from out at row 8 through rows 5, 1 and 4 to inn; Rg from inn at row 3 through rows 2, 6 and 7 to vss
# inn ends the one chain and starts the other on neighbouring right heads, so its own wire is one short join
LEFT_TRACK = left_head
RIGHT_TRACKS = [HEAD_IN + 0.3, right_head, HEAD_OUT - 0.36]
jump(LEFT_TRACK, 5, 8)
jump(LEFT_TRACK, 1, 4)
jump(RIGHT_TRACKS[0], 1, 5)
jump(RIGHT_TRACKS[1], 2, 6)
for rows in ((2, 3), (6, 7)):
    rect("met1", RES_X - HALF - 2.05, res_y[rows[0]], RES_X - HALF + 0.055, res_y[rows[1]])
rect("met1", HEAD_IN, res_y[3], HEAD_OUT, res_y[4])

# Rg's foot and both dummies' heads to the ring
for row in (0, 7, 9):
    rect("met1", HEAD_OUT - 0.3, res_y[row] - 0.3, RW - 0.38, res_y[row] + 0.3)
for row in (0, 9):
    rect("met1", 0.38, res_y[row] - 0.3, RES_X - HALF - 1.75, res_y[row] + 0.3)

# inn and out up to metal 3 and 4
INN_X, INN_Y = RIGHT_TRACKS[2], (res_y[3] + res_y[4]) / 2
via1(INN_X, INN_Y)
via2(INN_X, INN_Y)
via3(INN_X, INN_Y)
rect("met3", INN_X - 0.3, INN_Y - 0.3, INN_X + 0.3, INN_Y + 0.3)
OUT_X, OUT_Y = RIGHT_TRACKS[2], res_y[8]
via1(OUT_X, OUT_Y)
via2(OUT_X, OUT_Y)

# Cf beside the column, top plate on inn and bottom plate on out
# The top plate takes inn because the bottom plate's capacitance to the substrate would otherwise load inn.
CF = 17.4
CF_X, CF_Y = RW + 1.0, (RH - CF) / 2
mim(CF_X, CF_Y, CF, CF)
rect("met4", INN_X - 0.2, INN_Y - 0.5, CF_X + 1.0, INN_Y + 0.5)
rect("met3", OUT_X - 0.2, OUT_Y - 0.3, CF_X, OUT_Y + 0.3)

# Ports

label("met4", "inn", INN_X + 1.0, INN_Y)
label("met3", "out", OUT_X + 1.0, OUT_Y)
label("met1", "vss", 0.2, RH / 2)

write(sys.argv[1])
