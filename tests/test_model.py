import math

import numpy as np
import pytest

from support import log_sweep, run_module, write_wrdata
from test_polefit import FREQ as LOOP_FREQ, write_range
from test_loop import two_pole
from tia import blocks
from tia.measure import MeasurementError
from tia.model import BOLTZMANN, Model, Response
from tia.model_bench import build, compare
from tia.post import Report

GRID = log_sweep(1e5, 20e9, per_decade=40)


def flat(value):
    return Response(GRID, np.full(len(GRID), value, complex))


def poles_for(fn, zeta, t0):
    """p1, p2 of T0/((1+s/p1)(1+s/p2)) that close with natural frequency fn and damping zeta."""
    total = 2 * zeta * fn
    product = fn * fn / (1 + t0)
    root = math.sqrt(total * total - 4 * product)
    return (total - root) / 2, (total + root) / 2


def model(t0=6.0, p1=50e6, p2=830e6, beta=None, **changes):
    values = dict(corner="tt", range="high", temp_c=27.0, t0=t0, p1=p1, p2=p2, r_eff=500.0,
                  beta=beta or flat(0.1), output=flat(1.0), buffer=flat(0.5),
                  white=4e-24, e_n=2e-9, c_t=400e-15)
    values.update(changes)
    return Model(**values)


def second_order_bandwidth(fn, zeta):
    a = 1 - 2 * zeta * zeta
    return fn * math.sqrt(a + math.sqrt(a * a + 1))


# closed loop of known damping and natural frequency

@pytest.mark.parametrize("zeta", [0.6, 0.707, 0.82, 1.0, 1.3])
def test_two_pole_bandwidth(zeta):
    t0, fn = 6.0, 540e6
    p1, p2 = poles_for(fn, zeta, t0)
    loop = model(t0=t0, p1=p1, p2=p2)
    assert loop.bandwidth() == pytest.approx(second_order_bandwidth(fn, zeta), rel=2e-3)
    assert loop.zt_ref() == pytest.approx(500 / 0.1 * t0 / (1 + t0) * 0.5, rel=1e-3)


def test_feedback_zero_moves_bandwidth():
    # beta = beta0 / (1 + s/wz) puts the zero (1 + s/wz) into Zt; |Zt|^2 = 1/2 is then a
    # quadratic in w^2: x^2 + b x - wn^4 = 0 with b = 4 zeta^2 wn^2 - 2 wn^2 - 2 wn^4 / wz^2
    t0, fn, zeta, fz = 6.0, 540e6, 0.82, 1.2e9
    p1, p2 = poles_for(fn, zeta, t0)
    feedback = Response(GRID, 0.1 / (1 + 1j * GRID / fz))
    b = 4 * zeta ** 2 * fn ** 2 - 2 * fn ** 2 - 2 * fn ** 4 / fz ** 2
    expected = math.sqrt((-b + math.sqrt(b * b + 4 * fn ** 4)) / 2)

    with_zero = model(t0=t0, p1=p1, p2=p2, beta=feedback).bandwidth()
    without = model(t0=t0, p1=p1, p2=p2).bandwidth()
    assert with_zero == pytest.approx(expected, rel=3e-3)
    assert with_zero / without == pytest.approx(expected / second_order_bandwidth(fn, zeta), rel=3e-3)


def test_output_pole_and_buffer_multiply():
    fn, zeta = 540e6, 0.82
    p1, p2 = poles_for(fn, zeta, 6.0)
    slow = Response(GRID, 1 / (1 + 1j * GRID / 1e9))
    base = model(p1=p1, p2=p2)
    both = model(p1=p1, p2=p2, output=slow, buffer=Response(GRID, 0.5 / (1 + 1j * GRID / 1e9)))
    freq = np.array([1e6, 3e8, 1e9])
    assert both.zt(freq) == pytest.approx(base.zt(freq) / (1 + 1j * freq / 1e9) ** 2, rel=1e-3)


def test_noise_density_and_integral():
    loop = model(t0=1e6, p1=1e12, p2=2e12)
    freq = np.array([0.0, 100e6])
    expected = 4e-24 + (2e-9 * 2 * math.pi * 100e6 * 400e-15) ** 2
    assert loop.input_noise_density(freq) == pytest.approx([4e-24, expected], rel=1e-9)

    # flat Zt: white plus f^3 term integrated by hand
    f_stop = 250e6
    hand = 4e-24 * f_stop + (2e-9 * 2 * math.pi * 400e-15) ** 2 * f_stop ** 3 / 3
    assert loop.noise_rms(f_stop) == pytest.approx(math.sqrt(hand), rel=5e-3)


