#!/usr/bin/env python3
"""Layout of the bias tia_bias on sky130, drawn flat with Magic's device generators."""

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130_draw import (JOG, STUB_WIDTH, Drop, Floorplan, Mos, draw_tracks, mos_calls, run,  # noqa: E402
                         snap, unit_columns, wire_array, wire_mos)

# Sizes: keep each line equal to cells/tia_bias.spice (MOS w here is one finger)
BETA_W = 2.7                # xm1 and the four xm2 copies
BETA_L = 0.5
LINE_P_W = 8.0              # xm3, xm4 and xm11
MIRROR_L = 0.5
REFERENCE_W = 13.1 / 4      # xm14
MIRROR_W = 4.0              # xm15 and xm16 units, four fingers each
MIRROR_FINGERS = 4
SINK_W = 5.0                # xm20, four fingers
HEADER_W = 5.0              # xm25, forty fingers
HEADER_FINGERS = 40
UNIT_L = 3.2                # res_high_po unit, w = 1.41 (sky130_fd_pr__res_high_po_1p41)
BETA_UNITS = 3              # xr1 to xr3
COPY_UNITS = 10             # xr4 to xr13
RESISTOR_DUMMIES = 1        # dummy units at each end of the array

PORTS = ["bias_n", "power_down", "vdd", "vss"]
LABELLED = ["line_n"]       # the startup bench hangs its copy of xm1 on line_n

UPPER = "/upper"            # suffix of the upper channel's track names
TRACK_STEP = 0.7            # m3 spacing between via2 pads on neighbouring tracks
GROUP_GAP = 2.2             # room for facing m2 jogs of two neighbours
PMOS_GAP = 1.4              # above the 1.27 um nwell spacing
NMOS_GAP = 1.4
UNIT_GAP = 0.0              # matched PMOS units share their nwell
UNIT_JOG = 0.5              # keeps the m2 jogs of abutted units inside their own box
CLEARANCE_ABOVE = 1.2       # device bottom to the nearest track, for the ring jogs below it
CLEARANCE_BELOW = 0.8       # device top to the nearest track
BACK_GAP = 1.2              # between the two middle rows
SPAN_MARGIN = 1.5           # between nets sharing a track, for drops that move on the second pass


# Devices

def dummy(name, like):
    """A shorted dummy with the geometry of like, every terminal on its body."""
    return Mos(name, like.model, like.fingers, like.width, like.length, like.body, like.body, like.body, like.body)


def beta_n():
    """xm1 at the centre of its four xm2 copies, dummies at the ends."""
    xm2 = [Mos(f"xm2{c}", "nfet_01v8", 1, BETA_W, BETA_L, "line_n", "line_p", "wide_source", "vss") for c in "abcd"]
    xm1 = Mos("xm1", "nfet_01v8", 1, BETA_W, BETA_L, "line_n", "line_n", "vss", "vss")
    return [dummy("xd1a", xm1)] + xm2[:2] + [xm1] + xm2[2:] + [dummy("xd1b", xm1)]


def line_p():
    """xm4 between its mirror copies xm3 and xm11, dummies at the ends."""
    pfet = "pfet_01v8_lvt"
    devices = [Mos("xm3", pfet, 1, LINE_P_W, MIRROR_L, "line_p", "line_n", "vdd_switched", "vdd"),
               Mos("xm4", pfet, 1, LINE_P_W, MIRROR_L, "line_p", "line_p", "vdd_switched", "vdd"),
               Mos("xm11", pfet, 1, LINE_P_W, MIRROR_L, "line_p", "follow_gate", "vdd_switched", "vdd")]
    return [dummy("xd3a", devices[0])] + devices + [dummy("xd3b", devices[0])]


def mirror():
    """xm14 in the middle of the seven xm15 units, all alike in orientation."""
    pfet = "pfet_01v8_lvt"
    units = [Mos(f"xm15{c}", pfet, MIRROR_FINGERS, MIRROR_W, MIRROR_L, "track_p", "mirror_out", "vdd_switched", "vdd")
             for c in "abcdefg"]
    xm14 = Mos("xm14", pfet, MIRROR_FINGERS, REFERENCE_W, MIRROR_L, "track_p", "track_p", "vdd_switched", "vdd")
    return [dummy("xd15a", units[0])] + units[:4] + [xm14] + units[4:] + [dummy("xd15b", units[0])]


def cascode():
    pfet = "pfet_01v8_lvt"
    units = [Mos(f"xm16{c}", pfet, MIRROR_FINGERS, MIRROR_W, MIRROR_L, "cascode_p", "bias_n", "mirror_out", "vdd")
             for c in "abcdefgh"]
    return [dummy("xd16a", units[0])] + units + [dummy("xd16b", units[0])]


def side_pmos():
    """Power-down switches and the header's driver, all on vdd."""
    pfet = "pfet_01v8"
    return [
        Mos("xm21", pfet, 1, 1.0, 0.35, "power_down", "active", "vdd", "vdd"),
        Mos("xm23", pfet, 1, 4.0, 0.35, "active", "header_gate", "vdd", "vdd"),
        Mos("xm26", pfet, 1, 1.0, 0.15, "active", "line_p", "vdd", "vdd"),
        Mos("xm27", pfet, 1, 1.0, 0.15, "active", "track_p", "vdd", "vdd"),
        Mos("xm28", pfet, 1, 1.0, 0.15, "active", "cascode_p", "vdd", "vdd"),
    ]


