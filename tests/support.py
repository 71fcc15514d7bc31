"""Helpers shared by the tests: wrdata writers and the post command."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def log_sweep(start, stop, per_decade=20):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return np.logspace(np.log10(start), np.log10(stop), count)


def write_wrdata(path, scale, columns):
    """Write a file as ngspice wrdata does, complex columns as real then imaginary."""
    names = [scale[0]]
    blocks = [np.asarray(scale[1], dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values.astype(float))
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in np.column_stack(blocks):
        lines.append(" " + "".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run_module(module, *args, env=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, args)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def run_post(*args, env=None):
    return run_module("tia.post", *args, env=env)


def figures(stdout):
    """Parse `name = number` lines, failing on any other line."""
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name and " " not in name, f"not a figure line: {line!r}"
        result[name] = float(value)
    return result
