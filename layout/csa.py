import gdstk

from kit import ROOT, Mos, centre, device, label, place, rect, resistor, shapes, via, wire, write

GAP = 1.8      # between devices in a row
TRACK = 0.8    # track pitch in a channel
POWER = ("VDD", "VSS")
PORTS = ("IN", "OUT", "IPZ", "VINR", "IBCSA", "VDD", "VSS")

cell = gdstk.Cell("csa")
tracks = {}    # net -> [(y, x0, x1)] over all channels


class Narrow:
    """A single-finger transistor under 0.5 um wide, with its gate contact raised.

    Below about 0.3 um Mos leaves less than the Metal1 space between its gate strap and the
    drain's via pad, so here the drain is taken straight from its Metal1 strip and the gate
    bar sits 0.2 um higher.
    """

    def __init__(self, x, y, pcell, w, l):
        self.reference = place(cell, device(pcell, w=w, l=l, ng=1), x, y)
        source, drain = sorted(shapes(self.reference, "metal1"))
        activ = max(shapes(self.reference, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        (gx0, _), (gx1, top) = shapes(self.reference, "gatpoly")[0]
        (ax0, ay0), (ax1, ay1) = activ

        # source down to a bar
        bar = ay0 - 0.36
        rect(cell, "metal1", source[0][0], bar, source[1][0], source[1][1])
        self.s = ((source[0][0], bar - 0.3), (source[1][0], bar))
        rect(cell, "metal1", *self.s[0], *self.s[1])

        # drain on its own strip
        self.d = drain

        # gate bar and strap
        rect(cell, "gatpoly", gx0, top, gx1, top + 0.5)
        count = max(1, int((gx1 - gx0 - 0.14 + 0.2) / 0.36))
        start = (gx0 + gx1) / 2 - (count * 0.36 - 0.2) / 2
        for index in range(count):
            cx = start + index * 0.36
            rect(cell, "cont", cx, top + 0.27, cx + 0.16, top + 0.43)
        self.g = ((min(gx0, start - 0.05), top + 0.22), (max(gx1, start + count * 0.36 - 0.15), top + 0.48))
        rect(cell, "metal1", *self.g[0], *self.g[1])
        self.box = ((ax0, bar - 0.3), (ax1, top + 0.5))


def snap(value):
    return round(value / 0.005) * 0.005


def folded(pcell, w, l, bends, ps=0.18):
    """A folded resistor whose segments sit on the 5 nm grid, within 0.003 % of l."""
    segment = snap((l - bends * (2 * w + ps)) / (bends + 1))
    return resistor(pcell, w, segment * (bends + 1) + bends * (2 * w + ps), bends, ps)


# row items

def mos(pcell, w, l, drain, gate, source, ng=1):
    return ("mos", pcell, w, l, ng, drain, gate, source)


def res(pcell, w, l, bends, a, b):
    return ("res", pcell, w, l, bends, a, b)


def cap(side, top, bottom):
    return ("cap", side, top, bottom)


def tie(height):
    """A column of the row's own tap beside a device too tall for the strips to reach."""
    return ("tie", height)


def row(items, y, tap=None, over=False):
    """Places items left to right above a tap strip; returns their terminals and the row's top.

    Every row of transistors lies on a strip of ptap1 (or ntap1 in an NWell) so that no active
    area is more than 20 um from a tie (LU.a, LU.b); `over` adds a second strip above a tall row,
    and a `tie` item stands beside a device whose top is still too far from both.
    """
    terminals, references = [], []
    y = snap(y)
    if tap:
        net, height = ("VDD", 1.0) if tap == "ntap1" else ("VSS", 0.78)
        y_strip, y = y, y + height + 0.8
    x = 0.5
    top = y
    for item in items:
        kind = item[0]
        if kind == "mos":
            _, pcell, w, l, ng, drain, gate, source = item
            narrow = ng == 1 and float(w[:-1]) < 0.5
            placed = Narrow(x, y, pcell, w, l) if narrow else Mos(cell, x, y, pcell, w, l, ng)
            (bx0, _), (bx1, by1) = placed.box
            (gx0, gy0), (_, gy1) = placed.g
            (_, sy0), (sx1, sy1) = placed.s
            # gate tab to the left, source tab to the right
            rect(cell, "metal1", bx0 - 0.7, gy0, gx0, gy1)
            rect(cell, "metal1", sx1, sy0, bx1 + 0.7, sy1)
            terminals += [(gate, "metal1", bx0 - 0.5, (gy0 + gy1) / 2),
                          (drain, "metal1" if narrow else "metal2", *centre(placed.d)),
                          (source, "metal1", bx1 + 0.5, (sy0 + sy1) / 2)]
            references.append(placed.reference)
            right, top = bx1 + 0.7, max(top, by1, gy1 + 0.2)
        elif kind == "res":
            _, pcell, w, l, bends, a, b = item
            reference = place(cell, folded(pcell, w, l, bends), x, y)
            ends = sorted(shapes(reference, "metal1"))
            terminals += [(a, "metal1", *centre(ends[0])), (b, "metal1", *centre(ends[-1]))]
            references.append(reference)
            (_, _), (right, ry1) = reference.bounding_box()
            top = max(top, ry1)
        elif kind == "tie":
            _, length = item
            reference = place(cell, device(tap, w="1u", l=f"{length}u"), x, y)
            terminals.append((net, "metal1", *centre(shapes(reference, "metal1")[0])))
            references.append(reference)
            (_, _), (right, ty1) = reference.bounding_box()
            top = max(top, ty1)
        elif kind == "cap":
            _, side, top_net, bottom = item
            reference = place(cell, device("cmim", w=f"{side}u", l=f"{side}u"), x, y)
            (mx0, my0), (mx1, my1) = shapes(reference, "metal5")[0]
            (_, _), (_, ty1) = shapes(reference, "topmetal1")[0]
            middle = (mx0 + mx1) / 2
            # top plate up past the bottom plate and down to metal5
            landing = my1 + 0.62
            rect(cell, "topmetal1", middle - 3.82, ty1 - 1, middle - 2.18, landing)
            via(cell, "topmetal1", "metal5", middle - 3, landing)
            terminals += [(top_net, "metal5", middle - 3, landing), (bottom, "metal5", middle + 3, my1 - 0.2)]
            references.append(reference)
            right, top = mx1, max(top, landing + 0.82)
        x = snap(right + GAP)

    # tap strips, tied at the left end
    strips = [y_strip, snap(top + 0.6)] if over else [y_strip] if tap else []
    for level in strips:
        length = snap(x - GAP + 0.5 + 1.5)
        references.append(place(cell, device(tap, w=f"{length:.3f}u", l=f"{height}u"), -1.5, level))
        terminals.append((net, "metal1", -1.0, level + height / 2))
        top = max(top, level + height)
    if tap == "ntap1":
        boxes = [reference.bounding_box() for reference in references]
        rect(cell, "nwell", min(b[0][0] for b in boxes) - 0.3, min(b[0][1] for b in boxes) - 0.3,
             max(b[1][0] for b in boxes) + 0.3, max(b[1][1] for b in boxes) + 0.3)
    return terminals, top


def channel(terminals, bottom, order=()):
    """Tracks on Metal4 above a row, one a net; terminals climb on Metal3, or on Metal5 from a capacitor.

    Nets in `order` take the lowest tracks in that order, the others follow as they come.
    """
    bottom = snap(bottom)
    nets = list(dict.fromkeys([*order] + [net for net, *_ in terminals]))
    level = {net: bottom + 0.8 + index * TRACK for index, net in enumerate(nets)}
    extent = {}
    for net, layer, x, y in terminals:
        riser = "metal5" if layer == "metal5" else "metal3"
        if layer != riser:
            via(cell, layer, riser, x, y)
        wire(cell, riser, x, y, x, level[net])
        via(cell, riser, "metal4", x, level[net])
        low, high = extent.get(net, (x, x))
        extent[net] = (min(low, x), max(high, x))
    for net in nets:
        tracks.setdefault(net, []).append((level[net], *extent[net]))
    return bottom + 0.8 + len(nets) * TRACK + 0.4


def spines(special):
    """Joins each net's tracks by a Metal5 spine at the left, or at the x given in `special`."""
    shared = [net for net in tracks if len(tracks[net]) > 1 or net in PORTS]
    position = {}
    x = -2.0
    for net in sorted(shared, key=lambda n: (n not in POWER, n)):
        if net in special:
            continue
        width = 2.0 if net in POWER else 0.2
        x -= width / 2
        position[net] = (x, width)
        x -= width / 2 + 0.61
    position.update(special)
    for net, levels in tracks.items():
        spine = position.get(net)
        width = 0.4 if net in POWER else 0.2
        for level, x0, x1 in levels:
            if spine:
                x0, x1 = min(x0, spine[0]), max(x1, spine[0])
            wire(cell, "metal4", x0, level, x1, level, width)
            if spine:
                via(cell, "metal4", "metal5", spine[0], level, columns=4 if net in POWER else 1)
        if spine:
            ys = [level for level, *_ in levels] + list(spine[2:])
            wire(cell, "metal5", spine[0], min(ys), spine[0], max(ys), spine[1])
    return position


# sink resistors, then the sinks: 2 branch units below the output branch, 30 folding units,
# bias reference and fractions
units = [res("rppd", 0.5, 78, 3, "s2", "VSS") for _ in range(2)]
units += [res("rppd", 0.5, 78, 3, "s1", "VSS") for _ in range(30)]
units += [res("rppd", 0.5, 78, 3, "sb0", "VSS"), res("rppd", 0.5, 156, 7, "sf", "VSS"),
          res("rppd", 0.5, 156, 7, "ss", "VSS"), res("rppd", 0.5, 156, 7, "sp", "VSS"),
          res("rppd", 0.5, 312, 15, "spc", "VSS")]
terminals, top = row(units, 0)
top = channel(terminals, top)

sinks = [mos("nmos", "1u", "2u", "fold2", "nbf", "s2") for _ in range(2)]
sinks += [mos("nmos", "1u", "2u", "fold", "nbf", "s1") for _ in range(30)]
sinks += [mos("nmos", "1u", "2u", "IBCSA", "IBCSA", "sb0"), mos("nmos", "0.5u", "2u", "rf", "nbf", "sf"),
          mos("nmos", "0.5u", "2u", "s", "nbf", "ss"), mos("nmos", "0.5u", "2u", "pb", "nbf", "sp"),
          mos("nmos", "0.25u", "2u", "vpc", "nbf", "spc")]
terminals, top = row(sinks, top + 1, tap="ptap1")
top = channel(terminals, top)

# cascodes, mirror, output pmos, pmos bias, power-on bypass and start-up
terminals, top = row([
    mos("pmos", "10u", "0.5u", "d1", "vpc", "a1"),
    mos("pmos", "40u", "1u", "a1", "d1", "sp1", ng=4),
    res("rppd", 1, 38, 3, "sp1", "VDD"),
    res("rppd", 1, 38, 3, "sp2", "VDD"),
    mos("pmos", "40u", "1u", "a2", "d1", "sp2", ng=4),
    mos("pmos", "10u", "0.5u", "x", "vpc", "a2"),
    mos("pmos", "96u", "0.5u", "OUT", "x", "VDD", ng=12),
    mos("pmos", "0.85u", "2u", "nbo", "pb", "VDD"),
    mos("pmos", "6.03u", "0.5u", "rf", "VR", "VDD"),
    mos("pmos", "0.25u", "2u", "VR", "pb", "VDD"),
    mos("pmos", "6.3u", "0.5u", "rep", "rep", "VDD"),
    mos("pmos", "0.15u", "3u", "vg", "pb", "VDD"),
    mos("pmos", "2.5u", "2u", "pb", "pb", "VDD"),
    mos("pmos", "1u", "5u", "vpc", "vpc", "VDD"),
    mos("pmos", "1.25u", "2u", "vncd", "pb", "VDD"),
    mos("pmos", "0.15u", "40u", "T", "pb", "VDD"),
    mos("pmos", "0.5u", "2u", "POR", "T", "VDD"),
    mos("pmos", "0.5u", "0.5u", "PORB", "POR", "VDD"),
    mos("pmos", "1u", "0.5u", "VR", "PORB", "VINR"),
    mos("pmos", "1u", "0.5u", "IBCSA", "PORB", "nbf"),
    mos("pmos", "1u", "0.5u", "vncd", "PORB", "vnc"),
    mos("pmos", "0.5u", "0.5u", "GB", "PORB", "VDD"),
    mos("pmos", "0.15u", "3u", "vg", "pb", "GB"),
    mos("pmos", "0.25u", "2u", "h", "pb", "VDD"),
    mos("pmos", "1u", "2u", "hs", "pb", "VDD")], top + 3, tap="ntap1")
top = channel(terminals, top)

# nmos cascodes, output stage with xcab, xrab, xrz and xcc, reset gate, bias diodes, bypass
# switches, start-up
# the output stage's networks sit beside its sink, so that x, xn and z stay in this channel
# and the one below
terminals, top = row([
    mos("nmos", "10u", "1u", "d1", "vnc", "fold"),
    tie(20),
    mos("nmos", "20u", "2u", "x", "vnc", "fold2"),
    mos("nmos", "2u", "0.5u", "h", "x", "VSS"),
    cap(36.5, "x", "xn"),
    mos("nmos", "12u", "0.5u", "OUT", "xn", "VSS", ng=2),
    mos("nmos", "1u", "0.5u", "nbo", "nbo", "VSS"),
    res("rhigh", 0.5, 676, 17, "nbo", "xn"),
    res("rppd", 1, 20, 1, "x", "z"),
    cap(40.8, "z", "OUT"),
    mos("nmos", "30u", "1u", "vg", "vg", "s"),
    tie(30),
    mos("nmos", "0.25u", "1u", "VR", "vncd", "rf"),
    mos("nmos", "0.22u", "8u", "vncd", "vncd", "VSS"),
    mos("nmos", "0.5u", "2u", "POR", "T", "VSS"),
    mos("nmos", "0.5u", "0.5u", "PORB", "POR", "VSS"),
    mos("nmos", "1u", "0.5u", "VR", "POR", "VINR"),
    mos("nmos", "1u", "0.5u", "IBCSA", "POR", "nbf"),
    mos("nmos", "1u", "0.5u", "vncd", "POR", "vnc"),
    mos("nmos", "0.5u", "2u", "hs", "h", "IN")], top + 3, tap="ptap1", over=True)
# IN on the lowest track, clear of the start-up and bias tracks
top = channel(terminals, top, order=("IN",))

# dc path, then the input device between its dummies
# xmdc sits at the left end, so that OUT's track stops short of the fingers, and fold and VDD
# lie between the IN and OUT tracks
fingers = [mos("pmos", "20u", "0.5u", "fold", "IN", "VDD", ng=2) for _ in range(20)]
dummy = mos("pmos", "20u", "0.5u", "fold", "VDD", "VDD", ng=2)
terminals, top = row([mos("pmos", "0.15u", "20u", "IN", "IN", "OUT"), dummy] + fingers + [dummy], top + 3, tap="ntap1")
top = channel(terminals, top, order=("IN", "fold", "VDD", "OUT"))

# mf in the centre of its 80 copies
for index in range(9):
    units = [mos("nmos", "6u", "10u", "IN" if (index, column) == (4, 4) else "IPZ", "vg", "OUT") for column in range(9)]
    terminals, top = row(units, top + 1, tap="ptap1")
    top = channel(terminals, top)
    if index == 4:
        # mf's gate riser is 0.5 um left of its 10.68 um of active area
        mf_column = [x for net, _, x, _ in terminals if net == "vg"][4] + 0.5 + 10.68 / 2

# cf in the centre of the 80 cz units
unit = device("cmim", w="11.5u", l="11.5u")
side = 12.7
pitch_x, pitch_y = side + 7.6, side + 0.4
x0, y0 = 0.0, snap(top + 2.0)
inset = 0.68


def plate(r, c):
    """The top plate (TopMetal1) of the unit in row r, column c."""
    x, y = x0 + c * pitch_x + inset, y0 + r * pitch_y + inset
    return x, y, x + side - 2 * inset, y + side - 2 * inset


for r in range(9):
    for c in range(9):
        place(cell, unit, x0 + c * pitch_x, y0 + r * pitch_y)

# bottom plates joined on metal5, except under the IN wire
for r in range(9):
    for c in range(9):
        mx, my = x0 + c * pitch_x, y0 + r * pitch_y
        if c < 8 and not (c == 3 and r <= 4):
            rect(cell, "metal5", mx + side - 0.5, my + side / 2 - 1, mx + pitch_x + 0.5, my + side / 2 + 1)
        if r < 8:
            rect(cell, "metal5", mx + side / 2 - 1, my + side - 0.5, mx + side / 2 + 1, my + pitch_y + 0.5)

# top plates: columns up to a bus, the units below cf across to column 5
x_in = x0 + 3 * pitch_x + side + (pitch_x - side) / 2
_, _, _, plate_top = plate(8, 8)
bus = plate_top + 1.64 + 0.82
for c in range(9):
    for r in range(9):
        px0, py0, px1, py1 = plate(r, c)
        level = (py0 + py1) / 2
        if c == 4 and r < 4:
            rect(cell, "topmetal1", px1 - 0.5, level - 2, plate(r, 5)[0] + 0.5, level + 2)
        elif (r, c) != (4, 4):
            above = plate(r + 1, c)[1] if r < 8 else bus
            rect(cell, "topmetal1", (px0 + px1) / 2 - 2, py1 - 0.5, (px0 + px1) / 2 + 2, above + 0.5)
rect(cell, "topmetal1", x0, bus - 0.82, x0 + 8 * pitch_x + side, bus + 0.82)
via(cell, "topmetal1", "metal5", x0 + 1.0, bus)

# IN from cf left into the gap before column 4, then down on TopMetal1 past row 0
px0, py0, px1, py1 = plate(4, 4)
rect(cell, "topmetal1", x_in - 0.82, (py0 + py1) / 2 - 2, px0 + 0.5, (py0 + py1) / 2 + 2)
landing = y0 - 0.8
rect(cell, "topmetal1", x_in - 0.82, landing, x_in + 0.82, (py0 + py1) / 2 + 2)
via(cell, "topmetal1", "metal5", x_in, landing)

# IN then runs down over the middle of mf's column, clear of the copies' drain and source risers
x_down = snap(mf_column)
wire(cell, "metal5", x_down, landing, x_in, landing)

terminals = [("IPZ", "metal5", x0 + 1.0, bus), ("OUT", "metal5", x0 + side - 1.0, y0 + 8 * pitch_y + side - 0.2)]
top = channel(terminals, bus + 0.82)

# long resistors, with the two smallest capacitors
terminals, top = row([
    res("rhigh", 0.5, 2028, 53, "IBCSA", "nbf"),
    res("rhigh", 0.5, 2028, 53, "VR", "VINR"),
    res("rhigh", 0.5, 2028, 53, "vncd", "vnc"),
    res("rhigh", 1, 36, 1, "rep", "s"),
    cap(25.8, "IBCSA", "VSS"),
    cap(18, "vpc", "VDD")], top + 2)
top = channel(terminals, top)

# filter and bias capacitors
nbf, vinr, vnc = (cap(57.5, "nbf", "VSS"), cap(40.8, "VINR", "VSS"), cap(40.8, "vnc", "VSS"))
for caps in ([nbf] * 3,
             [nbf, vinr, vinr, cap(32, "T", "VSS")],
             [vinr, vinr, vnc, vnc],
             [vnc, vnc, cap(25.8, "VR", "VSS"), cap(26, "pb", "VDD")]):
    terminals, top = row(caps, top + 1.5)
    top = channel(terminals, top)

# spines, IN through the arrays at its own x
position = spines({"IN": (x_down, 0.2, landing)})

# ports on the spines
for net in PORTS:
    x, width = position[net][:2]
    y = max(level for level, *_ in tracks[net])
    label(cell, "metal5", net, x - max(width, 0.4) / 2, y - 1, x + max(width, 0.4) / 2, y + 1)

write(cell, ROOT / "build" / "gds" / "csa.gds")
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"csa: {x1 - x0:.1f} x {y1 - y0:.1f} um")
