#!/usr/bin/env python3
"""Our own measurement of the SG13G2 rules LU.b and wide-metal spacing on a flat GDS."""

import sys
from pathlib import Path

import numpy as np
import klayout.db as db

# layers, from the kit's libs.tech/klayout/tech/sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# rule values, from the kit's libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
LU_B_UM = 20.0
WIDE_RULES = [  # (rule, layer, wider than, run above, space), all in um
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.{k}", f"Metal{n}", w, run, s)
      for n in range(2, 6) for k, w, run, s in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# The LU.b figure is at most this far below the true farthest distance. The N+ area is halved
# until no piece can hold a point farther than the best found plus this, so nothing hides
# between corners.
TOLERANCE_UM = 0.005

# Neighbours are looked for this far from a wide line. Where none is found, the margin printed
# is this reach less the required space, which is all the search can promise.
REACH_UM = {"TM2.bR": 20.0}
DEFAULT_REACH_UM = 10.0

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotMeasure(Exception):
    pass


# reading

def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise CannotMeasure(f"{path}: no such file")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise CannotMeasure(f"{path}: not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotMeasure(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise CannotMeasure(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CannotMeasure(f"{path}: name the top cell (top cells: {names})")
        cell = tops[0]
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


# LU.b

def substrate(layout, cell):
    """N+ active in the substrate and the substrate ties, derived as the kit's ihp-sg13g2.drc does."""
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    digisub = flat(layout, cell, DIGISUB)

    # The kit cuts a 1 nm gap along the DigiSub edge out of the p-well, so we do too.
    gap = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = db.Region(cell.bbox()) - flat(layout, cell, PWELL_BLOCK) - flat(layout, cell, NWELL) - gap

    nplus = (activ - (psd + flat(layout, cell, NSD_BLOCK))) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def distances(points, starts, ends):
    """Distance of each point to the nearest of the segments."""
    span = ends - starts
    length2 = (span ** 2).sum(1)
    length2[length2 == 0] = 1.0
    result = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(starts))
    for first in range(0, len(points), chunk):
        point = points[first:first + chunk, None, :]
        t = (((point - starts) * span).sum(2) / length2).clip(0.0, 1.0)
        nearest = starts + t[..., None] * span
        result[first:first + chunk] = np.sqrt(((point - nearest) ** 2).sum(2)).min(1)
    return result


def clip(piece, axis, cut, keep_low):
    """One side of a convex polygon, cut by an axis-parallel line."""
    inside = (piece[:, axis] <= cut) if keep_low else (piece[:, axis] >= cut)
    out = []
    for k in range(len(piece)):
        a, b = piece[k], piece[(k + 1) % len(piece)]
        if inside[k]:
            out.append(a)
        if inside[k] != inside[(k + 1) % len(piece)]:
            out.append(a + (cut - a[axis]) / (b[axis] - a[axis]) * (b - a))
    return np.array(out)


def halves(piece):
    low, high = piece.min(0), piece.max(0)
    axis = int(high[1] - low[1] > high[0] - low[0])
    cut = 0.5 * (low[axis] + high[axis])
    return [clip(piece, axis, cut, True), clip(piece, axis, cut, False)]


def farthest(pieces, starts, ends):
    """The point of the convex pieces farthest from its nearest segment, and that distance.

    Every point of a piece lies within its radius of its centre, so a piece whose centre
    distance plus radius cannot beat the best point so far is dropped, and the rest are halved.
    """
    best, place = -1.0, None
    while pieces:
        centres = np.array([piece.mean(0) for piece in pieces])
        radii = np.array([np.sqrt(((piece - centre) ** 2).sum(1)).max()
                          for piece, centre in zip(pieces, centres)])
        points = np.concatenate([centres, *pieces])
        values = distances(points, starts, ends)
        top = int(values.argmax())
        if values[top] > best:
            best, place = float(values[top]), points[top]
        bound = values[:len(pieces)] + radii
        pieces = [half for piece, hope in zip(pieces, bound) if hope > best + TOLERANCE_UM
                  for half in halves(piece)]
    return best, place


def lu_b(layout, cell):
    nplus, ties = substrate(layout, cell)
    if nplus.is_empty():
        raise CannotMeasure("no N+ active outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise CannotMeasure("N+ active outside NWell but no substrate tie (p+ active outside NWell)")

    scale = layout.dbu
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y)
                      for polygon in ties.each() for e in polygon.each_edge()], float) * scale
    pieces = [np.array([(p.x, p.y) for p in part.each_point()], float) * scale
              for polygon in nplus.each() for part in polygon.decompose_convex()]

    # The kit's deck flags an N+ area only when no part of it lies within 20 um of a tie.
    # We take the farthest part instead, which is what the rule text asks.
    return farthest(pieces, edges[:, :2], edges[:, 2:])


# wide-metal spacing

def wide_spaces(layout, cell):
    """For each rule: whether the layer has a wide line, and the closest qualifying neighbour."""
    found = {}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = flat(layout, cell, METALS[layer])
        lines = metal - flat(layout, cell, IND) if layer == "TopMetal2" else metal
        half = to_dbu(layout, width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding is off because with it KLayout finds nothing between two wide lines or
        # across a notch of one. The run limit is 1 nm above the rule's, as in the kit's deck.
        reach = REACH_UM.get(rule, DEFAULT_REACH_UM)
        pairs = metal.separation_check(wide, to_dbu(layout, reach), False, db.Region.Euclidian,
                                       None, to_dbu(layout, run + 0.001), None, False)
        closest = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
        if closest is None:
            found[rule] = (layer, run, space, reach, None)
        else:
            centre = closest.bbox().center()
            place = (centre.x * layout.dbu, centre.y * layout.dbu)
            found[rule] = (layer, run, space, closest.distance() * layout.dbu, place)
    return found


def figure_name(rule):
    return "wide_space_" + rule.replace(".", "").lower() + "_um"


# report

def main(argv):
    if not 1 <= len(argv) <= 2:
        print("usage: python3 layout/rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*argv)
        farthest_um, place = lu_b(layout, cell)
        wide = wide_spaces(layout, cell)
    except CannotMeasure as problem:
        print(f"rules.py: cannot measure: {problem}", file=sys.stderr)
        return 1

    print(f"lub_max_um = {farthest_um:.3f}")
    print(f"lub_max_at: x {place[0]:.3f} um, y {place[1]:.3f} um (LU.b limit {LU_B_UM:g} um)")

    # With no wide line anywhere the margin is left out, so its row fails as unmeasured.
    if not wide:
        print("no wide line found on Metal1 to Metal5 or TopMetal2, so wide_space_margin_um is not printed")
        return 0

    worst = None
    for rule, (layer, run, space, found, place) in wide.items():
        if place is None:
            print(f"{rule}: {layer} has a wide line but no neighbour within {found:g} um "
                  f"along a run above {run:g} um")
        else:
            print(f"{figure_name(rule)} = {found:.3f}")
        margin = found - space
        if worst is None or margin < worst[0]:
            worst = (margin, rule, layer, found, space, place)

    margin, rule, layer, found, space, place = worst
    print(f"wide_space_margin_um = {margin:.3f}")
    if place is None:
        print(f"wide_space_worst: {layer} ({rule}), no neighbour within {found:g} um, "
              f"required {space:g} um, so the margin is at least the figure above")
    else:
        print(f"wide_space_worst: {layer} ({rule}), space {found:.3f} um, required {space:g} um, "
              f"at x {place[0]:.3f} um, y {place[1]:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
