"""romad_bias layout, drawn shape by shape on the sky130 GDS layers. Usage: romad_bias.py OUT.gds"""

import sys

from primitives import begin, drop, gate_bar, label, line, rect, resistor, resistor_implants, ring, riser, transistor, via1, via2, write

begin("romad_bias")


def hop(x_via1, x_via2, y):
    """From metal 1 at x_via1 to metal 3 at x_via2 on one height, the two vias kept apart."""
    via1(x_via1, y)
    via2(x_via2, y)
    line(y, [x_via1, x_via2])


def stub(x, y_from, y_to):
    """A metal 1 stub from a strap or gate bar to another piece of metal 1, without a via."""
    rect("met1", x - 0.16, min(y_from, y_to), x + 0.16, max(y_from, y_to))


# NMOS group: M1 and M2, Rs and the start-up devices

NW, NH = 50.8, 25.9
ring(0, 0, NW, NH, "p")

# M1 and M2 row: dummy, B, B, A, B, B, dummy, with A as M1 and B as the four units of M2
# M1 sits at the centroid of M2 and the end dummies give the outer units the same neighbours.
# Drains are contacted over their top fifth only: full straps beside the vbn gates put 17 fF between
# vbn and vbp, which slowed the start by 10 ns at ss, 1.62 V, 85 C.
MY = 1.6
M_W, M_L, M_NF = 12.375, 1.5, 4
M_TOP = MY + M_W
TRACK = {"vss": MY + 2.0, "rs": MY + 6.2, "vbp": MY + 10.4}
row = []
x = 1.6
for name in ["dummy", "B", "B", "A", "B", "B", "dummy"]:
    nf = 1 if name == "dummy" else M_NF
    if name == "dummy":
        columns, gates = transistor(x, MY, M_W, M_L, nf)
    else:
        columns, gates = transistor(x, MY, M_W, M_L, nf, short=range(1, nf + 1, 2), span=(TRACK["vbp"] - 0.6, M_TOP))
    row.append((name, columns, gates))
    x += nf * M_L + (nf + 1) * 0.42 + 0.4
M_RIGHT = x - 0.4
rect("nsdm", 1.475, MY - 0.125, M_RIGHT + 0.125, M_TOP + 0.125)
rect("lvtn", 1.42, MY - 0.18, M_RIGHT + 0.18, M_TOP + 0.18)
units = [(name, columns, gates) for name, columns, gates in row if name != "dummy"]
M_BAR = gate_bar(units[0][2][0] - M_L / 2, units[-1][2][-1] + M_L / 2, M_TOP, 1)

# dummies: gate, source and drain on vss, tied to the ring
for (name, columns, gates), ring_x in ((row[0], 0.03), (row[-1], NW - 0.03)):
    bar = gate_bar(gates[0] - M_L / 2, gates[0] + M_L / 2, M_TOP, 1)
    rect("met1", columns[0] - 0.16, MY + 0.04, columns[-1] + 0.16, bar + 0.115)
    rect("met1", ring_x, TRACK["vss"] - 0.5, columns[0 if ring_x < columns[0] else -1], TRACK["vss"] + 0.5)

# B sources on rs and drains on vbp; A source on vss, drain up to the gate bar (the diode)
for name, columns, gates in units:
    for column in columns[::2]:
        via1(column, TRACK["rs" if name == "B" else "vss"])
    for column in columns[1::2]:
        if name == "B":
            via1(column, TRACK["vbp"])
        else:
            stub(column, M_TOP - 0.1, M_BAR)
line(TRACK["vss"], [0.205, NW - 0.205])
via1(0.205, TRACK["vss"])
via1(NW - 0.205, TRACK["vss"])
b_columns = [column for name, columns, gates in units if name == "B" for column in columns]
line(TRACK["rs"], b_columns)

# Rs: dummy, Rs1, Rs2, Rs3, dummy, each unit along x as Rz's units lie in stage 2
RES_LENGTH = 6.26
RES_X = 1.41 + 2.28 + RES_LENGTH / 2
RS_RISER = 11.6
res_y = [16.0 + 1.89 * i for i in range(5)]
for y in res_y:
    left_head, right_head = resistor(RES_X, y, RES_LENGTH)
resistor_implants(RES_X, res_y[0], res_y[-1], RES_LENGTH)
riser(RS_RISER, TRACK["rs"], res_y[1])
via1(right_head, res_y[1])
line(res_y[1], [right_head, RS_RISER])

# series joins: Rs1 to Rs2 on the left, Rs2 to Rs3 on the right, Rs3 to vss on the left
rect("met1", left_head - 0.9, res_y[1], left_head + 0.9, res_y[2])
rect("met1", right_head - 0.9, res_y[2], right_head + 0.9, res_y[3])
for y in (res_y[0], res_y[3], res_y[4]):
    rect("met1", 0.03, y - 0.5, left_head, y + 0.5)
for y in (res_y[0], res_y[4]):
    via1(left_head, y)
    via1(right_head, y)
    line(y, [left_head, right_head])

