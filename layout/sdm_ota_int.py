#!/usr/bin/env python3
"""Layout of sdm_ota_int, the integrator OTA (OTA1) of the modulator core."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import kit  # noqa: E402
from rows import COLUMN, Channels, Gap, Row, Segment, Stub, Tap, draw_rows, gate_nets, strip_nets  # noqa: E402

CELL = "sdm_ota_int"
GDS = ROOT / "build/layout" / f"{CELL}.gds"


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
RESISTOR_ENDS = {"sa", "sb"}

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


def build():
    """Draw sdm_ota_int and return its gdstk cell, origin at the lower left corner."""
    cell = gdstk.Cell(CELL)
    lower = [sorted(gate_nets(row), key=lower_order) for row in ROWS]
    upper = [sorted(strip_nets(row) | (RESISTOR_ENDS if index == RESISTOR_ROW else set()), key=upper_order)
             for index, row in enumerate(ROWS)]
    channels = Channels(ROWS, lower, upper)
    boxes = draw_rows(cell, ROWS, channels)

    # xrdeg in the gap of its row, both ends on the row's strip tracks
    gap = next((x0, x1) for item, x0, x1 in boxes[RESISTOR_ROW] if isinstance(item, Gap))
    ends = draw_resistor(cell, sum(gap) / 2, channels.row_y[RESISTOR_ROW] + 0.25)
    channels.connect(cell, RESISTOR_ROW, [], ends)

    # clock risers run at the left edge, where their pins are, away from the matched nodes
    channels.draw(cell, PORTS, SUPPLIES, pinned={net: COLUMN * 2 for net in CLOCKS})
    return cell


def main():
    start = time.monotonic()
    cell = build()
    kit.report(cell, kit.write(cell, GDS), ROOT)
    print(f"{time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
