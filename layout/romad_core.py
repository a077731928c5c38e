"""romad_core layout, drawn shape by shape on the sky130 GDS layers. Usage: romad_core.py OUT.gds"""

import sys

from primitives import begin, cuts, drop, gate_bar, label, line, rect, resistor, resistor_implants, ring, riser, tap_bar, transistor, via1, via2, write

begin("romad_core")


# NMOS group: mirror, degeneration resistors, trim switches

NX, NY = 0.0, 0.0
NW = 46.36

# resistors, top to bottom: dummy, Rxa, Roa, Rob, Rxb, dummy
# common centroid, outer pair on x and inner pair on o1, dummies to even the etch at the ends
RES_X = NX + 14.29
res_y = [NY + 2.315 + 1.89 * i for i in range(6)]
for y in res_y:
    vss_head, signal_head = resistor(RES_X, y)
resistor_implants(RES_X, res_y[0], res_y[-1])
rect("met1", RES_X - 12.65, res_y[0] - 0.655, RES_X - 10.545, res_y[-1] + 0.655)
rect("met1", NX + 0.38, res_y[2], RES_X - 12.6, res_y[3])
for end in (0, 5):
    via1(signal_head, res_y[end])
    via1(vss_head, res_y[end])
    line(res_y[end], [vss_head, signal_head])

# mirror rows: dummy, Xa, Oa, Ob, Xb, dummy, twice, gate bars facing each other across a tap strip
# X O O X puts both pairs on one centroid; dummies keep the edge fingers matched
MIRROR_W, MIRROR_L, MIRROR_NF = 20.0, 1.5, 4
MY = NY + 14.0
MIRROR_GAP = 1.85
MIRROR_ROWS = [(MY, 1), (MY + MIRROR_W + MIRROR_GAP, -1)]
M_GATE = MY + MIRROR_W + MIRROR_GAP / 2
NH = MIRROR_ROWS[-1][0] + MIRROR_W + 1.01
ring(NX, NY, NX + NW, NY + NH, "p")

# tap strips under and between the rows: the ring alone leaves n-diff more than 15 um from a p-tap (LU.2)
for tap_y in (MY - 0.795, M_GATE):
    tap_bar(NX + 0.41, tap_y - 0.205, NX + NW - 0.41, tap_y + 0.205, "p")
    rect("li", NX + 0.08, tap_y - 0.125, NX + NW - 0.08, tap_y + 0.125)
    rect("met1", NX + 0.03, tap_y - 0.175, NX + NW - 0.03, tap_y + 0.175)
rect("psdm", RES_X - 12.79, res_y[-1] + 0.815, RES_X + 12.79, MY - 0.995)
X_RISER, O1_RISER = 39.20, 32.36
mirror_tracks = []
for y, side in MIRROR_ROWS:
    edge = y + MIRROR_W if side > 0 else y
    tracks = {"source": 2.0, "o1": 5.0, "x": 8.0}
    tracks = {net: y + offset if side > 0 else y + MIRROR_W - offset for net, offset in tracks.items()}
    mirror = {}
    x = NX + 1.6
    for name in ["dummy", "xa", "oa", "ob", "xb", "dummy"]:
        nf = 1 if name == "dummy" else MIRROR_NF
        columns, gates = transistor(x, y, MIRROR_W, MIRROR_L, nf)
        bar = gate_bar(gates[0] - MIRROR_L / 2, gates[-1] + MIRROR_L / 2, edge, side)
        mirror.setdefault(name, []).append((columns, gates, bar))
        x += nf * MIRROR_L + (nf + 1) * 0.42 + 0.4
    rect("nsdm", NX + 1.475, y - 0.125, x - 0.275, y + MIRROR_W + 0.125)
    rect("lvtn", NX + 1.42, y - 0.18, x - 0.22, y + MIRROR_W + 0.18)

    # dummies to vss
    for (columns, gates, bar), ring_x in zip(mirror["dummy"], (NX + 0.38, NX + NW - 0.38)):
        rect("met1", columns[0] - 0.16, y + MIRROR_W - 0.04 if side < 0 else y + 0.04, columns[-1] + 0.16, bar + side * 0.115)
        rect("met1", ring_x, tracks["o1"] - 0.2, columns[0 if ring_x < columns[0] else -1], tracks["o1"] + 0.2)

    # sources to their own track, drains to x and o1, gates to the middle
    for name in ["xa", "oa", "ob", "xb"]:
        (columns, gates, bar), = mirror[name]
        for column in columns[::2]:
            via1(column, tracks["source"])
        line(tracks["source"], [columns[0], columns[-1]])
        for column in columns[1::2]:
            via1(column, tracks["x" if name[0] == "x" else "o1"])
        via1(columns[1], bar)
        rect("met2", columns[1] - 0.16, bar, columns[1] + 0.16, M_GATE)
    line(tracks["x"], [mirror["xa"][0][0][1], X_RISER])
    line(tracks["o1"], [mirror["oa"][0][0][1], O1_RISER])
    mirror_tracks.append(tracks)
