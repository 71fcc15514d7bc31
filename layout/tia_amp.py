#!/usr/bin/env python3
"""Layout of the amplifier core tia_amp on sky130, drawn flat with Magic's device generators."""

import argparse
import os
import subprocess
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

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
LABELLED = ["d1", "s2"]

# Channel tracks from the resistor array up to the devices. feedback sits
# at the far side from amp_out, with vss between them.
TRACKS = ["feedback", "rf1_tail", "s2", "vss", "h1", "h2", "amp_out", "branch", "d1",
          "ce_switched", "range_high", "range_low", "power_down", "vdd"]

GRID = 0.005
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3            # metal3 drops and metal1 rises
STUB_CLEARANCE = 0.7        # centre to centre between metal3 drops of different nets
JOG = 1.5                   # reach of an m2 jog beside a device, to find room for its drop
DEVICE_GAP = 3.5
DNW_MARGIN = 1.7            # M2 guard ring to the deep n-well box edge

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li": (67, 20), "m1": (68, 20), "m3": (70, 20), "m4": (71, 20)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Mos:
    name: str
    model: str
    fingers: int
    width: float            # one finger
    length: float
    gate: str
    drain: str
    source: str
    body: str
    dummies: int = 0


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


@dataclass
class Drop:
    """A vertical metal3 wire from a device down (or up) to its channel track."""
    net: str
    x: float
    y0: float
    y1: float


@dataclass
class Drawing:
    commands: list = field(default_factory=list)
    drops: list = field(default_factory=list)
    taps: dict = field(default_factory=dict)     # net: [(x, layer)] joined to its track

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.commands.append(f"rect {layer} {x0} {y0} {x1} {y1}")

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1(self, x, y):
        self.square("via1", x, y, 0.13)
        self.square("m1", x, y, 0.18)
        self.square("m2", x, y, 0.18)

    def via2(self, x, y):
        self.square("via2", x, y, 0.14)
        self.square("m2", x, y, 0.19)
        self.square("m3", x, y, 0.19)

    def via3(self, x, y):
        self.square("via3", x, y, 0.16)
        self.square("m3", x, y, 0.21)
        self.square("m4", x, y, 0.21)

    def label(self, net, layer, x0, y0, x1, y1):
        self.commands.append(f"tag {net} {layer} {snap(x0)} {snap(y0)} {snap(x1)} {snap(y1)}")

    def tap(self, net, x, layer):
        self.taps.setdefault(net, []).append((snap(x), layer))

    def free_x(self, net, lo, hi, y0, y1, prefer=None):
        """First x in [lo, hi], nearest to prefer, whose drop clears other nets' drops."""
        lo, hi = snap(lo), snap(hi)
        prefer = snap(lo if prefer is None else min(max(prefer, lo), hi))
        low, high = sorted((y0, y1))
        steps = int(round((hi - lo) / GRID))
        candidates = sorted((snap(lo + i * GRID) for i in range(steps + 1)), key=lambda x: abs(x - prefer))
        for x in candidates:
            if all((drop.net == net and abs(drop.x - x) < 0.01) or abs(drop.x - x) >= STUB_CLEARANCE
                   or min(drop.y0, drop.y1) > high + 0.5 or max(drop.y0, drop.y1) < low - 0.5
                   for drop in self.drops):
                return x
        raise SystemExit(f"no room for a metal3 drop of {net} between x = {lo} and {hi}, "
                         f"y = {low} to {high}")

    def drop(self, net, x, y_from, y_track):
        self.drops.append(Drop(net, x, y_from, y_track))
        self.via2(x, y_from)
        self.rect("m3", x - STUB_WIDTH / 2, y_from, x + STUB_WIDTH / 2, y_track)
        self.tap(net, x, "m3")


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


def magic_command(script, folder):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise SystemExit(f"missing Magic start-up file {rcfile} (set PDK_ROOT)")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / (script.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stderr:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"magic failed on {script}")


TCL_HEAD = """\
drc off
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}
proc tag {net layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    port make
}
proc device {kind name llx lly settings} {
    set parameters [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $settings {dict set parameters $key $value}
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$parameters
}
"""


