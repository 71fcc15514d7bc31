import importlib.util
import sys
from pathlib import Path

import pytest

# layout/tia.py shares its name with the tia package, so it is loaded by
# path and its folder is taken off the path again
LAYOUT = Path(__file__).resolve().parents[1] / "layout"
spec = importlib.util.spec_from_file_location("tia_macro_layout", LAYOUT / "tia.py")
macro = importlib.util.module_from_spec(spec)
spec.loader.exec_module(macro)
sys.path[:] = [entry for entry in sys.path if Path(entry).resolve() != LAYOUT]

CASES = Path(__file__).parent / "cases"


def test_pins_as_fixed(tmp_path):
    pins, stripes = macro.controller_pins(CASES / "controller_pins.def")
    layer, box = pins["range_sel"]
    assert layer == "met2"
    assert (box.xc, box.yc) == pytest.approx((44.85, 0.0))
    assert len(stripes["vdd"]) == 2 and len(stripes["vss"]) == 2


def test_moved_pin_stops(tmp_path):
    moved = tmp_path / "moved.def"
    text = (CASES / "controller_pins.def").read_text()
    moved.write_text(text.replace("+ FIXED ( 17250 50000 ) N", "+ FIXED ( 17710 50000 ) N"))
    with pytest.raises(SystemExit, match="power_down moved"):
        macro.controller_pins(moved)


def test_moved_die_stops(tmp_path):
    moved = tmp_path / "die.def"
    moved.write_text((CASES / "controller_pins.def").read_text().replace("( 50000 50000 )", "( 52000 50000 )"))
    with pytest.raises(SystemExit, match="die"):
        macro.controller_pins(moved)
