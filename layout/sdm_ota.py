#!/usr/bin/env python3
"""Layout of sdm_ota, the comparator OTA (OTA2) of the modulator core."""

import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import kit  # noqa: E402
from sdm_ota_int import (  # noqa: E402
    COLUMN, MARGIN, PAD_HIGH, RAIL, RISER, TRACK, TRACK_PITCH,
    Row, Segment, Tap, assign_risers, draw_row, draw_stub, draw_wells, row_height, row_width,
)

CELL = "sdm_ota"
GDS = ROOT / "build/layout" / f"{CELL}.gds"

# Sizes as in spice/sdm_ota.sp: drain, gate, source, w and l in um, fingers
DEVICES = {
    "xpd": ("ib", "ib", "avdd", 2, 4, 1),
    "xpm": ("nb", "ib", "avdd", 4, 4, 2),
    "xnd": ("nb", "nb", "vss", 4, 4, 1),
    "xnt": ("tail", "nb", "vss", 16, 4, 4),
    "xm1": ("da", "inp", "tail", 20, 0.5, 4),
    "xm2": ("db", "inn", "tail", 20, 0.5, 4),
    "xpa": ("da", "da", "avdd", 4, 1, 1),
    "xpao": ("out", "da", "avdd", 4, 1, 1),
    "xpb": ("db", "db", "avdd", 4, 1, 1),
    "xpbo": ("nm", "db", "avdd", 4, 1, 1),
    "xnm": ("nm", "nm", "vss", 4, 2, 2),
    "xnmo": ("out", "nm", "vss", 4, 2, 2),
}


def finger(name):
    """Width and length of one finger of a device."""
    _, _, _, w, l, ng = DEVICES[name]
    return w / ng, l


# Rows from the bottom (vss) to the top (avdd)

ROWS = [
    # sink mirror as xnm xnmo xnmo xnm
    Row("n", [
        Tap("vss"),
        Segment("nm ~ nm nm vss nm out nm vss nm nm ~ nm", *finger("xnm")),
        Tap("vss"),
    ]),
    # tail chain, xnd between the halves of xnt
    Row("n", [
        Tap("vss"),
        Segment("vss nb tail nb vss", *finger("xnt")),
        Segment("vss nb nb", *finger("xnd")),
        Segment("vss nb tail nb vss", *finger("xnt")),
        Tap("vss"),
    ]),
    # input pair as xm1 xm2 xm2 xm1 in pairs of fingers
    Row("n", [
        Tap("vss"),
        Segment("tail ~ tail inp da inp tail inn db inn tail inn db inn tail inp da inp tail ~ tail", *finger("xm1")),
        Tap("vss"),
    ]),
    # loads beside their output mirrors as xpa xpao and xpbo xpb
    Row("p", [
        Tap("avdd"),
        Segment("da ~ da da avdd da out ~ out", *finger("xpa"), "avdd"),
        Segment("nm ~ nm db avdd db db ~ db", *finger("xpb"), "avdd"),
        Tap("avdd"),
    ]),
    # bias as xpm xpd xpm
    Row("p", [
        Tap("avdd"),
        Segment("nb ib avdd", *finger("xpm"), "avdd"),
        Segment("avdd ib ib", *finger("xpd"), "avdd"),
        Segment("avdd ib nb", *finger("xpm"), "avdd"),
        Tap("avdd"),
    ]),
]

PORTS = {"inp": "left", "out": "left", "inn": "right", "ib": "right"}
SUPPLIES = {"avdd": "top", "vss": "bottom"}


def check_fingers():
    """Every finger drawn belongs to one schematic device, and each device has its ng."""
    by_terminals = {(gate, frozenset((drain, source))): name
                    for name, (drain, gate, source, _, _, _) in DEVICES.items()}
    count = dict.fromkeys(DEVICES, 0)
    for row in ROWS:
        for item in row.items:
            if not isinstance(item, Segment):
                continue
            for index, gate in enumerate(item.gates):
                if gate == "~":
                    continue
                key = (gate, frozenset(item.strips[index:index + 2]))
                name = by_terminals.get(key)
                if name is None or (item.w, item.l) != finger(name):
                    raise ValueError(f"finger {gate} between {item.strips[index:index + 2]} is no device of the table")
                count[name] += 1
    wrong = {name: number for name, number in count.items() if number != DEVICES[name][5]}
    if wrong:
        raise ValueError(f"finger counts differ from ng: {wrong}")


def strip_nets(row):
    nets = {net for item in row.items if isinstance(item, Segment) for net in item.strips}
    return nets | {item.net for item in row.items if isinstance(item, Tap)}


def gate_nets(row):
    return {gate for item in row.items if isinstance(item, Segment) for gate in item.gates if gate != "~"}


def track_order(net):
    return net not in SUPPLIES, net


def build():
    """Draw sdm_ota and return its gdstk cell, origin at the lower left corner."""
    check_fingers()
    cell = gdstk.Cell(CELL)
    width = max(row_width(row) for row in ROWS) + 2 * MARGIN

    # channel k below row k: gates of row k - 1 on its lower tracks, strips of row k on its upper ones
    lower = [[]] + [sorted(gate_nets(row), key=track_order) for row in ROWS]
    upper = [sorted(strip_nets(row), key=track_order) for row in ROWS] + [[]]
    track_y, row_y = [], []
    bottom = RAIL + 0.4
    for index in range(len(ROWS) + 1):
        tracks, y = {}, bottom + 0.45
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

    # devices and their stubs
    extent = {}
    for index, row in enumerate(ROWS):
        gates, strips, boxes = draw_row(cell, row, (width - row_width(row)) / 2, row_y[index])
        draw_wells(cell, row, boxes, row_y[index])
        for channel, region, stubs in ((index + 1, "lower", gates), (index, "upper", strips)):
            for stub in stubs:
                draw_stub(cell, stub, track_y[channel][(region, stub.net)])
                extent.setdefault((channel, region, stub.net), []).append(stub.x)

    # Metal3 risers join a net's tracks and take the supplies to their rails
    spans, wanted = {}, {}
    for (channel, region, net), xs in extent.items():
        y = track_y[channel][(region, net)]
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
        wanted.setdefault(net, []).extend(xs)
    spans["avdd"] = (spans["avdd"][0], top_rail + 1.0)
    spans["vss"] = (RAIL - 1.0, spans["vss"][1])
    risers = {net: span for net, span in spans.items()
              if net in SUPPLIES or sum(1 for key in extent if key[2] == net) > 1}
    columns = assign_risers(risers, {net: statistics.mean(wanted[net]) for net in risers}, width)

    # tracks, a port leaving from its net's lowest track
    lowest = {net: min((key for key in extent if key[2] == net), key=lambda key: track_y[key[0]][key[1:]])
              for net in PORTS}
    sides = {key: PORTS[net] for net, key in lowest.items()}
    for key, xs in extent.items():
        channel, region, net = key
        y = track_y[channel][(region, net)]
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
    kit.rect(cell, "Metal3", 0, 0, width, RAIL)
    kit.rect(cell, "Metal3", 0, top_rail, width, top_rail + RAIL)
    kit.label(cell, "Metal3", "vss", width / 2, RAIL / 2)
    kit.label(cell, "Metal3", "avdd", width / 2, top_rail + RAIL / 2)
    return cell


def main():
    start = time.monotonic()
    cell = build()
    path = kit.write(cell, GDS)
    x0, y0, x1, y1 = kit.bbox(cell)
    print(f"{path.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
