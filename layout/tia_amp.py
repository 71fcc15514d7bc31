#!/usr/bin/env python3
"""Layout of the amplifier core tia_amp on sky130, drawn flat with Magic's device generators."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130_draw import (TRACK_PITCH, TRACK_WIDTH, Box, Floorplan, Mos, draw_tracks, drawn_extent, mos_calls,  # noqa: E402
                         mos_stripes, run, snap, wire_array, wire_mos, wire_ring)

# Sizes: keep each line equal to cells/tia_amp.spice and cells/tia_range_switch.spice
FINGER_W = 5.0              # finger width of M1, M2 and the range switches
M1_FINGERS = 20             # even, so both outer stripes are sources beside the dummies
M1_DUMMIES = 1              # dummy fingers at each end of M1
M1_L = 0.18
M2_FINGERS = 36
H1_FINGERS = 10
H2_FINGERS = 28
HEADER_FINGER_W = 5.0
HEADER_L = 0.35
RF_SWITCH_FINGERS = 3
CE_SWITCH_FINGERS = 4
INVERTER_P_W = 2.0
INVERTER_N_W = 1.0
UNIT_L = 3.2                # res_high_po unit, w = 1.41 (sky130_fd_pr__res_high_po_1p41)
RL1_UNITS = 3               # in series
RL2_UNITS = 2               # in parallel
RE2_STRINGS = 3             # in parallel
RE2_UNITS = 2               # in series in each string
RF1_UNITS = 6               # in series, then the tail
RF1_TAIL_UNITS = 4          # in parallel
BRANCH_UNITS = 1
RF2_UNITS = 16
RESISTOR_DUMMIES = 1        # dummy units at each end of the array
MIM_W = 7.0
MIM_L = 7.0
LEAD_MIM_W = 5.5            # low-range lead capacitor across the branch unit

PORTS = ["in", "feedback", "amp_out", "range_low", "power_down", "vdd", "vss"]
# in and feedback are joined at the left edge, so the ports between them
# leave from the right edge too
RIGHT_PORTS = ["vss", "range_low", "power_down", "vdd"]
LABELLED = ["d1", "s2"]

# Channel tracks from the resistor array up to the devices. feedback sits
# at the far side from amp_out, with vss between them.
TRACKS = ["feedback", "rf1_tail", "s2", "vss", "h1", "h2", "amp_out", "branch", "d1",
          "ce_switched", "range_high", "range_low", "power_down", "vdd"]

DEVICE_GAP = 3.5
DNW_MARGIN = 1.7            # M2 guard ring to the deep n-well box edge
EXIT_WIDTH = 0.4            # top amp_out exit on metal3
EXIT_CLEARANCE = 0.5        # M1's gate bar to the top exit


# Devices

def mos_table():
    return [
        Mos("xm1", "nfet_01v8_lvt", M1_FINGERS, FINGER_W, M1_L, "in", "d1", "vss", "vss", M1_DUMMIES),
        Mos("xm_rf", "nfet_01v8", RF_SWITCH_FINGERS, FINGER_W, 0.15, "range_low", "branch", "s2", "vss"),
        Mos("xm2", "nfet_01v8_lvt", M2_FINGERS, FINGER_W, 0.15, "d1", "amp_out", "s2", "s2"),
        Mos("xm_ce", "nfet_01v8", CE_SWITCH_FINGERS, FINGER_W, 0.15, "range_high", "ce_switched", "vss", "vss"),
        Mos("xinvn", "nfet_01v8", 1, INVERTER_N_W, 0.15, "range_low", "range_high", "vss", "vss"),
        Mos("xinvp", "pfet_01v8", 1, INVERTER_P_W, 0.15, "range_low", "range_high", "vdd", "vdd"),
        Mos("xh1", "pfet_01v8", H1_FINGERS, HEADER_FINGER_W, HEADER_L, "power_down", "h1", "vdd", "vdd"),
        Mos("xh2", "pfet_01v8", H2_FINGERS, HEADER_FINGER_W, HEADER_L, "power_down", "h2", "vdd", "vdd"),
    ]


def resistor_strings():
    """Strings in array order: (name, start net, end net, units in series)."""
    strings = [("rl1", "h1", "d1", RL1_UNITS), ("rf2", "amp_out", "d1", RF2_UNITS)]
    strings += [(f"rl2{chr(97 + i)}", "h2", "amp_out", 1) for i in range(RL2_UNITS)]
    strings.append(("rf1", "s2", "rf1_tail", RF1_UNITS))
    strings += [(f"rf1t{chr(97 + i)}", "rf1_tail", "feedback", 1) for i in range(RF1_TAIL_UNITS)]
    strings += [(f"re2{chr(97 + i)}", "s2", "vss", RE2_UNITS) for i in range(RE2_STRINGS)]
    return strings


def array_columns():
    """Unit columns left to right as (string, index in the string); the branch sits among RF1.

    The branch goes after an odd number of RF1 units, so the RF1 junction it
    splits is at the top heads, where an m2 hop can pass over it."""
    columns = [("dummy", 0)] * RESISTOR_DUMMIES
    for name, _, _, units in resistor_strings():
        if name == "rf1":
            split = max(1, units // 2 if (units // 2) % 2 else units // 2 - 1)
            columns += [("rf1", i) for i in range(split)]
            columns += [("branch", i) for i in range(BRANCH_UNITS)]
            columns += [("rf1", i) for i in range(split, units)]
        else:
            columns += [(name, i) for i in range(units)]
    return columns + [("dummy", 0)] * RESISTOR_DUMMIES


def generator_calls():
    """Device name: (generator, parameters)."""
    calls = mos_calls(mos_table())
    calls["array"] = ("res_high_po_1p41", {"l": UNIT_L, "nx": len(array_columns()), "guard": 1})
    for name in ("xcea", "xceb"):
        calls[name] = ("cap_mim_m3_1", {"w": MIM_W, "l": MIM_L})
    calls["xcb"] = ("cap_mim_m3_1", {"w": LEAD_MIM_W, "l": LEAD_MIM_W})
    return calls


def wire_cap(plan, name, top_net, bottom_net, track_y):
    draw = plan.draw
    plates = sorted(plan.shapes(name, "m4"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    strip, top_plate = plates[0], plates[-1]
    bottom_plate = max(plan.shapes(name, "m3"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    y = bottom_plate.y0 - 2.0
    x = draw.free_x(top_net, top_plate.x0 + 0.5, top_plate.x1 - 0.5, y, track_y[top_net],
                    prefer=top_plate.xc)
    draw.rect("m4", x - 0.3, y - 0.21, x + 0.3, top_plate.y0 + 0.5)
    draw.via3(x, y)
    draw.drop(top_net, x, y, track_y[top_net])
    x = draw.free_x(bottom_net, strip.xc, strip.xc, y, track_y[bottom_net])
    draw.rect("m4", strip.x0, y - 0.21, strip.x1, strip.y0 + 0.5)
    draw.via3(x, y)
    draw.drop(bottom_net, x, y, track_y[bottom_net])


def build(cells):
    plan = Floorplan(cells, generator_calls())
    draw = plan.draw

    # resistor array at the bottom, channel above it, devices above the channel
    plan.place("array", 0, 0)
    array_top = plan.bbox("array").y1
    track_y = {net: snap(array_top + 1.2 + TRACK_PITCH * i) for i, net in enumerate(TRACKS)}
    channel_top = max(track_y.values()) + 1.2
    row_y = channel_top + 1.5

    # device row: M1, RF1 switch, M2 in its deep n-well, CE switch, capacitors, inverter, headers
    x = 0.0
    mos = {m.name: m for m in mos_table()}
    order = ["xm1", "xm_rf", "xm2", "xm_ce", "xcea", "xceb", "xcb", "xinvn", "xinvp", "xh1", "xh2"]
    dnw = None
    for name in order:
        box = cells[name].bbox
        if name == "xm2":
            x += DNW_MARGIN + 0.4
            plan.place(name, x, row_y + DNW_MARGIN + 0.4)
            placed = plan.bbox(name)
            dnw = Box(placed.x0 - DNW_MARGIN, placed.y0 - DNW_MARGIN, placed.x1 + DNW_MARGIN, placed.y1 + DNW_MARGIN)
            x = dnw.x1 + 0.4 + DEVICE_GAP + 1.0
            continue
        if name == "xceb":
            x -= DEVICE_GAP - 1.5
        plan.place(name, x, row_y)
        x += box.x1 - box.x0 + DEVICE_GAP
        if name == "xceb":
            x += DEVICE_GAP

    # isolated p-well of M2: deep n-well, its n-well ring and n-tap ring on vdd
    draw.commands.append(f"box values {snap(dnw.x0)}um {snap(dnw.y0)}um {snap(dnw.x1)}um {snap(dnw.y1)}um")
    draw.commands.append("sky130::deep_nwell_draw")
    ring = Box(dnw.x0 - 0.03 - 0.085, dnw.y0 - 0.03 - 0.085, dnw.x1 + 0.03 + 0.085, dnw.y0 - 0.03 + 0.085)

    # the array's drops have fixed places, so they go first
    strings = resistor_strings() + [("branch", "feedback", "branch", BRANCH_UNITS)]
    wire_array(plan, "array", array_columns(), strings, track_y)
    gates = {}
    for name in order:
        if name in mos:
            gates[name] = wire_mos(plan, mos[name], track_y)
    wire_ring(plan, ring, "vdd", track_y)
    wire_cap(plan, "xcea", "s2", "ce_switched", track_y)
    wire_cap(plan, "xceb", "s2", "ce_switched", track_y)
    wire_cap(plan, "xcb", "feedback", "branch", track_y)

    # tracks, from the left edge for ports
    left = plan.extent().x0
    draw_tracks(plan, track_y, PORTS + LABELLED, left)
    right = drawn_extent(plan).x1
    for net in RIGHT_PORTS:
        y = track_y[net]
        end = max(x for x, _ in draw.taps[net])
        draw.rect("m2", end, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        draw.label(net, "metal2", right - 1.0, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # input: from M1's gate riser out to the left edge on m2, away from every track
    gate = gates["xm1"]
    draw.rect("m2", left - 1.0, gate.y0, gate.x1, gate.y1)
    draw.label("in", "metal2", left - 1.0, gate.y0, left, gate.y1)

    # the kit's deep n-well ring reaches 0.4 um past the box, and is the block's top
    top_exit(plan, mos["xm2"], top_exit_x(plan), dnw.y1 + 0.4)
    return plan


def top_exit_x(plan):
    """Left end of the top amp_out exit, just right of M1's gate bar."""
    diff = max(plan.shapes("xm1", "diff"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    pads = [s for s in plan.shapes("xm1", "m1") if s.y0 > diff.y1]
    return max(s.x1 for s in pads) + EXIT_CLEARANCE


def top_exit(plan, m2, x_exit, top):
    """Second amp_out exit on the top edge, for the blocks placed above the core.

    It rises on metal3 from M2's drain strap, the amp_out metal nearest the
    top edge, and runs left along that edge to x_exit. Every um of it loads
    amp_out, so it stays EXIT_WIDTH wide and as short as the drain allows."""
    draw = plan.draw
    stripes, roles, diff = mos_stripes(plan, m2)
    drains = [stripe.xc for stripe, role in zip(stripes, roles) if role == "D"]
    y = diff.yc + max(m2.width / 4, 0.27)
    top = snap(max(top, drawn_extent(plan).y1))
    half = EXIT_WIDTH / 2
    x = draw.free_x("amp_out", min(drains), max(drains), y, top, prefer=min(drains))
    draw.via2(x, y)
    draw.rect("m3", x - half, y, x + half, top)
    draw.rect("m3", x_exit, top - EXIT_WIDTH, x + half, top)
    draw.label("amp_out", "metal3", x_exit, top - EXIT_WIDTH, x_exit + EXIT_WIDTH, top)


if __name__ == "__main__":
    run("tia_amp", generator_calls(), build, "layout/tia_amp.py")
