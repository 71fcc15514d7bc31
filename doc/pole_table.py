#!/usr/bin/env python3
"""High-range loop gain and poles by hand beside the two-pole fit of the loop bench."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from dc_table import CORNERS, ROOT, commit, operating_points, simulate

sys.path.insert(0, str(ROOT))
from tia.hand_poles import FEEDBACK_NODE, PHOTODIODE, WIRING, hand_poles, inputs_from_point  # noqa: E402

# the corners of signoff/tia.toml; doc/hand.toml adds the other crossings to it
SIGNOFF_CORNERS = CORNERS[:6]
DEFAULT_CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_rlow"]
FIGURES = ("t0", "p1", "p2", "fn", "zeta")
# a pole off by more than this is named under the table
POLE_TOLERANCE = 0.3


def fitted(folder):
    command = [sys.executable, "-m", "tia.polefit", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"python3 -m tia.polefit {folder.relative_to(ROOT)} ended with exit {result.returncode}")
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    names = {"t0": "t0_high", "p1": "p1_high_mhz", "p2": "p2_high_mhz", "fn": "fn_high_mhz", "zeta": "zeta_high"}
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise SystemExit(f"python3 -m tia.polefit {folder.relative_to(ROOT)} printed no {', '.join(missing)}")
    scale = {"t0": 1.0, "zeta": 1.0}
    return {figure: float(values[name]) * scale.get(figure, 1e6) for figure, name in names.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner of doc/hand.toml, repeatable (default tt, ss_cold, ff_hot, ss_cold_rlow)")
    args = parser.parse_args()
    corners = args.corner or DEFAULT_CORNERS

    revision = commit()
    rows, runs, apart = [], [], []
    for corner in corners:
        op_command, conditions, points = operating_points(corner)
        hand = hand_poles(inputs_from_point(points["0u_high"]))
        config = "signoff/tia.toml" if corner in SIGNOFF_CORNERS else "doc/hand.toml"
        loop_command, folder, _ = simulate(config, "loop", corner, schematic=False)
        fit = fitted(folder)
        runs += [op_command, loop_command, f"python3 -m tia.polefit {folder.relative_to(ROOT)}"]

        ours = {"t0": hand.t0, "p1": hand.p1, "p2": hand.p2, "fn": hand.fn, "zeta": hand.zeta}
        cells = [f"{ours['t0']:.2f}", f"{fit['t0']:.2f}"]
        for figure in ("p1", "p2", "fn"):
            cells += [f"{ours[figure] / 1e6:.0f}", f"{fit[figure] / 1e6:.0f}"]
        cells += [f"{ours['zeta']:.2f}", f"{fit['zeta']:.2f}", f"{hand.p2_d1 / 1e6:.0f}"]
        rows.append([f"{corner} ({conditions})"] + cells)
        for figure in ("p1", "p2"):
            error = ours[figure] / fit[figure] - 1
            if abs(error) > POLE_TOLERANCE:
                apart.append(f"{figure} at {corner} ({error * 100:+.0f} %)")

    head = ["Corner", "T0 hand", "T0 fit", "p1 hand (MHz)", "p1 fit (MHz)", "p2 hand (MHz)", "p2 fit (MHz)",
            "fn hand (MHz)", "fn fit (MHz)", "zeta hand", "zeta fit", "d1 alone (MHz)"]
    lines = [".. list-table:: High-range loop gain by hand and fitted", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    print("\n".join(lines))
    print()
    print(f"Hand figures use the formulas of the loop gain section with gm, gds, the gate and drain "
          f"junction capacitances of M1 and M2, the headers' gds and the resistor unit from the "
          f"operating_point run on the schematic at 0 uA. The photodiode's {PHOTODIODE * 1e15:.0f} fF, "
          f"the wiring of {WIRING['in'] * 1e15:.0f} and {WIRING['d1'] * 1e15:.0f} fF on in and d1 and "
          f"the {FEEDBACK_NODE * 1e15:.0f} fF of the feedback node are hand estimates, and C_E is left out. "
          f"The last column is 1/(2 pi R_d1 C_d1), the d1 node alone. "
          f"The fits are of the loop bench on the extracted core.")
    print()
    print(f"Runs at commit {revision}, through ``python3 doc/pole_table.py``:")
    print()
    print("\n".join(f"* ``{run}``" for run in runs))
    if apart:
        print()
        print(f"Hand and fit differ by more than {POLE_TOLERANCE * 100:.0f} % on: {', '.join(apart)}.")


if __name__ == "__main__":
    main()
