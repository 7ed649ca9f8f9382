import math

import gdstk

from kit import Mos, device, label, place, rect, resistor, shapes, via, wire

# riser and track pitch: a 0.4 um via pad, 0.21 um of space
PITCH = 0.61


class Block:
    """Rows of devices whose terminals rise on Metal3 to one Metal4 track a net over the row.

    Nets that leave a row, and every port, run on a Metal5 trunk at the left edge. A None among
    the trunks leaves its place empty, to part a quiet trunk from a switching one.
    """

    def __init__(self, name, trunks):
        self.cell = gdstk.Cell(name)
        self.trunks = {net: 0.4 + index * PITCH for index, net in enumerate(trunks) if net}
        self.trunk_ys = {net: [] for net in self.trunks}
        self.left = 0.4 + len(trunks) * PITCH + 0.6
        self.y = 0.0
        self.rows = []

    def row(self, well=False):
        # an NWell wider than 3 um grows nBuLay 1 um inside its edge, and an ntap1's own nBuLay
        # must lie wholly in it (NBL.a), so pmos rows keep 1.3 um of NWell around everything
        margin = 1.3 if well else 0.0
        return Row(self, self.left, self.y + margin, margin)

    def finish(self):
        rows = {}
        for row in self.rows:
            for net in row.track:
                rows.setdefault(net, []).append(row)
        missing = [net for net, found in rows.items() if len(found) > 1 and net not in self.trunks]
        if missing:
            raise ValueError(f"nets in several rows without a trunk: {' '.join(missing)}")
        for net, x in self.trunks.items():
            ys = self.trunk_ys[net]
            if not ys:
                raise ValueError(f"trunk {net} reaches no row")
            wire(self.cell, "metal5", x, min(ys), x, max(ys) + 0.6)
            label(self.cell, "metal5", net, x - 0.1, max(ys) + 0.2, x + 0.1, max(ys) + 0.7)


