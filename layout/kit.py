"""Drawing primitives for the SG13G2 layouts: kit PCells as gdstk cells, layers, vias, ties and labels."""

import os
import sys
from pathlib import Path

import gdstk

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
}

# Port labels, which the extraction reads as pins
TEXT_LAYERS = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# Cut sizes and the rules that place them (um)
CONT = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
VIA = 0.19
VIA_SPACE = 0.29
VIA_ENCLOSURE = 0.05

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Kit PCells

_klayout = {}
_devices = {}


def _pcell_layout():
    if not _klayout:
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        for path in (root / "pycell4klayout-api/source/python", root):
            if str(path) not in sys.path:
                sys.path.insert(0, str(path))
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        layout = klayout.db.Layout()
        layout.technology_name = "sg13g2"
        _klayout["db"] = klayout.db
        _klayout["layout"] = layout
    return _klayout["layout"]


def _parameter(value):
    """A PCell parameter as a string, sizes in one spelling ("6.0u" and 6e-6 both become "6u")."""
    if isinstance(value, float) and value < 1e-3:
        return f"{value * 1e6:g}u"
    text = str(value)
    if text.endswith("u"):
        try:
            return f"{float(text[:-1]):g}u"
        except ValueError:
            pass
    return text


def device_name(pcell, params):
    """Cell name for one PCell and parameter set, the same in every script."""
    words = [pcell] + [f"{key}{params[key]}" for key in sorted(params)]
    name = "_".join(words)
    for old, new in ((".", "p"), ("-", "m"), (" ", "")):
        name = name.replace(old, new)
    return "sg13_" + name


def device(pcell, **params):
    """A kit PCell as a flat gdstk cell, made once per parameter set.

    Parameters are given as the PCell takes them, for example w="6u", l="2u", ng="1".
    The cell keeps only the PCell's polygons. Its texts are dropped so that no
    kit net name (sub!, well) reaches the extraction.
    """
    params = {key: _parameter(value) for key, value in params.items()}
    name = device_name(pcell, params)
    if name in _devices:
        return _devices[name]

    layout = _pcell_layout()
    db = _klayout["db"]
    source = layout.create_cell(pcell, "SG13_dev", params)
    if source is None:
        raise ValueError(f"kit has no PCell {pcell}")

    cell = gdstk.Cell(name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(source.begin_shapes_rec(index))
        region.merge()
        for polygon in region.each():
            points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
            cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
    _devices[name] = cell
    return cell


def place(parent, cell, x, y, mirror_x=False, rotation=0.0):
    """Place a cell with its origin at (x, y); mirror_x flips it about the x axis first."""
    reference = gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror_x)
    parent.add(reference)
    return reference


def bbox(cell, layer=None):
    """Bounding box of a cell, or of one named layer of it, as (x0, y0, x1, y1)."""
    if layer is None:
        (x0, y0), (x1, y1) = cell.bounding_box()
        return x0, y0, x1, y1
    number, datatype = LAYERS[layer]
    polygons = cell.get_polygons(layer=number, datatype=datatype)
    if not polygons:
        return None
    xs = [x for p in polygons for x, _ in p.points]
    ys = [y for p in polygons for _, y in p.points]
    return min(xs), min(ys), max(xs), max(ys)


# Shapes

def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle at ({x0}, {y0})")
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
    cell.add(shape)
    return shape


def wire(cell, layer, points, width):
    """A Manhattan wire through points, each segment extended by half the width so corners close."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"{layer} wire segment ({xa}, {ya}) to ({xb}, {yb}) is not straight")
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def _cut_positions(low, high, size, space, enclosure):
    """Centres of as many cuts as fit between low and high, centred in the span."""
    room = high - low - 2 * enclosure
    count = max(1, int((room + space) // (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    start = low + (high - low - used) / 2 + size / 2
    return [snap(start + k * (size + space)) for k in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space, enclosure):
    """Fill a box with square cuts."""
    half = size / 2
    for x in _cut_positions(x0, x1, size, space, enclosure):
        for y in _cut_positions(y0, y1, size, space, enclosure):
            rect(cell, layer, x - half, y - half, x + half, y + half)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Metal on every level from bottom to top over the box, with vias between them.

    The box must leave the via enclosure of 0.05 um on every side of one via (0.29 um).
    """
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise ValueError(f"via stack from {bottom} to {top}")
    if min(x1 - x0, y1 - y0) < VIA + 2 * VIA_ENCLOSURE - 1e-9:
        raise ValueError(f"via stack box at ({x0}, {y0}) is too small")
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        cuts(cell, VIAS[level], x0, y0, x1, y1, VIA, VIA_SPACE, VIA_ENCLOSURE)


def via_at(cell, bottom, top, x, y, width=0.4, height=0.4):
    """A via stack centred on (x, y); the default pad meets the Metal2 to Metal5 minimum area."""
    via_stack(cell, bottom, top, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contact(cell, base, x0, y0, x1, y1):
    """Contacts from Activ or GatPoly to Metal1 over a box of the base layer.

    The base layer and Metal1 cover the box. Metal1 must already meet its end cap
    of 0.05 um, so the box should be at least 0.26 um in both directions.
    """
    if base not in ("Activ", "GatPoly"):
        raise ValueError(f"contact base {base}")
    rect(cell, base, x0, y0, x1, y1)
    rect(cell, "Metal1", x0, y0, x1, y1)
    cuts(cell, "Cont", x0, y0, x1, y1, CONT, CONT_SPACE, CONT_ENCLOSURE)


# Body ties

def ntap(cell, x, y, width=1.0, length=1.0):
    """An ntap1 with its lower left corner at (x, y); returns its Activ box."""
    tap = device("ntap1", w=f"{width:g}u", l=f"{length:g}u")
    place(cell, tap, x, y)
    return x, y, x + width, y + length


def ptap(cell, x, y, width=1.0, length=1.0):
    """A ptap1 with its lower left corner at (x, y); returns its Activ box."""
    tap = device("ptap1", w=f"{width:g}u", l=f"{length:g}u")
    place(cell, tap, x, y)
    return x, y, x + width, y + length


# Pins

def label(cell, layer, text, x, y):
    """A port label on a metal's text layer; it must sit on drawn metal of that layer."""
    number, texttype = TEXT_LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def report(cell, path, root):
    """One line with the file written and the cell's size."""
    x0, y0, x1, y1 = bbox(cell)
    print(f"{Path(path).relative_to(root)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


def write(cell, path):
    """Write a cell and all its subcells to a GDS file, creating the folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
    return path
