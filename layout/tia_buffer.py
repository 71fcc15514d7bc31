#!/usr/bin/env python3
"""Layout of the output follower tia_buffer on sky130, drawn flat with Magic's device generators."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130_draw import (TRACK_PITCH, Box, Floorplan, Mos, cuts_for, draw_tracks, mos_calls, mos_stripes,  # noqa: E402
                         ring_tap, run, snap, width_for, wire_gate, wire_mos)

# Sizes: keep each line equal to cells/tia_buffer.spice
FINGER_W = 5.0
FOLLOWER_FINGERS = 40
FOLLOWER_L = 0.15
SINK_UNITS = 10
SINK_UNIT_FINGERS = 4
SINK_L = 0.5
SINK_DUMMIES = 1            # dummy fingers at each end of the sink row
SERIES_UNITS = 4            # in parallel
SERIES_GENERATOR = "res_high_po_5p73"
SERIES_L = 0.51             # 0.5 leaves a sliver of body that fails P+poly.1a
PULL_DOWN_W = 1.0

# The kit's current limits (sky130_draw.CURRENT_LIMIT) give no figure for
# li1, licon or poly. The generators' li stripes carry each one finger's
# share under 14 mcons, and the series units carry 1.9 mA each across
# 5.73 um of poly, 0.33 mA/um.

# The follower's largest current (7.2 mA at ff_hot) flows in the source net,
# and every wire from the follower through the series units to out is sized
# for it with some margin, as is the sink's return to vss and the supply.
PATH_CURRENT = 7.5          # mA


# Strap heights above the bottom edge of the diffusion: every finger is 5 um
# wide, so the source net's islands and its metal3 bus take the lower 2 um and
# the other terminal's metal2 bus the upper 2.8 um.
ISLAND = (0.05, 2.05)
ISLAND_VIA1 = (0.3, 0.8)
ISLAND_VIA2 = (1.35, 1.85)
BUS = (2.2, 2.2 + width_for("m2", PATH_CURRENT))
BUS_VIA1 = (2.5, 3.0, 3.5, 4.0, 4.5)
HEAD_VIA1_PITCH = 0.5
HEAD_VIA2_PITCH = 0.6

PORTS = ["amp_out", "bias_n", "power_down"]
TRACKS = ["vss", "amp_out", "bias_n", "power_down"]
DEVICE_GAP = 2.5


# Devices

def mos_table():
    return [
        Mos("xmc", "nfet_01v8", 1, PULL_DOWN_W, 0.15, "power_down", "amp_out", "vss", "vss"),
        Mos("xs", "nfet_01v8", SINK_UNITS * SINK_UNIT_FINGERS, FINGER_W, SINK_L, "bias_n", "source", "vss", "vss",
            SINK_DUMMIES),
        Mos("xmf", "nfet_01v8_lvt", FOLLOWER_FINGERS, FINGER_W, FOLLOWER_L, "amp_out", "vdd", "source", "vss"),
    ]


def generator_calls():
    calls = mos_calls(mos_table())
    calls["xrs"] = (SERIES_GENERATOR, {"l": SERIES_L, "nx": SERIES_UNITS, "guard": 1})
    return calls


def strap_power(plan, mos, bus_role, current):
    """Join the bus_role stripes on a metal2 bus and the others on islands under the source net's metal3.

    Returns the metal2 bus and the span of the islands."""
    draw = plan.draw
    stripes, roles, diff = mos_stripes(plan, mos)
    per_stripe = 2 * current / mos.fingers
    if len(ISLAND_VIA1) < cuts_for("via1", per_stripe) or len(ISLAND_VIA2) < cuts_for("via2", per_stripe) \
            or len(BUS_VIA1) < cuts_for("via1", per_stripe):
        raise SystemExit(f"{mos.name}: too few cuts for {per_stripe:.2f} mA a stripe")

    bus_x, island_x = [], []
    for stripe, role in zip(stripes, roles):
        x = stripe.xc
        if role == bus_role:
            for y in BUS_VIA1:
                draw.via1(x, diff.y0 + y)
            bus_x.append(x)
        else:
            draw.rect("m2", x - 0.2, diff.y0 + ISLAND[0], x + 0.2, diff.y0 + ISLAND[1])
            for y in ISLAND_VIA1:
                draw.via1(x, diff.y0 + y)
            for y in ISLAND_VIA2:
                draw.via2(x, diff.y0 + y)
            island_x.append(x)
    bus = Box(min(bus_x) - 0.3, diff.y0 + BUS[0], max(bus_x) + 0.3, diff.y0 + BUS[1])
    draw.rect("m2", bus.x0, bus.y0, bus.x1, bus.y1)
    return bus, (min(island_x) - 0.2, max(island_x) + 0.2)


def via_row(draw, kind, x0, x1, y, pitch):
    """Cuts along a head, centred, as many as fit at pitch; returns the count."""
    count = max(1, int((x1 - x0) / pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for i in range(count):
        getattr(draw, kind)(start + i * pitch, y)
    return count


def wire_series(plan, track_y):
    """Bottom heads to the source net's metal3, top heads to out on metal3; returns the out bar."""
    draw = plan.draw
    heads = sorted(plan.shapes("xrs", "m1"), key=lambda s: (round(s.xc, 2), s.y0))
    bottoms, tops = heads[0::2], heads[1::2]
    if len(tops) != SERIES_UNITS:
        raise SystemExit(f"xrs: found {len(tops)} resistor units, expected {SERIES_UNITS}")
    per_unit = PATH_CURRENT / SERIES_UNITS
    for head in bottoms + tops:
        draw.rect("m2", head.x0 + 0.05, head.y0 + 0.05, head.x1 - 0.05, head.y1 - 0.05)
        via1 = via_row(draw, "via1", head.x0 + 0.4, head.x1 - 0.4, head.y0 + 0.35, HEAD_VIA1_PITCH)
        via2 = via_row(draw, "via2", head.x0 + 0.4, head.x1 - 0.4, head.y1 - 0.45, HEAD_VIA2_PITCH)
        # warn, not stop: a narrower unit still builds, and LVS then reports its width
        if via1 < cuts_for("via1", per_unit) or via2 < cuts_for("via2", per_unit):
            sys.stderr.write(f"xrs: {via1} via1 and {via2} via2 cuts a head carry less than {per_unit:.2f} mA\n")

    # out leaves on the right, past the guard ring
    out_height = max(1.4, width_for("m3", PATH_CURRENT))
    y1 = tops[0].y1 - 0.05
    out = Box(tops[0].x0 + 0.05, y1 - out_height, plan.bbox("xrs").x1 + 1.0, y1)
    draw.rect("m3", out.x0, out.y0, out.x1, out.y1)
    return out, bottoms[-1].x1 - 0.05


