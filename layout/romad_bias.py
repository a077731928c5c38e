"""romad_bias layout, drawn shape by shape on the sky130 GDS layers. Usage: romad_bias.py OUT.gds"""

import sys

from primitives import begin, drop, gate_bar, label, line, rect, resistor, resistor_implants, ring, riser, transistor, via1, via2, write

begin("romad_bias")


def hop(x_via1, x_via2, y):
    """From metal 1 at x_via1 to metal 3 at x_via2 on one height, the two vias kept apart."""
    via1(x_via1, y)
    via2(x_via2, y)
    line(y, [x_via1, x_via2])


def up(x, y_from, y_to):
    """A metal 1 stub from a strap or gate bar up or down to a metal 2 track, without the via."""
    rect("met1", x - 0.16, min(y_from, y_to), x + 0.16, max(y_from, y_to))


# NMOS group: M1 and M2, start-up devices and Rs

NW = 50.8
NH = 25.9
ring(0, 0, NW, NH, "p")

# M1 and M2 row: dummy, B, B, A, B, B, dummy, with A as M1 and B as the four units of M2
# M1 sits at the centroid of M2 and the end dummies give the outer units the same neighbours
MY = 1.6
M_W, M_L, M_NF = 12.375, 1.5, 4
M_TOP = MY + M_W
TRACK = {"vss": MY + 2.0, "rs": MY + 6.2, "vbp": MY + 10.4}
row = []
x = 1.6
for name in ["dummy", "B", "B", "A", "B", "B", "dummy"]:
    nf = 1 if name == "dummy" else M_NF
    columns, gates = transistor(x, MY, M_W, M_L, nf)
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
            up(column, M_TOP - 0.1, M_BAR)
a_columns = units[2][1]
line(TRACK["vss"], [0.205, NW - 0.205])
via1(0.205, TRACK["vss"])
via1(NW - 0.205, TRACK["vss"])
b_columns = [column for name, columns, gates in units if name == "B" for column in columns]
line(TRACK["rs"], b_columns)
line(TRACK["vbp"], b_columns[1:-1])

# risers: vbn from the gate bar, vbp from its track, rs up to the resistors
VBN_X, VBP_X, RS_X = 16.85, 17.6, 39.2
RUN_X, KICK_X, PD_X, PDB_X = 36.6, 37.3, 38.0, 4.0
hop(VBN_X - 0.55, VBN_X, M_BAR)
via2(VBP_X, TRACK["vbp"])
via2(RS_X, TRACK["rs"])

# Rs: dummy, Rs1, Rs2, Rs3, dummy, each unit along x as Rz's units lie in stage 2
RES_LENGTH = 6.26
RES_X = NW - 1.41 - RES_LENGTH / 2 - 2.28
res_y = [16.0 + 1.89 * i for i in range(5)]
for y in res_y:
    left_head, right_head = resistor(RES_X, y, RES_LENGTH)
resistor_implants(RES_X, res_y[0], res_y[-1], RES_LENGTH)
head_half = RES_LENGTH / 2
rs_y = res_y[1]
riser(RS_X, TRACK["rs"], rs_y)
via1(left_head, rs_y)
line(rs_y, [RS_X, left_head])
# series joins: Rs1 to Rs2 on the right, Rs2 to Rs3 on the left, Rs3 to vss on the right
rect("met1", right_head - 0.9, res_y[1], right_head + 0.9, res_y[2])
rect("met1", left_head - 0.9, res_y[2], left_head + 0.9, res_y[3])
for y in (res_y[0], res_y[3], res_y[4]):
    rect("met1", right_head, y - 0.5, NW - 0.03, y + 0.5)
for y in (res_y[0], res_y[4]):
    via1(left_head, y)
    via1(right_head, y)
    line(y, [left_head, right_head])

# start-up row 1: XSpa and XSpb in series, one diffusion, gates on kick
KICK_Y = 15.3
U1Y = 16.3
u1_columns, u1_gates = transistor(1.6, U1Y, 0.42, 16, 2)
u1_bar = gate_bar(u1_gates[0] - 8, u1_gates[-1] + 8, U1Y, -1)
rect("met1", 0.03, U1Y + 0.04, u1_columns[0] + 0.16, U1Y + 0.38)
drop(34.0, u1_bar, KICK_Y)
line(KICK_Y, [34.0, KICK_X])
via2(KICK_X, KICK_Y)

# channel between the rows, and the tracks above row 2
CHANNEL = {"run": 17.35, "vss": 17.9, "vbn": 18.45, "kick": 19.0}
ABOVE = {"pd": 21.6, "vbp": 22.15, "run": 22.7}
U2Y = 20.0

# start-up row 2: XSpull, XPvbn, XSdead and the kick gate's NMOS, neighbours sharing a net side by side
# XSpull's gate bar faces row 1, whose gate bar is kick too; the others face up
devices = {}
x = 1.6
for name, l, nf in (("pull", 8, 1), ("pvbn", 4, 1), ("dead", 16, 1), ("kick", 0.5, 3)):
    devices[name] = transistor(x, U2Y, 0.42, l, nf)
    x = devices[name][0][-1] + 0.21 + 0.4
