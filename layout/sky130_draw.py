"""Drawing helpers that the block scripts in layout/ share.

Each block is drawn flat with Magic's sky130A device generators: every
generator is drawn once alone and read back for its shapes (pass 1), then
placed and wired by fixed rules (pass 2). Devices sit in rows beside a channel
of metal2 tracks, one a net, and every terminal drops to its track on metal3.
"""

import argparse
import math
import os
import subprocess
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

GRID = 0.005
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4
STUB_WIDTH = 0.3            # metal3 drops and metal1 rises
STUB_CLEARANCE = 0.7        # centre to centre between metal3 drops of different nets
JOG = 1.5                   # reach of an m2 jog beside a device, to find room for its drop
NARROW_W = 0.9              # finger width under which the straps would reach the gate pads

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li": (67, 20), "m1": (68, 20), "m3": (70, 20), "m4": (71, 20)}

# Current limits in mA/um of width or mA a cut, from the kit's
# sky130_fd_sc_hd__nom.tlef (sky130_fd_sc_hd techlef), DCCURRENTDENSITY
# AVERAGE, which holds to Tj = 90 C. The kit's files give no figure for li1,
# licon or poly.
CURRENT_LIMIT = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8, "mcon": 0.36, "via1": 0.29, "via2": 0.48,
                 "via3": 0.48}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def width_for(layer, current):
    """Width in um, on a 0.1 um step, that carries current (mA)."""
    return math.ceil(current / CURRENT_LIMIT[layer] / 0.1) * 0.1


def cuts_for(layer, current):
    return math.ceil(current / CURRENT_LIMIT[layer])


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


# Magic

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


def tcl_settings(parameters):
    return "{" + " ".join(f"{key} {value}" for key, value in parameters.items()) + "}"


def mos_calls(table):
    """Generator calls of a MOS table, dummies included, each in its own guard ring."""
    return {mos.name: (mos.model, {"w": mos.width, "l": mos.length, "nf": mos.fingers + 2 * mos.dummies,
                                   "guard": 1})
            for mos in table}


# Pass 1: each generator alone, read back for its shapes

@dataclass
class Cell:
    bbox: Box
    shapes: dict
    anchor: tuple       # cell origin less the point given to gencell


def probe_devices(calls, folder, stem="probe"):
    """Draw every generator call alone and read its shapes back.

    calls maps a device name to (generator, parameters)."""
    lines = [TCL_HEAD, f"cellname rename (UNNAMED) {stem}", f"load {stem}"]
    for index, (name, (kind, parameters)) in enumerate(calls.items()):
        lines.append(f"device {kind} {name} {index * 200} 0 {tcl_settings(parameters)}")
    lines += ["select top cell", f"gds write {stem}.gds", "quit -noprompt"]
    script = folder / f"{stem}.tcl"
    script.write_text("\n".join(lines) + "\n")
    magic_command(script, folder)

    layout = kdb.Layout()
    layout.read(str(folder / f"{stem}.gds"))
    top = layout.cell(stem)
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
    def __init__(self, cells, calls):
        self.cells = cells
        self.calls = calls
        self.draw = Drawing()
        self.placed = {}        # name: origin (x, y)

    def place(self, name, llx, lly):
        """Place a generated cell with its bounding box's lower left at (llx, lly)."""
        cell = self.cells[name]
        kind, parameters = self.calls[name]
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

    def extent(self):
        boxes = [self.bbox(name) for name in self.placed]
        return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                   max(b.x1 for b in boxes), max(b.y1 for b in boxes))


