#!/usr/bin/env python3
"""DC table and small-signal parameters for the hand design, from the operating_point bench."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import MeasurementError  # noqa: E402
from tia.operating_point import CASES, margin, read_case  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "doc/hand.toml"
BENCH = "operating_point"

# the limits' five corners, the crossing kept in signoff/tia.toml and the three of doc/hand.toml
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "ss_cold_rlow",
           "ff_hot_1v71_rhigh", "ff_hot_1v71_rlow", "ss_cold_1v89_rhigh"]

NODES = ["in", "d1", "s2", "amp_out", "out"]
MARGINS = [("m1", "M1"), ("m2", "M2"), ("follower", "follower"), ("sink", "sink")]


def simulate(config, bench, corner, schematic, options=()):
    """Run one bench at one corner through signoff; the command, run folder and conditions."""
    command = ["signoff", "sim", config, bench, "--corner", corner, *options] + (["--schematic"] if schematic else [])
    text = " ".join(command)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{text} ended with exit {result.returncode}")

    # the summary line names the cells simulated from their schematic
    summary = re.search(r"^Not a sign-off\. Schematic of ([^;]*); runs in (\S+)$", result.stdout, re.M)
    if not summary:
        raise SystemExit(f"{text} printed no summary line naming its schematics and runs")
    if ("tia_amp" in summary.group(1).split(", ")) != schematic:
        kind = "the schematic" if schematic else "the extracted layout"
        raise SystemExit(f"{text} did not simulate tia_amp from {kind}")
    folder = ROOT / summary.group(2) / bench / corner
    deck = folder / "run.sp"
    if not deck.is_file():
        raise SystemExit(f"{text} left no {deck.relative_to(ROOT)}")
    conditions = deck.read_text().splitlines()[0].lstrip("* ").removeprefix("run at ")
    return text, folder, conditions


def operating_points(corner):
    command, folder, conditions = simulate(CONFIG, BENCH, corner, schematic=True)
    try:
        points = {case: read_case(folder, case) for case, _, _ in CASES}
    except MeasurementError as error:
        raise SystemExit(f"{folder.relative_to(ROOT)}: {error}")
    return command, conditions, points


def commit():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with uncommitted changes" if git("status", "--porcelain") else "")


def table(head, rows):
    widths = [max(len(row[i]) for row in rows + [head]) for i in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(c.ljust(w) for c, w in zip(head, widths)).rstrip(), rule]
    lines += [" ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def code_block(text):
    return ".. code-block:: text\n\n" + "\n".join("   " + line for line in text.splitlines())


def gate_columns(point, device):
    """Gate to source, drain and body with overlaps, and the drain junction, in fF."""
    p = {name: point[f"{device}.{name}"] for name in ("cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd")}
    parts = [p["cgso"] - p["cgs"], p["cgdo"] - p["cgd"], p["cgbo"] - p["cgb"]]
    return [sum(parts)] + parts + [p["capbd"]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner of doc/hand.toml, repeatable (default all nine)")
    args = parser.parse_args()
    corners = args.corner or CORNERS

    revision = commit()
    levels, devices, stages = [], [], []
    for corner in corners:
        _, conditions, points = operating_points(corner)
        for case, current, range_name in CASES:
            point = points[case]
            values = [point[node] for node in NODES] + [margin(point, device) for device, _ in MARGINS]
            label = f"{corner}, {current * 1e6:.0f} uA, {range_name}"
            levels.append([label] + [f"{value * 1e3:.0f}" for value in values])

        idle = points["0u_high"]
        for device, name in MARGINS[:3]:
            small = [idle[f"{device}.id"] * 1e3] + [idle[f"{device}.{p}"] * 1e3 for p in ("gm", "gmbs", "gds")]
            devices.append([f"{corner}, {name}"] + [f"{value:.3f}" for value in small]
                           + [f"{value * 1e15:.1f}" for value in gate_columns(idle, device)])
        stages.append([corner, conditions, f"{idle['unit_ohm']:.1f}"]
                      + [f"{value * 1e3:.3f}" for value in (idle["m1.id"], idle["m2.id"], idle["follower.id"],
                                                            idle["sink_current"], idle["idd"])])

    print(code_block(table(["case", "in", "d1", "s2", "amp_out", "out"]
                           + [f"{name} Vds-Vdsat" for _, name in MARGINS], levels)))
    print()
    print(code_block(table(["device at 0 uA", "Id mA", "gm mS", "gmbs mS", "gds mS",
                            "Cgg fF", "Cgs fF", "Cgd fF", "Cgb fF", "Cdb fF"], devices)))
    print()
    print(code_block(table(["corner", "conditions", "unit ohm", "M1 mA", "M2 mA", "follower mA",
                            "sink mA", "supply mA"], stages)))
    print()
    print(f"From ``signoff sim {CONFIG} {BENCH} --corner C --schematic`` for every corner C above, "
          f"on the schematic at commit {revision}, through ``python3 doc/dc_table.py``. Levels are "
          f"the mean of the last 30 ns of a 300 ns transient, in mV. The unit is a lone res_high_po "
          f"(w = 1.41 um, l = 3.2 um) at 0.5 V.")


if __name__ == "__main__":
    main()
