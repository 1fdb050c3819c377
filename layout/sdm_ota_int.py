#!/usr/bin/env python3
"""Layout of sdm_ota_int, the integrator OTA (OTA1) of the modulator core."""

import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import kit  # noqa: E402

CELL = "sdm_ota_int"
GDS = ROOT / "build/layout" / f"{CELL}.gds"

# Finger geometry of the kit's ng=1 MOS PCells
STRIP = 0.30
POLY_OFFSET = 0.34
PITCH_EXTRA = 0.38

# Gate contact above the Activ
PAD_LOW = 0.30
PAD_HIGH = 0.70

# Wiring
TRACK = 0.30
TRACK_PITCH = 0.60
STUB = 0.26
RISER = 0.30
COLUMN = 0.60
RAIL = 2.0
MARGIN = 3.0

WELL_ENCLOSURE = 0.62
TAP_WIDTH = 1.0


class Segment:
    """Shared diffusion written as strip, gate, strip, ... with single-finger devices.

    A dummy gate '~' must be an end finger between two strips of one net. Its gate
    is tied to the outer strip, so the extraction drops it as a shorted device.
    """

    def __init__(self, spec, w, l, well=None):
        tokens = spec.split()
        if len(tokens) % 2 == 0:
            raise ValueError(f"segment '{spec}' must start and end on a strip")
        self.strips, self.gates = tokens[0::2], tokens[1::2]
        self.w, self.l, self.well = w, l, well
        for index, gate in enumerate(self.gates):
            ends = index in (0, len(self.gates) - 1)
            if gate == "~" and not (ends and self.strips[index] == self.strips[index + 1]):
                raise ValueError(f"dummy {index} of '{spec}' must sit at an end between equal strips")

    @property
    def width(self):
        return len(self.gates) * (self.l + PITCH_EXTRA) + STRIP


class Tap:
    def __init__(self, net):
        self.net, self.well = net, net
        self.width = TAP_WIDTH


class Gap:
    """Room between items; split also breaks the row's thick oxide."""

    def __init__(self, width, split=False):
        self.width, self.split = width, split


class Row:
    def __init__(self, kind, items, gap_above=4.0):
        self.kind, self.items, self.gap_above = kind, items, gap_above
        if kind == "n":
            for item in items:
                item.well = None


def spacing(left, right):
    """Activ to Activ between neighbouring items of a row."""
    if isinstance(left, Gap) or isinstance(right, Gap):
        return 0.0
    # wells of two nets: NW.b1 and the ntap's nBuLay (NBL.c, NBL.d)
    if left.well != right.well:
        return 4.0
    # nBuLay of an ntap to P+ Activ (NBL.f)
    if isinstance(left, Tap) or isinstance(right, Tap):
        return 1.0
    return 0.6


# Rows from the bottom (vss) to the top (avdd)

