"""Hand loop gain and poles of the high range, from the formulas of the hand design note."""

import math
from typing import NamedTuple

from .polefit import damping, natural_frequency

# hand estimates
PHOTODIODE = 100e-15
# wiring on in, d1 and amp_out, rounded from the extracted core at tt (to ground
# and to the nodes that swing against each)
WIRING = {"in": 10e-15, "d1": 30e-15, "amp_out": 40e-15}
SERIES_RESISTOR = 25.0
TERMINATION = 50.0


class Inputs(NamedTuple):
    gm1: float
    gds1: float
    c_gate1: float      # M1 gate to source and body, both grounded
    c_gd1: float
    c_db1: float
    gm2: float
    c_gate2: float      # M2 gate to source and body, both on s2
    c_gd2: float
    c_db2: float
    gm_follower: float
    gmb_follower: float
    c_gs_follower: float
    c_gate_follower: float   # follower gate to drain and body, both at AC ground
    rl1: float
    rl2: float
    re2: float
    rf1: float
    rf2: float
    c_in_fixed: float = PHOTODIODE + WIRING["in"]
    c_d1_wiring: float = WIRING["d1"]
    c_o_wiring: float = WIRING["amp_out"]
    follower_load: float = SERIES_RESISTOR + TERMINATION


class HandPoles(NamedTuple):
    t0: float
    p1: float
    p2: float
    r_d1: float
    r_o: float
    a2: float
    c_in: float
    c_d1: float
    c_o: float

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
    Cgd2 adds Cgd2 (1 + A_2) on d1 and Cgd2 on amp_out.
    """
    degeneration = 1.0 + x.gm2 * x.re2
    r_o = parallel(x.rl2, x.rf2)
    a2 = x.gm2 * r_o / degeneration
    r_d1 = parallel(x.rl1, 1.0 / x.gds1, x.rf2 / (1.0 + a2))
    t0 = x.gm1 * r_d1 * x.gm2 * x.re2 / degeneration

    c_in = x.c_in_fixed + x.c_gate1 + x.c_gd1 * (1.0 + x.gm1 * r_d1)
    p1 = 1.0 / (2.0 * math.pi * (x.rf1 + parallel(x.re2, 1.0 / x.gm2)) * c_in)

    # the follower's source follows its gate, which bootstraps C_gs
    follower_gain = x.gm_follower * x.follower_load / (
        1.0 + (x.gm_follower + x.gmb_follower) * x.follower_load)
    c_d1 = x.c_d1_wiring + x.c_gd1 + x.c_db1 + x.c_gate2 / degeneration + x.c_gd2 * (1.0 + a2)
    c_o = (x.c_o_wiring + x.c_gd2 + x.c_db2 + x.c_gs_follower * (1.0 - follower_gain)
           + x.c_gate_follower)
    p2 = 1.0 / (2.0 * math.pi * (r_d1 * c_d1 + r_o * c_o))
    return HandPoles(t0, p1, p2, r_d1, r_o, a2, c_in, c_d1, c_o)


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
    c_gd_follower, c_gate_follower = gate_capacitances(point, "follower")

    # the follower's gate sees its source through -cgs plus cgso alone
    c_gs_follower = point["follower.cgso"] - point["follower.cgs"]
    return Inputs(
        gm1=point["m1.gm"], gds1=point["m1.gds"], c_gate1=c_gate1, c_gd1=c_gd1,
        c_db1=point["m1.capbd"],
        gm2=point["m2.gm"], c_gate2=c_gate2, c_gd2=c_gd2, c_db2=point["m2.capbd"],
        gm_follower=point["follower.gm"], gmb_follower=point["follower.gmbs"],
        c_gs_follower=c_gs_follower,
        c_gate_follower=c_gd_follower + c_gate_follower - c_gs_follower,
        rl1=2 * unit + 1.0 / point["h1.gds"],
        rl2=unit / 2 + 1.0 / point["h2.gds"],
        re2=2 * unit / 3,
        rf1=6 * unit + unit / 3,
        rf2=10 * unit)
