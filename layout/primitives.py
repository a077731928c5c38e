"""Layer numbers of the sky130 GDS and the drawing primitives that the block scripts share.

A script calls begin(CELL), draws with the functions below in um, and ends with write(PATH).
Placement and wiring stay in each script.
"""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "rpm": (86, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

_layout = None
_top = None
_index = {}


def begin(name):
    """A new layout in nm with one top cell."""
    global _layout, _top, _index
    _layout = db.Layout()
    _layout.dbu = 0.001
    _top = _layout.create_cell(name)
    specs = LAYERS | {f"{layer}.label": spec for layer, spec in LABELS.items()}
    _index = {layer: _layout.layer(*spec) for layer, spec in specs.items()}
    return _top


def write(path):
    _layout.write(path)


def nm(value):
    """um to the 5 nm grid."""
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    _top.shapes(_index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(layer, text, x, y):
    _top.shapes(_index[layer + ".label"]).insert(db.Text(text, nm(x), nm(y)))


def cuts(layer, x1, y1, x2, y2, size, space):
    """As many square cuts as fit inside the box, centred."""
    pitch = size + space
    nx, ny = (max(1, int((high - low - size) / pitch + 1e-6) + 1) for low, high in ((x1, x2), (y1, y2)))
    x0 = x1 + int((x2 - x1 - (nx - 1) * pitch - size) / 2 / 0.005 + 1e-6) * 0.005
    y0 = y1 + int((y2 - y1 - (ny - 1) * pitch - size) / 2 / 0.005 + 1e-6) * 0.005
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def frame(x1, y1, x2, y2, width):
    return [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]


# Vias and wires

def via1(x, y):
    rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def line(y, xs, width=0.37):
    """A metal 2 track at y from the leftmost to the rightmost x."""
    rect("met2", min(xs) - 0.2, y - width / 2, max(xs) + 0.2, y + width / 2)


def drop(x, y_from, y_to):
    """A metal 1 stub from a strap or gate bar to a metal 2 track."""
    rect("met1", x - 0.16, y_from, x + 0.16, y_to + (0.16 if y_to > y_from else -0.16))
    via1(x, y_to)


def riser(x, y_from, y_to):
    """A metal 3 line between two metal 2 tracks."""
    via2(x, y_from)
    via2(x, y_to)
    rect("met3", x - 0.2, y_from, x + 0.2, y_to)


# Devices

def strap(x, y1, y2):
    """Contacts from a source or drain strip up to a metal 1 strap."""
    cuts("licon", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06, 0.17, 0.17)
    rect("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)
    cuts("mcon", x - 0.085, y1 + 0.1, x + 0.085, y2 - 0.1, 0.17, 0.19)
    rect("met1", x - 0.16, y1 + 0.04, x + 0.16, y2 - 0.04)


def transistor(x, y, w, l, nf, sd=0.42, short=(), span=None):
    """nf gates of length l across a diffusion of width w; returns the source/drain and gate centres.

    The columns whose indices are in short are contacted only over span (y1, y2), which keeps their
    straps' fringe off the gates."""
    rect("diff", x, y, x + nf * l + (nf + 1) * sd, y + w)
    columns = [x + sd / 2 + i * (l + sd) for i in range(nf + 1)]
    gates = [x + sd + l / 2 + i * (l + sd) for i in range(nf)]
    for gate in gates:
        rect("poly", gate - l / 2, y - 0.22, gate + l / 2, y + w + 0.22)
    for index, column in enumerate(columns):
        strap(column, *(span if index in short else (y, y + w)))
    return columns, gates


def gate_bar(x1, x2, edge, side):
    """A contacted poly bar joining gate ends beyond a diffusion edge; returns its centre height."""
    if x2 - x1 < 0.37:
        x1, x2 = (x1 + x2) / 2 - 0.185, (x1 + x2) / 2 + 0.185
    y = edge + 0.22 if side > 0 else edge - 0.55
    rect("poly", x1, y, x2, y + 0.33)
    cuts("licon", x1 + 0.08, y + 0.08, x2 - 0.08, y + 0.25, 0.17, 0.17)
    rect("npc", x1 - 0.02, y - 0.02, x2 + 0.02, y + 0.35)
    rect("li", x1, y + 0.08, x2, y + 0.25)
    cuts("mcon", x1 + 0.1, y + 0.08, x2 - 0.1, y + 0.25, 0.17, 0.19)
    rect("met1", x1 + 0.04, y + 0.05, x2 - 0.04, y + 0.28)
    return y + 0.165


def tap_bar(x1, y1, x2, y2, kind, clear=0.0):
    """Tap strip with contacts up to metal 1; clear keeps the contacts off the ends of a vertical strip."""
    rect("tap", x1, y1, x2, y2)
    rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12 + clear, x2 - 0.12, y2 - 0.12 - clear, 0.17, 0.17)
    cuts("mcon", x1 + 0.12, y1 + 0.12 + clear, x2 - 0.12, y2 - 0.12 - clear, 0.17, 0.19)
    if x2 - x1 > y2 - y1:
        rect("li", x1, y1 + 0.08, x2, y2 - 0.08)
    else:
        rect("li", x1 + 0.08, y1, x2 - 0.08, y2)
    rect("met1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def ring(x1, y1, x2, y2, kind):
    """Guard ring of width 0.41 inside the box; an n ring brings its n-well."""
    tap_bar(x1, y1, x2, y1 + 0.41, kind)
    tap_bar(x1, y2 - 0.41, x2, y2, kind)
    tap_bar(x1, y1 + 0.41, x1 + 0.41, y2 - 0.41, kind, 0.2)
    tap_bar(x2 - 0.41, y1 + 0.41, x2, y2 - 0.41, kind, 0.2)
    for box in frame(x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08, 0.25):
        rect("li", *box)
    for box in frame(x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03, 0.35):
        rect("met1", *box)
    if kind == "n":
        rect("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def resistor(xc, yc, length=21.2):
    """res_high_po_1p41 of the given length between its heads, lying along x; returns the two head centres.

    Its implants are drawn over the whole row by resistor_implants."""
    half = length / 2
    rect("poly", xc - half - 2.08, yc - 0.705, xc + half + 2.08, yc + 0.705)
    rect("polyres", xc - half, yc - 0.705, xc + half, yc + 0.705)
    rect("npc", xc - half - 2.175, yc - 0.8, xc + half + 2.175, yc + 0.8)
    for side in (-1, 1):
        for offset in (-0.355, 0.355):
            rect("licon", xc + side * half, yc + offset - 0.095, xc + side * (half + 2.0), yc + offset + 0.095)
        rect("li", xc + side * (half - 0.08), yc - 0.705, xc + side * (half + 2.08), yc + 0.705)
        cuts("mcon", min(xc + side * half, xc + side * (half + 2.0)), yc - 0.625,
             max(xc + side * half, xc + side * (half + 2.0)), yc + 0.625, 0.17, 0.19)
        rect("met1", xc + side * (half - 0.055), yc - 0.655, xc + side * (half + 2.05), yc + 0.655)
    return xc - half - 1.0, xc + half + 1.0


def resistor_implants(xc, y_low, y_high, length=21.2):
    """rpm and psdm over a row of resistors centred at xc, from the lowest to the highest centre."""
    half = length / 2
    rect("rpm", xc - half - 2.28, y_low - 0.905, xc + half + 2.28, y_high + 0.905)
    rect("psdm", xc - half - 2.19, y_low - 0.815, xc + half + 2.19, y_high + 0.815)


def mim(x, y, w, l, pitch=5.0):
    """cap_mim_m3_1 of w by l um at (x, y): capm over a metal 3 bottom plate, the top plate on metal 4 through via3.

    The bottom plate reaches 0.14 past capm; wire it beyond that. No metal 2 or via2 under it.
    The top plate is taken up by via3 columns under metal 4 strips about pitch apart, joined along
    the upper edge. Magic counts metal 4 over metal 3 inside capm as wiring in parallel with the
    capacitor (84 aF/um2), so a plate covered in metal 4 reads about 4% high."""
    rect("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    rect("capm", x, y, x + w, y + l)
    count = max(2, int((w - 0.7) / pitch) + 1)
    step = (w - 0.7) / (count - 1)
    for index in range(count):
        middle = x + 0.35 + index * step
        cuts("via3", middle - 0.1, y + 0.2, middle + 0.1, y + l - 0.2, 0.2, 0.2)
        rect("met4", middle - 0.25, y + 0.1, middle + 0.25, y + l - 0.1)
    rect("met4", x + 0.1, y + l - 0.6, x + w - 0.1, y + l - 0.1)