U2_RIGHT = x - 0.4
rect("nsdm", 1.475, U1Y - 0.125, u1_columns[-1] + 0.335, U1Y + 0.545)
rect("nsdm", 1.475, U2Y - 0.125, U2_RIGHT + 0.125, U2Y + 0.545)

pull_columns, pull_gates = devices["pull"]
pull_bar = gate_bar(pull_gates[0] - 4, pull_gates[0] + 4, U2Y, -1)
up(6.0, u1_bar, pull_bar)
pvbn_columns, pvbn_gates = devices["pvbn"]
dead_columns, dead_gates = devices["dead"]
kick_columns, kick_gates = devices["kick"]
for left, right in ((pull_columns[1], pvbn_columns[0]), (pvbn_columns[1], dead_columns[0]), (dead_columns[1], kick_columns[0])):
    rect("met1", left - 0.16, U2Y + 0.04, right + 0.16, U2Y + 0.38)

# row 2 sources and drains
drop(pull_columns[0], U2Y + 0.3, ABOVE["vbp"])
drop(pvbn_columns[0], U2Y + 0.1, CHANNEL["vss"])
drop(dead_columns[0], U2Y + 0.1, CHANNEL["vbn"])
drop(kick_columns[0], U2Y + 0.1, CHANNEL["run"])
drop(kick_columns[1], U2Y + 0.1, CHANNEL["vss"])
drop(kick_columns[2], U2Y + 0.1, CHANNEL["kick"])
drop(kick_columns[3], U2Y + 0.1, CHANNEL["vss"])
drop(u1_columns[-1], U1Y + 0.3, CHANNEL["run"])

# row 2 gates
pvbn_bar = gate_bar(pvbn_gates[0] - 2, pvbn_gates[0] + 2, U2Y + 0.42, 1)
drop(pvbn_gates[0], pvbn_bar, ABOVE["pd"])
dead_bar = gate_bar(dead_gates[0] - 8, dead_gates[0] + 8, U2Y + 0.42, 1)
hop(VBP_X + 0.5, VBP_X, ABOVE["vbp"])
up(VBP_X + 0.5, dead_bar, ABOVE["vbp"])
for gate, net in zip(kick_gates, ["pd", "run", "pd"]):
    drop(gate, gate_bar(gate - 0.25, gate + 0.25, U2Y + 0.42, 1), ABOVE[net])

# row tracks and their risers
line(CHANNEL["run"], [kick_columns[0], u1_columns[-1], RUN_X])
line(CHANNEL["vss"], [0.205, kick_columns[3]])
via1(0.205, CHANNEL["vss"])
line(CHANNEL["vbn"], [dead_columns[0], VBN_X])
line(CHANNEL["kick"], [kick_columns[2], KICK_X])
line(ABOVE["pd"], [pvbn_gates[0], PD_X])
line(ABOVE["vbp"], [pull_columns[0], VBP_X + 0.5])
line(ABOVE["run"], [kick_gates[1], RUN_X])
via2(RUN_X, CHANNEL["run"])
via2(VBN_X, CHANNEL["vbn"])
via2(KICK_X, CHANNEL["kick"])
via2(PD_X, ABOVE["pd"])
via2(RUN_X, ABOVE["run"])

# PMOS group: mirror, start-up sources, vbp park

PY = NH + 0.6
PRY = PY + 3.3
TOP = PY + 9.3
ring(0, PY, NW, TOP, "n")
GATES = {"vbp": PRY - 0.9, "run": PRY - 1.45, "pd": PRY - 2.0, "pdb": PRY - 2.55}
DRAINS = {"vbn": PRY + 3.6, "vbp": PRY + 4.15, "run": PRY + 4.7, "kick": PRY + 5.25}
KP_Y = PRY + 1.5
VDD_TOP = TOP - 0.2

# XPvbp, dummy, MP1 and MP2, dummy, XSmir, XSinj, XKp1 and XKp2
# MP drains A B A B B A B A (A on vbn, B on vbp): interdigitated on one centroid, a dummy at each end
placed = {}
x = 1.6
for name, w, l, nf in (("park", 2, 0.5, 2), ("dummy_left", 2.5, 1, 1), ("mirror", 2.5, 1, 16), ("dummy_right", 2.5, 1, 1),
                       ("smir", 3, 1, 4), ("inj", 0.42, 2, 1), ("nor", 1, 0.5, 2)):
    placed[name] = transistor(x, PRY, w, l, nf) + (w,)
    x = placed[name][0][-1] + 0.21 + 0.6
rect("psdm", 1.475, PRY - 0.125, x - 0.475, PRY + 3.125)


def to_vdd(column, w):
    rect("met1", column - 0.16, PRY + w - 0.1, column + 0.16, VDD_TOP)


