#!/usr/bin/env python3
"""Layout of the range detector tia_range_detect on sky130, drawn flat with Magic's device generators."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130_draw import (TRACK_PITCH, Box, Floorplan, Mos, draw_tracks, drawn_extent, mos_calls, run,  # noqa: E402
                         snap, unit_columns, wire_array, wire_mos, wire_ring)

# Sizes: keep each line equal to cells/tia_range_detect.spice
UNIT_L = 3.2                # res_high_po unit, w = 1.41 (sky130_fd_pr__res_high_po_1p41)
UPPER_UNITS = 5             # string top to the over tap
LOWER_UNITS = 2             # over tap to the quarter unit
QUARTER_UNITS = 4           # in parallel, down to the light tap
EMITTER_UNITS = 12          # follower source to vss
RESISTOR_DUMMIES = 1
PAIR_W = 1.0                # one half of an input device
PAIR_L = 0.25

PORTS = ["amp_out", "light", "over", "enable", "bias_n", "vdd", "vss"]
LABELLED = ["light_level", "over_level"]

# Channel slots from the resistor array up to the devices, one net a slot
# or two nets that share it side by side. The nets paired in a slot live at
# opposite ends of the block (the comparators at the left, the replica and
# the string at the right), and build() stops if their spans meet. amp_out
# is the top slot, right under the input pairs.
TRACKS = [("over_tail_sink", "vgs_copy"), ("over_sink", "string_top"), ("over_stage2", "string7"), "over",
          "vss", "enable", "bias_n", "vdd", "over_tail", "over_diode", "over_stage1", "over_level", "light_level",
          ("light_stage1", "follower_drain"), ("light_diode", "follow_gate"),
          ("light_tail_sink", "source_gate"), ("light_tail", "source_sink"),
          "light_stage2", "light_sink", "light", "amp_out"]
SHARED_TRACK_GAP = 0.5      # between the ends of two tracks in one slot

DEVICE_GAP = 1.5
PAIR_GAP = 2.0             # between the input pairs, whose drops have fixed columns


# Devices

def comparator(side):
    """One two-stage comparator, light or over; its input pair is wired apart."""
    x = f"x{side[0]}"
    return [
        Mos(f"{x}_outn", "nfet_01v8", 1, 0.5, 0.15, f"{side}_stage2", side, "vss", "vss"),
        Mos(f"{x}_outp", "pfet_01v8", 1, 1.0, 0.2, f"{side}_stage2", side, "vdd", "vdd"),
        Mos(f"{x}_hold", "pfet_01v8", 1, 0.42, 0.15, "enable", f"{side}_stage2", "vdd", "vdd"),
        Mos(f"{x}_sink", "nfet_01v8", 1, 1.5, 0.5, "bias_n", f"{side}_sink", "vss", "vss"),
        Mos(f"{x}_sink_switch", "nfet_01v8", 1, 1.0, 0.15, "enable", f"{side}_stage2", f"{side}_sink", "vss"),
        Mos(f"{x}_gain", "pfet_01v8_lvt", 1, 2.0, 0.5, f"{side}_stage1", f"{side}_stage2", "vdd", "vdd"),
        Mos(f"{x}_mirror", "pfet_01v8_lvt", 1, 2.0, 0.5, f"{side}_diode", f"{side}_stage1", "vdd", "vdd"),
        Mos(f"{x}_diode", "pfet_01v8_lvt", 1, 2.0, 0.5, f"{side}_diode", f"{side}_diode", "vdd", "vdd"),
        Mos(f"{x}_tail", "nfet_01v8", 1, 2.0, 0.5, "bias_n", f"{side}_tail_sink", "vss", "vss"),
        Mos(f"{x}_tail_switch", "nfet_01v8", 1, 1.0, 0.15, "enable", f"{side}_tail", f"{side}_tail_sink", "vss"),
        f"{side}_pair",
    ]


def replica():
    return [
        Mos("xm_source", "nfet_01v8", 1, 0.42, 0.5, "bias_n", "source_sink", "vss", "vss"),
        Mos("xs_source", "nfet_01v8", 1, 1.0, 0.15, "enable", "source_gate", "source_sink", "vss"),
        Mos("xp_diode", "pfet_01v8_lvt", 1, 2.0, 0.5, "source_gate", "source_gate", "vdd", "vdd"),
        Mos("xp_source", "pfet_01v8_lvt", 1, 2.0, 0.5, "source_gate", "follow_gate", "vdd", "vdd"),
        Mos("xm_vgs", "nfet_01v8_lvt", 1, 5.0, 0.18, "vgs_copy", "follow_gate", "vss", "vss"),
        Mos("xm_follower", "nfet_01v8_lvt", 2, 5.0, 0.15, "follow_gate", "follower_drain", "vgs_copy", "vss"),
        Mos("xs_string", "nfet_01v8", 1, 2.0, 0.15, "enable", "light_level", "follower_drain", "vss"),
        Mos("xh_replica", "pfet_01v8", 2, 4.0, 0.35, "vss", "string_top", "vdd", "vdd"),
    ]


def top_row():
    """Devices above the channel, left to right: both input pairs, the light comparator, the replica.

    The pairs sit side by side at the left edge, so amp_out stays short."""
    return ["over_pair"] + comparator("light")[::-1] + replica()


def bottom_row():
    """Devices below the channel, left to right: the over comparator under its pair, then the string."""
    return comparator("over")[::-1][1:] + ["array"]


def row():
    return top_row() + bottom_row()


def mos_table():
    return [device for device in row() if isinstance(device, Mos)]


def resistor_strings():
    """Strings in array order: (name, start net, end net, units in series)."""
    strings = [("upper", "string_top", "over_level", UPPER_UNITS), ("lower", "over_level", "string7", LOWER_UNITS)]
    strings += [(f"quarter{i + 1}", "string7", "light_level", 1) for i in range(QUARTER_UNITS)]
    strings.append(("emitter", "vgs_copy", "vss", EMITTER_UNITS))
    return strings


def generator_calls():
    """Device name: (generator, parameters)."""
    calls = mos_calls(mos_table())
    for side in ("light", "over"):
        calls[f"{side}_pair"] = ("nfet_01v8_lvt", {"w": PAIR_W, "l": PAIR_L, "nf": 6, "guard": 1})
    calls["array"] = ("res_high_po_1p41", {"l": UNIT_L, "nx": len(unit_columns(resistor_strings(), RESISTOR_DUMMIES)), "guard": 1})
    return calls


# Input pair in common centroid
#
# Six fingers on one diffusion: dummy, in, ref, ref, in, dummy. The tail is
# the stripe shared by in and ref, so the outer stripes are the in device's
# drain, and the dummies have gate and both sides on that drain net, which
# LVS drops as shorted. The kit alternates gate contacts top and bottom, so
# every working finger gets its own drop and the gates join on their tracks.

PAIR_FINGERS = ["dummy", "in", "ref", "ref", "in", "dummy"]


def wire_pair(plan, name, track_y):
    draw = plan.draw
    side = name.removesuffix("_pair")
    nets = {"in": "amp_out", "ref": f"{side}_level", "in_drain": f"{side}_diode",
            "ref_drain": f"{side}_stage1", "tail": f"{side}_tail"}
    stripe_nets = ["in_drain", "in_drain", "tail", "ref_drain", "tail", "in_drain", "in_drain"]
    stripes = sorted((s for s in plan.shapes(name, "m1") if s.y1 - s.y0 > 0.8 * PAIR_W), key=lambda s: s.x0)
    if len(stripes) != len(stripe_nets):
        raise SystemExit(f"{name}: found {len(stripes)} source/drain stripes, expected {len(stripe_nets)}")
    diff = max(plan.shapes(name, "diff"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    centres = [(a.xc + b.xc) / 2 for a, b in zip(stripes, stripes[1:])]
    pads = [s for s in plan.shapes(name, "m1") if s.y0 > diff.y1 or s.y1 < diff.y0]
    pad_of = {min(range(len(centres)), key=lambda k: abs(centres[k] - pad.xc)): pad for pad in pads}
    x0, yc = diff.xc, diff.yc
    pitch = stripes[1].xc - stripes[0].xc
    strap = max(PAIR_W / 4, 0.27)

    # dummy gates to their outer stripes on m1
    for k in (0, len(centres) - 1):
        pad = pad_of[k]
        stripe = stripes[0] if k == 0 else stripes[-1]
        draw.rect("m1", min(stripe.x0, pad.x0), pad.y0, max(stripe.x1, pad.x1), pad.y1)
        draw.rect("m1", stripe.x0, min(stripe.y0, pad.y0), stripe.x1, max(stripe.y1, pad.y1))

    # drains above the middle, the tail below; the ref drain is one stripe
    ends = {"in_drain": [(stripes[0].xc, stripes[1].xc), (stripes[5].xc, stripes[6].xc)],
            "tail": [(stripes[2].xc, stripes[4].xc)], "ref_drain": [(stripes[3].xc, stripes[3].xc)]}
    strap_y = {"in_drain": yc + strap, "ref_drain": yc + strap, "tail": yc - strap}
    for role, spans in ends.items():
        y = strap_y[role]
        for lo, hi in spans:
            for stripe, net in zip(stripes, stripe_nets):
                if net == role and lo - 0.01 < stripe.xc < hi + 0.01:
                    draw.via1(stripe.xc, y)
            draw.rect("m2", lo - 0.18, y - 0.18, hi + 0.18, y + 0.18)

    # fixed drop columns around the pair, in pitches from its middle
    columns = {("in_drain", 0): -2.6, ("in_drain", 1): 2.6, ("ref_drain", 0): 0.0, ("tail", 0): 3.9}
    for (role, index), where in columns.items():
        lo, hi = ends[role][index]
        x = snap(x0 + where * pitch)
        y = strap_y[role]
        draw.rect("m2", min(x, lo) - 0.18, y - 0.18, max(x, hi) + 0.18, y + 0.18)
        draw.drop(nets[role], x, y, track_y[nets[role]])

    # gates: a riser out of each pad, then a drop of its own
    gate_columns = {1: -1.3, 3: 1.3, 2: -3.9, 4: 5.2}
    for k, where in gate_columns.items():
        pad = pad_of[k]
        top = pad.y0 > diff.y1
        y = pad.y1 + 0.35 if top else pad.y0 - 0.35
        x = centres[k]
        draw.rect("m1", x - 0.18, min(pad.y0, y), x + 0.18, max(pad.y1, y))
        draw.via1(x, y)
        drop = snap(x0 + where * pitch)
        draw.rect("m2", min(x, drop) - 0.18, y - 0.18, max(x, drop) + 0.18, y + 0.18)
        draw.drop(nets[PAIR_FINGERS[k]], drop, y, track_y[nets[PAIR_FINGERS[k]]])

    # substrate ring from its left end, clear of the dummy tie
    bottom = min(plan.shapes(name, "li"), key=lambda s: s.y0)
    side_box = Box(bottom.x0 + 0.05, bottom.y0, bottom.x0 + 0.35, bottom.y0 + 0.17)
    wire_ring(plan, side_box, "vss", track_y)


def name_of(device):
    return device.name if isinstance(device, Mos) else device


def check_shared_tracks(draw, track_y):
    """Stop if two nets that share a slot would touch."""
    for slot in (nets for nets in TRACKS if isinstance(nets, tuple)):
        spans = sorted((min(x for x, _ in draw.taps[net]) - 0.25, max(x for x, _ in draw.taps[net]) + 0.25, net)
                       for net in slot)
        for (_, end, left), (start, _, right) in zip(spans, spans[1:]):
            if start - end < SHARED_TRACK_GAP:
                raise SystemExit(f"tracks {left} and {right} share y = {track_y[left]} and meet "
                                 f"between x = {start} and {end}")


def build(cells):
    plan = Floorplan(cells, generator_calls())
    draw = plan.draw

    # string at the bottom right, the over comparator left of it, channel
    # above them, the pairs, light comparator and replica above the channel
    array = cells["array"].bbox
    array_top = array.y1 - array.y0
    track_y = {}
    for index, slot in enumerate(TRACKS):
        for net in slot if isinstance(slot, tuple) else (slot,):
            track_y[net] = snap(array_top + 1.2 + TRACK_PITCH * index)
    channel_top = max(track_y.values()) + 1.2
    row_y = channel_top + 1.5

    x = 0.0
    for device in top_row():
        name = name_of(device)
        plan.place(name, x, row_y)
        x += cells[name].bbox.x1 - cells[name].bbox.x0 + (PAIR_GAP if name == "over_pair" else DEVICE_GAP)

    # the bottom row hangs from the array's top, so its gate drops stay short
    x = 0.0
    for device in bottom_row():
        name = name_of(device)
        box = cells[name].bbox
        plan.place(name, x, array_top - (box.y1 - box.y0))
        x += box.x1 - box.x0 + DEVICE_GAP

    # fixed drops first: the pairs' columns and the array's heads
    for device in top_row():
        if not isinstance(device, Mos):
            wire_pair(plan, device, track_y)
    wire_array(plan, "array", unit_columns(resistor_strings(), RESISTOR_DUMMIES), resistor_strings(), track_y)
    for device in row():
        if isinstance(device, Mos):
            wire_mos(plan, device, track_y)

    # ports and the level taps are labelled at the left edge, taken from the
    # drawn metal because a jog may stick out of the first cell; amp_out only
    # runs from there to the pairs
    check_shared_tracks(draw, track_y)
    left = drawn_extent(plan).x0
    draw_tracks(plan, track_y, PORTS + LABELLED, left)
    return plan


if __name__ == "__main__":
    run("tia_range_detect", generator_calls(), build, "layout/tia_range_detect.py")
