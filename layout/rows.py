"""Rows of single-finger MOS devices and the wiring in the channels between them."""

import statistics

import kit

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


class Stub:
    """A vertical Metal1 wire from a device terminal to its net's track."""

    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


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


def row_width(row):
    width = sum(item.width for item in row.items)
    return width + sum(spacing(a, b) for a, b in zip(row.items, row.items[1:]))


def row_height(row):
    return max(item.w for item in row.items if isinstance(item, Segment))


def gate_nets(row):
    return {gate for item in row.items if isinstance(item, Segment) for gate in item.gates if gate != "~"}


def strip_nets(row):
    nets = {net for item in row.items if isinstance(item, Segment) for net in item.strips}
    return nets | {item.net for item in row.items if isinstance(item, Tap)}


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


class Channels:
    """Metal2 tracks in the channels between rows, and the cell width and row heights around them.

    Channel k lies below row k. Its lower tracks take the gates of row k - 1 and its upper
    tracks the strips of row k, so Metal1 stubs from the two rows never meet. lower[k] and
    upper[k] are the gate and strip nets of row k in track order, from the bottom up.
    """

    def __init__(self, rows, lower, upper):
        self.width = max(row_width(row) for row in rows) + 2 * MARGIN
        lower = [[]] + list(lower)
        upper = list(upper) + [[]]
        self.track_y, self.row_y, self.extent = [], [], {}
        bottom = RAIL + 0.4
        for index in range(len(rows) + 1):
            tracks, y = {}, bottom + 0.45
            for net in lower[index]:
                tracks[("lower", net)] = y
                y += TRACK_PITCH
            y += 0.3
            for net in upper[index]:
                tracks[("upper", net)] = y
                y += TRACK_PITCH
            self.track_y.append(tracks)
            last = max(tracks.values(), default=bottom)
            if index == len(rows):
                break
            y0 = last + 0.8
            if index > 0:
                y0 = max(y0, self.row_y[-1] + row_height(rows[index - 1]) + rows[index - 1].gap_above)
            self.row_y.append(y0)
            bottom = y0 + row_height(rows[index]) + PAD_HIGH
        self.top_rail = last + 0.6

    def y(self, key):
        channel, region, net = key
        return self.track_y[channel][(region, net)]

    def connect(self, cell, index, gates, strips):
        """Stubs from row index to its tracks, gates up to the channel above and strips down."""
        for channel, region, stubs in ((index + 1, "lower", gates), (index, "upper", strips)):
            for stub in stubs:
                key = (channel, region, stub.net)
                draw_stub(cell, stub, self.y(key))
                self.extent.setdefault(key, []).append(stub.x)

    def draw(self, cell, ports, supplies, pinned=None):
        """Tracks, ports, Metal3 risers and supply rails; pinned holds riser x positions a block wants kept."""
        extent, width = self.extent, self.width

        # Metal3 risers join a net's tracks and take the supplies to their rails
        spans, wanted = {}, {}
        for key, xs in extent.items():
            y, net = self.y(key), key[2]
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
            wanted.setdefault(net, []).extend(xs)
        for net, side in supplies.items():
            low, high = spans[net]
            spans[net] = (low, self.top_rail + 1.0) if side == "top" else (RAIL - 1.0, high)
        risers = {net: span for net, span in spans.items()
                  if net in supplies or sum(1 for key in extent if key[2] == net) > 1}
        pinned = pinned or {}
        wanted = {net: pinned[net] if net in pinned else statistics.mean(wanted[net]) for net in risers}
        columns = assign_risers(risers, wanted, width)

        # tracks, a port leaving at the cell side from its net's lowest track
        sides = {min((key for key in extent if key[2] == net), key=self.y): side for net, side in ports.items()}
        for key, xs in extent.items():
            y, net = self.y(key), key[2]
            xs = list(xs)
            if net in columns:
                xs.append(columns[net])
                kit.via_at(cell, "Metal2", "Metal3", columns[net], y, RISER, 0.4)
            low, high = min(xs) - 0.25, max(xs) + 0.25
            side = sides.get(key)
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
        for net, side in supplies.items():
            y = 0 if side == "bottom" else self.top_rail
            kit.rect(cell, "Metal3", 0, y, width, y + RAIL)
            kit.label(cell, "Metal3", net, width / 2, y + RAIL / 2)


def draw_rows(cell, rows, channels):
    """Rows centred in the cell with their wells and stubs; returns the item boxes of each row."""
    boxes = []
    for index, row in enumerate(rows):
        y0 = channels.row_y[index]
        gates, strips, row_boxes = draw_row(cell, row, (channels.width - row_width(row)) / 2, y0)
        draw_wells(cell, row, row_boxes, y0)
        channels.connect(cell, index, gates, strips)
        boxes.append(row_boxes)
    return boxes