# start-up rows: row 1 is XSpa and XSpb in series on one diffusion, gates on kick; row 2 holds
# XSpull, XPvbn, XSdead and the kick gate's NMOS, neighbours sharing a net side by side
U_X, U1Y, U2Y = 13.2, 16.3, 20.0
CHANNEL = {"run": 17.35, "vss": 17.9, "kp": 18.45, "kick": 19.0}
ABOVE = {"pd": 21.6, "vbp": 22.15, "run": 22.7}
u1_columns, u1_gates = transistor(U_X, U1Y, 0.42, 16, 2)
u1_bar = gate_bar(u1_gates[0] - 8, u1_gates[-1] + 8, U1Y, -1)
devices = {}
x = U_X
for name, l, nf in (("pull", 8, 1), ("pvbn", 4, 1), ("dead", 16, 1), ("kick", 0.5, 3)):
    devices[name] = transistor(x, U2Y, 0.42, l, nf)
    x = devices[name][0][-1] + 0.21 + 0.4
rect("nsdm", U_X - 0.125, U1Y - 0.125, u1_columns[-1] + 0.335, U1Y + 0.545)
rect("nsdm", U_X - 0.125, U2Y - 0.125, x - 0.275, U2Y + 0.545)
pull_columns, pull_gates = devices["pull"]
pvbn_columns, pvbn_gates = devices["pvbn"]
dead_columns, dead_gates = devices["dead"]
kick_columns, kick_gates = devices["kick"]
for left, right in ((pull_columns[1], pvbn_columns[0]), (pvbn_columns[1], dead_columns[0]), (dead_columns[1], kick_columns[0])):
    rect("met1", left - 0.16, U2Y + 0.04, right + 0.16, U2Y + 0.38)

# kick: XSpull's gate bar faces row 1 and is joined to row 1's bar over the XSpa gate, which is kick too
pull_bar = gate_bar(pull_gates[0] - 4, pull_gates[0] + 4, U2Y, -1)
stub(pull_gates[0], u1_bar, pull_bar)
KICK_LINK = kick_columns[0] - 0.63
stub(KICK_LINK, u1_bar, CHANNEL["kick"])
via1(KICK_LINK, CHANNEL["kick"])

# sources and drains into the channel, gates of row 2 to the tracks above
drop(u1_columns[0], U1Y + 0.3, CHANNEL["vss"])
drop(u1_columns[-1], U1Y + 0.3, CHANNEL["run"])
drop(pull_columns[0], U2Y + 0.3, ABOVE["vbp"])
drop(pvbn_columns[0], U2Y + 0.1, CHANNEL["vss"])
VBN_DROP = (pvbn_columns[1] + dead_columns[0]) / 2
drop(VBN_DROP, U2Y + 0.1, U1Y + 0.65)
via1(VBN_DROP, M_BAR)
rect("met2", VBN_DROP - 0.16, M_BAR, VBN_DROP + 0.16, U1Y + 0.65)
for column, net in zip(kick_columns, ["run", "vss", "kick", "vss"]):
    drop(column, U2Y + 0.1, CHANNEL[net])
drop(pvbn_gates[0], gate_bar(pvbn_gates[0] - 2, pvbn_gates[0] + 2, U2Y + 0.42, 1), ABOVE["pd"])
drop(dead_gates[0] + 4, gate_bar(dead_gates[0] - 8, dead_gates[0] + 8, U2Y + 0.42, 1), ABOVE["vbp"])
for gate, net in zip(kick_gates, ["pd", "run", "pd"]):
    drop(gate, gate_bar(gate - 0.25, gate + 0.25, U2Y + 0.42, 1), ABOVE[net])
line(CHANNEL["vss"], [u1_columns[0], NW - 0.205])
via1(NW - 0.205, CHANNEL["vss"])

# PMOS group: mirror, start-up sources and the vbp park switch

PX, PW = NW + 0.6, 18.0
ring(PX, 0, PX + PW, NH, "n")
PY = 3.5
VDD_TOP, VDD_BOTTOM, VDD_RIGHT = NH - 0.2, 0.2, PX + PW - 0.2

# dummy, MP1, MP2, dummy
# MP1 and MP2 keep the W=20 finger of M6 and the tail, since narrower fingers fall in another model
# bin and shift every copy of vbp; each is one finger, side by side on a shared source between dummies
x = PX + 1.6
mirror = {}
for name, nf in (("dummy_left", 1), ("pair", 2), ("dummy_right", 1)):
    mirror[name] = transistor(x, PY, 20, 1, nf)
    x = mirror[name][0][-1] + 0.21 + 0.6
for name in ("dummy_left", "dummy_right"):
    columns, gates = mirror[name]
    bar = gate_bar(gates[0] - 0.5, gates[0] + 0.5, PY, -1)
    rect("met1", columns[0] - 0.16, bar - 0.115, columns[-1] + 0.16, PY + 0.04)
    for column in columns:
        stub(column, PY + 19.9, VDD_TOP)