def nmos():
    nfet = "nfet_01v8"
    return [
        Mos("xm20", nfet, 4, SINK_W, 0.5, "bias_n", "bias_n", "vss", "vss"),
        Mos("xm19", nfet, 1, 2.25, 0.5, "bias_n", "cascode_p", "vss", "vss"),
        Mos("xm7", nfet, 1, 2.0, 0.5, "bias_n", "sense_tail", "vss", "vss"),
        Mos("xm6", nfet, 1, 4.0, 0.5, "line_n", "kick", "sense_tail", "vss"),
        Mos("xm8", nfet, 1, 1.0, 0.5, "kick", "line_p", "kick_tail", "vss"),
        Mos("xm9", nfet, 1, 1.0, 0.5, "kick", "cascode_p", "kick_tail", "vss"),
        Mos("xm10", nfet, 1, 4.0, 0.15, "active", "kick_tail", "vss", "vss"),
        Mos("xm12", "nfet_01v8_lvt", 1, 5.0, 0.15, "vgs_copy", "follow_gate", "vss", "vss"),
        Mos("xm13", "nfet_01v8_lvt", 4, 5.0, 0.15, "follow_gate", "track_p", "vgs_copy", "vss"),
        Mos("xm29", nfet, 1, 1.0, 0.15, "power_down", "line_n", "vss", "vss"),
        Mos("xm30", nfet, 1, 1.0, 0.15, "power_down", "follow_gate", "vss", "vss"),
        Mos("xm31", nfet, 1, 2.0, 0.15, "power_down", "bias_n", "vss", "vss"),
        Mos("xm22", nfet, 1, 0.5, 0.15, "power_down", "active", "vss", "vss"),
        Mos("xm24", nfet, 1, 2.0, 0.15, "active", "header_gate", "vss", "vss"),
    ]


def start_up():
    return Mos("xm5", "pfet_01v8_lvt", 1, 0.42, 8.0, "vss", "kick", "vdd", "vdd")


def header():
    return Mos("xm25", "pfet_01v8", HEADER_FINGERS, HEADER_W, 0.35, "header_gate", "vdd_switched", "vdd", "vdd")


def cascode_diodes():
    pfet = "pfet_01v8_lvt"
    return [Mos("xm17", pfet, 2, 6.0, MIRROR_L, "cascode_top", "cascode_top", "vdd_switched", "vdd"),
            Mos("xm18", pfet, 2, 6.8, MIRROR_L, "cascode_p", "cascode_p", "cascode_top", "vdd")]


def rows():
    """Rows from the top, each a list of (devices, gap between them); the
    first two rows use the upper channel, the last two the lower one."""
    return {
        "mirror": [(mirror(), UNIT_GAP), (line_p(), PMOS_GAP), (cascode_diodes(), PMOS_GAP)],
        "cascode": [(cascode(), UNIT_GAP), ([start_up()], 0)],
        "nmos": [(beta_n(), NMOS_GAP), (nmos(), NMOS_GAP)],
        "header": [(["array"], 0), ([header()], 0), (side_pmos(), PMOS_GAP)],
    }


def devices():
    return [mos for groups in rows().values() for group, _ in groups for mos in group if mos != "array"]


def resistor_strings():
    """(name, start net, end net, units in series)."""
    return [("beta", "wide_source", "vss", BETA_UNITS), ("copy", "vgs_copy", "vss", COPY_UNITS)]


def generator_calls():
    calls = mos_calls(devices())
    calls["array"] = ("res_high_po_1p41", {"l": UNIT_L, "nx": len(unit_columns(resistor_strings(), RESISTOR_DUMMIES)), "guard": 1})
    return calls


# Placement and wiring

def upper(mos):
    """The device with its nets renamed to the upper channel's tracks."""
    return replace(mos, gate=mos.gate + UPPER, drain=mos.drain + UPPER, source=mos.source + UPPER,
                   body=mos.body + UPPER)


def row_nets(row):
    nets = {}
    for group, _ in row:
        for mos in group:
            terminals = ["wide_source", "vgs_copy", "vss"] if mos == "array" else \
                [mos.gate, mos.drain, mos.source, mos.body]
            for net in terminals:
                nets[net] = nets.get(net, 0) + 1
    return nets


def span(plan, net, left):
    """x range of a net's drawn track."""
    xs = [x for x, _ in plan.draw.taps[net]]
    return (left if net in PORTS + LABELLED else min(xs) - 0.25, max(xs) + 0.25)


def stack(order, spans, bottom):
    """Give each net of a channel, bottom up in order, the lowest track where
    it clears every other net's span; without spans every net has its own."""
    tracks = []
    for net in order:
        for nets in tracks:
            if spans and all(spans[net][0] > spans[other][1] + SPAN_MARGIN
                             or spans[net][1] < spans[other][0] - SPAN_MARGIN for other in nets):
                nets.append(net)
                break
        else:
            tracks.append([net])
    return {net: snap(bottom + TRACK_STEP * i) for i, nets in enumerate(tracks) for net in nets}


