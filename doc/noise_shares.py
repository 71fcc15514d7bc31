#!/usr/bin/env python3
"""Noise shares of the blocks for the hand design, as reStructuredText list-tables."""

import argparse
import sys

from dc_table import ROOT, commit, simulate

sys.path.insert(0, str(ROOT))
from tia.measure import MeasurementError  # noqa: E402
from tia.noise_shares import F_STOP, read_run  # noqa: E402

CONFIG = "doc/noise_shares.toml"
BENCH = "noise_shares"


def table(corner, conditions, result):
    lines = [f".. list-table:: Input-referred noise to {F_STOP / 1e6:.0f} MHz at {corner} ({conditions})",
             "   :header-rows: 1", "",
             "   * - Group", "     - nA rms", "     - Share of power (%)"]
    for share in result.groups:
        lines += [f"   * - {share.label}", f"     - {share.rms * 1e9:.1f}",
                  f"     - {share.fraction * 100:.1f}"]
    added = sum(share.fraction for share in result.groups) * 100
    lines += ["   * - Total", f"     - {result.total * 1e9:.1f}", f"     - {added:.1f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append",
                        help="corner of signoff/tia.limits.toml, repeatable (default tt)")
    args = parser.parse_args()

    revision = commit()
    for index, corner in enumerate(args.corner or ["tt"]):
        command, folder, conditions = simulate(CONFIG, BENCH, corner, schematic=True)
        try:
            result = read_run(folder)
        except MeasurementError as error:
            raise SystemExit(f"{folder.relative_to(ROOT)}: {error}")
        if index:
            print()
        print(table(corner, conditions, result))
        print()
        print(f"From ``{command}`` on the schematic at commit {revision}, "
              f"through ``python3 doc/noise_shares.py``.")


if __name__ == "__main__":
    main()