pair_columns, pair_gates = mirror["pair"]
pair_bar = gate_bar(pair_gates[0] - 0.5, pair_columns[2] + 0.2, PY, -1)
stub(pair_columns[1], PY + 19.9, VDD_TOP)
stub(pair_columns[2], PY + 0.1, pair_bar)
VBN_DRAIN, VBP_DRAIN = pair_columns[0], pair_columns[2]

# small devices with 0.6 um source and drain strips, so that a strap can pass beside a gate bar
# XSmir: vbp copy into run
smir_columns, smir_gates = transistor(x, PY, 12, 1, 1, 0.6)
smir_bar = gate_bar(smir_gates[0] - 0.5, smir_gates[0] + 0.5, PY, -1)
stub(smir_columns[0], PY + 0.1, VDD_BOTTOM)
via1(smir_gates[0], smir_bar)
rect("met2", smir_gates[0] - 0.16, smir_bar, smir_gates[0] + 0.16, TRACK["vbp"])
SMALL_X = smir_columns[-1] + 0.3 + 0.6

# XPvbp: vbp to vdd while pd is high
park_columns, park_gates = transistor(SMALL_X, PY, 4, 0.5, 1, 0.6)
park_bar = gate_bar(park_gates[0] - 0.25, park_gates[0] + 0.25, PY, -1)
drop(park_columns[0], PY + 3.9, TRACK["vbp"])
rect("met1", park_columns[1] - 0.16, PY + 1.8, VDD_RIGHT, PY + 2.2)

# XSinj: kp into vbn while run is low
INJ_Y, NOR_Y, KP_Y = 16.2, 19.8, CHANNEL["kp"]
VBN_TRACK = M_BAR
inj_columns, inj_gates = transistor(SMALL_X, INJ_Y, 0.42, 2, 1, 0.6)
drop(inj_gates[0], gate_bar(inj_gates[0] - 1, inj_gates[0] + 1, INJ_Y + 0.42, 1), CHANNEL["run"])
drop(inj_columns[0], INJ_Y + 0.3, KP_Y)
drop(inj_columns[1], INJ_Y + 0.1, VBN_TRACK)

# XKp2 and XKp1: kick, run, kp, pd, vdd
nor_columns, nor_gates = transistor(SMALL_X, NOR_Y, 1, 0.5, 2, 0.6)
for gate, net in zip(nor_gates, ["run", "pd"]):
    drop(gate, gate_bar(gate - 0.25, gate + 0.25, NOR_Y + 1, 1), ABOVE[net])
drop(nor_columns[0], NOR_Y + 0.1, CHANNEL["kick"])
drop(nor_columns[1], NOR_Y + 0.1, KP_Y)
rect("met1", nor_columns[2] - 0.16, NOR_Y + 0.04, VDD_RIGHT, NOR_Y + 0.96)
line(KP_Y, [inj_columns[0], nor_columns[1]])
rect("psdm", PX + 1.475, PY - 0.125, park_columns[-1] + 0.425, PY + 20.125)
rect("psdm", SMALL_X - 0.125, INJ_Y - 0.125, inj_columns[-1] + 0.425, NOR_Y + 1.125)

# run from row 2's gate track down to the channel, along XSmir's drain
drop(smir_columns[1], PY + 11.9, CHANNEL["run"])
drop(smir_columns[1], CHANNEL["run"], ABOVE["run"])

# tracks between the groups
via1(units[-1][2][-1] - 0.2, VBN_TRACK)
line(VBN_TRACK, [units[-1][2][-1] - 0.2, VBN_DRAIN, inj_columns[1]])
via1(VBN_DRAIN, VBN_TRACK)
line(TRACK["vbp"], b_columns[1:-1] + [VBP_DRAIN, park_columns[0]])
via1(VBP_DRAIN, TRACK["vbp"])
line(CHANNEL["run"], [kick_columns[0], inj_gates[0]])
line(CHANNEL["kick"], [KICK_LINK, nor_columns[0]])
line(ABOVE["pd"], [pvbn_gates[0], nor_gates[1]])
line(ABOVE["vbp"], [pull_columns[0], VBP_DRAIN])
via1(VBP_DRAIN, ABOVE["vbp"])
line(ABOVE["run"], [kick_gates[1], nor_gates[0]])

# Ports and probed nets

PORTS = {"vbn": (VBN_DRAIN - 0.45, VBN_TRACK), "vbp": (VBP_DRAIN - 0.5, ABOVE["vbp"]),
         "pd": (smir_columns[1] - 0.8, ABOVE["pd"])}
for net, (x, y) in PORTS.items():
    via2(x, y)
    rect("met3", x - 0.2, y, x + 0.2, NH)
    label("met3", net, x, NH - 0.2)
PDB_X = park_columns[-1] + 1.1
hop(park_gates[0], PDB_X, park_bar)
rect("met3", PDB_X - 0.2, park_bar, PDB_X + 0.2, NH)
label("met3", "pdb", PDB_X, NH - 0.2)
label("met2", "rs", RS_RISER - 0.4, res_y[1])
label("met1", "vdd", PX + 0.2, NH / 2)
label("met1", "vss", 0.2, NH / 2 - 3.0)

write(sys.argv[1])