def test_response_interpolates_and_refuses_outside():
    values = 2.0 / (1 + 1j * GRID / 1e9)
    response = Response(GRID, values)
    assert response(np.array([3.3e8])) == pytest.approx(2.0 / (1 + 0.33j), rel=2e-3)
    assert response(np.array([0.0])) == pytest.approx([values[0].real], rel=1e-4)
    with pytest.raises(MeasurementError, match="known up to"):
        response(np.array([30e9]))


def test_json_round_trip(tmp_path):
    original = model(beta=Response(GRID, 0.1 / (1 + 1j * GRID / 1.2e9)))
    original.to_json(tmp_path / "model_high.json")
    copy = Model.from_json(tmp_path / "model_high.json")
    freq = np.array([1e6, 4e8, 2e9])
    assert copy.zt(freq) == pytest.approx(original.zt(freq), rel=1e-12)
    assert copy.input_noise_density(freq) == pytest.approx(original.input_noise_density(freq))
    assert (copy.corner, copy.range) == ("tt", "high")


@pytest.mark.parametrize("damage", ["missing", "truncated", "key", "value", "format"])
def test_json_garbled(tmp_path, damage):
    path = tmp_path / "model_high.json"
    model().to_json(path)
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "key":
        path.write_text(text.replace('"t0"', '"t_zero"'))
    elif damage == "value":
        path.write_text(text.replace('"r_eff_ohm": 500.0', '"r_eff_ohm": -500.0'))
    else:
        path.write_text(text.replace('"format": 1', '"format": 7'))
    with pytest.raises(MeasurementError):
        Model.from_json(path)


# block files of known content

T0, P1, P2 = 5.9, 50e6, 830e6
BETA0, ZERO = 0.0964, 1.3e9
R_EFF, OUTPUT_POLE = 517.0, 1.1e9
BUFFER = 0.484
E_N, C_IN, R_F = 2.7e-9, 420e-15, 6300.0


def write_blocks(folder, name="high"):
    write_range(folder, name, two_pole(LOOP_FREQ, T0, P1, P2))
    s = 1j * GRID
    beta = BETA0 / (1 + s / ZERO)
    # 1 V on s2: 1/R_F flows out at feedback, 1/(R_F beta) goes in at s2
    write_wrdata(folder / f"network_{name}.txt", ("frequency", GRID),
                 {"i(vs2)": -np.ones(len(GRID), complex) / (R_F * BETA0),
                  "i(vfeedback)": beta / (R_F * BETA0)})
    feedback_current = -1e-3 * np.ones(len(GRID), complex)
    amp_out = R_EFF / (1 + s / OUTPUT_POLE) * -feedback_current / beta
    write_wrdata(folder / f"open_{name}.txt", ("frequency", GRID),
                 {"v(amp_out)": amp_out, "i(vfeedback)": feedback_current, "i(vdrive)": -s * 2 * math.pi * C_IN})
    write_wrdata(folder / "buffer.txt", ("frequency", GRID), {"v(out)": np.full(len(GRID), BUFFER, complex)})
    write_wrdata(folder / "open_noise.txt", ("frequency", log_sweep(1e6, 1e9)),
                 {"inoise_spectrum": np.full(len(log_sweep(1e6, 1e9)), E_N)})


def test_build_recovers_blocks(tmp_path):
    write_blocks(tmp_path)
    built = build(tmp_path, "high", "tt", 27.0)
    assert (built.t0, built.p1, built.p2) == pytest.approx((T0, P1, P2), rel=1e-3)
    assert built.r_eff == pytest.approx(R_EFF, rel=1e-6)
    freq = np.array([1e6, 5e8, 2e9])
    assert built.beta(freq) == pytest.approx(BETA0 / (1 + 1j * freq / ZERO), rel=2e-3)
    assert built.output(freq) == pytest.approx(1 / (1 + 1j * freq / OUTPUT_POLE), rel=2e-3)
    assert built.e_n == pytest.approx(E_N)
    assert built.c_t == pytest.approx(C_IN, rel=1e-3)
    assert built.white == pytest.approx(4 * BOLTZMANN * 300.15 / R_F, rel=1e-6)


