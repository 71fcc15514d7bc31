#!/usr/bin/env python3
"""Layout of the whole IP, tia: the drawn leaves and the routed range controller, wired by fixed coordinates."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130_draw import TCL_HEAD, Box, Drawing, magic_command, width_for, write_png  # noqa: E402

LEAVES = ["tia_amp", "tia_clamp", "tia_buffer", "tia_bias", "tia_range_detect"]
CONTROLLER = "tia_range_ctrl"
FLOW_RESULTS = Path("build/flow/results/sky130hd/tia_range_ctrl/base")

# The controller's outline and pin centres as flow/config.mk and
# flow/pins.tcl fix them, in its own um. The wires below are drawn to these
# points, so a pin that the flow moved stops the build.
CONTROLLER_DIE = (0.0, 0.0, 50.0, 50.0)
CONTROLLER_PINS = {
    "clk": ("met2", 10.35, 50.0),
    "power_down": ("met2", 17.25, 50.0),
    "auto_range": ("met2", 24.15, 50.0),
    "range_low": ("met2", 31.05, 50.0),
    "range_state": ("met2", 37.95, 50.0),
    "range_sel": ("met2", 44.85, 0.0),
    "light": ("met3", 0.0, 19.38),
    "over": ("met3", 0.0, 26.18),
    "detect_enable": ("met3", 0.0, 32.98),
}

GDS_LAYERS = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
LABEL_LAYERS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4", (72, 5): "met5"}


# Reading the parts

def controller_pins(def_path):
    """Pin centres, layers and supply stripes of the routed controller, checked against CONTROLLER_PINS."""
    text = Path(def_path).read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    if die is None or tuple(int(v) / units for v in die.groups()) != CONTROLLER_DIE:
        raise SystemExit(f"{def_path}: the controller's die is not {CONTROLLER_DIE}")
    section = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.S | re.M)
    if section is None:
        raise SystemExit(f"{def_path}: no PINS section")

    pins, stripes = {}, {}
    for block in section.group(1).split("\n    - ")[1:]:
        name = block.split()[0]
        place = re.search(r"\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) N", block)
        shapes = re.findall(r"\+ LAYER (\w+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", block)
        if place is None or not shapes:
            raise SystemExit(f"{def_path}: pin {name} has no placed shape")
        x, y = (int(v) / units for v in place.groups())
        boxes = [(layer, Box(x + int(a) / units, y + int(b) / units, x + int(c) / units, y + int(d) / units))
                 for layer, a, b, c, d in shapes]
        if name in ("VDD", "VSS"):
            stripes[name.lower()] = [box for _, box in boxes]
        else:
            layer, box = boxes[0]
            pins[name] = (layer, box)

    for name, (layer, x, y) in CONTROLLER_PINS.items():
        if name not in pins:
            raise SystemExit(f"{def_path}: the controller has no pin {name}")
        found_layer, box = pins[name]
        if found_layer != layer or abs(box.xc - x) > 0.001 or abs(box.yc - y) > 0.001:
            raise SystemExit(f"{def_path}: controller pin {name} moved to {found_layer} ({box.xc:.3f}, {box.yc:.3f}),"
                             f" the macro is wired to {layer} ({x}, {y})")
    extra = set(pins) - set(CONTROLLER_PINS)
    if extra or set(stripes) != {"vdd", "vss"}:
        raise SystemExit(f"{def_path}: unexpected pins {sorted(extra)} or supplies {sorted(stripes)}")
    return pins, stripes


def leaf_ports(gds):
    """Bounding box and labelled points (name: [(layer, x, y)]) of a drawn leaf."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = LABEL_LAYERS.get((info.layer, info.datatype))
        if layer is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                ports.setdefault(text.string, []).append((layer, round(text.x, 3), round(text.y, 3)))
    return Box(box.left, box.bottom, box.right, box.top), ports