def ring_sides(li_shapes):
    """Bottom and top sides of a guard ring, the largest li shape, 0.17 um wide."""
    ring = max(li_shapes, key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    return Box(ring.x0, ring.y0, ring.x1, ring.y0 + 0.17), Box(ring.x0, ring.y1 - 0.17, ring.x1, ring.y1)


def mos_stripes(plan, mos):
    """A placed MOS's source/drain stripes left to right, their roles (S or D) and its diffusion."""
    stripes = sorted((s for s in plan.shapes(mos.name, "m1") if s.y1 - s.y0 > 0.8 * mos.width),
                     key=lambda s: s.x0)
    nf = mos.fingers + 2 * mos.dummies
    if len(stripes) != nf + 1:
        raise SystemExit(f"{mos.name}: found {len(stripes)} source/drain stripes, expected {nf + 1}")
    roles = []
    for i in range(nf + 1):
        j = i - mos.dummies
        roles.append("S" if j < 0 or j > mos.fingers or j % 2 == 0 else "D")
    diff = max(plan.shapes(mos.name, "diff"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    return stripes, roles, diff


def wire_mos(plan, mos, track_y, jog=JOG):
    """Strap a multi-finger MOS and drop its terminals to their tracks; returns its gate pad.

    jog bounds how far a source, drain or gate jog may reach past its stripes."""
    if mos.width < NARROW_W:
        return wire_narrow(plan, mos, track_y)
    draw = plan.draw
    stripes, roles, diff = mos_stripes(plan, mos)
    yc = diff.yc
    nf = mos.fingers + 2 * mos.dummies

    # straps: sources below the middle, drains above
    offset = max(mos.width / 4, 0.27)
    strap_y = {"S": yc - offset, "D": yc + offset}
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

    gate = wire_gate(plan, mos, track_y, stripes, diff, jog)

    # source and drain drops, from a strap stretched sideways where the stripes are taken
    for role, net in (("S", mos.source), ("D", mos.drain)):
        xs = [stripe.xc for stripe, r in zip(stripes, roles) if r == role]
        y = strap_y[role]
        x = draw.free_x(net, min(xs) - jog, max(xs) + jog, y, track_y[net],
                        prefer=min(xs) if role == "S" else max(xs))
        draw.rect("m2", min(x, min(xs)) - 0.18, y - 0.18, max(x, max(xs)) + 0.18, y + 0.18)
        draw.drop(net, x, y, track_y[net])

    ring_bottom, _ = ring_sides(plan.shapes(mos.name, "li"))
    wire_ring(plan, ring_bottom, mos.body, track_y)
    return gate


def wire_gate(plan, mos, track_y, stripes, diff, jog=JOG):
    """Join a MOS's working gates, tie its dummy gates to the ring and drop the gate to its track.

    Returns the gate's via pad."""
    draw = plan.draw
    nf = mos.fingers + 2 * mos.dummies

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

    # gate riser above the bar, then a metal3 drop across the device; a gate
    # with no track leaves on m2 from the riser instead
    lo, hi = (bar.x0 + 0.2, bar.x1 - 0.2) if bar.x1 - bar.x0 > 0.4 else (bar.xc, bar.xc)
    gate_y = bar.y1 + 0.35
    x = hi if mos.gate in track_y else lo
    draw.rect("m1", x - 0.18, bar.y0, x + 0.18, gate_y)
    draw.via1(x, gate_y)
    if mos.gate in track_y:
        drop = draw.free_x(mos.gate, bar.x0 - jog, bar.x1 + jog, gate_y, track_y[mos.gate], prefer=x)
        draw.rect("m2", min(x, drop) - 0.18, gate_y - 0.18, max(x, drop) + 0.18, gate_y + 0.18)
        draw.drop(mos.gate, drop, gate_y, track_y[mos.gate])
    return Box(x - 0.18, gate_y - 0.18, x + 0.18, gate_y + 0.18)


def wire_narrow(plan, mos, track_y):
    """Wire a one-finger MOS narrower than NARROW_W; returns its gate pad.

    wire_mos's strap vias would touch the gate pads there, so each stripe gets
    a bare via1 at its middle and leaves on m2 outwards, source to the left
    and drain to the right."""
    draw = plan.draw
    stripes, _, diff = mos_stripes(plan, mos)
    if mos.fingers != 1 or mos.dummies:
        raise SystemExit(f"{mos.name}: a narrow device must have one finger and no dummies")
    yc = diff.yc

    for stripe, net, side in ((stripes[0], mos.source, -1), (stripes[1], mos.drain, 1)):
        x = stripe.xc
        draw.square("via1", x, yc, 0.13)
        draw.rect("m1", x - 0.13, stripe.y0, x + 0.13, stripe.y1)
        draw.rect("m2", x - 0.13, yc - 0.215, x + 0.13, yc + 0.215)
        lo, hi = (x - JOG, x - 0.1) if side < 0 else (x + 0.1, x + JOG)
        drop = draw.free_x(net, lo, hi, yc, track_y[net], prefer=x + 0.1 * side)
        # as tall as the drop's via2 pad, so no slot is left between the two pads
        draw.rect("m2", min(x, drop) - 0.13, yc - 0.19, max(x, drop) + 0.13, yc + 0.19)
        draw.drop(net, drop, yc, track_y[net])

    # gate: riser from the top pad; the bottom pad gets a bar for the m1 minimum area
    top = next(s for s in plan.shapes(mos.name, "m1") if s.y0 > diff.y1)
    bottom = next(s for s in plan.shapes(mos.name, "m1") if s.y1 < diff.y0)
    half = max(bottom.x1 - bottom.x0, 0.5) / 2
    draw.rect("m1", bottom.xc - half, bottom.y0, bottom.xc + half, bottom.y1)
    x, gate_y = top.xc, top.y1 + 0.35
    draw.rect("m1", x - 0.18, top.y0, x + 0.18, gate_y)
    draw.via1(x, gate_y)
    drop = draw.free_x(mos.gate, top.x0 - JOG, top.x1 + JOG, gate_y, track_y[mos.gate], prefer=x)
    draw.rect("m2", min(x, drop) - 0.18, gate_y - 0.18, max(x, drop) + 0.18, gate_y + 0.18)
    draw.drop(mos.gate, drop, gate_y, track_y[mos.gate])

    ring_bottom, _ = ring_sides(plan.shapes(mos.name, "li"))
    wire_ring(plan, ring_bottom, mos.body, track_y)
    return Box(x - 0.18, gate_y - 0.18, x + 0.18, gate_y + 0.18)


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


def wire_array(plan, name, columns, strings, track_y, dummy_net="vss"):
    """Join a res_high_po array's units into series strings and their ends to tracks.

    columns lists the units left to right as (string, index in the string),
    dummies as ("dummy", 0); strings are (name, start net, end net, units)."""
    draw = plan.draw
    heads = sorted(plan.shapes(name, "m1"), key=lambda s: (round(s.xc, 2), s.y0))
    bottoms, tops = heads[0::2], heads[1::2]
    if len(tops) != len(columns):
        raise SystemExit(f"{name}: found {len(tops)} resistor units, expected {len(columns)}")

    # string ends: each unit runs bottom to top when its index is even
    ends = {}
    for string, start, end, units in strings:
        for i in range(units):
            lower_net = start if i == 0 else None
            upper_net = end if i == units - 1 else None
            if i % 2:
                lower_net, upper_net = upper_net, lower_net
            ends[(string, i)] = (lower_net, upper_net)

    def head(end, column):
        return (bottoms if end == "bottom" else tops)[column]

    # junctions inside each string, at the top after an even unit, else at the bottom
    position = {}
    for column, key in enumerate(columns):
        position.setdefault(key, column)
    for string, _, _, units in strings:
        for i in range(units - 1):
            a, b = position[(string, i)], position[(string, i + 1)]
            end = "top" if i % 2 == 0 else "bottom"
            left, right = head(end, min(a, b)), head(end, max(a, b))
            if abs(a - b) == 1:
                y0 = left.y1 - 0.6 if end == "top" else left.y0
                draw.rect("m1", left.xc, y0, right.xc, y0 + 0.6)
            else:
                if end != "top":
                    raise SystemExit(f"{string}: a hop over other units must be at the top heads")
                y = left.y1 - 0.3
                draw.via1(left.xc, y)
                draw.via1(right.xc, y)
                draw.rect("m2", left.xc, y - 0.18, right.xc, y + 0.18)

    # string ends and dummies to their tracks
    for column, key in enumerate(columns):
        lower_net, upper_net = (dummy_net, dummy_net) if key[0] == "dummy" else ends[key]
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
    ring_tap(plan, name, "vss", track_y)


def ring_tap(plan, name, net, track_y):
    """Contact a guard ring's top side near its left corner and rise on metal1 to the net's track."""
    draw = plan.draw
    _, ring_top = ring_sides(plan.shapes(name, "li"))
    x = ring_top.x0 + 0.4
    draw.rect("mcon", x - 0.085, ring_top.yc - 0.085, x + 0.085, ring_top.yc + 0.085)
    draw.rect("m1", x - STUB_WIDTH / 2, ring_top.yc - 0.145, x + STUB_WIDTH / 2, track_y[net])
    draw.via1(x, track_y[net])
    draw.tap(net, x, "m1")


def unit_columns(strings, dummies=1):
    """Columns of a resistor array holding each string's units in turn, dummies at both ends."""
    columns = [("dummy", 0)] * dummies
    for name, _, _, units in strings:
        columns += [(name, i) for i in range(units)]
    return columns + [("dummy", 0)] * dummies


def drawn_extent(plan):
    """Bounding box of the placed cells and every rect drawn so far.

    Wider than plan.extent() where a jog or a drop leaves a cell's box."""
    box = plan.extent()
    for command in plan.draw.commands:
        words = command.split()
        if words[0] == "rect":
            x0, y0, x1, y1 = (float(v) for v in words[2:6])
            box = Box(min(box.x0, x0), min(box.y0, y0), max(box.x1, x1), max(box.y1, y1))
    return box


def draw_tracks(plan, track_y, ported, left):
    """The channel's metal2 tracks, each from its first to its last tap.

    A track of a net in ported runs from the left edge and is labelled there."""
    draw = plan.draw
    for net, y in track_y.items():
        points = draw.taps.get(net, [])
        if not points:
            raise SystemExit(f"track {net} joins nothing")
        xs = [x for x, _ in points]
        x0 = left if net in ported else min(xs) - 0.25
        draw.rect("m2", x0, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)
        for x, layer in points:
            if layer == "m3":
                draw.via2(x, y)
        if net in ported:
            draw.label(net, "metal2", left, y - TRACK_WIDTH / 2, left + 1.0, y + TRACK_WIDTH / 2)


# Output

def write_magic(plan, folder, cell):
    """Run the placement in Magic, flatten it into cell and write cell.gds."""
    lines = [TCL_HEAD, f"cellname rename (UNNAMED) {cell}_drawn", f"load {cell}_drawn"]
    lines += plan.draw.commands
    lines += ["select top cell", f"flatten {cell}", f"load {cell}", "select top cell",
              f"gds write {cell}.gds", "quit -noprompt"]
    script = folder / f"{cell}.tcl"
    script.write_text("\n".join(lines) + "\n")
    magic_command(script, folder)


def write_png(gds, png, script, size=(1200, 520)):
    """A small picture of the built layout, with a PNG text chunk naming its source."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *size)

    # insert a tEXt chunk after IHDR (8-byte signature, 25-byte IHDR chunk)
    data = png.read_bytes()
    text = f"Comment\0{gds.stem} layout from {gds}, drawn by {script} --png".encode("latin-1")
    chunk = len(text).to_bytes(4, "big") + b"tEXt" + text
    chunk += zlib.crc32(b"tEXt" + text).to_bytes(4, "big")
    png.write_bytes(data[:33] + chunk + data[33:])


def run(cell, calls, build, script, argv=None, png_size=(1200, 520)):
    """Command line of a block script: probe, build the plan, write cell.gds (and a picture)."""
    parser = argparse.ArgumentParser(description=f"Draw {cell} into build/layout/{cell}.gds.")
    parser.add_argument("--out", type=Path, default=Path("build/layout"), help="output folder")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout here")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    cells = probe_devices(calls, args.out, stem=f"{cell}_probe")
    plan = build(cells)
    write_magic(plan, args.out, cell)
    print(f"wrote {args.out / (cell + '.gds')}")
    if args.png:
        write_png(args.out / f"{cell}.gds", args.png, script, png_size)
        print(f"wrote {args.png}")