def link_x(draw, net, gaps, low, high):
    """The first gap, in the order given, with room for a link between the channels."""
    for middle in gaps:
        try:
            return draw.free_x(net, middle - 0.2, middle + 0.2, low, high, prefer=middle)
        except SystemExit:
            continue
    raise SystemExit(f"no gap of the NMOS row has room for the link of {net}")


def build(cells):
    """Draw once with a track a net, then again with nets of disjoint spans sharing tracks."""
    first, _ = draw_plan(cells)
    left = first.extent().x0
    plan, track_y = draw_plan(cells, {net: span(first, net, left) for net in first.draw.taps})

    # the second pass moves some drops, so check that shared tracks still hold their nets apart
    spans = {net: span(plan, net, left) for net in plan.draw.taps}
    for net, (x0, x1) in spans.items():
        for other, (y0, y1) in spans.items():
            if net < other and track_y[net] == track_y[other] and x0 < y1 + 0.4 and y0 < x1 + 0.4:
                raise SystemExit(f"{net} and {other} share a track and meet between x = {max(x0, y0)} and {min(x1, y1)}")
    return plan


def draw_plan(cells, spans=None):
    plan = Floorplan(cells, generator_calls())
    draw = plan.draw
    table = rows()
    nets = {name: row_nets(row) for name, row in table.items()}
    upper_nets = set(nets["mirror"]) | set(nets["cascode"])
    lower_nets = set(nets["nmos"]) | set(nets["header"])
    links = sorted(upper_nets & lower_nets)

    def height(row):
        return max(cells[mos if mos == "array" else mos.name].bbox.y1
                   - cells[mos if mos == "array" else mos.name].bbox.y0 for group, _ in row for mos in group)

    def place_row(row, x, y, align):
        """Place a row from x on; returns the middles of the gaps between its devices."""
        gaps = []
        for index, (group, gap) in enumerate(row):
            if index:
                x += GROUP_GAP - row[index - 1][1]
                gaps.append(x - GROUP_GAP / 2)
            for number, mos in enumerate(group):
                if number:
                    gaps.append(x - gap / 2)
                name = mos if mos == "array" else mos.name
                box = cells[name].bbox
                plan.place(name, x, y if align == "bottom" else y - (box.y1 - box.y0))
                x += box.x1 - box.x0 + gap
        return gaps

    # lower channel, with the array and header row under it and the NMOS above;
    # nets used mostly by the row above get the higher tracks
    lower_top = height(table["header"])
    place_row(table["header"], 0.0, lower_top, "top")
    order = sorted(lower_nets, key=lambda net: (nets["nmos"].get(net, 0) + (net in links))
                   / (nets["nmos"].get(net, 0) + nets["header"].get(net, 0) + 1))
    track_y = stack(order, spans, lower_top + CLEARANCE_BELOW)
    nmos_y = max(track_y.values()) + CLEARANCE_ABOVE
    gaps = [x for x in place_row(table["nmos"], 0.0, nmos_y, "bottom") if x > 1.0]

    # upper channel, the cascode row back to back with the NMOS
    cascode_top = nmos_y + height(table["nmos"]) + BACK_GAP + height(table["cascode"])
    place_row(table["cascode"], 0.0, cascode_top, "top")
    order = sorted(upper_nets, key=lambda net: (nets["mirror"].get(net, 0))
                   / (nets["mirror"].get(net, 0) + nets["cascode"].get(net, 0) + (net in links) + 1))
    upper_y = stack([net + UPPER for net in order], spans, cascode_top + CLEARANCE_BELOW)
    track_y.update(upper_y)
    place_row(table["mirror"], 0.0, max(upper_y.values()) + CLEARANCE_ABOVE, "bottom")

    # the array's drops have fixed places, so they go first, then the links
    # between the channels, spread over the gaps of the NMOS row
    wire_array(plan, "array", unit_columns(resistor_strings(), RESISTOR_DUMMIES), resistor_strings(), track_y)
    stride = len(gaps) // len(links)
    for index, net in enumerate(links):
        low, high = track_y[net], track_y[net + UPPER]
        x = link_x(draw, net, gaps[index * stride:] + gaps[:index * stride], low, high)
        draw.drops.append(Drop(net, x, low, high))
        draw.rect("m3", x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high)
        draw.tap(net, x, "m3")
        draw.tap(net + UPPER, x, "m3")

    for name, row in table.items():
        for group, gap in row:
            for mos in group:
                if mos != "array":
                    wire_mos(plan, upper(mos) if name in ("mirror", "cascode") else mos, track_y,
                             UNIT_JOG if gap == UNIT_GAP else JOG)

    draw_tracks(plan, track_y, PORTS + LABELLED, plan.extent().x0)
    return plan, track_y


if __name__ == "__main__":
    run("tia_bias", generator_calls(), build, "layout/tia_bias.py", png_size=(1000, 680))
