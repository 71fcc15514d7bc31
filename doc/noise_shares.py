#!/usr/bin/env python3
"""Noise shares of the blocks for the hand design, as reStructuredText list-tables."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import MeasurementError  # noqa: E402
from tia.noise_shares import F_STOP, read_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "doc/noise_shares.toml"
BENCH = "noise_shares"
RUNS = ROOT / "build/signoff/noise_shares.sim.noise_shares/spec" / BENCH


def simulate(corner):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--schematic"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(command)} ended with exit {result.returncode}")
    if "Schematic of" not in result.stdout:
        raise SystemExit(f"{' '.join(command)} did not say that it simulated the schematic")
    folder = RUNS / corner
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"{' '.join(command)} left no {deck.relative_to(ROOT)}")
    conditions = deck.read_text().splitlines()[0].lstrip("* ").removeprefix("run at ")
    return " ".join(command), folder, conditions


def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with uncommitted changes" if git("status", "--porcelain") else "")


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
        command, folder, conditions = simulate(corner)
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
