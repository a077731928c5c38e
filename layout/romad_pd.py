"""romad_pd layout, drawn shape by shape on the sky130 GDS layers. Usage: romad_pd.py OUT.gds"""

import sys

from primitives import begin, cuts, drop, gate_bar, label, line, mim, rect, ring, transistor, via1, via2, via3, write

begin("romad_pd")

PITCH = 0.55
GAP = 0.6


def tap_strip(x1, x2, y, kind):
    """Tap strip joined to its ring in li only, so that metal 1 drops can cross it."""
    rect("tap", x1, y - 0.205, x2, y + 0.205)
    rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    cuts("licon", x1 + 0.12, y - 0.085, x2 - 0.12, y + 0.085, 0.17, 0.17)
    rect("li", x1 - 0.33, y - 0.125, x2 + 0.33, y + 0.125)


class Channel:
    """Metal 2 tracks between two rows: the lower row's gates first, then the upper row's sources and drains."""

    def __init__(self, bottom, gates, sds, strip=False):
        self.y = {}
        y = bottom + 0.35
        for net in gates:
            self.y[net + ".g" if net in sds else net] = y
            y += PITCH
        if strip:
            self.strip = y + 0.2
            y += 1.2
        for net in sds:
            self.y[net] = y
            y += PITCH
        self.top = y - PITCH + 0.35
        self.stubs = {net: [] for net in self.y}

    def track(self, net, gate=False):
        return net + ".g" if gate and net + ".g" in self.y else net

    def draw(self):
        for net, xs in self.stubs.items():
            if xs:
                line(self.y[net], xs)


def row(x, y, devices, below, above):
    """Devices left to right on one baseline, gate bars up; sources and drains drop to the channel below."""
    placed = {}
    for name, w, l, nf, gate, nets, *extra in devices:
        x += extra[0] if extra else 0
        columns, gates = transistor(x, y, w, l, nf)
        for column, net in zip(columns, nets):
            drop(column, y + w / 2, below.y[net])
            below.stubs[net].append(column)
        bar = gate_bar(gates[0] - l / 2, gates[-1] + l / 2, y + w, 1)
        middle = (gates[0] + gates[-1]) / 2
        track = above.track(gate, True)
        drop(middle, bar, above.y[track])
        above.stubs[track].append(middle)
        right = x + nf * l + (nf + 1) * 0.42
        placed[name] = (x, right, columns, gates)
        x = right + GAP
    return placed


def implant(layer, placed, names, y, height, margin):
    left = min(placed[name][0] for name in names)
    right = max(placed[name][1] for name in names)
    rect(layer, left - margin, y - margin, right + margin, y + height + margin)


# NMOS group: clamps, o1 precharge and replica, overload clamps, timer capacitor and Schmitt

NX, NY = 0.0, 36.0
N_LEFT = NX + 1.2

# sources and drains of the lower row
cn0 = Channel(NY + 0.41, [], ["vss", "vdd", "floor", "ceiling", "ceiling_gate", "rail_ref", "rail", "pg", "vbp",
                              "timer", "hn", "hold", "pdb", "x", "pdi", "o1"])
N2Y = cn0.top + 0.5
N2H = 6.0
cn1 = Channel(N2Y + N2H + 0.6, ["o1", "floor", "vbn", "ceiling_gate", "rail", "hold", "pd", "timer", "pdb"],
              ["vss", "o1", "pre", "rep", "floor_drain", "out"], strip=True)
N1Y = cn1.top + 0.5
N1H = 11.0
cn2 = Channel(N1Y + N1H + 0.6, ["pd", "hold", "rep", "floor", "ceiling_gate", "rail", "timer"], [])
NTOP = cn2.top + 0.3 + 0.41