# park switch: vbp to vdd while pd is high
columns, gates, w = placed["park"]
to_vdd(columns[0], w)
to_vdd(columns[2], w)
drop(columns[1], PRY + w - 0.1, DRAINS["vbp"])
drop(gates[0] + 0.46, gate_bar(gates[0] - 0.25, gates[1] + 0.25, PRY, -1), GATES["pdb"])
line(GATES["pdb"], [gates[0] + 0.46, PDB_X])
via2(PDB_X, GATES["pdb"])
park_drain = columns[1]

# dummies: gate, source and drain on vdd
for name in ("dummy_left", "dummy_right"):
    columns, gates, w = placed[name]
    bar = gate_bar(gates[0] - 0.5, gates[0] + 0.5, PRY, -1)
    rect("met1", columns[0] - 0.16, bar - 0.115, columns[-1] + 0.16, PRY + w - 0.04)
    for column in columns:
        to_vdd(column, w)

# mirror
columns, gates, w = placed["mirror"]
mirror_bar = gate_bar(gates[0] - 0.5, gates[-1] + 0.5, PRY, -1)
drops = {"vbn": [], "vbp": []}
for column in columns[::2]:
    to_vdd(column, w)
for column, kind in zip(columns[1::2], "ABABBABA"):
    net = "vbn" if kind == "A" else "vbp"
    drop(column, PRY + w - 0.1, DRAINS[net])
    drops[net].append(column)
drop(VBP_X - 0.4, mirror_bar, GATES["vbp"])

# XSmir: vbp copy into run
columns, gates, w = placed["smir"]
smir_bar = gate_bar(gates[0] - 0.5, gates[-1] + 0.5, PRY, -1)
drop(gates[2], smir_bar, GATES["vbp"])
for column in columns[::2]:
    to_vdd(column, w)
for column in columns[1::2]:
    drop(column, PRY + w - 0.1, DRAINS["run"])
smir_drains = columns[1::2]
smir_gate = gates[2]

# XSinj: kp into vbn while run is low
columns, gates, w = placed["inj"]
drop(gates[0], gate_bar(gates[0] - 1, gates[0] + 1, PRY, -1), GATES["run"])
drop(columns[0], PRY + w - 0.1, DRAINS["vbn"])
drop(columns[1], PRY + w - 0.1, KP_Y)
inj_drain, inj_source, inj_gate = columns[0], columns[1], gates[0]

# XKp1 and XKp2: the kick gate's series PMOS
columns, gates, w = placed["nor"]
to_vdd(columns[0], w)
drop(columns[1], PRY + w - 0.1, KP_Y)
drop(columns[2], PRY + w - 0.1, DRAINS["kick"])
drop(gates[0], gate_bar(gates[0] - 0.25, gates[0] + 0.25, PRY, -1), GATES["pd"])
drop(gates[1], gate_bar(gates[1] - 0.25, gates[1] + 0.25, PRY, -1), GATES["run"])
line(KP_Y, [inj_source, columns[1]])

# PMOS tracks and risers
line(GATES["vbp"], [VBP_X - 0.4, VBP_X, smir_gate])
line(GATES["run"], [RUN_X, gates[1]])
line(GATES["pd"], [PD_X, gates[0]])
line(DRAINS["vbn"], drops["vbn"] + [VBN_X, inj_drain])
line(DRAINS["vbp"], drops["vbp"] + [park_drain, VBP_X])
line(DRAINS["run"], smir_drains + [RUN_X])
line(DRAINS["kick"], [KICK_X, columns[2]])
for net, x in (("vbp", VBP_X), ("run", RUN_X), ("pd", PD_X)):
    via2(x, GATES[net])
for net, x in (("vbn", VBN_X), ("vbp", VBP_X), ("run", RUN_X), ("kick", KICK_X)):
    via2(x, DRAINS[net])

# risers through both groups
rect("met3", VBN_X - 0.2, M_BAR, VBN_X + 0.2, TOP)
rect("met3", VBP_X - 0.2, TRACK["vbp"], VBP_X + 0.2, TOP)
rect("met3", RUN_X - 0.2, CHANNEL["run"], RUN_X + 0.2, DRAINS["run"])
rect("met3", KICK_X - 0.2, KICK_Y, KICK_X + 0.2, DRAINS["kick"])
rect("met3", PD_X - 0.2, ABOVE["pd"], PD_X + 0.2, TOP)
rect("met3", PDB_X - 0.2, GATES["pdb"], PDB_X + 0.2, TOP)

# Ports and probed nets

for net, x in (("vbn", VBN_X), ("vbp", VBP_X), ("pd", PD_X), ("pdb", PDB_X)):
    label("met3", net, x, TOP - 0.2)
label("met2", "rs", RS_X + 0.4, rs_y)
label("met1", "vdd", 0.2, PY + 4.0)
label("met1", "vss", 0.2, 10.0)

write(sys.argv[1])