class Row:
    def __init__(self, block, x, y, margin):
        self.block, self.cell = block, block.cell
        self.x, self.y, self.margin = x, y, margin
        self.base = y  # foot of the devices, raised by a tap strip
        self.strip_net = self.strip_x0 = self.strip_x1 = None
        self.top = y
        self.points = []  # (net, x, y) feet of Metal3 risers
        self.plates = []  # (net, kind, x, reach) MIM plates fed straight from a track
        self.wells = []  # (net, x0, y0, x1, y1)

    def space(self, distance):
        self.x += distance

    def mos(self, pcell, w, l, d, g, s, ng=1, well="VDD"):
        cell = device(pcell, w=w, l=l, ng=ng)
        (bx0, by0), _ = cell.bounding_box()
        (ax0, ay0), _ = max(shapes(cell, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        m = Mos(self.cell, self.x + 0.6 - (ax0 - bx0), self.base + 0.8 - (ay0 - by0), pcell, w, l, ng)
        (ax0, ay0), (ax1, ay1) = m.activ
        metal1_top = max(box[1][1] for box in shapes(m.reference, "metal1"))

        # narrow drains need more Metal1 for its minimum area
        if ay1 - ay0 < 0.45:
            strips = sorted(shapes(m.reference, "metal1"), key=lambda box: box[0][0])[1::2]
            for (x0, _), (x1, y1) in strips:
                middle = (x0 + x1) / 2
                rect(self.cell, "metal1", middle - 0.145, ay0 - 0.16, middle + 0.145, y1)

        # source, left of the device
        (sx0, sy0), (_, sy1) = m.s
        xs = ax0 - 0.38
        rect(self.cell, "metal1", xs - 0.2, sy0, sx0, sy1)
        via(self.cell, "metal1", "metal3", xs, (sy0 + sy1) / 2)
        self.points.append((s, xs, (sy0 + sy1) / 2))

        # drain, right of the device
        (dx0, dy0), (_, dy1) = m.d
        xd = ax1 + 0.45
        rect(self.cell, "metal2", dx0, dy0, xd + 0.2, dy1)
        via(self.cell, "metal2", "metal3", xd, (dy0 + dy1) / 2)
        self.points.append((d, xd, (dy0 + dy1) / 2))

        # gate, above its strap and clear of the drain bar
        (gx0, gy0), (gx1, gy1) = m.g
        xg = (gx0 + gx1) / 2
        yg = max(gy1 - 0.03, metal1_top + 0.38, dy1 + 0.41)
        rect(self.cell, "metal1", xg - 0.2, gy0, xg + 0.2, yg)
        via(self.cell, "metal1", "metal3", xg, yg)
        self.points.append((g, xg, yg))

        if pcell == "pmos":
            (nx0, ny0), (nx1, ny1) = m.reference.bounding_box()
            self.wells.append((well, nx0, ny0, nx1, ny1))
        self.top = max(self.top, yg + 0.2)
        self.x = ax1 + 0.9
        return m

    def narrow(self, pcell, w, l, d, g, s):
        """A one-finger device narrower than its contacts' dogbones.

        Mos would lay its gate strap 0.15 um from the dogbones' Metal1, so the gate is contacted
        on a poly head above them, and source and drain leave on Metal1 to the sides.
        """
        reference = place(self.cell, device(pcell, w=w, l=l, ng=1), self.x + 0.6, self.base + 0.8)
        strips = sorted(shapes(reference, "metal1"), key=lambda box: box[0][0])
        (px0, _), (px1, py1) = shapes(reference, "gatpoly")[0]
        (sx0, sy0), (sx1, sy1) = strips[0]
        (dx0, dy0), (dx1, dy1) = strips[-1]

        # gate head 0.27 um over the strips
        xg = (px0 + px1) / 2
        yg = max(sy1, dy1) + 0.47
        rect(self.cell, "gatpoly", px0, py1, px1, yg)
        rect(self.cell, "gatpoly", xg - 0.15, yg - 0.15, xg + 0.15, yg + 0.15)
        rect(self.cell, "cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08)
        via(self.cell, "metal1", "metal3", xg, yg)
        self.points.append((g, xg, yg))

        xs, xd = sx0 - 0.45, dx1 + 0.45
        rect(self.cell, "metal1", xs - 0.2, sy0, sx1, sy1)
        via(self.cell, "metal1", "metal3", xs, (sy0 + sy1) / 2)
        self.points.append((s, xs, (sy0 + sy1) / 2))
        rect(self.cell, "metal1", dx0, dy0, xd + 0.2, dy1)
        via(self.cell, "metal1", "metal3", xd, (dy0 + dy1) / 2)
        self.points.append((d, xd, (dy0 + dy1) / 2))

        self.top = max(self.top, yg + 0.2)
        self.x = reference.bounding_box()[1][0] + 0.9

    def strip(self, net):
        """A tap strip under the row, which keeps every device within the latch-up distance.

        It lifts the devices by 1.4 um to make room, so it must come first in the row.
        """
        if self.points:
            raise ValueError("a tap strip must be started before the row's devices")
        self.base = self.y + 1.4
        self.strip_net, self.strip_x0, self.strip_x1 = net, self.x, None
        x, y = self.x + 0.5, self.base + 0.8 - 1.4
        via(self.cell, "metal1", "metal3", x, y)
        self.points.append((net, x, y))
        self.x += 1.2

    def stop_strip(self):
        self.strip_x1 = self.x

    def draw_strip(self):
        pcell = "ptap1" if self.strip_net == "VSS" else "ntap1"
        x1 = self.strip_x1 or self.x
        cell = device(pcell, w=f"{round(x1 - self.strip_x0 - 0.3, 2)}u", l="1u")
        (bx0, by0), _ = cell.bounding_box()
        (ax0, ay0), _ = shapes(cell, "activ")[0]
        reference = place(self.cell, cell, self.strip_x0 + 0.3 - (ax0 - bx0), self.base + 0.8 - 1.9 - (ay0 - by0))
        if pcell == "ntap1":
            (nx0, ny0), (nx1, ny1) = reference.bounding_box()
            self.wells.insert(0, (self.strip_net, nx0, ny0, nx1, ny1))

    def tap(self, pcell, net):
        cell = device(pcell, w="1u", l="1u")
        reference = place(self.cell, cell, self.x + 0.3, self.base + 0.8)
        (x0, y0), (x1, y1) = max(shapes(reference, "activ"), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        via(self.cell, "metal1", "metal3", (x0 + x1) / 2, (y0 + y1) / 2)
        self.points.append((net, (x0 + x1) / 2, (y0 + y1) / 2))
        if pcell == "ntap1":
            (nx0, ny0), (nx1, ny1) = reference.bounding_box()
            self.wells.append((net, nx0, ny0, nx1, ny1))
        self.top = max(self.top, y1 + 0.3)
        self.x = x1 + 0.9

    def resistor(self, pcell, w, l, bends, a, b):
        # a straight resistor lies on its side, so that its two risers do not share a column
        rotation = math.pi / 2 if bends % 2 == 0 else 0
        if self.strip_net and self.strip_x1 is None:
            self.stop_strip()
        reference = place(self.cell, resistor(pcell, w, l, bends), self.x + 0.3, self.base + 0.3, rotation)
        ends = sorted(shapes(reference, "metal1"), key=lambda box: (box[0][1], box[0][0]))
        for net, ((x0, y0), (x1, y1)) in zip((a, b), ends):
            via(self.cell, "metal1", "metal3", (x0 + x1) / 2, (y0 + y1) / 2)
            self.points.append((net, (x0 + x1) / 2, (y0 + y1) / 2))
        (_, _), (x1, y1) = reference.bounding_box()
        self.top = max(self.top, y1)
        self.x = x1 + 0.9

    def cap(self, w, l, top, bottom, y):
        """A MIM at the row's right end, which may stand taller than the row."""
        if self.strip_net and self.strip_x1 is None:
            self.stop_strip()
        reference = place(self.cell, device("cmim", w=w, l=l), self.x + 1.0, y)
        (x0, _), (x1, _) = reference.bounding_box()
        (tx0, _), (tx1, _) = shapes(reference, "topmetal1")[0]
        self.plates.append((bottom, "metal5", x0 - 0.8, x0 + 0.5))
        self.plates.append((top, "topmetal1", x1 + 1.2, tx1 - 1.0))
        self.x = x1 + 2.4
        return reference

    def finish(self, gap=1.2, order=()):
        """Ends the row. Tracks follow `order` from the bottom, then the rest as they came.

        A None in `order` leaves a track empty between two nets.
        """
        if self.strip_net:
            self.draw_strip()
        nets = list(dict.fromkeys([point[0] for point in self.points] + [plate[0] for plate in self.plates]))
        stray = [net for net in order if net and net not in nets]
        if stray:
            raise ValueError(f"ordered tracks without a terminal in the row: {' '.join(stray)}")
        slots = list(order) + [net for net in nets if net not in order]
        track = {net: self.y + 0.3 + index * PITCH for index, net in enumerate(slots) if net}

        # risers may not share a column
        columns = sorted(point[1] for point in self.points)
        for left, right in zip(columns, columns[1:]):
            if right - left < PITCH - 1e-6:
                raise ValueError(f"risers at {left:.3f} and {right:.3f} are too close")

        spans = {net: [] for net in nets}
        for net, x, y in self.points:
            # pads less than a pitch apart would leave a notch beside a thin riser
            wire(self.cell, "metal3", x, y, x, track[net], width=0.4 if abs(track[net] - y) < PITCH else None)
            via(self.cell, "metal3", "metal4", x, track[net])
            spans[net].append(x)

        # plates: Metal5 straight into the bottom plate, TopMetal1 over into the top plate
        for net, kind, x, reach in self.plates:
            via(self.cell, "metal4", kind, x, track[net])
            wire(self.cell, kind, x, track[net], reach, track[net], width=1.64 if kind == "topmetal1" else 0.4)
            spans[net].append(x)

        for net, xs in spans.items():
            if net in self.block.trunks:
                xs.append(self.block.trunks[net])
                via(self.cell, "metal4", "metal5", self.block.trunks[net], track[net])
                self.block.trunk_ys[net].append(track[net])
            elif len(xs) < 2:
                raise ValueError(f"net {net} has one terminal in this row and no trunk")
            wire(self.cell, "metal4", min(xs), track[net], max(xs), track[net])

        # one NWell a run of pmos on the same net
        runs = []
        for net, x0, y0, x1, y1 in self.wells:
            if runs and runs[-1][0] == net:
                _, rx0, ry0, rx1, ry1 = runs[-1]
                runs[-1] = (net, min(rx0, x0), min(ry0, y0), max(rx1, x1), max(ry1, y1))
            else:
                runs.append((net, x0, y0, x1, y1))
        for _, x0, y0, x1, y1 in runs:
            rect(self.cell, "nwell", x0 - self.margin, y0 - self.margin, x1 + self.margin, y1 + self.margin)
            self.top = max(self.top, y1 + self.margin)

        self.top = max(self.top, max(track.values()) + 0.3)
        self.block.y = self.top + gap
        self.track = track
        self.block.rows.append(self)