# lower row: floor and ceiling senses and references in lvt, then the small switches and the Schmitt's NMOS
# XHn1 and XHn2 share their middle diffusion (hn)
LOW_LVT = [
    ("XFs", 5.0, 1.5, 1, "o1", ["vss", "floor"]),
    ("XFd", 1.0, 0.15, 1, "floor", ["o1", "floor"]),
    ("XGs", 4.0, 1.5, 1, "o1", ["vss", "ceiling"]),
    ("XGb", 2.0, 1.5, 1, "vbn", ["vss", "ceiling_gate"]),
    ("XKb", 5.0, 1.5, 1, "vbn", ["vss", "rail_ref"]),
    ("XKr", 6.0, 1.5, 1, "vbn", ["vss", "rail"]),
]
LOW = [
    ("XGn", 2.0, 0.5, 1, "ceiling_gate", ["vss", "ceiling_gate"], 0.4),
    ("XKd", 2.0, 0.15, 1, "rail", ["vss", "rail"]),
    ("XCx", 2.0, 0.15, 1, "hold", ["vss", "x"]),
    ("XPs1", 0.42, 0.15, 1, "hold", ["vbp", "pg"]),
    ("XTrst", 1.0, 0.15, 1, "pd", ["vss", "timer"]),
    ("XHn", 0.42, 0.5, 2, "timer", ["vss", "hn", "hold"]),
    ("XHnf", 0.42, 0.5, 1, "hold", ["hn", "vdd"]),
    ("XIn", 0.42, 0.15, 1, "pd", ["vss", "pdb"]),
    ("XIn2", 0.42, 0.15, 1, "pdb", ["vss", "pdi"]),
]
low = row(N_LEFT, N2Y, LOW_LVT, cn0, cn1)
low_lvt_right = max(right for _, right, _, _ in low.values())
low |= row(low_lvt_right + GAP, N2Y, LOW, cn0, cn1)

# upper row: o1 clamp, precharge switches and the replica of M5, the floor follower, the ceiling's
# sink, the output clamps and the timer capacitor
# the replica sits beside the o1 clamp and its switches, so rep and o1 stay short; the timer capacitor
# ends the row above the Schmitt's NMOS, with the Schmitt's PMOS below them in the PMOS ring
UP_LEFT = [
    ("XCo1", 2.0, 0.15, 1, "pd", ["vss", "o1"]),
    ("XPsw", 1.0, 0.15, 1, "hold", ["o1", "pre"]),
    ("XPdsw", 1.0, 0.15, 1, "hold", ["o1", "rep"]),
]
UP_LVT = [
    ("XPrep", 11.0, 1.5, 9, "rep", ["vss", "rep"] * 5),
    ("XFf", 10.0, 0.15, 8, "floor", ["o1", "floor_drain"] * 4 + ["o1"]),
]
UP_RIGHT = [
    ("XGo", 10.0, 0.5, 2, "ceiling_gate", ["vss", "o1", "vss"]),
    ("XKo", 10.0, 0.15, 6, "rail", ["vss", "out"] * 3 + ["vss"]),
    ("XCout", 11.0, 0.15, 1, "hold", ["vss", "out"]),
    ("XTcap", 8.6, 8.6, 1, "timer", ["vss", "vss"]),
]
up = row(N_LEFT, N1Y, UP_LEFT, cn1, cn2)
up_left_right = max(right for _, right, _, _ in up.values())
up |= row(up_left_right + 0.4 + GAP, N1Y, UP_LVT, cn1, cn2)
up_lvt_right = max(right for _, right, _, _ in up.values())
up |= row(up_lvt_right + 0.4 + GAP, N1Y, UP_RIGHT, cn1, cn2)

NRIGHT = max(max(right for _, right, _, _ in part.values()) for part in (low, up)) + 1.2
implant("nsdm", low, [name for name, *_ in LOW_LVT + LOW], N2Y, N2H, 0.125)
implant("lvtn", low, [name for name, *_ in LOW_LVT], N2Y, N2H, 0.18)
implant("nsdm", up, [name for name, *_ in UP_LEFT + UP_LVT + UP_RIGHT], N1Y, N1H, 0.125)
implant("lvtn", up, [name for name, *_ in UP_LVT], N1Y, N1H, 0.18)

# PMOS group: sources on vbp, the Schmitt's PMOS, inverters, the well replica's sources

