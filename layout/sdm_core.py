#!/usr/bin/env python3
"""Layout of sdm_core (OTA1, OTA2 and R0), written with the layouts of both OTAs."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import kit  # noqa: E402
import sdm_ota  # noqa: E402
import sdm_ota_int  # noqa: E402

CELL = "sdm_core"
OUT = ROOT / "build/layout"

RAIL = 2.0
WIRE = 0.3

# OTA2 sits right of OTA1 with two Metal3 columns in the gap, vo nearer OTA1
GAP = 2.8
VO_COLUMN = 0.8
VC_COLUMN = 1.8

# R0 above OTA2: four 30 um segments of 0.5 um rppd and a dummy at each end.
# The count must stay even, because both ends are taken from the top heads.
R0_WIDTH = 0.5
R0_LENGTH = 30.0
R0_SEGMENTS = 4
R0_PITCH = 1.32
R0_LEFT = 1.5
R0_BOTTOM = 1.6

STRAP = 2.0


def pins(cell):
    return {label.text: label.origin for label in cell.labels if label.layer == kit.TEXT_LAYERS["Metal2"][0]}


def join(cell, layer, points):
    kit.wire(cell, layer, points, WIRE)


def port(cell, name, x, y):
    """A port label on a short Metal2 piece over a pin that ends on the core's edge."""
    kit.rect(cell, "Metal2", x - 0.3, y - WIRE / 2, x + 0.3, y + WIRE / 2)
    kit.label(cell, "Metal2", name, x, y)


def draw_r0(cell, x0, y0, avdd_y):
    """R0 from left to right: dummy, vmid end, two inner segments, vo end, dummy; returns both end heads."""
    segment = kit.device("rppd", w=f"{R0_WIDTH:g}u", l=f"{R0_LENGTH:g}u")
    xs = [x0 + index * R0_PITCH for index in range(R0_SEGMENTS + 2)]
    for x in xs:
        kit.place(cell, segment, x, y0)

    # heads are Metal1 from 0.13 to 0.43 um beyond the body
    top, bottom = y0 + R0_LENGTH + 0.28, y0 - 0.28
    for index in range(1, R0_SEGMENTS):
        y = bottom if index % 2 else top
        kit.rect(cell, "Metal1", xs[index] + 0.02, y - 0.15, xs[index + 1] + R0_WIDTH - 0.02, y + 0.15)

    # Each dummy has both heads on avdd, so LVS sees a shorted resistor and drops it.
    for x, outside in ((xs[0], -0.55), (xs[-1], R0_WIDTH + 0.25)):
        side = x + outside
        kit.rect(cell, "Metal1", side, bottom - 0.15, side + 0.3, top + 0.15)
        kit.rect(cell, "Metal1", min(side, x + 0.02), top - 0.15, max(side + 0.3, x + 0.48), top + 0.15)
        kit.rect(cell, "Metal1", min(side, x + 0.02), bottom - 0.15, max(side + 0.3, x + 0.48), bottom + 0.15)
        kit.rect(cell, "Metal1", side, avdd_y, side + 0.3, bottom)
        kit.via_at(cell, "Metal1", "Metal3", side + 0.15, avdd_y, 0.4, 0.6)

    centre = R0_WIDTH / 2
    return (xs[1] + centre, top), (xs[R0_SEGMENTS] + centre, top)


def build():
    """Draw sdm_core; returns it with the OTA1 and OTA2 cells that it places."""
    ota1, ota2 = sdm_ota_int.build(), sdm_ota.build()
    cell = gdstk.Cell(CELL)
    _, _, width1, height = kit.bbox(ota1)
    _, _, width2, height2 = kit.bbox(ota2)
    x2 = width1 + GAP
    width = x2 + width2
    kit.place(cell, ota1, 0, 0)
    kit.place(cell, ota2, x2, 0)
    pins1, pins2 = pins(ota1), pins(ota2)

    # supply rails across the core, OTA2's avdd rail strapped up at its right end
    kit.rect(cell, "Metal3", 0, 0, width, RAIL)
    kit.rect(cell, "Metal3", 0, height - RAIL, width, height)
    kit.rect(cell, "Metal3", width - STRAP, height2 - RAIL, width, height)
    kit.label(cell, "Metal3", "vss", width / 2, RAIL / 2)
    kit.label(cell, "Metal3", "avdd", width / 2, height - RAIL / 2)

    # vc from OTA1 to OTA2's inp
    _, vc_y = pins1["vc"]
    _, inp_y = pins2["inp"]
    column = width1 + VC_COLUMN
    join(cell, "Metal2", [(width1 - 0.3, vc_y), (column, vc_y)])
    join(cell, "Metal2", [(column, inp_y), (x2 + 0.3, inp_y)])
    join(cell, "Metal3", [(column, vc_y), (column, inp_y)])
    for y in (vc_y, inp_y):
        kit.via_at(cell, "Metal2", "Metal3", column, y, WIRE, 0.4)
    kit.label(cell, "Metal2", "vc", width1 + 0.6, vc_y)

    # R0 between vmid and vo, both ends at its top
    _, vmid_y = pins1["vmid"]
    _, vo_y = pins1["vo"]
    vmid_head, vo_head = draw_r0(cell, x2 + R0_LEFT, height2 + R0_BOTTOM, height2 - 0.6)
    for (x, y), line in ((vmid_head, vmid_y), (vo_head, vo_y)):
        join(cell, "Metal2", [(width1 - 0.3, line), (x, line), (x, y)])
        kit.via_at(cell, "Metal1", "Metal2", x, y, 0.4, 0.3)
    kit.label(cell, "Metal2", "vmid", width1 + 0.6, vmid_y)
    kit.label(cell, "Metal2", "vo", width1 + 0.6, vo_y)

    # vo down to OTA2's out
    _, out_y = pins2["out"]
    column = width1 + VO_COLUMN
    join(cell, "Metal2", [(column, out_y), (x2 + 0.3, out_y)])
    join(cell, "Metal3", [(column, out_y), (column, vo_y)])
    for y in (out_y, vo_y):
        kit.via_at(cell, "Metal2", "Metal3", column, y, WIRE, 0.4)

    # ports on the pins at the core's edges
    for name, text in (("inp", "inp"), ("inn", "inn"), ("ph", "ph"), ("phb", "phb"), ("ib_int", "ib")):
        port(cell, name, 0.3, pins1[text][1])
    for name, text in (("vx", "inn"), ("ib_ota2", "ib")):
        port(cell, name, width - 0.3, pins2[text][1])
    return cell, ota1, ota2


def main():
    start = time.monotonic()
    core, ota1, ota2 = build()
    for cell in (ota1, ota2, core):
        kit.report(cell, kit.write(cell, OUT / f"{cell.name}.gds"), ROOT)
    print(f"{time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
