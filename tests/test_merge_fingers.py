from pathlib import Path

import pytest

from tia.merge_fingers import NetlistError, main, merge, spice_number

CASES = Path(__file__).parent / "cases"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_fingers_merge_with_both_sides_summed():
    merged = devices(merge((CASES / "fingers.spice").read_text().splitlines()))
    words = merged["X0"]
    assert words[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(word.split("=") for word in words[6:])
    assert float(values["w"]) == pytest.approx(6)
    assert values["nf"] == "3"
    # X1 is drawn the other way round: its drain area lands on the merged source
    assert float(values["ad"]) == pytest.approx(0.5 + 0.5 + 0.5)
    assert float(values["as"]) == pytest.approx(0.75 + 0.25 + 0.75)
    assert float(values["pd"]) == pytest.approx(3 + 3 + 3)
    assert float(values["ps"]) == pytest.approx(4 + 2 + 4)


def test_dummy_dropped_and_the_rest_kept():
    lines = merge((CASES / "fingers.spice").read_text().splitlines())
    merged = devices(lines)
    assert set(merged) == {"X0", "X4", "X5"}
    assert "l=0.15" in merged["X4"]
    assert sum(line.startswith("Cw") for line in lines) == 2


def test_multiplier_refused(tmp_path):
    netlist = tmp_path / "m.spice"
    netlist.write_text("X0 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2\n")
    with pytest.raises(NetlistError):
        merge(netlist.read_text().splitlines())
    assert main([str(netlist), str(tmp_path / "out.spice")]) == 1


def test_netlist_without_devices_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("Cw0 a b 1e-15\n")
    assert main([str(netlist), str(tmp_path / "out.spice")]) == 1


def test_scaled_numbers():
    assert spice_number("1.17724k") == pytest.approx(1177.24)
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("3meg") == pytest.approx(3e6)
    assert spice_number("0.58") == pytest.approx(0.58)
    with pytest.raises(NetlistError):
        spice_number("wide")