# Floorplan, in the macro's um: the lower-left corner of each part's box
WIDTH = 156.1
HEIGHT = 155.6
RING = 1.6                  # vss ring on metal4 and vdd ring on metal5, one over the other
IN_GAP = 2.0                # both rings stop this far above and below the in pin
AMP_AT = (12.0, 3.0)
BUFFER_AT = (27.0, 41.0)
DETECT_AT = (12.0, 56.0)
BIAS_AT = (12.0, 96.0)
CONTROLLER_AT = (99.5, 100.0)
TAP_RING = (1.0, 0.6)       # the controller's substrate ring: gap to its die, width

# Routing tracks: metal3 verticals, metal2 horizontals
# The controller's nets keep 1.2 um or more between their long parallel runs,
# because at the least pitch their coupling alone passed 10 fF on over.
LEFT_TRACK = {"feedback": 11.0, "amp_out": 10.6, "light": 9.3, "over": 8.0, "detect_enable": 6.7,
              "bias_n": 5.4, "power_down": 4.1}
MIDDLE_TRACK = {"light": 97.0, "over": 95.5, "detect_enable": 94.0}
GAP_ROW = {"detect_enable": 92.6, "over": 93.8, "light": 95.0}
RANGE_SEL_ROW = 39.5        # range_sel across above the core, from its drop below the controller
RIGHT_TRACK = {"range_sel": 151.3, "power_down": 153.2}
AMP_VDD_STACK = 150.0
POWER_DOWN_ROW = 152.6
SUPPLY_STACK_X = 3.0        # vdd stacks to metal5 beside the metal4 ring
W = 0.4                     # signal width
OUT_CURRENT = 7.0           # mA at 85 C, out and its supply paths


class Macro:
    """The macro's own drawing: wires, via stacks and labels, in Magic commands."""

    def __init__(self):
        self.draw = Drawing()

    def h(self, layer, x0, x1, y, width=W):
        self.draw.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)

    def v(self, layer, x, y0, y1, width=W):
        self.draw.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    def stack(self, x, y, low, high):
        """Vias from metal low to metal high at a point (1 to 5).

        A metal3 pad between two vias gets the layer's minimum area."""
        if low < 3 < high:
            self.draw.square("m3", x, y, 0.25)
        for level in range(low, high):
            if level == 4:
                self.draw.square("via4", x, y, 0.59)
                self.draw.square("m4", x, y, 0.6)
                self.draw.square("m5", x, y, 0.8)
            else:
                getattr(self.draw, f"via{level}")(x, y)

    def array(self, low, high, box, margin=0.1):
        """Via arrays from metal low to high over a box, for the supply currents."""
        inner = Box(box.x0 + margin, box.y0 + margin, box.x1 - margin, box.y1 - margin)
        for level in range(low, high + 1):
            self.draw.rect(f"m{level}", box.x0, box.y0, box.x1, box.y1)
        for level in range(low, high):
            self.draw.rect(f"via{level}", inner.x0, inner.y0, inner.x1, inner.y1)


def origin(box, at):
    """Where a leaf's own origin lands when its box's lower-left corner is placed at at."""
    return at[0] - box.x0, at[1] - box.y0


def placed(ports, at, box, name):
    """A leaf port's points moved to the leaf's place."""
    dx, dy = origin(box, at)
    return [(layer, round(x + dx, 3), round(y + dy, 3)) for layer, x, y in ports[name]]


def port(parts, leaf, name, edge):
    """The leaf's label of name nearest to its left or right edge, in macro um."""
    box, ports, at = parts[leaf]
    points = placed(ports, at, box, name)
    return (min if edge == "left" else max)(points, key=lambda point: point[1])