line(M_GATE, [mirror["xa"][0][0][1], X_RISER], 0.4)

# each device's two source tracks down to its resistor, on the first column, which both rows share
for name, y_res in zip(["xa", "oa", "ob", "xb"], [res_y[4], res_y[3], res_y[2], res_y[1]]):
    column = mirror[name][0][0][0]
    riser(column, y_res, mirror_tracks[1]["source"])
    via2(column, mirror_tracks[0]["source"])
    via1(signal_head, y_res)
    line(y_res, [column, signal_head])

# trim switches and the trim5 inverter's NMOS
# gate tracks below the switches, source/drain tracks above
GATE_TRACKS = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim5b"]
SD_TRACKS = ["trim5b", "vss", "tc", "x", "o1", "b0", "b1", "b2", "b3", "b4"]
gate_y = {net: NY + 0.9 + 0.55 * i for i, net in enumerate(GATE_TRACKS)}
sd_y = {net: NY + 6.0 + 0.55 * i for i, net in enumerate(SD_TRACKS)}
SWITCHES = [(["b0", "tc", "b1"], ["trim0", "trim1"]), (["b2", "tc", "b3"], ["trim2", "trim3"]),
            (["b4", "tc", "x"], ["trim4", "trim5"]), (["o1", "tc"], ["trim5b"]), (["trim5b", "vss"], ["trim5"])]
SY = NY + 4.9
taps = {}
x = NX + 31.0
for nets, gate_nets in SWITCHES:
    columns, gates = transistor(x, SY, 0.42, 0.15, len(gate_nets), 0.6)
    for column, net in zip(columns, nets):
        drop(column, SY + 0.38, sd_y[net])
        taps.setdefault(net, []).append(column)
    for gate, net in zip(gates, gate_nets):
        drop(gate, gate_bar(gate, gate, SY, -1), gate_y[net])
        taps.setdefault("g" + net, []).append(gate)
    x = columns[-1] + 0.3 + 0.6
rect("nsdm", NX + 30.875, SY - 0.125, x - 0.475, SY + 0.545)
via1(NX + NW - 0.205, sd_y["vss"])
taps["vss"].append(NX + NW - 0.205)

# PMOS group: tail and input pair

PX, PY = 0.0, NH + 0.6
PAIR_W = 9.375
PW, PH = NW, PAIR_W * 2 + 6.83
ring(PX, PY, PX + PW, PY + PH, "n")
ROW2, ROW1 = PY + 2.51, PY + PAIR_W + 3.72
tap_bar(PX + 0.41, ROW1 - 0.81, PX + PW - 0.41, ROW1 - 0.4, "n")
rect("li", PX + 0.08, ROW1 - 0.73, PX + PW - 0.08, ROW1 - 0.48)
rect("met1", PX + 0.03, ROW1 - 0.78, PX + PW - 0.03, ROW1 - 0.43)
MIDDLE = ROW1 - 0.605

