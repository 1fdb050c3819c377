#!/usr/bin/env python3
"""Layout of sdm_ota, the comparator OTA (OTA2) of the modulator core."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import kit  # noqa: E402
from rows import Channels, Row, Segment, Tap, draw_rows, gate_nets, strip_nets  # noqa: E402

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


def track_order(net):
    return net not in SUPPLIES, net


def build():
    """Draw sdm_ota and return its gdstk cell, origin at the lower left corner."""
    check_fingers()
    cell = gdstk.Cell(CELL)
    lower = [sorted(gate_nets(row), key=track_order) for row in ROWS]
    upper = [sorted(strip_nets(row), key=track_order) for row in ROWS]
    channels = Channels(ROWS, lower, upper)
    draw_rows(cell, ROWS, channels)
    channels.draw(cell, PORTS, SUPPLIES)
    return cell


def main():
    start = time.monotonic()
    cell = build()
    kit.report(cell, kit.write(cell, GDS), ROOT)
    print(f"{time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