def build(parts, pins, stripes):
    macro = Macro()
    draw = macro.draw
    controller = CONTROLLER_AT

    def pin(name):
        layer, box = pins[name]
        return Box(box.x0 + controller[0], box.y0 + controller[1], box.x1 + controller[0], box.y1 + controller[1])

    # rings, open around the in pin
    _, _, in_y = port(parts, "tia_clamp", "in", "left")
    gap = (in_y - IN_GAP, in_y + IN_GAP)
    for layer in ("m4", "m5"):
        draw.rect(layer, 0, 0, WIDTH, RING)
        draw.rect(layer, 0, HEIGHT - RING, WIDTH, HEIGHT)
        draw.rect(layer, WIDTH - RING, 0, WIDTH, HEIGHT)
        draw.rect(layer, 0, 0, RING, gap[0])
        draw.rect(layer, 0, gap[1], RING, HEIGHT)
    draw.label("vss", "metal4", 0, HEIGHT - RING, RING, HEIGHT)
    draw.label("vdd", "metal5", WIDTH - RING, HEIGHT - RING, WIDTH, HEIGHT)
    ring_x = {"left": RING / 2, "right": WIDTH - RING / 2}

    # in: the pin straight into the core's lead over the clamp, feedback joined at the edge
    _, amp_in_x, amp_in_y = port(parts, "tia_amp", "in", "left")
    if abs(amp_in_y - in_y) > 0.001:
        raise SystemExit(f"the clamp's in lead ({in_y}) is not level with tia_amp's ({amp_in_y})")
    macro.h("m2", 0, amp_in_x + 0.3, in_y, 0.6)
    draw.label("in", "metal2", 0, in_y - 0.3, 0.6, in_y + 0.3)
    _, x, y = port(parts, "tia_amp", "feedback", "left")
    macro.v("m3", LEFT_TRACK["feedback"], y, in_y)
    macro.h("m2", LEFT_TRACK["feedback"], x + 0.3, y)
    macro.stack(LEFT_TRACK["feedback"], y, 2, 3)
    macro.stack(LEFT_TRACK["feedback"], in_y, 2, 3)

    # amp_out: up from the core's top exit to the buffer, on to the detector by the left channel
    _, buffer_x, buffer_y = port(parts, "tia_buffer", "amp_out", "left")
    _, detect_x, detect_y = port(parts, "tia_range_detect", "amp_out", "left")
    _, exit_x, exit_y = port(parts, "tia_amp", "amp_out", "right")
    if not AMP_AT[0] < exit_x < buffer_x - 1.0:
        raise SystemExit(f"tia_amp's top amp_out exit at x = {exit_x} is not left of the buffer")
    x = LEFT_TRACK["amp_out"]
    macro.v("m3", exit_x, exit_y - 0.2, buffer_y)
    macro.stack(exit_x, buffer_y, 2, 3)
    macro.h("m2", x, buffer_x + 0.3, buffer_y)
    macro.stack(x, buffer_y, 2, 3)
    macro.v("m3", x, buffer_y, detect_y)
    macro.stack(x, detect_y, 2, 3)
    macro.h("m2", x, detect_x + 0.3, detect_y)

    # left channel: each net down (or up) its track, a metal2 stub into every left-edge port
    def left_stub(net, leaf, name=None):
        _, px, py = port(parts, leaf, name or net, "left")
        macro.h("m2", LEFT_TRACK[net], px + 0.3, py)
        macro.stack(LEFT_TRACK[net], py, 2, 3)
        return py

    span = [left_stub("bias_n", leaf) for leaf in ("tia_buffer", "tia_range_detect", "tia_bias")]
    macro.v("m3", LEFT_TRACK["bias_n"], min(span), max(span))
    span = [left_stub("power_down", leaf) for leaf in ("tia_buffer", "tia_bias")] + [POWER_DOWN_ROW]
    macro.v("m3", LEFT_TRACK["power_down"], min(span), max(span))

    # detector outputs and enable: left channel up to the gap row, across, up the middle channel
    for net, name in (("light", "light"), ("over", "over"), ("detect_enable", "enable")):
        y = left_stub(net, "tia_range_detect", name)
        macro.v("m3", LEFT_TRACK[net], y, GAP_ROW[net])
        macro.stack(LEFT_TRACK[net], GAP_ROW[net], 2, 3)
        macro.h("m2", LEFT_TRACK[net], MIDDLE_TRACK[net], GAP_ROW[net])

    # controller's left pins: a metal3 stub to the middle channel, down to the gap row
    for net in MIDDLE_TRACK:
        box = pin(net)
        x = MIDDLE_TRACK[net]
        macro.h("m3", x - W / 2, box.x1 + 0.4, box.yc)
        macro.v("m3", x, GAP_ROW[net], box.yc + W / 2)
        macro.stack(x, GAP_ROW[net], 2, 3)

    # out: the buffer's metal3 lead to the right edge; the right channel bridges it on metal4
    _, out_x, out_y = port(parts, "tia_buffer", "out", "right")
    out_width = max(1.4, width_for("m3", OUT_CURRENT))
    macro.h("m3", out_x - 0.5, WIDTH, out_y, out_width)
    draw.label("out", "metal3", WIDTH - 0.6, out_y - out_width / 2, WIDTH, out_y + out_width / 2)
    bridge = (out_y - out_width / 2 - 1.2, out_y + out_width / 2 + 1.2)

    def bridged(x, low, high):
        """A metal3 vertical that hops over out on metal4."""
        macro.v("m3", x, low, bridge[0])
        macro.v("m4", x, bridge[0], bridge[1])
        macro.v("m3", x, bridge[1], high)
        macro.stack(x, bridge[0], 3, 4)
        macro.stack(x, bridge[1], 3, 4)

    def into_core(net, amp_name, top):
        x = RIGHT_TRACK[net]
        _, px, py = port(parts, "tia_amp", amp_name, "right")
        macro.stack(x, py, 2, 3)
        macro.h("m2", px - 0.3, x, py)
        return x, py

    # range_sel: from the controller's bottom pin straight down right of the buffer, over the
    # core to its right edge
    box = pin("range_sel")
    drop_x, drop_y = box.xc, RANGE_SEL_ROW
    macro.v("m2", drop_x, box.y1, box.y0 - 1.0, box.x1 - box.x0)
    macro.stack(drop_x, box.y0 - 1.0, 2, 3)
    bridged(drop_x, drop_y, box.y0 - 1.0)
    macro.stack(drop_x, drop_y, 2, 3)
    x, py = into_core("range_sel", "range_low", drop_y)
    macro.h("m2", drop_x, x, drop_y)
    macro.stack(x, drop_y, 2, 3)
    macro.v("m3", x, py, drop_y)

    # power_down: down the right channel from the row across the top
    x, py = into_core("power_down", "power_down", POWER_DOWN_ROW)
    bridged(x, py, POWER_DOWN_ROW)

    # power_down: the controller's pin up to a metal3 row across the top, to both channels
    box = pin("power_down")
    macro.stack(box.xc, POWER_DOWN_ROW, 2, 3)
    macro.h("m3", LEFT_TRACK["power_down"] - W / 2, RIGHT_TRACK["power_down"] + W / 2, POWER_DOWN_ROW)

    # control pins: the controller's own, carried up to the top edge
    for net in ("clk", "power_down", "auto_range", "range_low", "range_state"):
        box = pin(net)
        draw.rect("m2", box.x0, box.y0, box.x1, HEIGHT)
        draw.label(net, "metal2", box.x0, HEIGHT - 0.6, box.x1, HEIGHT)

    # supplies of the leaves: vss on metal4 to its ring, vdd on metal5 to its ring
    def vss_left(leaf):
        _, px, py = port(parts, leaf, "vss", "left")
        macro.h("m2", ring_x["left"], px + 0.3, py)
        macro.stack(ring_x["left"], py, 2, 4)

    def vdd_left(leaf):
        _, px, py = port(parts, leaf, "vdd", "left")
        macro.h("m2", SUPPLY_STACK_X, px + 0.3, py)
        macro.stack(SUPPLY_STACK_X, py, 2, 5)
        macro.h("m5", 0, SUPPLY_STACK_X, py, 1.6)

    for leaf in ("tia_range_detect", "tia_bias"):
        vss_left(leaf)
        vdd_left(leaf)

    # clamp: its vss lead left to the ring, its n-tap ring on metal1 to a metal5 stack
    _, px, py = port(parts, "tia_clamp", "vss", "left")
    macro.h("m2", ring_x["left"], px + 0.3, py, 0.6)
    macro.stack(ring_x["left"], py, 2, 4)
    _, px, py = port(parts, "tia_clamp", "vdd", "left")
    macro.h("m1", SUPPLY_STACK_X, px, py, 0.3)
    macro.stack(SUPPLY_STACK_X, py, 1, 5)
    macro.h("m5", 0, SUPPLY_STACK_X, py, 1.6)

    # core: both supplies leave from its right edge
    _, px, py = port(parts, "tia_amp", "vss", "right")
    macro.h("m2", px - 0.3, ring_x["right"], py, 0.6)
    macro.stack(ring_x["right"], py, 2, 4)
    _, px, py = port(parts, "tia_amp", "vdd", "right")
    vdd_x = AMP_VDD_STACK
    macro.h("m2", px - 0.3, vdd_x, py)
    macro.stack(vdd_x, py, 2, 5)
    macro.h("m5", vdd_x, WIDTH, py, 1.6)

    # buffer: via arrays on its supply buses, vss on metal4 to the left ring, vdd on metal5 to the right
    buffer_box, buffer_ports, at = parts["tia_buffer"]
    for net, (x0, x1) in {"vss": (35.0, 63.0), "vdd": (71.0, 87.0)}.items():
        _, _, yc = placed(buffer_ports, at, buffer_box, net)[0]
        box = Box(x0, yc - 0.9, x1, yc + 0.9)
        macro.array(2, 4, box)
        if net == "vss":
            draw.rect("m4", 0, box.y0, box.x1, box.y1)
        else:
            draw.rect("via4", x0 + 0.05, yc - 0.59, x1 - 0.05, yc + 0.59)
            draw.rect("m5", x0, yc - 0.9, WIDTH, yc + 0.9)

    # controller: vss stripes down on metal4 to a strap under it, vdd stripes up to metal5
    strap_y = (controller[1] - 2.6, controller[1] - 1.1)
    for box in stripes["vss"]:
        draw.rect("m4", box.x0 + controller[0], strap_y[0], box.x1 + controller[0], box.y0 + controller[1] + 1.0)
    draw.rect("m4", min(b.x0 for b in stripes["vss"]) + controller[0], strap_y[0], WIDTH, strap_y[1])
    vdd_y = controller[1] + 24.48
    for box in stripes["vdd"]:
        xc = box.xc + controller[0]
        draw.rect("via4", xc - 0.6, vdd_y - 0.6, xc + 0.6, vdd_y + 0.6)
        draw.rect("m5", xc - 0.8, vdd_y - 0.8, xc + 0.8, vdd_y + 0.8)
    draw.rect("m5", min(b.x0 for b in stripes["vdd"]) + controller[0], vdd_y - 0.8, WIDTH, vdd_y + 0.8)

    # controller's substrate ring on vss, tied to the strap
    gap, width = TAP_RING
    x0, y0 = controller[0] + CONTROLLER_DIE[0] - gap - width, controller[1] + CONTROLLER_DIE[1] - gap - width
    x1, y1 = controller[0] + CONTROLLER_DIE[2] + gap + width, controller[1] + CONTROLLER_DIE[3] + gap + width
    for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1),
                 (x1 - width, y0, x1, y1)):
        draw.rect("psd", *side)
        draw.rect("li", *side)
        draw.rect("psc", side[0] + 0.2, side[1] + 0.2, side[2] - 0.2, side[3] - 0.2)
    tie_x = x1 - 3.0
    draw.rect("m1", tie_x - 0.3, y0, tie_x + 0.3, y0 + width)
    draw.rect("mcon", tie_x - 0.2, y0 + 0.215, tie_x + 0.2, y0 + width - 0.215)
    macro.stack(tie_x, (strap_y[0] + strap_y[1]) / 2, 1, 4)
    draw.rect("m1", tie_x - 0.3, strap_y[0], tie_x + 0.3, y0 + width)
    return macro


