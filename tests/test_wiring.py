from pathlib import Path

import pytest

from tia import wiring
from tia.merge_fingers import NetlistError

CASES = Path(__file__).parent / "cases"


def test_totals_skip_a_capacitor_inside_one_net():
    caps = wiring.capacitors(CASES / "wiring_macro.spice")
    totals = wiring.net_totals(caps, {"in": ("macro", "in")})
    assert totals["in"] == pytest.approx(4.5e-15)


def test_added_wiring_is_the_macro_less_its_leaves(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring, "NETS", {"in": [("leaf_a", "p")]})
    leaves = tmp_path / "leaves"
    leaves.mkdir()
    (leaves / "leaf_a.spice").write_text((CASES / "wiring_leaf_a.spice").read_text())
    assert wiring.added_wiring(CASES / "wiring_macro.spice", leaves)["in"] == pytest.approx(2.5)


def test_no_capacitor_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt top a\n.ends\n")
    with pytest.raises(NetlistError, match="no capacitor"):
        wiring.capacitors(empty)


def test_missing_leaf_fails(tmp_path):
    assert wiring.main(["--macro", str(CASES / "wiring_macro.spice"), "--leaves", str(tmp_path)]) == 1