ROWS = [
    # cascode bias diodes and copies, 0.5/20 each
    Row("n", [
        Tap("vss"), Segment("ncas ncas vss", 0.5, 20),
        Tap("vss"), Segment("vss ncas pcas", 0.5, 20),
        Tap("vss"), Segment("vss ncas tcas", 0.5, 20),
        Tap("vss"),
    ]),
    # mirrors 1 and 2 with their cascodes and swap switches
    Row("n", [
        Tap("vss"),
        Segment("xa ncas s1i", 4, 0.5),
        Segment("s1i ph d1a phb s1o ph d1b phb s1i", 1, 0.5),
        Segment("s1o ncas vc", 4, 0.5),
        Segment("d1a ~ d1a xa vss xa d1b ~ d1b", 3, 5),
        Tap("vss"),
        Segment("d2a ~ d2a xb vss xb d2b ~ d2b", 3, 5),
        Segment("yp ncas s2o", 4, 0.5),
        Segment("s2i ph d2a phb s2o ph d2b phb s2i", 1, 0.5),
        Segment("s2i ncas xb", 4, 0.5),
        Tap("vss"),
    ]),
    # mirror 3 with cascodes and swap switches, cascode bias diodes
    Row("p", [
        Tap("avdd"),
        Segment("pcas pcas avdd", 0.5, 7, "avdd"),
        Segment("s3i pcas yp pcas s3i", 4, 0.5, "avdd"),
        Segment("s3i phb d3a ph s3o phb d3b ph s3i", 2, 0.5, "avdd"),
        Segment("d3a ~ d3a yp avdd yp d3b ~ d3b", 4, 1.6, "avdd"),
        Tap("avdd"),
        Segment("s3o pcas vc pcas s3o", 4, 0.5, "avdd"),
        Segment("tcas tcas avdd", 1, 2.5, "avdd"),
        Tap("avdd"),
    ], gap_above=4.5),
    # pair A, lower half of the quad: xma2 left, xma1 right; the channel above is as tall as xrdeg
    Row("p", [
        Tap("sb"), Segment("sb ~ sb inn xb inn sb inn xb inn sb ~ sb", 6, 2, "sb"),
        Gap(16.0, split=True),
        Segment("sa ~ sa inp xa inp sa inp xa inp sa ~ sa", 6, 2, "sa"), Tap("sa"),
    ], gap_above=11.5),
    # pair A, upper half: xma1 left, xma2 right
    Row("p", [
        Tap("sa"), Segment("sa ~ sa inp xa inp sa inp xa inp sa ~ sa", 6, 2, "sa"),
        Gap(16.0, split=True),
        Segment("sb ~ sb inn xb inn sb inn xb inn sb ~ sb", 6, 2, "sb"), Tap("sb"),
    ]),
    # half tail switches, pair B (common centroid), tail cascode
    Row("p", [
        Tap("avdd"), Segment("sa phb t1 ph sb phb t2 ph sa", 2, 0.5, "avdd"),
        Tap("tb"),
        Segment("tb ~ tb", 4, 1, "tb"),
        Segment("xa vmid tb vo xb vo tb vmid xa", 4, 1, "tb"),
        Segment("tb ~ tb", 4, 1, "tb"),
        Segment("tbs tcas tb tcas tbs tcas tb tcas tbs", 6, 1, "tbs"), Tap("tbs"),
    ]),
    # ib mirror: half tails interleaved t1 t2 t2 t1 t1 t2, then xtb, xpd, xpc
    Row("p", [
        Tap("avdd"),
        Segment("avdd ~ avdd ib t1 ib avdd ib t2 ib avdd ib t2 ib avdd ib t1 ib avdd ib t1 ib avdd "
                "ib t2 ib avdd ~ avdd", 6, 2, "avdd"),
        Tap("avdd"),
        Segment("avdd ~ avdd ib tbs ib avdd ib tbs ib avdd ib ib ib avdd ib ncas ~ ncas", 6, 2, "avdd"),
        Tap("avdd"),
    ]),
]

# xrdeg between the halves of pair A; bodies 0.82 um apart for the SalBlock space (Sal.b)
RESISTOR_ROW = 3
RESISTOR_SEGMENTS = 10
RESISTOR_LENGTH = 23.0
RESISTOR_WIDTH = 0.5
RESISTOR_PITCH = 1.32

PORTS = {
    "inp": "left", "inn": "left", "ph": "left", "phb": "left", "ib": "left",
    "vmid": "right", "vo": "right", "vc": "right",
}
SUPPLIES = {"avdd": "top", "vss": "bottom"}

# Track order in a channel: clocks at the bottom, matched nodes next to the strip tracks
SENSITIVE = ("xa", "xb", "sa", "sb", "vc", "yp")
CLOCKS = ("ph", "phb")


def lower_order(net):
    return (0 if net in CLOCKS else 2 if net in SENSITIVE else 1), net


def upper_order(net):
    return (0 if net in SUPPLIES else 2 if net in SENSITIVE else 1), net


