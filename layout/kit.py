import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "pcells"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

LAYER = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "extblock": (111, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]

# minimum wire width and space of each metal
WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2, "topmetal1": 1.64}
SPACE = {"metal1": 0.18, "metal2": 0.21, "metal3": 0.21, "metal4": 0.21, "metal5": 0.21, "topmetal1": 1.64}

# cut size, cut space, enclosure below and above (the pads are square, so one value each)
CUT = {
    "via1": (0.19, 0.22, 0.05, 0.05),
    "via2": (0.19, 0.22, 0.05, 0.05),
    "via3": (0.19, 0.22, 0.05, 0.05),
    "via4": (0.19, 0.22, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.1, 0.42),
}

# pads of at least 0.4 um keep every metal above its minimum area
PAD = 0.4


def device(pcell, **params):
    """A kit PCell as a gdstk cell, exported once through KLayout and cached."""
    text = json.dumps({key: str(value) for key, value in sorted(params.items())}, sort_keys=True)
    name = pcell + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = name.replace(".", "p").replace("-", "m")
    path = CACHE / f"{name}.gds"
    if not path.exists():
        CACHE.mkdir(parents=True, exist_ok=True)
        partial = CACHE / f"{name}.{os.getpid()}.gds"
        # the kit's PCell library writes its preprocessed modules under one fixed name in the
        # temporary folder, so parallel KLayout runs each get a folder of their own
        with tempfile.TemporaryDirectory() as private:
            subprocess.run(
                ["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
                 "-rd", f"pcell={pcell}", "-rd", f"params={text}", "-rd", f"out={partial}"],
                env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=private),
                check=True, stdout=subprocess.DEVNULL)
        if not partial.exists():
            raise RuntimeError(f"klayout wrote no {pcell} cell for {text}")
        partial.rename(path)
    library = gdstk.read_gds(str(path))
    cell = next(c for c in library.cells if c.name == "device")
    cell.name = name
    # the PCells' own text labels would name nets in the extraction
    for label in list(cell.labels):
        cell.remove(label)
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=datatype))


def wire(cell, layer, x0, y0, x1, y1, width=None):
    """A straight wire from one centre point to another, square ended half a width past each."""
    half = (width or WIDTH[layer]) / 2
    if x0 == x1 or y0 == y1:
        rect(cell, layer, x0 - half, y0 - half, x1 + half, y1 + half)
    else:
        raise ValueError("wires run horizontally or vertically")


def via(cell, lower, upper, x, y, columns=1, rows=1):
    """A via stack centred at (x, y) from metal `lower` to metal `upper`, with pads on every metal."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first > last:
        first, last = last, first
    for index in range(first, last):
        cut = CUTS[index]
        size, space, below, above = CUT[cut]
        pitch = size + space
        width = columns * pitch - space
        height = rows * pitch - space
        for column in range(columns):
            for row in range(rows):
                cx = x - width / 2 + column * pitch
                cy = y - height / 2 + row * pitch
                rect(cell, cut, cx, cy, cx + size, cy + size)
        for metal, enclosure in ((METALS[index], below), (METALS[index + 1], above)):
            half_x = max(width / 2 + enclosure, PAD / 2, WIDTH[metal] / 2)
            half_y = max(height / 2 + enclosure, PAD / 2, WIDTH[metal] / 2)
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def label(cell, layer, text, x0, y0, x1, y1):
    """A port: metal, its pin shape and its text, in the top cell."""
    number, _ = LAYER[layer]
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=2))
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=25))


def place(cell, child, x, y, rotation=0, x_reflection=False):
    """Places a device cell with its bounding box's lower left corner at (x, y)."""
    reference = gdstk.Reference(child, rotation=rotation, x_reflection=x_reflection)
    (left, bottom), _ = reference.bounding_box()
    reference.origin = (x - left, y - bottom)
    cell.add(reference)
    return reference


def shapes(cell, layer):
    """The flattened boxes of one layer in a placed cell or reference."""
    number, datatype = LAYER[layer]
    polygons = cell.get_polygons(layer=number, datatype=datatype)
    # the PCells draw some shapes twice
    boxes = {tuple(round(value, 4) for point in polygon.bounding_box() for value in point) for polygon in polygons}
    return [((x0, y0), (x1, y1)) for x0, y0, x1, y1 in sorted(boxes)]


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


