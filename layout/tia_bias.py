#!/usr/bin/env python3
"""Layout of the bias tia_bias on sky130, drawn flat with Magic's device generators."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130_draw import (Floorplan, Mos, draw_tracks, mos_calls, run, snap, unit_columns,  # noqa: E402
                         wire_array, wire_mos)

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

TRACKS = ["vss", "wide_source", "line_n", "line_p", "vgs_copy", "follow_gate", "kick", "sense_tail",
          "kick_tail", "power_down", "active", "header_gate", "bias_n", "cascode_p", "mirror_out",
          "track_p", "cascode_top", "vdd_switched", "vdd"]

DEVICE_GAP = 2.2            # room for facing m2 jogs of two neighbours
ROW_CLEARANCE = 2.7         # device edge to the nearest track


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


def top_row():
    pfet = "pfet_01v8_lvt"
    return mirror() + cascode() + [
        Mos("xm17", pfet, 2, 6.0, MIRROR_L, "cascode_top", "cascode_top", "vdd_switched", "vdd"),
        Mos("xm18", pfet, 2, 6.8, MIRROR_L, "cascode_p", "cascode_p", "cascode_top", "vdd"),
    ] + line_p() + [Mos("xm5", pfet, 1, 0.42, 8.0, "vss", "kick", "vdd", "vdd")]


def bottom_row():
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    return beta_n() + [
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
        Mos("xm21", pfet, 1, 1.0, 0.35, "power_down", "active", "vdd", "vdd"),
        Mos("xm23", pfet, 1, 4.0, 0.35, "active", "header_gate", "vdd", "vdd"),
        Mos("xm26", pfet, 1, 1.0, 0.15, "active", "line_p", "vdd", "vdd"),
        Mos("xm27", pfet, 1, 1.0, 0.15, "active", "track_p", "vdd", "vdd"),
        Mos("xm28", pfet, 1, 1.0, 0.15, "active", "cascode_p", "vdd", "vdd"),
        Mos("xm25", pfet, HEADER_FINGERS, HEADER_W, 0.35, "header_gate", "vdd_switched", "vdd", "vdd"),
    ]


def resistor_strings():
    """(name, start net, end net, units in series)."""
    return [("beta", "wide_source", "vss", BETA_UNITS), ("copy", "vgs_copy", "vss", COPY_UNITS)]


def generator_calls():
    calls = mos_calls(top_row() + bottom_row())
    calls["array"] = ("res_high_po_1p41", {"l": UNIT_L, "nx": len(unit_columns(resistor_strings(), RESISTOR_DUMMIES)), "guard": 1})
    return calls


def build(cells):
    plan = Floorplan(cells, generator_calls())
    draw = plan.draw

    # bottom row: the resistor array, then the NMOS and small PMOS, top-aligned under the channel
    bottom = ["array"] + [mos.name for mos in bottom_row()]
    bottom_top = max(cells[name].bbox.y1 - cells[name].bbox.y0 for name in bottom)
    x = 0.0
    for name in bottom:
        box = cells[name].bbox
        plan.place(name, x, bottom_top - (box.y1 - box.y0))
        x += box.x1 - box.x0 + DEVICE_GAP

    track_y = {net: snap(bottom_top + ROW_CLEARANCE + 0.8 * i) for i, net in enumerate(TRACKS)}
    row_y = max(track_y.values()) + ROW_CLEARANCE

    # top row: the mirror, its cascode and the line_p devices above the channel
    x = 0.0
    for mos in top_row():
        box = cells[mos.name].bbox
        plan.place(mos.name, x, row_y)
        x += box.x1 - box.x0 + DEVICE_GAP

    # the array's drops have fixed places, so they go first
    wire_array(plan, "array", unit_columns(resistor_strings(), RESISTOR_DUMMIES), resistor_strings(), track_y)
    for mos in bottom_row() + top_row():
        wire_mos(plan, mos, track_y)

    left = plan.extent().x0
    draw_tracks(plan, track_y, PORTS + LABELLED, left)
    return plan


if __name__ == "__main__":
    run("tia_bias", generator_calls(), build, "layout/tia_bias.py", png_size=(1600, 400))
