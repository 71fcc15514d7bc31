import math

import numpy as np
import pytest

from support import ROOT, write_wrdata
from tia.hand_poles import Inputs, gate_capacitances, hand_poles, inputs_from_point
from tia.measure import MeasurementError
from tia.operating_point import DEVICES, NODES, PARAMETERS, margin, read_case

F = 1e-15

# Made-up values chosen to give round numbers by hand:
# (gm2 + gds2) RE2 = 25 mS * 360 = 9, R_o = 1 / (1 + 0.5 + 5 / 10 mS) = 500,
# A_2 = 20 mS * 500 / 10 = 1, follower gain = (20 - 5 * 1) mS * 360 / 10 = 0.54,
# R_d1 = 2000 || 2000 || 2000 / 2 = 500, T0 = 10 mS * 500 * 0.54 = 2.7,
# R_in = 5000 with RF1 taking up 360 || 50,
# C_in = 100 + 60 + 20 * (1 + 5) = 280 fF (160 fF of it to ground),
# C_d1 = 20 + 20 + 10 + 100 * 0.46 + 12 * 2 = 120 fF (100 fF of it to ground),
# b1 = 5000 * 280 fF + 500 * 120 fF = 1.46 ns,
# b2 = 5000 * 500 * (160 * 100 + 20 * 260) fF^2 = 0.053 ns^2.
INPUTS = Inputs(
    gm1=10e-3, gds1=0.5e-3, c_gate1=60 * F, c_gd1=20 * F, c_db1=10 * F,
    gm2=20e-3, gds2=5e-3, c_gate2=100 * F, c_gd2=12 * F,
    rl1=2000.0, rl2=1000.0, re2=360.0, rf1=5000.0 - 1 / (1 / 360 + 1 / 50), rf2=2000.0,
    c_in_fixed=100 * F, c_d1_wiring=20 * F)


def test_known_answer():
    hand = hand_poles(INPUTS)
    assert hand.r_o == pytest.approx(500.0)
    assert hand.a2 == pytest.approx(1.0)
    assert hand.follower == pytest.approx(0.54)
    assert hand.r_d1 == pytest.approx(500.0)
    assert hand.t0 == pytest.approx(2.7)
    assert hand.r_in == pytest.approx(5000.0)
    assert hand.c_in == pytest.approx(280 * F)
    assert hand.c_d1 == pytest.approx(120 * F)

    # p1 and p2 are the roots of 1 + b1 s + b2 s^2
    b1, b2 = 1.46e-9, 0.053e-18
    w1, w2 = 2 * math.pi * hand.p1, 2 * math.pi * hand.p2
    assert w1 + w2 == pytest.approx(b1 / b2)
    assert w1 * w2 == pytest.approx(1 / b2)
    assert hand.p1 == pytest.approx(111.86e6, rel=1e-4)
    assert hand.p2 == pytest.approx(4.2724e9, rel=1e-4)
    assert hand.p2_d1 == pytest.approx(1 / (2 * math.pi * 60e-12))
    assert hand.fn == pytest.approx(math.sqrt(3.7 * hand.p1 * hand.p2))
    assert hand.zeta == pytest.approx((hand.p1 + hand.p2) / (2 * math.sqrt(3.7 * hand.p1 * hand.p2)))


def test_output_conductance_of_m2():
    # without gds2 the stage falls back to the plain source follower
    ideal = hand_poles(INPUTS._replace(gds2=0.0))
    assert ideal.follower == pytest.approx(20e-3 * 360 / (1 + 20e-3 * 360))
    assert ideal.r_o == pytest.approx(1000.0 * 2000.0 / 3000.0)

    # r_o2 lowers the follower gain, and with it T0, in two ways
    hand = hand_poles(INPUTS)
    assert hand.follower < ideal.follower
    assert hand.t0 / ideal.t0 == pytest.approx(hand.r_d1 * hand.follower / (ideal.r_d1 * ideal.follower))


def test_pole_pair_splits_through_cgd1():
    # without Cgd1 the two nodes are apart and each keeps its own pole
    apart = hand_poles(INPUTS._replace(c_gd1=0.0))
    assert apart.p1 == pytest.approx(1 / (2 * math.pi * apart.r_in * apart.c_in))
    assert apart.p2 == pytest.approx(apart.p2_d1)

    # with Cgd1 the input pole carries the d1 time constant as well
    hand = hand_poles(INPUTS)
    b1 = hand.r_in * hand.c_in + hand.r_d1 * hand.c_d1
    assert hand.p1 < 1 / (2 * math.pi * hand.r_in * hand.c_in)
    assert hand.p1 == pytest.approx(1 / (2 * math.pi * b1), rel=0.05)
    assert hand.p2 > hand.p2_d1


