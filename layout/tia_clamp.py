#!/usr/bin/env python3
"""Layout of the input clamp tia_clamp on sky130, drawn with Magic's pfet generator."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sky130_draw import CURRENT_LIMIT, Box, Floorplan, Mos, cuts_for, mos_calls, ring_sides, run  # noqa: E402

# Sizes: keep each line equal to cells/tia_clamp.spice
FINGER_W = 4.0
FINGERS = 2                 # in on the one inner stripe, vss on both outer ones
CLAMP_L = 0.25

# The clamp carries 1 mA in overload, half of it in each outer stripe; its
# vias and leads are sized from the kit's limits (sky130_draw.CURRENT_LIMIT).
CLAMP_CURRENT = 1.0         # mA

INNER_VIA1 = (0.2, 0.65, 1.1, 1.55)      # above the diffusion's centre
OUTER_VIA1 = (-0.55, -1.0, -1.45)        # below it
LEAD_WIDTH = 0.6
LEAD_REACH = 1.5            # lead ends left of the guard ring, where the labels sit


def mos_table():
    return [Mos("xm_clamp", "pfet_01v8", FINGERS, FINGER_W, CLAMP_L, "vss", "in", "vss", "vdd")]


def generator_calls():
    return mos_calls(mos_table())


def build(cells):
    plan = Floorplan(cells, generator_calls())
    draw = plan.draw
    plan.place("xm_clamp", 0.0, 0.0)

    stripes = sorted((s for s in plan.shapes("xm_clamp", "m1") if s.y1 - s.y0 > 0.8 * FINGER_W), key=lambda s: s.x0)
    if len(stripes) != FINGERS + 1:
        raise SystemExit(f"xm_clamp: found {len(stripes)} stripes, expected {FINGERS + 1}")
    diff = max(plan.shapes("xm_clamp", "diff"), key=lambda s: (s.x1 - s.x0) * (s.y1 - s.y0))
    ring_bottom, ring_top = ring_sides(plan.shapes("xm_clamp", "li"))
    ring = Box(ring_bottom.x0, ring_bottom.y0, ring_top.x1, ring_top.y1)
    left, inner, right = stripes
    yc = diff.yc
    if len(INNER_VIA1) < cuts_for("via1", CLAMP_CURRENT) or len(OUTER_VIA1) < cuts_for("via1", CLAMP_CURRENT / 2) \
            or LEAD_WIDTH < CLAMP_CURRENT / CURRENT_LIMIT["m2"]:
        raise SystemExit("xm_clamp: too few cuts or too narrow a lead for the clamp current")

    # gates to the outer stripes on m1: each finger has one pad, above or below
    for pad in plan.shapes("xm_clamp", "m1"):
        if pad.y0 > diff.y1:
            stripe = min((left, right), key=lambda s: abs(s.xc - pad.xc))
            draw.rect("m1", min(pad.x0, stripe.x0), pad.y0, max(pad.x1, stripe.x1), pad.y1)
            draw.rect("m1", stripe.x0, stripe.y1 - 0.05, stripe.x1, pad.y1)
        elif pad.y1 < diff.y0:
            stripe = min((left, right), key=lambda s: abs(s.xc - pad.xc))
            draw.rect("m1", min(pad.x0, stripe.x0), pad.y0, max(pad.x1, stripe.x1), pad.y1)
            draw.rect("m1", stripe.x0, pad.y0, stripe.x1, stripe.y0 + 0.05)

    # in: the inner stripe up to a lead above the ring
    for y in INNER_VIA1:
        draw.via1(inner.xc, yc + y)
    draw.rect("m1", inner.xc - 0.18, yc + min(INNER_VIA1) - 0.18, inner.xc + 0.18, yc + max(INNER_VIA1) + 0.18)
    lead_y = ring.y1 + 0.7
    draw.rect("m2", inner.xc - LEAD_WIDTH / 2, yc + INNER_VIA1[0] - 0.2, inner.xc + LEAD_WIDTH / 2,
              lead_y + LEAD_WIDTH / 2)
    draw.rect("m2", ring.x0 - LEAD_REACH, lead_y - LEAD_WIDTH / 2, inner.xc + LEAD_WIDTH / 2, lead_y + LEAD_WIDTH / 2)
    draw.label("in", "metal2", ring.x0 - LEAD_REACH, lead_y - LEAD_WIDTH / 2, ring.x0 - LEAD_REACH + 0.6,
               lead_y + LEAD_WIDTH / 2)

    # vss: both outer stripes down to a lead below the ring
    vss_y = ring.y0 - 0.7
    for stripe in (left, right):
        for y in OUTER_VIA1:
            draw.via1(stripe.xc, yc + y)
        draw.rect("m1", stripe.xc - 0.18, yc + min(OUTER_VIA1) - 0.18, stripe.xc + 0.18, yc + max(OUTER_VIA1) + 0.18)
        draw.rect("m2", stripe.xc - 0.18, vss_y, stripe.xc + 0.18, yc + OUTER_VIA1[0] + 0.18)
    draw.rect("m2", ring.x0 - LEAD_REACH, vss_y - LEAD_WIDTH / 2, right.xc + 0.18, vss_y + LEAD_WIDTH / 2)
    draw.label("vss", "metal2", ring.x0 - LEAD_REACH, vss_y - LEAD_WIDTH / 2, ring.x0 - LEAD_REACH + 0.6,
               vss_y + LEAD_WIDTH / 2)

    # vdd: the n-tap ring's left side on m1
    x = ring.x0 + 0.085
    for y in (-0.36, 0.0, 0.36):
        draw.rect("mcon", x - 0.085, yc + y - 0.085, x + 0.085, yc + y + 0.085)
    draw.rect("m1", x - 0.115, yc - 0.6, x + 0.115, yc + 0.6)
    draw.label("vdd", "metal1", x - 0.115, yc - 0.6, x + 0.115, yc + 0.6)
    return plan


if __name__ == "__main__":
    run("tia_clamp", generator_calls(), build, "layout/tia_clamp.py", png_size=(600, 600))
