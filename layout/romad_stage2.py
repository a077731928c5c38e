"""romad_stage2 layout: M5, Rz, Cc and M6. Usage: romad_stage2.py OUT.gds"""

import sys

from primitives import begin, drop, gate_bar, label, line, mim, rect, resistor, resistor_implants, ring, riser, tap_bar, transistor, via1, via2, via3, write

begin("romad_stage2")


def dummy_gate(gate, column, l, edge, side):
    """A dummy finger's own gate bar, tied by an L of metal 1 to the outer strap beside it."""
    bar = gate_bar(gate - l / 2, gate + l / 2, edge, side)
    inner = edge - side * 0.04
    rect("met1", column - 0.16, min(inner, bar + side * 0.115), column + 0.16, max(inner, bar + side * 0.115))
    rect("met1", min(column, gate) - 0.16, bar - 0.115, max(column, gate), bar + 0.115)


# NMOS group: Rz beside the core's edge, then M5

PW, PH = 52.9, 80.28
ring(0, 0, PW, PH, "p")

# Rz: 13 strings of two units, one stack with a dummy at each end, in the orientation of Rs.
# Each string's two units sit side by side, so both strings and halves see the same gradient.
RZ_LENGTH = 6.26
RX, RY0, RZ_PITCH = 8.0, 2.0, 1.89
rz_y = [RY0 + RZ_PITCH * k for k in range(28)]
for y in rz_y:
    left_head, right_head = resistor(RX, y, RZ_LENGTH)
resistor_implants(RX, rz_y[0], rz_y[-1], RZ_LENGTH)
RZ_TAP = rz_y[-1] + 1.7
tap_bar(0.41, RZ_TAP - 0.205, RX + 5.6, RZ_TAP + 0.205, "p")
rect("li", 0.08, RZ_TAP - 0.125, RX + 5.6, RZ_TAP + 0.125)
rect("met1", 0.03, RZ_TAP - 0.175, RX + 5.57, RZ_TAP + 0.175)

# left heads: a units to o1 on metal 2, b units to z on metal 3
O1_SPINE, Z_SPINE = left_head - 1.8, left_head - 2.8
for k in range(13):
    a, b = rz_y[1 + 2 * k], rz_y[2 + 2 * k]
    via1(left_head, a)
    line(a, [left_head, O1_SPINE])
    via1(left_head, b)
    line(b, [left_head, left_head - 0.8])
    via2(left_head - 0.8, b)
    rect("met3", Z_SPINE - 0.2, b - 0.2, left_head - 0.8, b + 0.2)
    # zm: the two right heads of one string
    rect("met1", right_head - 1.055, a, right_head + 1.05, b)

# dummies: both heads to the ring below and to the tap strip above
for head in (left_head, right_head):
    rect("met1", head - 0.3, 0.2, head + 0.3, rz_y[0])
    rect("met1", head - 0.3, rz_y[-1], head + 0.3, RZ_TAP)

# M5: 48 fingers of 24.75 um in three rows of 16, each row with a dummy finger at either end.
# Rows A and B face each other across a tap strip under their gate bars; B and C share the
# tap strip on their source side. Every n-diffusion is within 13 um of a p-tap.
M5_W, M5_L = 24.75, 1.5
MX = 15.5
ROW_A = 1.01
ROW_B = ROW_A + M5_W + 1.85
TAP_BC = ROW_B + M5_W + 0.6
ROW_C = TAP_BC + 0.41 + 0.6
M5_ROWS = [(ROW_A, 1, 0.2), (ROW_B, -1, TAP_BC + 0.2), (ROW_C, 1, TAP_BC + 0.2)]
OUT_RISER = MX + 36.2
O1_TRACK = MX - 1.1

tap_y = ROW_A + M5_W + 0.925
for y1 in (tap_y - 0.205, TAP_BC):
    tap_bar(MX - 0.9, y1, PW - 0.41, y1 + 0.41, "p")
    rect("li", MX - 0.9, y1 + 0.08, PW - 0.08, y1 + 0.33)
    rect("met1", MX - 0.87, y1 + 0.03, PW - 0.03, y1 + 0.38)

gate_bars, drain_tracks = [], []
for y, side, tap_met1 in M5_ROWS:
    edge = y + M5_W if side > 0 else y
    columns, gates = transistor(MX, y, M5_W, M5_L, 18)
    rect("nsdm", MX - 0.125, y - 0.125, columns[-1] + 0.335, y + M5_W + 0.125)
    rect("lvtn", MX - 0.18, y - 0.18, columns[-1] + 0.39, y + M5_W + 0.18)
    dummy_gate(gates[0], columns[0], M5_L, edge, side)
    dummy_gate(gates[-1], columns[-1], M5_L, edge, side)
    bar = gate_bar(gates[1] - M5_L / 2, gates[-2] + M5_L / 2, edge, side)
    via1(gates[1], bar)
    gate_bars.append(bar)

    # sources and dummy columns to the tap strip on the far side from the gate bar
    far = y + 0.1 if side > 0 else y + M5_W - 0.1
    for column in columns[:2] + columns[3:-2:2] + columns[-2:]:
        rect("met1", column - 0.16, min(far, tap_met1), column + 0.16, max(far, tap_met1))

    # drains to out
    track = y + M5_W / 2
    for column in columns[2:-2:2]:
        via1(column, track)
    line(track, [columns[2], OUT_RISER])
    via2(OUT_RISER, track)
    drain_tracks.append(track)