class Mos:
    """A placed transistor with its terminals on bars.

    The sources join on a Metal1 bar below the device, the drains on a Metal2 bar across its
    middle, and the gates on a poly bar with a Metal1 strap above. Each bar is kept as a box
    ((x0, y0), (x1, y1)) so that the block script can drop a via onto it.
    """

    def __init__(self, cell, x, y, pcell="nmos", w="1u", l="0.5u", ng=1):
        self.device = device(pcell, w=w, l=l, ng=ng)
        self.reference = place(cell, self.device, x, y)
        strips = sorted(shapes(self.reference, "metal1"), key=lambda box: box[0][0])
        activ = max(shapes(self.reference, "activ"), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        gates = sorted(shapes(self.reference, "gatpoly"), key=lambda box: box[0][0])
        (ax0, ay0), (ax1, ay1) = activ
        sources, drains = strips[0::2], strips[1::2]

        # sources down to a bar below the gate heads
        bar = ay0 - 0.18 - 0.18
        for (sx0, _), (sx1, sy1) in sources:
            rect(cell, "metal1", sx0, bar, sx1, sy1)
        x0, x1 = sources[0][0][0], sources[-1][1][0]
        rect(cell, "metal1", x0, bar - 0.3, x1, bar)
        self.s = ((x0, bar - 0.3), (x1, bar))

        # drains up through via1 to a bar across the middle
        middle = (ay0 + ay1) / 2
        for (dx0, _), (dx1, _) in drains:
            centre = (dx0 + dx1) / 2
            rect(cell, "metal1", centre - 0.145, middle - 0.145, centre + 0.145, middle + 0.145)
            rect(cell, "via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
        x0 = drains[0][0][0] - 0.065
        x1 = drains[-1][1][0] + 0.065
        rect(cell, "metal2", min(x0, x1 - PAD), middle - 0.2, max(x1, x0 + PAD), middle + 0.2)
        self.d = ((min(x0, x1 - PAD), middle - 0.2), (max(x1, x0 + PAD), middle + 0.2))

        # gates joined by a poly bar above, contacted along its length
        top = max(box[1][1] for box in gates)
        gx0, gx1 = gates[0][0][0], gates[-1][1][0]
        gx0, gx1 = min(gx0, (gx0 + gx1) / 2 - 0.15), max(gx1, (gx0 + gx1) / 2 + 0.15)
        rect(cell, "gatpoly", gx0, top, gx1, top + 0.3)
        count = max(1, int((gx1 - gx0 - 0.14 + 0.2) / 0.36))
        span = count * 0.36 - 0.2
        mid = (gx0 + gx1) / 2
        start = mid - span / 2
        for index in range(count):
            cx = start + index * 0.36
            rect(cell, "cont", cx, top + 0.07, cx + 0.16, top + 0.23)
        # at least 0.36 um long, for the minimum area of Metal1
        self.g = ((min(start - 0.05, gx0, mid - 0.2), top + 0.02), (max(start + span + 0.05, gx1, mid + 0.2), top + 0.28))
        rect(cell, "metal1", *self.g[0], *self.g[1])
        self.box = ((min(ax0, gx0), bar - 0.3), (max(ax1, gx1), top + 0.3))
        self.activ = activ


def centre(box):
    (x0, y0), (x1, y1) = box
    return (x0 + x1) / 2, (y0 + y1) / 2


def resistor(pcell, w, l, bends=0, ps=0.18):
    """A kit resistor of total body length l (um), folded into bends + 1 segments.

    Magic counts each bend's bridge of 2 w + ps into the length, so the segments are shortened
    by that much. A segment is rounded to the 5 nm grid, which every shape must be on.
    """
    segment = round((l - bends * (2 * w + ps)) / (bends + 1) / 0.005) * 0.005
    return device(pcell, w=f"{w}u", l=f"{segment:.3f}u", b=str(bends), ps=f"{ps}u")