def generator_calls():
    """Device name: (generator, parameters)."""
    calls = {}
    for mos in mos_table():
        calls[mos.name] = (mos.model, {"w": mos.width, "l": mos.length, "nf": mos.fingers + 2 * mos.dummies,
                                       "guard": 1})
    calls["array"] = ("res_high_po_1p41", {"l": UNIT_L, "nx": len(array_columns()), "guard": 1})
    for name in ("xcea", "xceb"):
        calls[name] = ("cap_mim_m3_1", {"w": MIM_W, "l": MIM_L})
    calls["xcb"] = ("cap_mim_m3_1", {"w": LEAD_MIM_W, "l": LEAD_MIM_W})
    return calls


def tcl_settings(parameters):
    return "{" + " ".join(f"{key} {value}" for key, value in parameters.items()) + "}"


# Pass 1: each generator alone, read back for its shapes

@dataclass
class Cell:
    bbox: Box
    shapes: dict
    anchor: tuple       # cell origin less the point given to gencell


def probe_devices(folder):
    calls = generator_calls()
    lines = [TCL_HEAD, "cellname rename (UNNAMED) probe", "load probe"]
    for index, (name, (kind, parameters)) in enumerate(calls.items()):
        lines.append(f"device {kind} {name} {index * 200} 0 {tcl_settings(parameters)}")
    lines += ["select top cell", "gds write probe.gds", "quit -noprompt"]
    script = folder / "probe.tcl"
    script.write_text("\n".join(lines) + "\n")
    magic_command(script, folder)

    layout = kdb.Layout()
    layout.read(str(folder / "probe.gds"))
    top = layout.cell("probe")
    cells = {}
    for instance in top.each_inst():
        origin = instance.dcplx_trans.disp
        index = int(round(origin.x / 200))
        name = list(calls)[index]
        regions = {}
        for key, (layer, datatype) in LAYERS.items():
            found = layout.find_layer(layer, datatype)
            regions[key] = kdb.Region() if found is None else kdb.Region(
                instance.cell.begin_shapes_rec(found)).merged()
        if not regions["diff"].is_empty():
            above = regions["diff"].bbox().top + int(round(0.05 / layout.dbu))
            band = kdb.Region(kdb.Box(regions["poly"].bbox().left, above,
                                      regions["poly"].bbox().right, regions["poly"].bbox().top))
            regions["poly_top"] = (regions["poly"] & band).merged()
        shapes = {key: [Box(*(round(v * layout.dbu, 3) for v in (p.bbox().left, p.bbox().bottom,
                                                                 p.bbox().right, p.bbox().top)))
                        for p in region.each()]
                  for key, region in regions.items()}
        box = instance.cell.dbbox()
        cells[name] = Cell(Box(box.left, box.bottom, box.right, box.top), shapes,
                           (round(origin.x - index * 200, 3), round(origin.y, 3)))
    return cells


# Pass 2: placement and wiring

class Floorplan:
    def __init__(self, cells):
        self.cells = cells
        self.draw = Drawing()
        self.placed = {}        # name: origin (x, y)

    def place(self, name, llx, lly):
        """Place a generated cell with its bounding box's lower left at (llx, lly)."""
        cell = self.cells[name]
        kind, parameters = generator_calls()[name]
        origin = (snap(llx - cell.bbox.x0), snap(lly - cell.bbox.y0))
        point = (snap(origin[0] - cell.anchor[0]), snap(origin[1] - cell.anchor[1]))
        self.draw.commands.append(f"device {kind} {name} {point[0]} {point[1]} {tcl_settings(parameters)}")
        self.placed[name] = origin

    def shapes(self, name, layer):
        dx, dy = self.placed[name]
        return [shape.moved(dx, dy) for shape in self.cells[name].shapes[layer]]

    def bbox(self, name):
        dx, dy = self.placed[name]
        return self.cells[name].bbox.moved(dx, dy)