# input pair rows: ABBA over BAAB, A on inp (drain o1) and B on inn (drain x)
# cross-coupled quad cancels linear gradients in both directions; dummies at both row ends
ROWS = [(ROW1, "ABBA", 1), (ROW2, "BAAB", -1)]
row_tracks, tail_bars = [], []
PAIR_X, DUMMY_LEFT, DUMMY_RIGHT = PX + 13.13, PX + 8.89, PX + 41.31
INP_RISER, INN_RISER, CS_RISER = 20.18, 27.02, 8.1
for y, order, side in ROWS:
    edge = y + PAIR_W if side > 0 else y
    tracks = {"o1": 0.2, "cs": 0.5, "x": 0.8} if side > 0 else {"x": 0.2, "cs": 0.5, "o1": 0.8}
    tracks = {net: round(y + share * PAIR_W, 2) for net, share in tracks.items()}
    gate_tracks = {"inn": edge + side * 0.95, "inp": edge + side * 1.55}
    columns, gates = transistor(PAIR_X, y, PAIR_W, 3, 8)
    for slot, kind in enumerate(order):
        bar = gate_bar(gates[2 * slot] - 1.5, gates[2 * slot + 1] + 1.5, edge, side)
        drop(columns[2 * slot + 1], bar, gate_tracks["inp" if kind == "A" else "inn"])
        via1(columns[2 * slot + 1], tracks["o1" if kind == "A" else "x"])
    for column in columns[::2]:
        via1(column, tracks["cs"])
    for net in ("inp", "inn"):
        line(gate_tracks[net], [columns[1], columns[7]], 0.4)
    line(tracks["o1"], [columns[1], columns[7]], 0.4)
    line(tracks["x"], [columns[1], X_RISER], 0.4)

    # dummies: gate, source and drain on vdd, legs down to the middle tap strip
    for dummy_x in (DUMMY_LEFT, DUMMY_RIGHT):
        dummy_columns, dummy_gates = transistor(dummy_x, y, PAIR_W, 3, 1)
        bar = gate_bar(dummy_gates[0] - 1.5, dummy_gates[0] + 1.5, edge, side)
        rect("met1", dummy_columns[0] - 0.16, bar - 0.115, dummy_columns[1] + 0.16, bar + 0.115)
        for column in dummy_columns:
            rect("met1", column - 0.16, bar, column + 0.16, MIDDLE)

    # tail half: 4 x W=7.5 beside each row, drains on cs, sources on vdd
    tail_y = edge - 7.5 if side > 0 else y
    tail_columns, tail_gates = transistor(PX + 1.21, tail_y, 7.5, 1, 4)
    tail_bar = gate_bar(tail_gates[0] - 0.5, tail_gates[-1] + 0.5, edge, side)
    for column in tail_columns[::2]:
        via1(column, tracks["cs"])
    for column in tail_columns[1::2]:
        rect("met1", column - 0.16, tail_y + 3.75, column + 0.16, MIDDLE)
    line(tracks["cs"], [tail_columns[0], columns[-1]], 0.4)
    rect("psdm", PX + 1.085, y - 0.125, DUMMY_RIGHT + 3.965, y + PAIR_W + 0.125)
    rect("lvtn", DUMMY_LEFT - 0.3, y - 0.18, DUMMY_RIGHT + 4.14, y + PAIR_W + 0.18)
    row_tracks.append(tracks | gate_tracks)
    tail_bars.append((tail_gates, tail_bar))

# joins between the rows, and the tail's gates to the vbp track
VBP_TRACK = ROW1 + PAIR_W + 2.15
(upper_gates, upper_bar), (lower_gates, lower_bar) = tail_bars
drop(upper_gates[0] + 0.55, upper_bar, VBP_TRACK)
via1(lower_gates[1], lower_bar)
riser(lower_gates[1], lower_bar, VBP_TRACK)
for net, riser_x in (("cs", CS_RISER), ("inp", INP_RISER), ("inn", INN_RISER)):
    riser(riser_x, row_tracks[1][net], row_tracks[0][net])
for net, riser_x in (("o1", O1_RISER), ("x", X_RISER)):
    riser(riser_x, sd_y[net], row_tracks[0][net])
    via2(riser_x, row_tracks[1][net])
    for tracks in mirror_tracks:
        via2(riser_x, tracks[net])
via2(X_RISER, M_GATE)

# Trim DAC: one character per unit site, bottom row last; d is a dummy unit with every terminal on vdd
# every bit is symmetric about the centre site, which holds b0; the dummies ring the array
TRIM_MAP = [
    "ddddddddddddd",
    "d43434243434d",
    "dd424101424dd",
    "d43434243434d",
    "ddddddddddddd",
]
UNIT_NET = {"0": "b0", "1": "b1", "2": "b2", "3": "b3", "4": "b4"}
TX, TY = NX + NW + 5.0, NY
PITCH, UNIT_W, UNIT_L, SDH, CHANNEL = 1.69, 0.86, 12.0, 0.42, 2.0
BIT_SPINE = {net: TX - 0.6 - 0.7 * i for i, net in enumerate(sorted(set(UNIT_NET.values())))}
VBP_SPINE = min(BIT_SPINE.values()) - 0.7
rows = TRIM_MAP[::-1]
columns = len(rows[0])
col_x = [TX + 1.41 + c * PITCH for c in range(columns)]
RIGHT = col_x[-1] + UNIT_W

