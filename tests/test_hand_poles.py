import math

import numpy as np
import pytest

from support import write_wrdata
from tia.hand_poles import Inputs, gate_capacitances, hand_poles, inputs_from_point
from tia.measure import MeasurementError
from tia.operating_point import DEVICES, NODES, PARAMETERS, margin, read_case

F = 1e-15

# Made-up values chosen to give round numbers by hand:
# gm2 RE2 = 9, R_o = 600 || 3000 = 500, A_2 = 20 mS * 500 / 10 = 1,
# R_d1 = 2000 || 2000 || 3000 / 2 = 600, T0 = 10 mS * 600 * 0.9 = 5.4,
# C_in = 100 + 60 + 20 * (1 + 6) = 300 fF, R_in = 4955 + 450 || 50 = 5000,
# follower gain = 40 mS * 100 / (1 + 50 mS * 100) = 2/3,
# C_d1 = 20 + 20 + 10 + 100 / 10 + 15 * 2 = 90 fF,
# C_o = 20 + 15 + 15 + 30 / 3 + 40 = 100 fF, tau2 = 54 + 50 = 104 ps.
INPUTS = Inputs(
    gm1=10e-3, gds1=0.5e-3, c_gate1=60 * F, c_gd1=20 * F, c_db1=10 * F,
    gm2=20e-3, c_gate2=100 * F, c_gd2=15 * F, c_db2=15 * F,
    gm_follower=40e-3, gmb_follower=10e-3, c_gs_follower=30 * F, c_gate_follower=40 * F,
    rl1=2000.0, rl2=600.0, re2=450.0, rf1=4955.0, rf2=3000.0,
    c_in_fixed=100 * F, c_d1_wiring=20 * F, c_o_wiring=20 * F, follower_load=100.0)


def test_known_answer():
    hand = hand_poles(INPUTS)
    assert hand.r_o == pytest.approx(500.0)
    assert hand.a2 == pytest.approx(1.0)
    assert hand.r_d1 == pytest.approx(600.0)
    assert hand.t0 == pytest.approx(5.4)
    assert hand.c_in == pytest.approx(300 * F)
    assert hand.c_d1 == pytest.approx(90 * F)
    assert hand.c_o == pytest.approx(100 * F)

    p1 = 1 / (2 * math.pi * 1.5e-9)
    p2 = 1 / (2 * math.pi * 104e-12)
    assert hand.p1 == pytest.approx(p1)
    assert hand.p1 == pytest.approx(106.103e6, rel=1e-5)
    assert hand.p2 == pytest.approx(p2)
    assert hand.p2_d1 == pytest.approx(1 / (2 * math.pi * 54e-12))
    assert hand.fn == pytest.approx(math.sqrt(6.4 * p1 * p2))
    assert hand.zeta == pytest.approx((p1 + p2) / (2 * math.sqrt(6.4 * p1 * p2)))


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
    assert inputs.rl1 == pytest.approx(2100.0)
    assert inputs.rl2 == pytest.approx(550.0)
    assert inputs.re2 == pytest.approx(2000.0 / 3)
    assert inputs.rf1 == pytest.approx(6000.0 + 1000.0 / 3)
    assert inputs.rf2 == pytest.approx(10000.0)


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