def point(**changes):
    values = {f"{device}.{parameter}": 0.0 for device, parameters in PARAMETERS.items()
              for parameter in parameters}
    values.update({"unit_ohm": 1000.0, "h1.gds": 0.01, "h2.gds": 0.02})
    values.update(changes)
    return values


def test_gate_capacitances_add_overlaps():
    # intrinsic cgd reads +2 fF in saturation, so the gate-drain total is cgdo less 2 fF
    made_up = point(**{"m1.cgg": 60 * F, "m1.cgd": 2 * F, "m1.cgso": 25 * F, "m1.cgdo": 24 * F})
    gate_drain, rest = gate_capacitances(made_up, "m1")
    assert gate_drain == pytest.approx(22 * F)
    assert rest == pytest.approx(87 * F)


def test_resistors_from_unit_counts():
    inputs = inputs_from_point(point(**{"m1.gds": 1e-3}))
    assert inputs.rl1 == pytest.approx(3100.0)
    assert inputs.rl2 == pytest.approx(550.0)
    assert inputs.re2 == pytest.approx(2000.0 / 3)
    assert inputs.rf1 == pytest.approx(6250.0)
    assert inputs.rf2 == pytest.approx(16000.0)


def unit_network(cell, prefix, ends):
    """Resistance between two nodes of the units whose names start with prefix, in units."""
    units = []
    for line in cell.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(prefix) and "sky130_fd_pr__res_high_po" in fields:
            units.append(fields[1:3])
    nodes = sorted({node for unit in units for node in unit} - {ends[1]})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b in units:
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1.0
                if other in index:
                    conductance[index[node], index[other]] -= 1.0
    current = np.zeros(len(nodes))
    current[index[ends[0]]] = 1.0
    return np.linalg.solve(conductance, current)[index[ends[0]]]


def test_unit_counts_follow_the_cell():
    # the hand resistors must track the drawn counts of cells/tia_amp.spice
    cell = ROOT / "cells" / "tia_amp.spice"
    inputs = inputs_from_point(point())
    headers = {"rl1": 100.0, "rl2": 50.0}
    groups = {"rl1": ("xrl1", ("h1", "d1")), "rl2": ("xrl2", ("h2", "amp_out")),
              "re2": ("xre2", ("s2", "vss")), "rf1": ("xrf1", ("s2", "feedback")),
              "rf2": ("xrf2", ("amp_out", "d1"))}
    for name, (prefix, ends) in groups.items():
        hand = getattr(inputs, name) - headers.get(name, 0.0)
        assert hand == pytest.approx(1000.0 * unit_network(cell, prefix, ends)), name


def write_case(folder, case="0u_high", rows=40):
    time = np.linspace(0, 300e-9, rows)
    columns = {vector: np.full(rows, 0.6) for vector in NODES.values()}
    columns["i(vdd)"] = np.full(rows, -6e-3)
    columns["i(vunit)"] = np.full(rows, -0.5e-3)
    for device, parameters in PARAMETERS.items():
        for parameter in parameters:
            columns[f"@m.{DEVICES[device]}[{parameter}]"] = np.full(rows, 1e-3)
    columns[f"@m.{DEVICES['m2']}[vds]"] = np.full(rows, 0.75)
    columns[f"@m.{DEVICES['m2']}[vdsat]"] = np.full(rows, 0.08)
    return write_wrdata(folder / f"op_{case}.txt", ("time", time), columns)


def test_read_case(tmp_path):
    write_case(tmp_path)
    values = read_case(tmp_path, "0u_high")
    assert values["unit_ohm"] == pytest.approx(1000.0)
    assert values["idd"] == pytest.approx(6e-3)
    assert values["sink_current"] == pytest.approx(10e-3)
    assert margin(values, "m2") == pytest.approx(0.67)


def test_read_case_refuses_a_cut_file(tmp_path):
    path = write_case(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError, match="truncated"):
        read_case(tmp_path, "0u_high")


def test_read_case_refuses_a_missing_column(tmp_path):
    path = write_case(tmp_path)
    path.write_text(path.read_text().replace("[capbd]", "[capbs]", 1))
    with pytest.raises(MeasurementError, match="no column"):
        read_case(tmp_path, "0u_high")