# o1: the a units' spine over the stack to the gate bars
O1_LINK = RZ_TAP + 1.5
rect("met2", O1_SPINE - 0.2, rz_y[1], O1_SPINE + 0.2, O1_LINK)
line(O1_LINK, [O1_SPINE, O1_TRACK], 0.4)
rect("met2", O1_TRACK - 0.2, min(gate_bars), O1_TRACK + 0.2, max(gate_bars))
for bar in gate_bars:
    line(bar, [O1_TRACK, MX + 0.42 + 1.92 + M5_L / 2])

# PMOS group: M6, 24 fingers of 20 um with a dummy finger at either end, sources up to the ring

NX6 = PW + 1.0
M6_W, M6_L = 20.0, 1.0
NW6 = 0.41 + 0.6 + 26 * M6_L + 27 * 0.42 + 0.6 + 0.41
Y6 = 0.41 + 0.6 + 0.55
NH6 = Y6 + M6_W + 0.6 + 0.41
ring(NX6, 0, NX6 + NW6, NH6, "n")
X6 = NX6 + 1.01
# Drains contacted over their top 2.5 um only: a full strap's fringe to the gates put 28 fF from out
# on vbp, and the kick that a rising step gave the bias took the settling at ss_cold from 298 to 435 ns.
M6_DRAIN = (Y6 + M6_W - 2.5, Y6 + M6_W)
columns, gates = transistor(X6, Y6, M6_W, M6_L, 26, short=range(2, 25, 2), span=M6_DRAIN)
rect("psdm", X6 - 0.125, Y6 - 0.125, columns[-1] + 0.335, Y6 + M6_W + 0.125)
dummy_gate(gates[0], columns[0], M6_L, Y6, -1)
dummy_gate(gates[-1], columns[-1], M6_L, Y6, -1)
vbp_bar = gate_bar(gates[1] - M6_L / 2, gates[-2] + M6_L / 2, Y6, -1)
for column in columns[:2] + columns[3:-2:2] + columns[-2:]:
    rect("met1", column - 0.16, Y6 + M6_W - 0.1, column + 0.16, NH6 - 0.2)
M6_TRACK = Y6 + M6_W - 1.25
for column in columns[2:-2:2]:
    via1(column, M6_TRACK)
line(M6_TRACK, [OUT_RISER, columns[-3]])
via2(OUT_RISER, M6_TRACK)

# vbp down through the ring to the lower edge
VBP_X = gates[1]
via1(VBP_X, vbp_bar)
rect("met2", VBP_X - 0.2, -0.8, VBP_X + 0.2, vbp_bar)
via2(VBP_X, -0.6)
rect("met3", VBP_X - 0.2, -1.0, VBP_X + 0.2, -0.4)
label("met3", "vbp", VBP_X, -0.8)

# Cc above M6, beside M5: bottom plate on out, where its parasitic adds to the load

CC_SIDE = 35.4
CX, CY = NX6 + 1.0, NH6 + 2.0
mim(CX, CY, CC_SIDE, CC_SIDE)

# out: M5's and M6's drains on one metal 3 riser, joined to the bottom plate
rect("met3", OUT_RISER - 0.2, min(drain_tracks + [M6_TRACK]), OUT_RISER + 0.2, max(drain_tracks))
rect("met3", OUT_RISER - 0.2, CY + 2.0, CX, CY + 4.0)
label("met3", "out", CX + CC_SIDE, CY + 1.0)

# z: the b units' spine up to metal 4, across M5 to the top plate
Z_LEVEL = CY + CC_SIDE / 2
rect("met3", Z_SPINE - 0.2, rz_y[2], Z_SPINE + 0.2, max(rz_y[-2], Z_LEVEL))
via3(Z_SPINE, Z_LEVEL)
rect("met4", Z_SPINE - 0.2, Z_LEVEL - 0.3, CX + 1.0, Z_LEVEL + 0.3)

# Ports and probed nets

label("met2", "o1", O1_SPINE, O1_LINK)
label("met3", "z", Z_SPINE, rz_y[2])
label("met1", "vss", 0.2, PH / 2)
label("met1", "vdd", NX6 + NW6 - 0.2, NH6 / 2)

write(sys.argv[1])
