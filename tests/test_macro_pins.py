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

HALF = {"met2": (140, 500), "met3": (500, 150)}


def routed_def(path, die="( 0 0 ) ( 50000 50000 )", moved=None):
    """The header and PINS section of a routed DEF, each pin where the macro expects it."""
    lines = ["VERSION 5.8 ;", "DESIGN tia_range_ctrl ;", "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA {die} ;",
             f"PINS {len(macro.CONTROLLER_PINS) + 2} ;"]
    for net, x in (("VDD", 43020), ("VSS", 33520)):
        lines += [f"    - {net} + NET {net} + SPECIAL + DIRECTION INOUT + USE POWER", "      + PORT",
                  "        + LAYER met4 ( -800 -19280 ) ( 800 19280 )",
                  "        + LAYER met4 ( -19800 -19280 ) ( -18200 19280 )", f"        + FIXED ( {x} 24480 ) N ;"]
    for name, (layer, x, y) in macro.CONTROLLER_PINS.items():
        if name == moved:
            x += 0.46
        dx, dy = HALF[layer]
        lines += [f"    - {name} + NET {name} + DIRECTION INPUT + USE SIGNAL", "      + PORT",
                  f"        + LAYER {layer} ( -{dx} -{dy} ) ( {dx} {dy} )",
                  f"        + FIXED ( {round(x * 1000)} {round(y * 1000)} ) N ;"]
    lines += ["END PINS", "END DESIGN"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pins_as_fixed(tmp_path):
    pins, stripes = macro.controller_pins(routed_def(tmp_path / "pins.def"))
    layer, box = pins["range_sel"]
    assert layer == "met2"
    assert (box.xc, box.yc) == pytest.approx((44.85, 0.0))
    assert len(stripes["vdd"]) == 2 and len(stripes["vss"]) == 2


def test_moved_pin_stops(tmp_path):
    with pytest.raises(SystemExit, match="power_down moved"):
        macro.controller_pins(routed_def(tmp_path / "moved.def", moved="power_down"))


def test_moved_die_stops(tmp_path):
    with pytest.raises(SystemExit, match="die"):
        macro.controller_pins(routed_def(tmp_path / "die.def", die="( 0 0 ) ( 52000 50000 )"))