PX, PY = 0.0, 0.0
P_LEFT = PX + 1.2
cp0 = Channel(PY + 0.41, [], ["vdd", "s", "s2"])
P2Y = cp0.top + 0.5
P2H = 4.0
cp1 = Channel(P2Y + P2H + 0.6, ["vbp"], ["vdd", "out", "rail", "pre", "floor_drain", "floor", "ceiling", "ceiling_gate",
                                        "rail_ref", "timer", "hp", "hold", "vss", "pdb", "pdi", "pg"], strip=True)
P1Y = cp1.top + 0.5
P1H = 10.0
cp2 = Channel(P1Y + P1H + 0.6, ["rail_ref", "pg", "hold", "vbp", "ceiling", "timer", "pd", "pdb"], [])
PTOP = cp2.top + 0.3 + 0.41
assert PTOP + 1.2 <= NY, "the n-well must clear the NMOS ring"

# lower row: the well replica's two sources, side by side and in one orientation, as they must match
LOW_P = [
    ("XWsrc", 4.0, 16.0, 1, "vbp", ["vdd", "s"]),
    ("XWbal", 4.0, 16.0, 1, "vbp", ["vdd", "s2"]),
]
plow = row(P_LEFT, P2Y, LOW_P, cp0, cp1)
implant("psdm", plow, ["XWsrc", "XWbal"], P2Y, P2H, 0.125)
implant("lvtn", plow, ["XWsrc", "XWbal"], P2Y, P2H, 0.18)

# upper row
# XHp1 and XHp2 share their middle diffusion (hp)
UP_P = [
    ("XKs", 10.0, 0.5, 8, "rail_ref", ["out", "rail"] * 4 + ["out"]),
    ("XPsrc", 10.0, 1.0, 4, "pg", ["vdd", "pre"] * 2 + ["vdd"]),
    ("XFsw", 4.0, 0.5, 1, "hold", ["vdd", "floor_drain"]),
    ("XFr", 1.0, 4.0, 1, "vbp", ["vdd", "floor"]),
    ("XGr", 3.0, 1.0, 1, "vbp", ["vdd", "ceiling"]),
    ("XGd", 2.0, 1.0, 1, "ceiling", ["vdd", "ceiling"]),
    ("XGm", 4.0, 1.0, 1, "ceiling", ["vdd", "ceiling_gate"]),
    ("XKg", 2.0, 1.0, 1, "rail_ref", ["vdd", "rail_ref"]),
    ("XTsrc", 2.0, 1.0, 1, "vbp", ["vdd", "timer"]),
    ("XHp", 1.0, 0.5, 2, "timer", ["vdd", "hp", "hold"]),
    ("XHpf", 0.42, 0.5, 1, "hold", ["hp", "vss"]),
    ("XIp", 1.0, 0.5, 1, "pd", ["vdd", "pdb"]),
    ("XIp2", 1.0, 0.15, 1, "pdb", ["vdd", "pdi"]),
    ("XPs2", 0.42, 0.15, 1, "pdb", ["vdd", "pg"]),
]
pup = row(P_LEFT, P1Y, UP_P, cp1, cp2)
implant("psdm", pup, [name for name, *_ in UP_P], P1Y, P1H, 0.125)

WIDTH = max(NRIGHT, max(right for _, right, _, _ in pup.values()) + 1.2, max(right for _, right, _, _ in plow.values()) + 1.2)

ring(NX, NY, NX + WIDTH, NTOP, "p")
ring(PX, PY, PX + WIDTH, PTOP, "n")
for channel, kind in ((cn1, "p"), (cp1, "n")):
    tap_strip(0.41, WIDTH - 0.41, channel.strip, kind)

# supplies to the rings at both sides
for channel, net in ((cn0, "vss"), (cn1, "vss"), (cp0, "vdd"), (cp1, "vdd")):
    for x in (0.205, WIDTH - 0.205):
        via1(x, channel.y[net])
        channel.stubs[net].append(x)