# Output

def write_wiring(drawing, folder):
    """Draw the macro's own wires, vias and pin labels in Magic, as the cell tia_wiring."""
    lines = [TCL_HEAD, "cellname rename (UNNAMED) tia_wiring", "load tia_wiring"]
    lines += drawing.commands
    lines += ["select top cell", "gds write tia_wiring.gds", "quit -noprompt"]
    script = folder / "tia_wiring.tcl"
    script.write_text("\n".join(lines) + "\n")
    magic_command(script, folder)
    return folder / "tia_wiring.gds"


def assemble(placements, wiring_gds, out):
    """The top cell tia: every part as an instance at its origin, the wiring flat in the top cell."""
    layout = kdb.Layout()
    options = kdb.LoadLayoutOptions()
    options.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    top = layout.create_cell("tia")
    for gds, cell, (x, y) in placements:
        layout.read(str(gds), options)
        part = layout.cell(cell)
        if part is None:
            raise SystemExit(f"{gds} holds no cell {cell}")
        top.insert(kdb.DCellInstArray(part.cell_index(), kdb.DTrans(kdb.DVector(x, y))))

    layout.read(str(wiring_gds), options)
    wiring = layout.cell("tia_wiring")
    top.insert(kdb.DCellInstArray(wiring.cell_index(), kdb.DTrans()))
    for instance in list(top.each_inst()):
        if instance.cell.name == "tia_wiring":
            instance.flatten()
    wiring.delete()
    layout.write(str(out))