BLOCK_FILES = ["loop_high_v.txt", "loop_high_i.txt", "network_high.txt", "open_high.txt",
               "buffer.txt", "open_noise.txt"]


@pytest.mark.parametrize("file_name", BLOCK_FILES)
@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_build_fails_on_damaged_block_file(tmp_path, file_name, damage):
    write_blocks(tmp_path)
    path = tmp_path / file_name
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_text(text[: len(text) * 2 // 3])
    else:
        lines = text.splitlines()
        lines[5] = lines[5].replace("e", "x", 2)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        build(tmp_path, "high", "tt", 27.0)


def test_compare_fails_without_transistor_run(tmp_path, capsys):
    write_blocks(tmp_path, "high")
    report = Report("model")
    compare(tmp_path, "tt", 27.0, report)
    assert report.failed
    assert "bw_error_pct" not in capsys.readouterr().out


def test_bench_outside_signoff_fails():
    result = run_module("tia.model_bench")
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr


# deck composition and levels

def test_compose_sets_parameters(tmp_path):
    cells = tmp_path / "c.spice"
    cells.write_text(".subckt tia_amp a b\n.ends\n")
    text = blocks.compose("benches/model/open_loop.sp", "/h.spice", cells, {"in_level": 0.5716})
    lines = text.splitlines()
    assert lines[0].startswith("model open loop")
    assert lines[1:3] == [".include /h.spice", f".include {cells}"]
    assert ".param range=0 in_level=0.5716" in lines
    assert not any(line.startswith(".include benches") for line in lines)
    with pytest.raises(MeasurementError, match="no .param for nothing_here"):
        blocks.compose("benches/model/open_loop.sp", "/h", cells, {"nothing_here": 1})


def test_compose_drops_cells_of_the_netlist(tmp_path):
    cells = tmp_path / "c.spice"
    cells.write_text("* macro\n.SUBCKT tia in out range_low power_down auto_range clk range_state vdd vss\n.ends tia\n")
    lines = blocks.compose("benches/model/closed.sp", "/h.spice", cells).splitlines()
    assert not any(line.lower().startswith(".subckt tia ") for line in lines)
    assert any(line.startswith("xdut ") for line in lines)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    (" vdd  in_v  s2_v  amp_out_v  out_v\n", "one header row"),
    (" vdd  in_v  s2_v  amp_out_v\n 1.8 0.57 0.57 1.32\n", "no out_v"),
    (" vdd  in_v  s2_v  amp_out_v  out_v\n 1.8 0.57 0.57 1.3x2 0.58\n", "not a number"),
])
def test_levels_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "levels.txt").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        blocks.read_levels(tmp_path)


def test_levels_read(tmp_path):
    (tmp_path / "levels.txt").write_text(
        " vdd  in_v  s2_v  amp_out_v  out_v\n 1.8e+00 5.7e-01 5.6e-01 1.32e+00 5.8e-01\n")
    assert blocks.read_levels(tmp_path) == {"in": 0.57, "s2": 0.56, "amp_out": 1.32, "out": 0.58}


# ngspice runs of the bench

@pytest.mark.parametrize("deck, message", [
    ("tests/cases/model_no_output.sp", "left no case.txt"),
    ("tests/cases/model_error.sp", "ngspice (reported|exited)"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, deck, message):
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    monkeypatch.setitem(blocks.DECKS, "case", (deck, ["case.txt"]))
    with pytest.raises(MeasurementError, match=message):
        blocks.run("case", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_compose_reads_leaf_labels_on_the_flat_macro(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt tia in out range_low power_down auto_range clk range_state vdd vss\n"
                    "X0 xamp_s2 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends tia\n")
    lines = blocks.compose("benches/model/closed.sp", "/h.spice", flat).splitlines()
    assert "let s2_v = v(xdut.xamp_s2)" in lines
    hierarchical = tmp_path / "leaves.spice"
    hierarchical.write_text(".subckt tia in out range_low power_down auto_range clk range_state vdd vss\n"
                            "xamp in in amp_out range_sel power_down vdd vss tia_amp\n.ends tia\n"
                            ".subckt tia_amp in feedback amp_out range_low power_down vdd vss\n.ends tia_amp\n")
    lines = blocks.compose("benches/model/closed.sp", "/h.spice", hierarchical).splitlines()
    assert "let s2_v = v(xdut.xamp.s2)" in lines