# Risers between the channels, one met3 line a net; ports run on to the top edge
RISERS = {
    "o1": (5.0, [(cn0, "o1"), (cn1, "o1.g"), (cn1, "o1")]),
    "floor": (5.8, [(cn0, "floor"), (cn1, "floor"), (cn2, "floor"), (cp1, "floor")]),
    "pre": (10.0, [(cn1, "pre"), (cp1, "pre")]),
    "vbn": (12.0, [(cn1, "vbn")]),
    "rail_ref": (13.4, [(cn0, "rail_ref"), (cp1, "rail_ref"), (cp2, "rail_ref")]),
    "rep": (15.6, [(cn1, "rep"), (cn2, "rep")]),
    "rail": (17.2, [(cn0, "rail"), (cn1, "rail"), (cn2, "rail"), (cp1, "rail")]),
    "ceiling_gate": (19.8, [(cn0, "ceiling_gate"), (cn1, "ceiling_gate"), (cn2, "ceiling_gate"), (cp1, "ceiling_gate")]),
    "vbp": (23.4, [(cn0, "vbp"), (cp1, "vbp"), (cp2, "vbp")]),
    "pg": (24.4, [(cn0, "pg"), (cp1, "pg"), (cp2, "pg")]),
    "floor_drain": (26.0, [(cn1, "floor_drain"), (cp1, "floor_drain")]),
    "ceiling": (27.6, [(cn0, "ceiling"), (cp1, "ceiling"), (cp2, "ceiling")]),
    "vdd": (30.6, [(cn0, "vdd"), (cp1, "vdd")]),
    "out": (34.8, [(cn1, "out"), (cp1, "out")]),
    "timer": (36.2, [(cn0, "timer"), (cn1, "timer"), (cn2, "timer"), (cp1, "timer"), (cp2, "timer")]),
    "hold": (38.6, [(cn0, "hold"), (cn1, "hold"), (cn2, "hold"), (cp1, "hold"), (cp2, "hold")]),
    "vss": (40.4, [(cn0, "vss"), (cp1, "vss")]),
    "pd": (41.4, [(cn1, "pd"), (cn2, "pd"), (cp2, "pd")]),
    "pdb": (42.4, [(cn0, "pdb"), (cn1, "pdb"), (cp1, "pdb"), (cp2, "pdb")]),
    "pdi": (43.6, [(cn0, "pdi"), (cp1, "pdi")]),
}
PORTS = ["vbn", "vbp", "out", "pd", "pdb"]
for net, (x, stops) in RISERS.items():
    ys = []
    for channel, track in stops:
        via2(x, channel.y[track])
        channel.stubs[track].append(x)
        ys.append(channel.y[track])
    top = NTOP if net in PORTS else max(ys)
    rect("met3", x - 0.2, min(ys), x + 0.2, top)
    if net in PORTS:
        label("met3", net, x, NTOP - 0.2)
label("met3", "timer", RISERS["timer"][0], cn1.y["timer"])
label("met3", "hold", RISERS["hold"][0], cn1.y["hold"])

# Well replica: common-gate pair in wells of their own, capacitors beside them

# x, o1 and pdi leave the NMOS ring for the wells on risers beside it; x and o1 go on to the top edge
X_GAP, O1_GAP, PDI_GAP = WIDTH + 0.6, WIDTH + 1.4, WIDTH + 2.2
CAP_X = WIDTH + 3.8
WELL_Y = 46.0
WELL_W, WELL_H = 4.48, 13.12
DEVICE_Y = WELL_Y + 1.11
S_TRACK, X_TRACK, O1_TRACK, PDI_TRACK = DEVICE_Y + 1.5, DEVICE_Y + 4.0, DEVICE_Y + 6.5, DEVICE_Y + 11.15

# XWcg2 (s2, drain o1) on the left, XWcg (s, drain x) on the right; one shape, one orientation
wells = {}
for index, (source, drain) in enumerate((("s2", "o1"), ("s", "x"))):
    x0 = WIDTH + 3.0 + index * (WELL_W + 1.8)
    ring(x0, WELL_Y, x0 + WELL_W, WELL_Y + WELL_H, "n")
    columns, gates = transistor(x0 + 1.11, DEVICE_Y, 10.0, 0.5, 2)
    rect("psdm", x0 + 0.985, DEVICE_Y - 0.125, x0 + 3.495, DEVICE_Y + 10.125)
    for column in (columns[0], columns[2]):
        via1(column, S_TRACK)
    via1(columns[1], O1_TRACK if drain == "o1" else X_TRACK)
    via1(x0 + 0.205, S_TRACK)
    line(S_TRACK, [x0 + 0.205, columns[2]])
    bar = gate_bar(gates[0] - 0.25, gates[1] + 0.25, DEVICE_Y + 10.0, 1)
    drop(columns[1], bar, PDI_TRACK)
    wells[source] = (x0, columns)