def write_lef(gds, folder):
    """A LEF abstract of the macro, written by Magic from its labelled ports."""
    script = folder / "tia_lef.tcl"
    script.write_text("\n".join([
        "drc off",
        "gds readonly true",
        f"gds read {gds.name}",
        "load tia",
        "select top cell",
        "port makeall",
        "lef write tia.lef -hide",
        "quit -noprompt",
    ]) + "\n")
    magic_command(script, folder)
    return folder / "tia.lef"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the macro tia into build/layout/tia.gds and tia.lef.")
    parser.add_argument("--out", type=Path, default=Path("build/layout"), help="output folder")
    parser.add_argument("--flow", type=Path, default=FLOW_RESULTS, help="the controller's routed results")
    parser.add_argument("--png", type=Path, help="also write a picture of the layout here")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    pins, stripes = controller_pins(args.flow / "6_final.def")
    at = {"tia_amp": AMP_AT, "tia_buffer": BUFFER_AT, "tia_range_detect": DETECT_AT, "tia_bias": BIAS_AT}
    parts = {}
    for leaf in LEAVES:
        gds = args.out / f"{leaf}.gds"
        if not gds.is_file():
            raise SystemExit(f"missing {gds}: draw the leaves first")
        box, ports = leaf_ports(gds)
        parts[leaf] = (box, ports, at.get(leaf))

    # the clamp sits under the in pin, its lead level with the core's
    amp_box, amp_ports, amp_at = parts["tia_amp"]
    _, _, in_y = placed(amp_ports, amp_at, amp_box, "in")[0]
    clamp_box, clamp_ports, _ = parts["tia_clamp"]
    _, label_x, label_y = clamp_ports["in"][0]
    clamp_at = (AMP_AT[0] - 6.3, in_y - (label_y - clamp_box.y0))
    parts["tia_clamp"] = (clamp_box, clamp_ports, clamp_at)

    macro = build(parts, pins, stripes)
    wiring = write_wiring(macro.draw, args.out)
    placements = [(args.out / f"{leaf}.gds", leaf, origin(parts[leaf][0], parts[leaf][2])) for leaf in LEAVES]
    placements.append((args.flow / "6_final.gds", CONTROLLER, CONTROLLER_AT))
    gds = args.out / "tia.gds"
    assemble(placements, wiring, gds)
    write_lef(gds, args.out)
    print(f"wrote {gds} and {args.out / 'tia.lef'}, {WIDTH} x {HEIGHT} um")
    if args.png:
        write_png(gds, args.png, "layout/tia.py", (900, 900))
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