class Stub:
    """A vertical Metal1 wire from a device terminal to its net's track."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


def row_width(row):
    width = sum(item.width for item in row.items)
    return width + sum(spacing(a, b) for a, b in zip(row.items, row.items[1:]))


def row_height(row):
    return max(item.w for item in row.items if isinstance(item, Segment))


def draw_row(cell, row, x, y0):
    """Place one row from its left end; returns its gate and strip stubs and item boxes."""
    kind = "pmosHV" if row.kind == "p" else "nmosHV"
    tap_height = max(1.0, row_height(row))
    gates, strips, boxes = [], [], []

    previous = None
    for item in row.items:
        if previous is not None:
            x += spacing(previous, item)
        previous = item
        if isinstance(item, Gap):
            boxes.append((item, x, x + item.width))
            x += item.width
            continue

        if isinstance(item, Tap):
            place_tap = kit.ntap if row.kind == "p" else kit.ptap
            place_tap(cell, x, y0, TAP_WIDTH, tap_height)
            strips.append(Stub(item.net, x + TAP_WIDTH / 2, y0 + 0.3))
            boxes.append((item, x, x + TAP_WIDTH))
            x += TAP_WIDTH
            continue

        start = x
        top = y0 + item.w
        poly = []
        finger = kit.device(kind, w=f"{item.w:g}u", l=f"{item.l:g}u", ng="1")
        for index in range(len(item.gates)):
            kit.place(cell, finger, x, y0)
            strips.append(Stub(item.strips[index], x + STRIP / 2, y0 + 0.3))
            x0, x1 = x + POLY_OFFSET, x + POLY_OFFSET + item.l
            kit.rect(cell, "GatPoly", x0, top, x1, top + PAD_LOW)
            kit.contact(cell, "GatPoly", x0, top + PAD_LOW, x1, top + PAD_HIGH)
            poly.append((x0, x1))
            x += item.l + PITCH_EXTRA
        strips.append(Stub(item.strips[-1], x + STRIP / 2, y0 + 0.3))
        x += STRIP

        # gate groups share a Metal1 bar and one stub
        index = 0
        while index < len(item.gates):
            gate = item.gates[index]
            end = index
            while end + 1 < len(item.gates) and item.gates[end + 1] == gate and gate != "~":
                end += 1
            if gate == "~":
                outer = start if index == 0 else x - STRIP
                pad = poly[index]
                kit.rect(cell, "Metal1", outer + 0.07, top - 0.2, outer + 0.23, top + PAD_HIGH)
                kit.rect(cell, "Metal1", min(outer + 0.07, pad[0]), top + PAD_LOW,
                         max(outer + 0.23, pad[1]), top + PAD_HIGH)
            else:
                kit.rect(cell, "Metal1", poly[index][0], top + PAD_LOW, poly[end][1], top + PAD_HIGH)
                middle = (index + end) // 2
                gates.append(Stub(gate, sum(poly[middle]) / 2, top + PAD_HIGH - 0.1))
            index = end + 1
        boxes.append((item, start, x))
    return gates, strips, boxes


def runs(boxes, joins):
    """Consecutive item boxes that joins() keeps together, Gap items always breaking a run."""
    found, run = [], []
    for entry in boxes:
        item = entry[0]
        if isinstance(item, Gap) or (run and not joins(run[-1][0], item)):
            if run:
                found.append(run)
            run = []
        if not isinstance(item, Gap):
            run.append(entry)
    if run:
        found.append(run)
    return found


def draw_wells(cell, row, boxes, y0):
    """NWell per run of one well net, pSD over each run of PMOS diffusion, thick oxide per row part."""
    top = y0 + max(1.0, row_height(row))

    if row.kind == "p":
        for run in runs(boxes, lambda a, b: a.well == b.well):
            kit.rect(cell, "NWell", run[0][1] - WELL_ENCLOSURE, y0 - WELL_ENCLOSURE,
                     run[-1][2] + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
        diffusion = [entry for entry in runs(boxes, lambda a, b: a.well == b.well and Tap not in (type(a), type(b)))
                     if isinstance(entry[0][0], Segment)]
        for run in diffusion:
            high = max(entry[0].w for entry in run)
            kit.rect(cell, "pSD", run[0][1] - 0.18, y0 - 0.4, run[-1][2] + 0.18, y0 + high + 0.4)

    parts, part = [], []
    for item, x0, x1 in boxes:
        if isinstance(item, Gap) and item.split:
            parts.append(part)
            part = []
        elif not isinstance(item, Gap):
            part.append((x0, x1))
    parts.append(part)
    for part in parts:
        if part:
            kit.rect(cell, "ThickGateOx", part[0][0] - WELL_ENCLOSURE, y0 - WELL_ENCLOSURE,
                     part[-1][1] + WELL_ENCLOSURE, top + WELL_ENCLOSURE)


def draw_resistor(cell, centre, y_low):
    """xrdeg as equal straight rppd segments in series, both ends at the bottom, sb left and sa right."""
    segment = kit.device("rppd", w=f"{RESISTOR_WIDTH:g}u", l=f"{RESISTOR_LENGTH:g}u")
    count = RESISTOR_SEGMENTS
    xs = [centre + (index - (count - 1) / 2) * RESISTOR_PITCH - RESISTOR_WIDTH / 2 for index in range(count)]
    for x in xs:
        kit.place(cell, segment, x, y_low)

    # heads are Metal1 from 0.13 to 0.43 um beyond the body
    for index in range(count - 1):
        low, high = xs[index] + 0.02, xs[index + 1] + RESISTOR_WIDTH - 0.02
        if index % 2 == 0:
            kit.rect(cell, "Metal1", low, y_low + RESISTOR_LENGTH + 0.13, high, y_low + RESISTOR_LENGTH + 0.43)
        else:
            kit.rect(cell, "Metal1", low, y_low - 0.43, high, y_low - 0.13)
    return [Stub("sb", xs[0] + RESISTOR_WIDTH / 2, y_low - 0.2),
            Stub("sa", xs[-1] + RESISTOR_WIDTH / 2, y_low - 0.2)]


def draw_stub(cell, stub, track_y):
    kit.wire(cell, "Metal1", [(stub.x, stub.y), (stub.x, track_y)], STUB)
    kit.via_at(cell, "Metal1", "Metal2", stub.x, track_y, 0.4, TRACK)


def assign_risers(spans, wanted, width):
    """A Metal3 column for each riser, the free one nearest the x it wants; long risers choose first."""
    placed, columns = [], {}
    for net in sorted(spans, key=lambda name: spans[name][0] - spans[name][1]):
        low, high = spans[net]

        def free(column):
            return all(column != other or high + 0.6 < other_low or low - 0.6 > other_high
                       for other, other_low, other_high in placed)

        choices = sorted(range(1, int(width / COLUMN)), key=lambda column: abs(column * COLUMN - wanted[net]))
        column = next(column for column in choices if free(column))
        placed.append((column, low, high))
        columns[net] = column * COLUMN
    return columns


def build():
    """Draw sdm_ota_int and return its gdstk cell, origin at the lower left corner."""
    cell = gdstk.Cell(CELL)
    width = max(row_width(row) for row in ROWS) + 2 * MARGIN

    # Channel k lies below row k. Its lower tracks take the gates of row k - 1 and its
    # upper tracks the strips of row k, so Metal1 stubs from the two rows never meet.
    lower = [[]] + [sorted(set(row_gate_nets(row)), key=lower_order) for row in ROWS]
    upper = [sorted(set(row_strip_nets(row, index)), key=upper_order) for index, row in enumerate(ROWS)] + [[]]
    track_y, row_y = [], []
    bottom = RAIL + 0.4
    for index in range(len(ROWS) + 1):
        tracks = {}
        y = bottom + 0.45
        for net in lower[index]:
            tracks[("lower", net)] = y
            y += TRACK_PITCH
        y += 0.3
        for net in upper[index]:
            tracks[("upper", net)] = y
            y += TRACK_PITCH
        track_y.append(tracks)
        last = max(tracks.values(), default=bottom)
        if index == len(ROWS):
            break
        y0 = last + 0.8
        if index > 0:
            y0 = max(y0, row_y[-1] + row_height(ROWS[index - 1]) + ROWS[index - 1].gap_above)
        row_y.append(y0)
        bottom = y0 + row_height(ROWS[index]) + PAD_HIGH
    top_rail = last + 0.6

    # devices
    stubs = []
    for index, row in enumerate(ROWS):
        x = (width - row_width(row)) / 2
        gates, strips, boxes = draw_row(cell, row, x, row_y[index])
        draw_wells(cell, row, boxes, row_y[index])
        if index == RESISTOR_ROW:
            gap = next((x0, x1) for item, x0, x1 in boxes if isinstance(item, Gap))
            body = row_y[index] + 0.25
            strips += draw_resistor(cell, sum(gap) / 2, body)
        stubs += [(index + 1, "lower", stub) for stub in gates]
        stubs += [(index, "upper", stub) for stub in strips]

    # tracks with their stubs
    extent = {}
    for channel, region, stub in stubs:
        y = track_y[channel][(region, stub.net)]
        draw_stub(cell, stub, y)
        extent.setdefault((channel, region, stub.net), []).append(stub.x)

    # risers join a net's tracks, and the supplies reach their rails
    spans, desired = {}, {}
    for (channel, region, net), xs in extent.items():
        y = track_y[channel][(region, net)]
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
        desired.setdefault(net, []).extend(xs)
    for net, side in SUPPLIES.items():
        low, high = spans[net]
        spans[net] = (low, top_rail + 1.0) if side == "top" else (RAIL - 1.0, high)
    risers = {net: span for net, span in spans.items()
              if net in SUPPLIES or sum(1 for key in extent if key[2] == net) > 1}
    # clock risers run at the left edge, where their pins are, away from the matched nodes
    wanted = {net: COLUMN * 2 if net in CLOCKS else statistics.mean(desired[net]) for net in risers}
    columns = assign_risers(risers, wanted, width)

    # ports leave on Metal2 at the cell's side, from the net's lowest track
    port_track = {}
    for net in PORTS:
        keys = sorted((key for key in extent if key[2] == net), key=lambda key: track_y[key[0]][(key[1], key[2])])
        port_track[keys[0]] = PORTS[net]

    for key, xs in extent.items():
        channel, region, net = key
        y = track_y[channel][(region, net)]
        xs = list(xs)
        if net in columns:
            xs.append(columns[net])
            kit.via_at(cell, "Metal2", "Metal3", columns[net], y, RISER, 0.4)
        low, high = min(xs) - 0.25, max(xs) + 0.25
        side = port_track.get(key)
        if side == "left":
            low = 0.0
        elif side == "right":
            high = width
        kit.rect(cell, "Metal2", low, y - TRACK / 2, high, y + TRACK / 2)
        if side:
            kit.label(cell, "Metal2", net, 0.15 if side == "left" else width - 0.15, y)

    for net, x in columns.items():
        low, high = risers[net]
        kit.rect(cell, "Metal3", x - RISER / 2, low - 0.25, x + RISER / 2, high + 0.25)

    # supply rails
    kit.rect(cell, "Metal3", 0, 0, width, RAIL)
    kit.rect(cell, "Metal3", 0, top_rail, width, top_rail + RAIL)
    kit.label(cell, "Metal3", "vss", width / 2, RAIL / 2)
    kit.label(cell, "Metal3", "avdd", width / 2, top_rail + RAIL / 2)
    return cell


def row_gate_nets(row):
    return [gate for item in row.items if isinstance(item, Segment) for gate in item.gates if gate != "~"]


def row_strip_nets(row, index):
    nets = [net for item in row.items if isinstance(item, Segment) for net in item.strips]
    nets += [item.net for item in row.items if isinstance(item, Tap)]
    if index == RESISTOR_ROW:
        nets += ["sa", "sb"]
    return nets


def main():
    start = time.monotonic()
    cell = build()
    path = kit.write(cell, GDS)
    x0, y0, x1, y1 = kit.bbox(cell)
    print(f"{path.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