# rows alternate so that two rows share a source strip and the next two face each other across a bit channel
spans, y = [], TY + 6.5
for r in range(len(rows)):
    if r % 2 == 0:
        spans.append(((y, y + SDH), (y + SDH, y + SDH + UNIT_L), (y + SDH + UNIT_L, y + 2 * SDH + UNIT_L)))
        y += 2 * SDH + UNIT_L
    else:
        spans.append(((y + UNIT_L, y + UNIT_L + SDH), (y, y + UNIT_L), spans[r - 1][2]))
        y += UNIT_L + SDH + CHANNEL
array_top = max(max(drain[1], source[1]) for drain, gate, source in spans)
ring(TX, TY, RIGHT + 1.41, array_top + 1.41, "n")
TRIM_RING_LEFT, TRIM_RING_RIGHT = TX + 0.08, RIGHT + 1.33
rect("psdm", col_x[0] - 0.125, spans[0][0][0] - 0.125, RIGHT + 0.125, array_top + 0.125)

for r in range(0, len(rows), 2):
    upper = r + 1 if r + 1 < len(rows) else r
    for x in col_x:
        rect("diff", x, spans[r][0][0], x + UNIT_W, max(spans[upper][0][1], spans[r][2][1]))

# source strips, tied to the ring at both ends
for source in sorted({span[2] for span in spans}):
    middle = (source[0] + source[1]) / 2
    for x in col_x:
        cuts("licon", x + 0.06, middle - 0.085, x + 0.8, middle + 0.085, 0.17, 0.17)
        cuts("mcon", x + 0.1, middle - 0.085, x + 0.76, middle + 0.085, 0.17, 0.19)
    rect("li", TRIM_RING_LEFT, middle - 0.085, TRIM_RING_RIGHT, middle + 0.085)
    rect("met1", TX + 0.03, middle - 0.145, RIGHT + 1.38, middle + 0.145)

# drains: units to the bit tracks of their channel, dummies to the ring in li
channels = {}
for r in range(1, len(rows), 2):
    low, high = spans[r][0][1], (spans[r + 1][0][0] if r + 1 < len(rows) else spans[r][0][1] + CHANNEL)
    nets = sorted({UNIT_NET[char] for row in rows[r:r + 2] for char in row if char != "d"})
    channels[r] = {net: (low + high) / 2 + 0.55 * (i - (len(nets) - 1) / 2) for i, net in enumerate(nets)}
bit_stubs = {}
for r, row in enumerate(rows):
    drain = spans[r][0]
    middle = (drain[0] + drain[1]) / 2
    for c, char in enumerate(row):
        x = col_x[c]
        cuts("licon", x + 0.06, middle - 0.085, x + 0.8, middle + 0.085, 0.17, 0.17)
        if char == "d":
            left = all(one == "d" for one in row[:c + 1])
            assert left or all(one == "d" for one in row[c:]), "a dummy unit must touch the ring along its row"
            rect("li", TRIM_RING_LEFT if left else x + 0.095, middle - 0.085, x + 0.765 if left else TRIM_RING_RIGHT, middle + 0.085)
            continue
        net, up = UNIT_NET[char], r % 2 == 1
        track = channels[r if up else r - 1][net]
        stub = x + UNIT_W / 2 + (-0.23 if up else 0.23)
        rect("li", x + 0.095, middle - 0.085, x + 0.765, middle + 0.085)
        rect("mcon", stub - 0.085, middle - 0.085, stub + 0.085, middle + 0.085)
        drop(stub, middle - 0.145 if up else middle + 0.145, track)
        bit_stubs.setdefault((track, net), []).append(stub)
for (track, net), stubs in bit_stubs.items():
    line(track, stubs + [BIT_SPINE[net]])
    via2(BIT_SPINE[net], track)

