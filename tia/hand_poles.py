"""Hand loop gain and poles of the high range, from the formulas of the hand design note."""

import math
from typing import NamedTuple

from .polefit import damping, natural_frequency

# hand estimates
PHOTODIODE = 100e-15
# wiring on in and d1, rounded from the extracted core at tt (to ground and to
# the nodes that swing against each)
WIRING = {"in": 10e-15, "d1": 30e-15}
# The closed loop joins feedback to in, so the feedback end of RF1 and the
# low-range branch hanging on it load the input node too. Rounded from the
# open-loop impedance at feedback of the extracted core at tt (14 fF on the
# schematic).
FEEDBACK_NODE = 50e-15


class Inputs(NamedTuple):
    gm1: float
    gds1: float
    c_gate1: float      # M1 gate to source and body, both grounded
    c_gd1: float
    c_db1: float
    gm2: float
    gds2: float
    c_gate2: float      # M2 gate to source and body, both on s2
    c_gd2: float
    rl1: float
    rl2: float
    re2: float
    rf1: float
    rf2: float
    c_in_fixed: float = PHOTODIODE + WIRING["in"] + FEEDBACK_NODE
    c_d1_wiring: float = WIRING["d1"]


class HandPoles(NamedTuple):
    t0: float
    p1: float
    p2: float
    r_d1: float
    r_o: float
    a2: float
    follower: float
    r_in: float
    c_in: float
    c_d1: float

    @property
    def p2_d1(self):
        return 1.0 / (2.0 * math.pi * self.r_d1 * self.c_d1)

    @property
    def fn(self):
        return natural_frequency(self.t0, self.p1, self.p2)

    @property
    def zeta(self):
        return damping(self.t0, self.p1, self.p2)


def parallel(*resistors):
    return 1.0 / sum(1.0 / r for r in resistors)


def hand_poles(x):
    """T0, p1 and p2 (Hz) of the high range, C_E left out.

    A bridging capacitance counts on both of its nodes, as open-circuit time
    constants do: Cgd1 adds Cgd1 (1 + gm1 R_d1) on in and Cgd1 on d1, and
    Cgd2 adds Cgd2 (1 + A_2) on d1. The in and d1 nodes are one second-order
    pair through Cgd1, so p1 and p2 are the roots of 1 + b1 s + b2 s^2.
    """
    # stage 2, with M2's output conductance
    degeneration = 1.0 + (x.gm2 + x.gds2) * x.re2
    r_o = 1.0 / (1.0 / x.rl2 + 1.0 / x.rf2 + x.gds2 / degeneration)
    a2 = x.gm2 * r_o / degeneration
    follower = (x.gm2 - x.gds2 * a2) * x.re2 / degeneration
    r_d1 = parallel(x.rl1, 1.0 / x.gds1, x.rf2 / (1.0 + a2))
    t0 = x.gm1 * r_d1 * follower

    # input and d1 nodes
    r_in = x.rf1 + parallel(x.re2, 1.0 / x.gm2)
    c_in_grounded = x.c_in_fixed + x.c_gate1
    c_in = c_in_grounded + x.c_gd1 * (1.0 + x.gm1 * r_d1)
    c_d1_grounded = x.c_d1_wiring + x.c_db1 + x.c_gate2 * (1.0 - follower) + x.c_gd2 * (1.0 + a2)
    c_d1 = c_d1_grounded + x.c_gd1

    # pole pair
    b1 = r_in * c_in + r_d1 * c_d1
    b2 = r_in * r_d1 * (c_in_grounded * c_d1_grounded + x.c_gd1 * (c_in_grounded + c_d1_grounded))
    root = math.sqrt(b1 * b1 - 4.0 * b2)
    p1 = 2.0 / (b1 + root) / (2.0 * math.pi)
    p2 = (b1 + root) / (2.0 * b2) / (2.0 * math.pi)
    return HandPoles(t0, p1, p2, r_d1, r_o, a2, follower, r_in, c_in, c_d1)


def gate_capacitances(point, device):
    """Gate to drain, and gate to source and body, of one device, overlaps included.

    BSIM4's cgg, cgs, cgd and cgb are the intrinsic derivatives dQg/dV, so
    cgs, cgd and cgb read negative; the overlaps come as cgso, cgdo and cgbo.
    """
    p = {name: point[f"{device}.{name}"] for name in ("cgg", "cgd", "cgso", "cgdo", "cgbo")}
    gate_drain = p["cgdo"] - p["cgd"]
    total = p["cgg"] + p["cgso"] + p["cgdo"] + p["cgbo"]
    return gate_drain, total - gate_drain


def inputs_from_point(point):
    """Inputs from the 0 uA high-range case of tia.operating_point.read_case."""
    unit = point["unit_ohm"]
    c_gd1, c_gate1 = gate_capacitances(point, "m1")
    c_gd2, c_gate2 = gate_capacitances(point, "m2")
    return Inputs(
        gm1=point["m1.gm"], gds1=point["m1.gds"], c_gate1=c_gate1, c_gd1=c_gd1,
        c_db1=point["m1.capbd"],
        gm2=point["m2.gm"], gds2=point["m2.gds"], c_gate2=c_gate2, c_gd2=c_gd2,
        rl1=3 * unit + 1.0 / point["h1.gds"],
        rl2=unit / 2 + 1.0 / point["h2.gds"],
        re2=2 * unit / 3,
        rf1=6 * unit + unit / 4,
        rf2=16 * unit)