line(X_TRACK, [X_GAP, wells["s"][1][1]])
line(O1_TRACK, [O1_GAP, wells["s2"][1][1]])
line(PDI_TRACK, [PDI_GAP, wells["s"][1][1]])
for x, channel, net, well_track, top in ((X_GAP, cn0, "x", X_TRACK, NTOP), (O1_GAP, cn1, "o1", O1_TRACK, NTOP),
                                         (PDI_GAP, cn0, "pdi", PDI_TRACK, PDI_TRACK)):
    channel.stubs[net].append(x)
    via2(x, channel.y[net])
    via2(x, well_track)
    rect("met3", x - 0.2, min(channel.y[net], well_track), x + 0.2, top)
label("met3", "x", X_GAP, NTOP - 0.2)
label("met3", "o1", O1_GAP, NTOP - 0.2)

# XWc (s over vdd) below XWc2 (s2 over vss), one size and orientation
CAP_S_Y, CAP_S2_Y = 0.5, 23.1
mim(CAP_X, CAP_S_Y, 21.0, 21.0)
mim(CAP_X, CAP_S2_Y, 21.0, 21.0)

# bottom plates on the rings' supply tracks
for channel, net in ((cp1, "vdd"), (cn0, "vss")):
    y = channel.y[net]
    channel.stubs[net].append(WIDTH + 0.3)
    via2(WIDTH + 0.3, y)
    rect("met3", WIDTH + 0.1, y - 0.2, CAP_X, y + 0.2)

# top plates: s and s2 from the sources' channel on met4, s2 straight up to its well, s round the right side
def stack(x, y, first=1):
    """Vias from metal first up to metal 4 on one spot, with metal 3 enough for its minimum area."""
    if first == 1:
        via1(x, y)
    via2(x, y)
    via3(x, y)
    rect("met3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


S_STACK, S2_STACK = WIDTH + 1.8, WIDTH + 0.8
for net, x in (("s", S_STACK), ("s2", S2_STACK)):
    cp0.stubs[net].append(x)
    stack(x, cp0.y[net], first=2)
rect("met4", S_STACK - 0.2, cp0.y["s"] - 0.3, CAP_X + 1.0, cp0.y["s"] + 0.3)
rect("met4", S2_STACK - 0.3, cp0.y["s2"] - 0.2, S2_STACK + 0.3, CAP_S2_Y + 10.3)
rect("met4", S2_STACK - 0.3, CAP_S2_Y + 9.7, CAP_X + 1.0, CAP_S2_Y + 10.3)
s2_well = wells["s2"][0]
stack(s2_well + 2.24, WELL_Y + 0.205)
rect("met4", s2_well + 1.94, CAP_S2_Y + 20.0, s2_well + 2.54, WELL_Y + 0.405)
s_well = wells["s"][0]
S_SIDE = CAP_X + 21.7
stack(s_well + 2.24, WELL_Y + 0.205)
rect("met4", CAP_X + 20.0, CAP_S_Y + 9.7, S_SIDE + 0.3, CAP_S_Y + 10.3)
rect("met4", S_SIDE - 0.3, CAP_S_Y + 9.7, S_SIDE + 0.3, WELL_Y + 0.505)
rect("met4", s_well + 1.94, WELL_Y - 0.095, S_SIDE + 0.3, WELL_Y + 0.505)

for channel in (cn0, cn1, cn2, cp0, cp1, cp2):
    channel.draw()

# Supplies
label("met1", "vdd", 0.2, PTOP / 2)
label("met1", "vss", 0.2, (NY + NTOP) / 2)

write(sys.argv[1])
