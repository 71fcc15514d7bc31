#!/usr/bin/env python3
"""Range detector's trip points by hand beside the trip bench, as reStructuredText."""

import argparse
import sys

from dc_table import CORNERS, ROOT, commit, simulate

sys.path.insert(0, str(ROOT))
from tia.measure import MeasurementError, rising_crossing  # noqa: E402
from tia.wrdata import read_wrdata  # noqa: E402

# replica string of tia_range_detect in RL2-kind units: its current is
# Vgs1 over twelve units, and amp_out's dark level sits nine units down
REPLICA_UNITS = 12
LEVEL_UNITS = {"over": 9 - 5, "light": 9 - 7.25}
FIT_POINTS = 5


def hand_and_simulated(folder):
    data = read_wrdata(folder / "trip_high.txt", "i-sweep",
                       real=["v(in)", "v(amp_out)", "v(light)", "v(over)", "v(vdd)"])
    current = data["i-sweep"]
    vgs1 = float(data["v(in)"][0])
    gain = float((data["v(amp_out)"][FIT_POINTS] - data["v(amp_out)"][0]) / current[FIT_POINTS])
    threshold = float(data["v(vdd)"][0]) / 2
    result = {"vgs1": vgs1, "gain": gain}
    for name, units in LEVEL_UNITS.items():
        result[f"{name}_hand"] = units / REPLICA_UNITS * vgs1 / gain
        result[f"{name}_sim"] = rising_crossing(current, data[f"v({name})"], threshold)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS[:6],
                        help="corner to run (default: the six of signoff/tia.toml)")
    args = parser.parse_args()

    rows, commands = [], []
    for corner in args.corner or CORNERS[:6]:
        command, folder, conditions = simulate("signoff/tia.toml", "trip", corner, schematic=False,
                                              options=["--samples", "0"])
        commands.append(command)
        try:
            rows.append((corner, conditions, hand_and_simulated(folder)))
        except MeasurementError as error:
            raise SystemExit(f"{folder.relative_to(ROOT)}: {error}")

    print(".. list-table:: Trip points by hand and from the trip bench, high range")
    print("   :header-rows: 1\n")
    head = ["Corner", "Vgs1 (V)", "amp_out gain (mV/uA)", "over hand (uA)", "over sim (uA)",
            "light hand (uA)", "light sim (uA)"]
    print("   * - " + "\n     - ".join(head))
    for corner, conditions, row in rows:
        cells = [f"{corner} ({conditions})", f"{row['vgs1']:.3f}", f"{row['gain'] * 1e-3:.2f}",
                 f"{row['over_hand'] * 1e6:.1f}", f"{row['over_sim'] * 1e6:.1f}",
                 f"{row['light_hand'] * 1e6:.1f}", f"{row['light_sim'] * 1e6:.1f}"]
        print("   * - " + "\n     - ".join(cells))
    print(f"\nFrom these runs at commit {commit()}, with tia_amp extracted:\n")
    for command in commands:
        print(f"* ``{command}``")
    return 0


if __name__ == "__main__":
    sys.exit(main())