# gates: one poly band per run of like sites; a unit band is contacted in the gap beside it, a dummy band at the ring
vbp_lines = {}
for r, row in enumerate(rows):
    low, high = spans[r][1]
    middle = (low + high) / 2
    c = 0
    while c < columns:
        end = c
        while end + 1 < columns and (row[end + 1] == "d") == (row[c] == "d"):
            end += 1
        net = "vdd" if row[c] == "d" else "vbp"
        left, right, contacts = col_x[c] - 0.13, col_x[end] + UNIT_W + 0.13, []
        if c == 0 or net == "vbp":
            left = col_x[c] - (0.485 if c == 0 else 0.49)
            contacts.append(left + 0.08)
        if end == columns - 1 or net == "vbp":
            right = col_x[end] + UNIT_W + (0.485 if end == columns - 1 else 0.49)
            contacts.append(right - 0.25)
        rect("poly", left, low, right, high)
        for x in contacts:
            cuts("licon", x, middle - 0.5, x + 0.17, middle + 0.5, 0.17, 0.17)
            rect("npc", x - 0.1, middle - 0.6, x + 0.27, middle + 0.6)
            if net == "vdd":
                rect("li", TRIM_RING_LEFT if x < col_x[0] else x, middle - 0.58, x + 0.17 if x < col_x[0] else TRIM_RING_RIGHT, middle + 0.58)
                continue
            rect("li", x, middle - 0.58, x + 0.17, middle + 0.58)
            rect("mcon", x, middle - 0.485, x + 0.17, middle - 0.315)
            rect("met1", x + 0.085 - 0.16, middle - 0.545, x + 0.085 + 0.16, middle + 0.16)
            via1(x + 0.085, middle)
            vbp_lines.setdefault(middle, []).append(x + 0.085)
        c = end + 1
for middle, xs in vbp_lines.items():
    line(middle, xs + [VBP_SPINE], 0.4)
    via2(VBP_SPINE, middle)

# trim5 inverter PMOS, beside the switches
columns_inv, gates_inv = transistor(TX + 1.41, SY, 0.84, 0.15, 1, 0.6)
rect("psdm", TX + 1.285, SY - 0.125, TX + 2.885, SY + 0.965)
rect("met1", TX + 0.03, SY + 0.3, columns_inv[0], SY + 0.6)
drop(columns_inv[1], SY + 0.8, sd_y["trim5b"])
drop(gates_inv[0], gate_bar(gates_inv[0], gates_inv[0], SY, -1), gate_y["trim5"])
taps["trim5b"].append(columns_inv[1])
taps["gtrim5"].append(gates_inv[0])

# Wiring between the groups

TOP = max(array_top + 1.41, PY + PH)
line(VBP_TRACK, [upper_gates[0] + 0.55, lower_gates[1], VBP_SPINE], 0.4)
via2(VBP_SPINE, VBP_TRACK)
rect("met3", VBP_SPINE - 0.2, min(vbp_lines), VBP_SPINE + 0.2, TOP)
for net, x in BIT_SPINE.items():
    taps[net].append(x)
    via2(x, sd_y[net])
    rect("met3", x - 0.2, sd_y[net], x + 0.2, max(track for track, one in bit_stubs if one == net))
taps["x"].append(X_RISER)
taps["o1"].append(O1_RISER)
taps["gtrim5b"].append(taps["gtrim5b"][0] + 0.5)
taps["trim5b"].append(taps["gtrim5b"][-1])
riser(taps["gtrim5b"][-1], gate_y["trim5b"], sd_y["trim5b"])
for net in ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]:
    x = taps["g" + net][0] + 0.375
    via2(x, gate_y[net])
    rect("met3", x - 0.2, NY, x + 0.2, gate_y[net])
    label("met3", net, x, NY + 0.2)
    taps["g" + net].append(x)
for net in SD_TRACKS:
    line(sd_y[net], taps[net])
for net in GATE_TRACKS:
    line(gate_y[net], taps["g" + net])
rect("met1", PX + PW - 0.38, PY + 0.03, TX + 0.38, PY + 0.38)

# Ports and probed nets

for net, x in (("inp", INP_RISER), ("inn", INN_RISER)):
    rect("met3", x - 0.2, row_tracks[0][net], x + 0.2, TOP)
    label("met3", net, x, TOP - 0.2)
label("met3", "vbp", VBP_SPINE, TOP - 0.2)
rect("met3", 12.0, TOP - 2.0, 12.4, TOP)
label("met3", "vbn", 12.2, TOP - 0.2)
label("met3", "cs", CS_RISER, (row_tracks[0]["cs"] + row_tracks[1]["cs"]) / 2)
label("met3", "o1", O1_RISER, PY - 0.3)
label("met3", "x", X_RISER, PY - 0.3)
label("met1", "vdd", PX + 0.2, PY + PH / 2)
label("met1", "vss", NX + 0.2, NY + NH / 2)

write(sys.argv[1])
