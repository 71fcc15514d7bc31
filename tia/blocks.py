"""Block simulations of the model bench, run in one folder at one corner."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasurementError
from .network import write_network

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)

# each deck and the files it must leave
DECKS = {
    "closed": ("benches/model/closed.sp", ["levels.txt", "ac_high.txt", "ac_low.txt"]),
    "noise": ("benches/noise.sp", ["noise_high.txt", "zt_noise.txt"]),
    "loop": ("benches/loop.sp", ["loop_high_v.txt", "loop_high_i.txt", "loop_low_v.txt", "loop_low_i.txt"]),
    "network": ("benches/model/network.sp", ["network_high.txt", "network_low.txt"]),
    "open_loop": ("benches/model/open_loop.sp", ["open_high.txt", "open_low.txt", "open_noise.txt"]),
    "buffer": ("benches/model/buffer.sp", ["buffer.txt"]),
}


def inline(path, seen=()):
    """Deck text with the project's own includes pasted in, as signoff does."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and (ROOT / match.group(1)).is_file():
            if match.group(1) in seen:
                raise MeasurementError(f"{path} includes {match.group(1)} in a loop")
            lines += inline(match.group(1), seen + (match.group(1),))
        else:
            lines.append(line)
    return lines


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def defined_subckts(lines):
    """Names of the subcircuits that netlist lines define."""
    return {match.group(1).lower() for line in lines if (match := SUBCKT.match(line))}


PROBE = re.compile(r"v\(xdut\.(\w+)\.(\w+)\)")


def flat_top(lines, defined):
    """Whether the netlist's top cell tia instantiates none of its other subcircuits (the macro's extraction)."""
    inside = False
    for line in lines:
        match = SUBCKT.match(line)
        words = line.split()
        if match:
            inside = match.group(1).lower() == "tia"
        elif inside and ENDS.match(line):
            return True
        elif inside and words and words[0][0] in "Xx" and words[-1].lower() in defined:
            return False
    return False


def drop_subckts(lines, names):
    """The lines less the definitions of the named subcircuits: the corner's netlist holds those, as signoff does."""
    kept, skipping = [], False
    for line in lines:
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    return kept


def compose(deck, header, netlist, params=None):
    """Title, the corner's header and cells, then the deck's body.

    Values in params replace the deck's own defaults on its .param lines.
    """
    lines = inline(deck)
    title, body = lines[0], lines[1:]
    params = dict(params or {})
    for index, line in enumerate(body):
        if not line.lstrip().lower().startswith(".param"):
            continue
        for name in list(params):
            pattern = re.compile(rf"\b{name}\s*=\s*\S+")
            if pattern.search(line):
                line = pattern.sub(f"{name}={params.pop(name):.9g}", line)
        body[index] = line
    if params:
        raise MeasurementError(f"{deck} has no .param for {', '.join(params)}")
    cells = Path(netlist).read_text().splitlines()
    defined = defined_subckts(cells)
    body = drop_subckts(body, defined)
    if "tia" in defined and flat_top(cells, defined):
        # a net labelled inside a drawn leaf keeps its name in the macro's
        # flat extraction as LEAF_NET, so xdut.xamp.s2 becomes xdut.xamp_s2
        body = [PROBE.sub(r"v(xdut.\1_\2)", line) for line in body]
    text = [title, f".include {header}", f".include {netlist}"] + body
    # the controller's d_cosim model names its library by the project's root
    return "\n".join(text).replace("$ROOT", str(ROOT)) + "\n"


def run(name, folder, header, netlist, params=None):
    """Run one deck in folder; its files must all be there afterwards."""
    deck, outputs = DECKS[name]
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    source = folder / f"{name}.sp"
    source.write_text(compose(deck, header, netlist, params))
    # signoff's own time-out of the bench bounds the whole command
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in (folder / f"{name}.log").read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasurementError(f"{name}: ngspice reported {errors[0].strip()!r}, see {name}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasurementError(f"{name}: ngspice left no {', '.join(missing)}, see {name}.log")


def read_levels(folder):
    """DC levels from the one-row wrdata file of an operating point.

    The op plot's first column is whatever ngspice takes as its scale, so the
    levels are found by name.
    """
    path = Path(folder) / "levels.txt"
    if not path.is_file():
        raise MeasurementError("levels.txt: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise MeasurementError("levels.txt: not one header row and one row of values")
    levels = {}
    for name, text in zip(*rows):
        try:
            levels[name] = float(text)
        except ValueError:
            raise MeasurementError(f"levels.txt: {name} = {text} is not a number") from None
    wanted = {"in": "in_v", "s2": "s2_v", "amp_out": "amp_out_v", "out": "out_v"}
    missing = [column for column in wanted.values() if column not in levels]
    if missing:
        raise MeasurementError(f"levels.txt: no {', '.join(missing)}")
    if not all(np.isfinite(levels[column]) for column in wanted.values()):
        raise MeasurementError("levels.txt: a level is not finite")
    return {key: levels[column] for key, column in wanted.items()}


def simulate(folder, header, netlist):
    """Every block simulation of one corner, in order; the levels come first."""
    folder = Path(folder)
    run("closed", folder, header, netlist)
    levels = read_levels(folder)
    run("noise", folder, header, netlist)
    run("loop", folder, header, netlist)

    network_text, _ = write_network(Path(netlist).read_text())
    (folder / "network.spice").write_text(network_text)
    run("network", folder, header, netlist, {"s2_level": levels["s2"], "in_level": levels["in"]})
    run("open_loop", folder, header, netlist, {"in_level": levels["in"]})
    run("buffer", folder, header, netlist, {"amp_out_level": levels["amp_out"]})
    return levels


def signoff_environment(extra=()):
    """The run folder, header and netlist that signoff hands a command bench, each checked."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + tuple(extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasurementError(f"{name}: {os.environ[name]} is missing")
    return {name: os.environ[name] for name in names}