def ring_sides(li_shapes):
    """Bottom and top sides of a guard ring, the largest li shape, 0.17 um wide."""
    ring = max(li_shapes, key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    return Box(ring.x0, ring.y0, ring.x1, ring.y0 + 0.17), Box(ring.x0, ring.y1 - 0.17, ring.x1, ring.y1)


def wire_mos(plan, mos, track_y):
    draw = plan.draw
    stripes = sorted((s for s in plan.shapes(mos.name, "m1") if s.y1 - s.y0 > 0.8 * mos.width),
                     key=lambda s: s.x0)
    diff = max(plan.shapes(mos.name, "diff"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    yc = diff.yc
    nf = mos.fingers + 2 * mos.dummies
    if len(stripes) != nf + 1:
        raise SystemExit(f"{mos.name}: found {len(stripes)} source/drain stripes, expected {nf + 1}")

    # straps: sources below the middle, drains above
    offset = max(mos.width / 4, 0.27)
    strap_y = {"S": yc - offset, "D": yc + offset}
    roles = []
    for i in range(nf + 1):
        j = i - mos.dummies
        roles.append("S" if j < 0 or j > mos.fingers or j % 2 == 0 else "D")
    for role, y in strap_y.items():
        xs = [stripe.xc for stripe, r in zip(stripes, roles) if r == role]
        for x in xs:
            draw.via1(x, y)
        draw.rect("m2", min(xs) - 0.18, y - 0.18, max(xs) + 0.18, y + 0.18)
    # neighbouring stripes on one net (a dummy beside a source) share their m1 pad
    for i in range(nf):
        if roles[i] == roles[i + 1]:
            y = strap_y[roles[i]]
            draw.rect("m1", stripes[i].xc, y - 0.18, stripes[i + 1].xc, y + 0.18)

    # gates: poly bar over the top ends of the working fingers, m1 bar over their pads
    centres = [(stripes[k].xc + stripes[k + 1].xc) / 2 for k in range(nf)]
    working = centres[mos.dummies:nf - mos.dummies]
    pitch_half = (stripes[1].xc - stripes[0].xc) / 2
    top_poly = [s for s in plan.shapes(mos.name, "poly_top")
                if min(abs(s.xc - c) for c in working) < pitch_half - 0.01]
    draw.rect("poly", min(s.x0 for s in top_poly), diff.y1 + 0.13,
              max(s.x1 for s in top_poly), max(s.y1 for s in top_poly))
    pads = [s for s in plan.shapes(mos.name, "m1") if s.y0 > diff.y1
            and min(abs(s.xc - c) for c in working) < pitch_half - 0.01]
    bar = Box(min(s.x0 for s in pads), min(s.y0 for s in pads), max(s.x1 for s in pads), max(s.y1 for s in pads))
    draw.rect("m1", bar.x0, bar.y0, bar.x1, bar.y1)

    # the bottom pads alone are under the m1 minimum area, so they get a bar too
    pads = [s for s in plan.shapes(mos.name, "m1") if s.y1 < diff.y0
            and min(abs(s.xc - c) for c in working) < pitch_half - 0.01]
    if pads:
        low = Box(min(s.x0 for s in pads), min(s.y0 for s in pads), max(s.x1 for s in pads), max(s.y1 for s in pads))
        half = max(low.x1 - low.x0, 0.5) / 2
        draw.rect("m1", low.xc - half, low.y0, low.xc + half, low.y1)

    li = plan.shapes(mos.name, "li")
    ring_bottom, ring_top = ring_sides(li)

    # dummy gates to the guard ring on li
    if mos.dummies:
        if mos.source != mos.body or mos.fingers % 2:
            raise SystemExit(f"{mos.name}: dummies need an even finger count and the source on the body net")
        for c in centres[:mos.dummies] + centres[nf - mos.dummies:]:
            for pad in (s for s in li if abs(s.xc - c) < 0.05 and (s.y0 > diff.y1 or s.y1 < diff.y0)):
                if pad.y0 > diff.y1:
                    draw.rect("li", pad.x0, pad.y1 - 0.05, pad.x1, ring_top.y0 + 0.05)
                    draw.rect("m1", pad.x0 - 0.03, pad.y0 - 0.03, pad.x1 + 0.03, ring_top.y0 - 0.05)
                else:
                    draw.rect("li", pad.x0, ring_bottom.y1 - 0.05, pad.x1, pad.y0 + 0.05)
                    draw.rect("m1", pad.x0 - 0.03, ring_bottom.y1 + 0.05, pad.x1 + 0.03, pad.y1 + 0.03)

    # gate riser above the bar, then a metal3 drop across the device; the
    # input has no track and leaves on m2 from the riser instead
    lo, hi = (bar.x0 + 0.2, bar.x1 - 0.2) if bar.x1 - bar.x0 > 0.4 else (bar.xc, bar.xc)
    gate_y = bar.y1 + 0.35
    x = hi if mos.gate in track_y else lo
    draw.rect("m1", x - 0.18, bar.y0, x + 0.18, gate_y)
    draw.via1(x, gate_y)
    if mos.gate in track_y:
        drop = draw.free_x(mos.gate, bar.x0 - JOG, bar.x1 + JOG, gate_y, track_y[mos.gate], prefer=x)
        draw.rect("m2", min(x, drop) - 0.18, gate_y - 0.18, max(x, drop) + 0.18, gate_y + 0.18)
        draw.drop(mos.gate, drop, gate_y, track_y[mos.gate])
    gate = Box(x - 0.18, gate_y - 0.18, x + 0.18, gate_y + 0.18)

    # source and drain drops, from a strap stretched sideways where the stripes are taken
    for role, net in (("S", mos.source), ("D", mos.drain)):
        xs = [stripe.xc for stripe, r in zip(stripes, roles) if r == role]
        y = strap_y[role]
        x = draw.free_x(net, min(xs) - JOG, max(xs) + JOG, y, track_y[net],
                        prefer=min(xs) if role == "S" else max(xs))
        draw.rect("m2", min(x, min(xs)) - 0.18, y - 0.18, max(x, max(xs)) + 0.18, y + 0.18)
        draw.drop(net, x, y, track_y[net])

    wire_ring(plan, ring_bottom, mos.body, track_y)
    return gate


def wire_ring(plan, side, net, track_y):
    """Contact a tap ring's li bottom side on m1, then drop to the net's track."""
    draw = plan.draw
    x = snap(side.xc)
    y = side.yc - 0.7
    drop = draw.free_x(net, side.x0 + 0.6 - JOG, side.x1 - 0.6 + JOG, y, track_y[net], prefer=x)
    draw.rect("mcon", x - 0.085, side.yc - 0.085, x + 0.085, side.yc + 0.085)
    draw.rect("m1", x - 0.15, side.yc - 0.9, x + 0.15, side.yc + 0.145)
    draw.via1(x, y)
    draw.rect("m2", min(x, drop) - 0.18, y - 0.18, max(x, drop) + 0.18, y + 0.18)
    draw.drop(net, drop, y, track_y[net])


def wire_array(plan, track_y):
    draw = plan.draw
    columns = array_columns()
    heads = sorted(plan.shapes("array", "m1"), key=lambda s: (round(s.xc, 2), s.y0))
    bottoms, tops = heads[0::2], heads[1::2]
    if len(tops) != len(columns):
        raise SystemExit(f"resistor array: found {len(tops)} units, expected {len(columns)}")

    # string ends: each unit runs bottom to top when its index is even
    ends = {}
    for name, start, end, units in resistor_strings() + [("branch", "feedback", "branch", BRANCH_UNITS)]:
        for i in range(units):
            lower_net = start if i == 0 else None
            upper_net = end if i == units - 1 else None
            if i % 2:
                lower_net, upper_net = upper_net, lower_net
            ends[(name, i)] = (lower_net, upper_net)

    def head(end, column):
        return (bottoms if end == "bottom" else tops)[column]

    # junctions inside each string, at the top after an even unit, else at the bottom
    position = {}
    for column, key in enumerate(columns):
        position.setdefault(key, column)
    for name, _, _, units in resistor_strings() + [("branch", "", "", BRANCH_UNITS)]:
        for i in range(units - 1):
            a, b = position[(name, i)], position[(name, i + 1)]
            end = "top" if i % 2 == 0 else "bottom"
            left, right = head(end, min(a, b)), head(end, max(a, b))
            if abs(a - b) == 1:
                y0 = left.y1 - 0.6 if end == "top" else left.y0
                draw.rect("m1", left.xc, y0, right.xc, y0 + 0.6)
            else:
                if end != "top":
                    raise SystemExit(f"{name}: a hop over other units must be at the top heads")
                y = left.y1 - 0.3
                draw.via1(left.xc, y)
                draw.via1(right.xc, y)
                draw.rect("m2", left.xc, y - 0.18, right.xc, y + 0.18)

    # string ends and dummies to their tracks
    for column, key in enumerate(columns):
        lower_net, upper_net = ("vss", "vss") if key[0] == "dummy" else ends[key]
        top, bottom = tops[column], bottoms[column]
        if upper_net:
            x = top.xc - 0.3
            y = track_y[upper_net]
            draw.rect("m1", x - STUB_WIDTH / 2, top.y1 - 0.3, x + STUB_WIDTH / 2, y)
            draw.via1(x, y)
            draw.tap(upper_net, x, "m1")
        if lower_net:
            x = bottom.xc + 0.3
            y = bottom.yc - 0.4
            draw.via1(x, y)
            draw.drops.append(Drop(lower_net, x, y, track_y[lower_net]))
            draw.via2(x, y)
            draw.rect("m3", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, track_y[lower_net])
            draw.tap(lower_net, x, "m3")

    # guard ring to vss from its top side, left of the first unit
    _, ring_top = ring_sides(plan.shapes("array", "li"))
    x = ring_top.x0 + 0.4
    draw.rect("mcon", x - 0.085, ring_top.yc - 0.085, x + 0.085, ring_top.yc + 0.085)
    draw.rect("m1", x - STUB_WIDTH / 2, ring_top.yc - 0.145, x + STUB_WIDTH / 2, track_y["vss"])
    draw.via1(x, track_y["vss"])
    draw.tap("vss", x, "m1")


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
    plan = Floorplan(cells)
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
    wire_array(plan, track_y)
    gates = {}
    for name in order:
        if name in mos:
            gates[name] = wire_mos(plan, mos[name], track_y)
    wire_ring(plan, ring, "vdd", track_y)
    wire_cap(plan, "xcea", "s2", "ce_switched", track_y)
    wire_cap(plan, "xceb", "s2", "ce_switched", track_y)
    wire_cap(plan, "xcb", "feedback", "branch", track_y)

    # tracks, from the left edge for ports
    left = min(plan.bbox(name).x0 for name in plan.placed)
    right = max(plan.bbox(name).x1 for name in plan.placed)
    for net, y in track_y.items():
        points = draw.taps.get(net, [])
        if not points:
            raise SystemExit(f"track {net} joins nothing")
        xs = [x for x, _ in points]
        x0 = left if net in PORTS + LABELLED else min(xs) - 0.25
        draw.rect("m2", x0, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)
        for x, layer in points:
            if layer == "m3":
                draw.via2(x, y)
        if net in PORTS + LABELLED:
            draw.label(net, "metal2", left, y - TRACK_WIDTH / 2, left + 1.0, y + TRACK_WIDTH / 2)

    # input: from M1's gate riser out to the left edge on m2, away from every track
    gate = gates["xm1"]
    draw.rect("m2", left - 1.0, gate.y0, gate.x1, gate.y1)
    draw.label("in", "metal2", left - 1.0, gate.y0, left, gate.y1)
    return plan


def write_magic(plan, folder, gds_name):
    lines = [TCL_HEAD, "cellname rename (UNNAMED) tia_amp_drawn", "load tia_amp_drawn"]
    lines += plan.draw.commands
    lines += ["select top cell", "flatten tia_amp", "load tia_amp", "select top cell",
              f"gds write {gds_name}", "quit -noprompt"]
    script = folder / "tia_amp.tcl"
    script.write_text("\n".join(lines) + "\n")
    magic_command(script, folder)


def write_png(gds, png):
    """A small picture of the built layout, with a PNG text chunk naming its source."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1200, 520)

    # insert a tEXt chunk after IHDR (8-byte signature, 25-byte IHDR chunk)
    data = png.read_bytes()
    text = f"Comment\0tia_amp layout from {gds}, drawn by layout/tia_amp.py --png".encode("latin-1")
    chunk = len(text).to_bytes(4, "big") + b"tEXt" + text
    chunk += zlib.crc32(b"tEXt" + text).to_bytes(4, "big")
    png.write_bytes(data[:33] + chunk + data[33:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw tia_amp into build/layout/tia_amp.gds.")
    parser.add_argument("--out", type=Path, default=Path("build/layout"), help="output folder")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout here")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    cells = probe_devices(args.out)
    plan = build(cells)
    write_magic(plan, args.out, "tia_amp.gds")
    print(f"wrote {args.out / 'tia_amp.gds'}")
    if args.png:
        write_png(args.out / "tia_amp.gds", args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
