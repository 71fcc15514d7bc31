#!/usr/bin/env python3
"""Results table for README.md from a whole run's spec/values.csv."""

import argparse
import csv
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "reported"


def number(value):
    return "0" if abs(value) < 1e-6 else f"{value:.4g}"


def margin(row, value):
    """Distance to the nearer bound, negative when outside."""
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


def meets(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def views(folder):
    """What each cell was simulated as, from the run's netlists folder."""
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise SystemExit(f"no netlists in {folder}")
    extracted = [f.stem for f in files if not f.stem.endswith(".schematic")]
    schematic = [f.stem.removesuffix(".schematic") for f in files if f.stem.endswith(".schematic")]

    # a leaf drawn inside an extracted cell is passed to the benches but never instantiated
    inside = []
    for cell in extracted:
        source = ROOT / "cells" / f"{cell}.spice"
        words = source.read_text().split() if source.is_file() else []
        inside += [leaf for leaf in schematic if leaf in words]
    schematic = [leaf for leaf in schematic if leaf not in inside]

    parts = []
    if extracted:
        drawn = f" (with {', '.join(inside)} drawn inside)" if inside else ""
        parts.append(", ".join(extracted) + " extracted" + drawn)
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)


# Benches that simulate no deck of their own on the top cell
BENCH_VIEWS = {
    "logic": "RTL",
    "flow": "routed controller",
    "model": "model of the extracted leaves and macro",
    "steps": "extracted macro",
}


ROW_VIEWS = {"flow_synth_failures": "synthesised controller"}

MACRO_RIGS = ("benches/rig.inc", "benches/rig_core.inc")


def deck_includes(path):
    """Every file a deck includes, its includes' includes too."""
    found = []
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1]).is_file():
            found += [words[1]] + deck_includes(words[1])
    return found


def bench_views(config, leaves):
    """Each deck bench's view: the macro where it instantiates the top cell, else the leaves."""
    found = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            on_macro = leaves != "schematic" and any(rig in deck_includes(bench["deck"]) for rig in MACRO_RIGS)
            found[bench["name"]] = "extracted macro" if on_macro else leaves
    return found


def row_view(row, leaves, decks=None):
    """What a row's figure was taken from."""
    bench = row["figure"].split(".")[0]
    return ROW_VIEWS.get(row["name"], BENCH_VIEWS.get(bench, (decks or {}).get(bench, leaves)))


def read_values(path, values):
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append(record)


def rows_and_values(path):
    """The configuration, every row (locked first, then the project's) and the run's figures."""
    config = tomllib.loads((ROOT / "signoff/tia.toml").read_text())
    rows = tomllib.loads((ROOT / "signoff/tia.limits.toml").read_text()).get("spec", [])
    rows += config.get("spec", [])
    values = defaultdict(list)
    read_values(path, values)
    return config, rows, values


def schematic_runs(benches):
    """Every bench at every corner with all cells from their schematics."""
    values = defaultdict(list)
    for bench in benches:
        command = ["signoff", "sim", "signoff/tia.toml", bench, "--schematic"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
        if result.returncode != 0:
            sys.stderr.write(result.stdout + result.stderr)
            raise SystemExit(f"{' '.join(command)} ended with exit {result.returncode}")
        folder = ROOT / f"build/signoff/tia.sim.{bench}"
        if any(not f.stem.endswith(".schematic") for f in (folder / "netlists").glob("*.spice")):
            raise SystemExit(f"{' '.join(command)} simulated an extracted netlist")
        read_values(folder / "spec/values.csv", values)
    return values


def figures_text(row, found):
    """Typical and worst figure of one row, as table cells."""
    if not found:
        return "not measured", ""
    figures = [(float(r["value"]), r["where"]) for r in found]
    typical = next((v for v, where in figures if where == "tt"), None)
    if "samples" in row or "statistic" in row:
        typical = None
    if "min" not in row and "max" not in row:
        low, high = min(figures), max(figures)
        if low[1] == high[1]:
            worst_text = f"{number(low[0])} to {number(high[0])} ({low[1]})"
        else:
            worst_text = f"{number(low[0])} ({low[1]}) to {number(high[0])} ({high[1]})"
    else:
        worst = min(figures, key=lambda figure: margin(row, figure[0]))
        worst_text = f"{number(worst[0])} ({worst[1]})"
    return (number(typical) if typical is not None else "see worst"), worst_text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default=str(ROOT / "build/signoff/tia/spec/values.csv"))
    parser.add_argument("--netlists", default=str(ROOT / "build/signoff/tia/netlists"))
    parser.add_argument("--run", required=True, help="name of the run, printed under the table")
    parser.add_argument("--schematic", action="store_true",
                        help="also run every bench on the schematics and add their figures")
    args = parser.parse_args()

    view = views(args.netlists)
    config, rows, values = rows_and_values(args.values)
    schematic = schematic_runs([b["name"] for b in config["bench"]]) if args.schematic else None

    drawn = [f.stem for f in Path(args.netlists).glob("*.spice") if not f.stem.endswith(".schematic")]
    leaves = "extracted leaves" if drawn else "schematic"
    decks = bench_views(config, leaves)
    head = ["row", "limit", "unit", "tt", "worst corner"]
    if schematic is not None:
        head += ["tt, schematic", "worst, schematic"]
    print("| " + " | ".join(head + ["view", "status"]) + " |")
    print("|" + "---|" * (len(head) + 2))
    for row in rows:
        found = values.get(row["name"], [])
        cells = [row["name"], limit_text(row), row.get("unit", ""), *figures_text(row, found)]
        if schematic is not None:
            cells += figures_text(row, schematic.get(row["name"], []))
        if not found:
            status = "open"
        else:
            failing = [r for r in found if not meets(row, float(r["value"]))]
            status = "met" if not failing else "unmet"
            if row.get("stretch"):
                status = f"stretch, {status}" if ("min" in row or "max" in row) else "reported"
        print("| " + " | ".join(cells + [row_view(row, leaves, decks), status]) + " |")
    print()
    print(f"Figures from {args.run}, with {view}.")
    if schematic is not None:
        print("The schematic columns come from `signoff sim signoff/tia.toml BENCH --schematic` "
              "for every bench, with every cell from its schematic and no wiring capacitance.")


if __name__ == "__main__":
    sys.exit(main())
