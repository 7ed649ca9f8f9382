import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import LAYER, ROOT, Mos, device, label, rect, shapes, via, wire, write  # noqa: E402

# terminals rise on Metal3 columns to Metal4 tracks in the channel above their row, tracks of one
# net meet on a Metal5 riser, and the shared nets run on Metal5 spines left of the rows
PITCH = 0.8
GAP = 0.2

SPINES = ["VSS", "VDD", "IPZ", "VINR", "VREF", "ITC", "IFIX", "SHOUT", "V1", "NB", "NF", "CX",
          "hold_H", "hold_X", "hold_T"]
PORTS = ["IPZ", "VINR", "VREF", "ITC", "IFIX", "SHOUT", "VDD", "VSS"]


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def ceil(value, grid=0.01):
    return round(-(-round(value / grid, 6) // 1) * grid, 3)


def activ_bottom(cell):
    number, datatype = LAYER["activ"]
    return min(p.bounding_box()[0][1] for p in cell.polygons if (p.layer, p.datatype) == (number, datatype))


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.columns = []               # (net, x, y, channel)
        self.channels = []              # track keys and base y of each channel
        self.obstacles = []             # Metal5 that risers keep off

    # items: each returns its width and records (net, x, y, layer) terminals

    def mos(self, x, y, pcell, w, l, d, g, s, ng=1, tie=False):
        cell = self.cell
        cached = device(pcell, w=w, l=l, ng=ng)
        offset = activ_bottom(cached) - cached.bounding_box()[0][1]
        transistor = Mos(cell, x + 0.8, y - offset, pcell, w, l, ng)
        (bx0, by0), (bx1, by1) = transistor.reference.bounding_box()
        xs, xd = bx0 - 0.4, bx1 + 0.4

        # source bar out to the left column, drain bar out to the right one
        (sx0, sy0), (sx1, sy1) = transistor.s
        rect(cell, "metal1", xs - 0.2, sy0, sx0 + 0.1, sy1)
        (dx0, dy0), (dx1, dy1) = transistor.d
        rect(cell, "metal2", dx1 - 0.1, dy0, xd + 0.2, dy1)
        (gx0, gy0), (gx1, gy1) = transistor.g
        if float(w[:-1]) / ng < 0.3:
            # on a narrow finger the kit's drain pad comes within 0.18 um of the gate strap and
            # under the Metal1 area, so the pad and its via move down half the bar
            drain, middle = snap((dx0 + dx1) / 2, 0.005), (dy0 + dy1) / 2
            for layer, half in (("metal1", 0.145), ("via1", 0.095)):
                box = (drain - half, middle - half, drain + half, middle + half)
                for polygon in [p for p in cell.polygons if p.layer == LAYER[layer][0]]:
                    (px0, py0), (px1, py1) = polygon.bounding_box()
                    if all(abs(a - b) < 1e-6 for a, b in zip((px0, py0, px1, py1), box)):
                        cell.remove(polygon)
            rect(cell, "metal1", drain - 0.145, middle - 0.5, drain + 0.145, middle + 0.05)
            rect(cell, "via1", drain - 0.095, middle - 0.185, drain + 0.095, middle + 0.005)
        self.terminals.append((s, xs, (sy0 + sy1) / 2, "metal1"))
        self.terminals.append((d, xd, (dy0 + dy1) / 2, "metal2"))
        self.terminals.append((g, snap((gx0 + gx1) / 2), snap(gy1 + 0.1), "metal1"))
        if pcell == "pmos":
            self.wells.append((bx0, by0, bx1, by1))
        if tie:
            # a long device gets a tie under its source bar: an NWell tie for LU.a, a
            # substrate tie for LU.b
            assert (pcell, s) in (("pmos", "VDD"), ("nmos", "VSS"))
            (ax0, ay0), (ax1, _) = transistor.activ
            width = snap(ax1 - sx0 - 0.3)
            pcell_tie = "ntap1" if pcell == "pmos" else "ptap1"
            reference = gdstk.Reference(device(pcell_tie, w=f"{width}u", l="0.78u"))
            reference.origin = (sx0 - 0.08, sy0 - 0.96)
            self.cell.add(reference)
            rect(cell, "metal1", sx0, sy0 - 0.5, sx0 + 0.5, sy0)
            if pcell == "pmos":
                (tx0, ty0), (tx1, ty1) = reference.bounding_box()
                self.wells.append((tx0, ty0, tx1, ty1))
        self.top = max(self.top, by1, gy1 + 0.3)
        return xd + 0.4 - x

    def tap(self, x, y, net, height=0.78):
        pcell = "ntap1" if net == "VDD" else "ptap1"
        reference = gdstk.Reference(device(pcell, w="1u", l=f"{height}u"))
        reference.origin = (x + 0.4, y)
        self.cell.add(reference)
        self.terminals.append((net, x + 0.9, y + 0.39, "metal1"))
        if net == "VDD":
            (bx0, by0), (bx1, by1) = reference.bounding_box()
            self.wells.append((bx0, by0, bx1, by1))
        self.top = max(self.top, y + height + 0.3)
        return 1.8

    def res(self, x, y, pcell, l, a, b, bends, w=0.5):
        # segments on the 10 nm grid, so that the folded shapes stay on the drawing grid
        segment = snap((l - bends * (2 * w + 0.18)) / (bends + 1))
        reference = gdstk.Reference(device(pcell, w=f"{w}u", l=f"{segment}u", b=str(bends), ps="0.18u"))
        (bx0, _), (bx1, by1) = reference.bounding_box()
        reference.origin = (x + 0.2 - bx0, y)
        self.cell.add(reference)
        contacts = shapes(reference, "metal1")
        assert len(contacts) == 2 and abs(contacts[0][0][1] - contacts[1][0][1]) < 0.3, "odd bends only"
        for net, ((cx0, cy0), (cx1, cy1)) in zip((a, b), contacts):
            self.terminals.append((net, snap((cx0 + cx1) / 2), snap((cy0 + cy1) / 2), "metal1"))
        self.top = max(self.top, y + by1)
        return bx1 - bx0 + 0.4

    def mim(self, x, y, side, top, bottom):
        cell = self.cell
        reference = gdstk.Reference(device("cmim", w=f"{side}u", l=f"{side}u"))
        reference.origin = (x + 0.8, y + 0.9)
        cell.add(reference)
        (px0, py0), (px1, py1) = reference.bounding_box()
        terminal = py0 - 0.62

        # bottom plate: a Metal5 tab at its left end
        xb = px0 + 0.6
        rect(cell, "metal5", xb - 0.3, terminal, xb + 0.3, py0 + 0.1)
        self.terminals.append((bottom, xb, terminal, "metal5"))

        # top plate: a TopMetal1 strip down past the plate, then TopVia1 onto Metal5 outside it
        xt = (px0 + px1) / 2
        rect(cell, "topmetal1", xt - 0.82, terminal, xt + 0.82, py0 + 2.5)
        self.terminals.append((top, xt, terminal, "topmetal1"))
        self.obstacles.append((px0 - 0.3, terminal - 0.4, px1 + 0.3, py1))
        self.top = max(self.top, py1)
        return px1 + 0.2 - x

    # rows and channels

    def row(self, y, groups):
        """Places groups of items, (x, [(method, args), ...]), on a row, and opens its channel."""
        y = ceil(y)
        self.terminals = []
        self.wells = []
        self.top = y
        for x, items in groups:
            for method, *args in items:
                x = ceil(x + getattr(self, method)(x, y, *args) + GAP)

        # one well over each run of pmos and ntap
        runs = []
        for box in sorted(self.wells):
            if runs and box[0] - runs[-1][2] < 2.5:
                runs[-1] = (runs[-1][0], min(runs[-1][1], box[1]), max(runs[-1][2], box[2]), max(runs[-1][3], box[3]))
            else:
                runs.append(box)
        for x0, y0, x1, y1 in runs:
            rect(self.cell, "nwell", x0, min(y0, y - 0.31), x1, y1)

        channel = len(self.channels)
        keys = []
        for net, x, ty, layer in self.terminals:
            via(self.cell, layer, "metal3", x, ty)
            self.columns.append((net, x, ty, channel))
            if key(net) not in keys:
                keys.append(key(net))
        base = ceil(self.top + 1.0)
        self.channels.append((base, keys))
        return base + len(keys) * PITCH + 1.2

    def track(self, channel, net):
        base, keys = self.channels[channel]
        return base + keys.index(key(net)) * PITCH

    def finish(self, spine_x):
        cell = self.cell
        taps = defaultdict(list)
        for net, x, ty, channel in self.columns:
            y = self.track(channel, net)
            wire(cell, "metal3", x, ty, x, y)
            via(cell, "metal3", "metal4", x, y)
            taps[(channel, net)].append(x)

        # spines for the nets that leave their rows, risers for the rest
        nets = defaultdict(list)
        for channel, net in taps:
            nets[net].append(channel)
        risers = {}
        for index, net in enumerate(SPINES):
            risers[net] = spine_x - index * PITCH
        taken = [(x, None, None) for x in risers.values()]
        for net, channels in sorted(nets.items()):
            if net in risers or len(channels) < 2:
                continue
            low = min(self.track(c, net) for c in channels)
            high = max(self.track(c, net) for c in channels)
            for x in sorted(set(x for c in channels for x in taps[(c, net)])):
                if all(abs(x - other) >= PITCH or (y0 is not None and (high < y0 - 0.5 or low > y1 + 0.5))
                       for other, y0, y1 in taken) and \
                        all(x < ox0 - 0.3 or x > ox1 + 0.3 or high < oy0 - 0.3 or low > oy1 + 0.3
                            for ox0, oy0, ox1, oy1 in self.obstacles):
                    risers[net] = x
                    taken.append((x, low, high))
                    break
            else:
                raise RuntimeError(f"no riser for {net}")

        for (channel, net), xs in taps.items():
            y = self.track(channel, net)
            if net in risers:
                xs = xs + [risers[net]]
                via(cell, "metal4", "metal5", risers[net], y)
            if max(xs) > min(xs):
                wire(cell, "metal4", min(xs), y, max(xs), y)
        self.spans = {}
        for net, x in risers.items():
            ys = [self.track(c, net) for c in nets[net]]
            if net in SPINES:
                ys.append(-4.0)
            if len(ys) > 1:
                wire(cell, "metal5", x, min(ys), x, max(ys))
            self.spans[net] = (x, min(ys))
        for net in PORTS:
            x, y = self.spans[net]
            label(cell, "metal5", net, x - 0.1, y - 0.1, x + 0.1, y + 2.0)


def key(net):
    """Track key: the units of the gm row share their local tracks."""
    return net.split("@")[0]


# shaper_gm: the unit transconductor, on four rows

def gm_rows(name, inp, inn, out):
    local = {n: f"{n}@{name}" for n in ("D1", "S1", "S2", "G", "G2", "M")}
    d1, s1, s2, g, g2, m = (local[n] for n in ("D1", "S1", "S2", "G", "G2", "M"))
    # ties as tall as the tails, for LU.b
    tails = [("tap", "VSS", 15.2),
             ("mos", "nmos", "15.2u", "16u", s1, "NB", "VSS"),
             ("mos", "nmos", "15.2u", "16u", s2, "NB", "VSS"),
             ("tap", "VSS", 15.2)]
    triodes = [("tap", "VSS"),
               ("mos", "nmos", "4.2u", "20u", s1, g, m),
               ("mos", "nmos", "4.2u", "20u", s2, g, m),
               ("tap", "VSS")]
    # pair as a b b a
    pair = [("tap", "VSS"),
            ("mos", "nmos", "10u", "1u", g2, g2, m),
            ("mos", "nmos", "5u", "4u", d1, inp, s1),
            ("mos", "nmos", "10u", "4u", out, inn, s2, 2),
            ("mos", "nmos", "5u", "4u", d1, inp, s1),
            ("res", "rhigh", 120, g, g2, 9),
            ("tap", "VSS")]
    loads = [("tap", "VDD", 32),
             ("mos", "pmos", "32u", "10u", d1, d1, "VDD"),
             ("mos", "pmos", "32u", "10u", out, d1, "VDD"),
             ("tap", "VDD", 32),
             ("mos", "pmos", "0.9u", "4u", g, "ITC", "VDD")]
    return [tails, triodes, pair, loads]


UNITS = [("gmd1", "V1", "VREF", "IPZ"),
         ("gmi1", "V1", "VREF", "SHOUT"),
         ("gmi2", "V1", "VREF", "SHOUT"),
         ("gmf", "VREF", "SHOUT", "SHOUT"),
         ("gmi3", "V1", "VREF", "SHOUT"),
         ("gmi4", "V1", "VREF", "SHOUT"),
         ("gmi5", "V1", "VREF", "SHOUT"),
         ("gmd2", "V1", "VREF", "IPZ")]
UNIT_WIDTH = 50.0

# shaper_ota, with shaper_bias at its right
OTA = [("tap", "VSS")] + \
    [("mos", "nmos", "2u", "4u", "ota_T", "NF", "VSS")] * 5 + \
    [("tap", "VSS"),
     ("mos", "nmos", "10u", "2u", "ota_A", "IPZ", "ota_T"),
     ("mos", "nmos", "20u", "2u", "ota_B", "VINR", "ota_T", 2),
     ("mos", "nmos", "10u", "2u", "ota_A", "IPZ", "ota_T"),
     ("tap", "VDD", 24),
     ("mos", "pmos", "24u", "4u", "ota_A", "ota_A", "VDD"),
     ("mos", "pmos", "24u", "4u", "ota_B", "ota_A", "VDD"),
     ("mos", "pmos", "20u", "0.5u", "V1", "ota_B", "VDD", 2),
     ("tap", "VDD", 24),
     ("mos", "pmos", "2u", "4u", "ota_NR", "IFIX", "VDD"),
     # the sink's coupling cap beside the devices on b and g
     ("mim", 25.82, "ota_B", "ota_G"),
     ("tap", "VSS")] + \
    [("mos", "nmos", "2u", "0.5u", "V1", "ota_G", "VSS")] * 4 + \
    [("res", "rhigh", 520, "ota_G", "ota_NR", 19),
     ("mos", "nmos", "2u", "0.5u", "ota_NR", "ota_NR", "VSS"),
     ("tap", "VSS"),
     ("res", "rppd", 200, "ota_B", "ota_BZ", 7),
     ("mim", 31.62, "ota_BZ", "V1")]
BIAS = [("tap", "VDD", 8),
        ("mos", "pmos", "8u", "4u", "ITC", "ITC", "VDD"),
        ("mos", "pmos", "8u", "4u", "NB", "ITC", "VDD"),
        ("tap", "VDD", 8),
        ("mos", "pmos", "4u", "4u", "IFIX", "IFIX", "VDD"),
        ("mos", "pmos", "4u", "4u", "NF", "IFIX", "VDD"),
        ("tap", "VSS", 24),
        ("mos", "nmos", "24u", "16u", "NB", "NB", "VSS"),
        ("mos", "nmos", "2u", "4u", "NF", "NF", "VSS"),
        ("tap", "VSS")]

# shaper_holder: sense SHOUT, ref VREF, out IPZ, pf IFIX, nf NF
HOLDER = [("tap", "VSS"),
          ("mos", "nmos", "1.25u", "4u", "hold_NH", "hold_NH", "VSS"),
          ("mos", "nmos", "4u", "8u", "hold_D1", "SHOUT", "hold_TH"),
          ("mos", "nmos", "4u", "8u", "hold_X", "VREF", "hold_TH"),
          ("mos", "nmos", "0.5u", "40u", "hold_TH", "hold_NH", "VSS", 1, True),
          ("tap", "VSS"),
          ("mos", "nmos", "1.25u", "4u", "hold_TH", "hold_NH", "hold_TS"),
          ("mos", "nmos", "0.5u", "0.5u", "hold_TS", "hold_POR", "VSS"),
          ("mos", "nmos", "1.25u", "4u", "hold_H", "hold_NH", "VSS"),
          ("mos", "nmos", "1u", "32u", "IPZ", "NF", "VSS", 1, True),
          ("tap", "VSS"),
          ("mos", "nmos", "0.5u", "2u", "hold_POR", "hold_T", "VSS"),
          ("res", "rhigh", 52, "VDD", "hold_S", 3),
          ("tap", "VSS"),
          ("tap", "VDD"),
          ("mos", "pmos", "0.5u", "40u", "hold_NH", "IFIX", "VDD", 1, True),
          ("tap", "VDD"),
          ("mos", "pmos", "0.15u", "1u", "hold_TS", "hold_POR", "VDD"),
          ("mos", "pmos", "1u", "16u", "hold_D1", "hold_D1", "VDD"),
          ("tap", "VDD"),
          ("mos", "pmos", "1u", "16u", "hold_X", "hold_D1", "VDD"),
          ("mos", "pmos", "2u", "2u", "hold_H", "hold_X", "VDD"),
          ("tap", "VDD"),
          ("mos", "pmos", "40u", "10u", "VDD", "hold_H", "VDD", 4, True),
          ("mos", "pmos", "40u", "10u", "VDD", "hold_H", "VDD", 4, True),
          ("mos", "pmos", "40u", "10u", "VDD", "hold_H", "VDD", 4, True),
          ("tap", "VDD", 16),
          ("mos", "pmos", "16u", "2u", "IPZ", "hold_H", "hold_S"),
          ("tap", "VDD"),
          ("mos", "pmos", "0.15u", "40u", "hold_T", "IFIX", "VDD", 1, True),
          ("mos", "pmos", "0.5u", "2u", "hold_POR", "hold_T", "VDD"),
          ("tap", "VDD")]
HOLDER_CAPS = [("mim", 57.7, "hold_H", "hold_X")] * 4 + [("mim", 64, "hold_T", "VSS")]

# c2 and c_i with its gate capacitance and resistor
C2 = [("mim", 25.82, "V1", "IPZ")]
CI = [("mim", 36.5, "SHOUT", "CX")]
# ties as tall as the 10 um devices, for LU.b
CIG = ([("tap", "VSS", 10)] + [("mos", "nmos", "10u", "7u", "VSS", "CX", "VSS")] * 4) * 7 + \
    [("tap", "VSS", 10), ("res", "rhigh", 735, "VDD", "CX", 29), ("tap", "VSS")]


def main():
    layout = Layout("shaper")
    y = 0.0

    # gm row: d i i f i i i d
    for index in range(4):
        y = layout.row(y, [(unit * UNIT_WIDTH, gm_rows(*UNITS[unit])[index]) for unit in range(len(UNITS))])

    y = layout.row(y, [(0.0, OTA + BIAS)])
    y = layout.row(y, [(0.0, HOLDER)])
    y = layout.row(y, [(0.0, HOLDER_CAPS)])
    y = layout.row(y, [(0.0, C2 * 15)])
    y = layout.row(y, [(0.0, C2 * 14)])
    for count in (10, 10, 8):
        y = layout.row(y, [(0.0, CI * count)])
    y = layout.row(y, [(0.0, CIG)])

    layout.finish(-2.0)
    write(layout.cell, ROOT / "build" / "gds" / "shaper.gds")
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"shaper {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