def build(cells):
    plan = Floorplan(cells, generator_calls())
    draw = plan.draw
    mos = {m.name: m for m in mos_table()}

    # one row, left to right: power-down pull-down, sink, follower, series units
    x = 0.0
    for name in ("xmc", "xs", "xmf"):
        plan.place(name, x, 0.0)
        x = plan.bbox(name).x1 + DEVICE_GAP

    # the series units' bottom heads line up with the source net's islands
    diff = max(plan.shapes("xmf", "diff"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    heads = sorted(cells["xrs"].shapes["m1"], key=lambda s: s.y0)
    plan.place("xrs", x, diff.y0 + ISLAND[0] - (heads[0].y0 - cells["xrs"].bbox.y0))

    row_top = plan.extent().y1
    track_y = {net: snap(row_top + 1.2 + TRACK_PITCH * i) for i, net in enumerate(TRACKS)}

    # source net: follower sources, sink drains and the series units' bottom heads on one metal3 bus
    sink_bus, sink_islands = strap_power(plan, mos["xs"], "S", PATH_CURRENT)
    supply_bus, _ = strap_power(plan, mos["xmf"], "D", PATH_CURRENT)
    out, series_end = wire_series(plan, track_y)
    draw.rect("m3", sink_islands[0], diff.y0 + ISLAND[0], series_end, diff.y0 + ISLAND[1])

    # the sink's bus is the vss pin; the track serves the rings and the pull-down only
    draw.drop("vss", snap(sink_bus.x0 + 0.7), snap(sink_bus.yc), track_y["vss"])
    wire_mos(plan, mos["xmc"], track_y)
    for name in ("xs", "xmf"):
        stripes, _, device_diff = mos_stripes(plan, mos[name])
        wire_gate(plan, mos[name], track_y, stripes, device_diff)
    for name in ("xs", "xmf", "xrs"):
        ring_tap(plan, name, "vss", track_y)

    left = plan.extent().x0
    draw_tracks(plan, track_y, PORTS, left)
    draw.label("vss", "metal2", sink_bus.x0, sink_bus.y0, sink_bus.x1, sink_bus.y1)
    draw.label("vdd", "metal2", supply_bus.x0, supply_bus.y0, supply_bus.x1, supply_bus.y1)
    draw.label("out", "metal3", out.x1 - 1.0, out.y0, out.x1, out.y1)
    return plan


if __name__ == "__main__":
    run("tia_buffer", generator_calls(), build, "layout/tia_buffer.py")
