"""Time-step bench: python3 -m tia.steps, run by signoff at each corner."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple, Optional

from . import blocks, measure
from .measure import MeasurementError
from .post import Report
from .prbs import prbs7
from .wrdata import read_wrdata

# pattern of benches/steps/prbs7.inc
PATTERN = "benches/steps/prbs7.inc"
START = 1e-9
BIT = 2.5e-9

# The sampling delay is searched up to one bit past each bit centre (the
# macro's is 1.0 to 1.25 ns at every corner), so every record runs half a bit
# past the last bit it counts.
MAX_DELAY_BITS = 1
TAIL = 0.5
MARGIN = 0.1e-9

BURST_BITS = 16
FINEST_BITS = 12            # the 2 ps run, the costliest, counts fewer

# The range change falls in the middle of bit 13 of 24, a one, so that the
# switches move with 100 uA in the feedback. Bits 13 and 14 are not counted:
# range_state follows range_low about 1 ns after its edge, the output kicks by
# some 240 mV, and it is back within 2 mV of its dark level 2 ns after the
# change at tt and 3 ns after it at ss_cold. The window ends 3.75 ns after it.
RANGE_BITS = 24
CHANGE = 13.5
SETTLE_BITS = 2


class Run(NamedTuple):
    name: str
    deck: str
    output: str
    tmax: float
    segments: tuple       # (first bit, end bit) of each stretch that is counted
    params: dict = {}

    @property
    def tstop(self):
        return START + (self.segments[-1][1] + TAIL) * BIT + MARGIN


RUNS = tuple(
    Run(f"burst_{round(tmax * 1e12)}ps", "benches/steps/burst.sp", "steps_burst.txt", tmax,
        ((0, FINEST_BITS if tmax == 2e-12 else BURST_BITS),))
    for tmax in (2e-12, 5e-12, 10e-12, 20e-12)
) + (
    Run("range_5ps", "benches/steps/range_change.sp", "steps_range.txt", 5e-12,
        ((0, int(CHANGE)), (int(CHANGE) + SETTLE_BITS, RANGE_BITS)),
        {"change": START + CHANGE * BIT}),
)


class Outcome(NamedTuple):
    name: str
    stopped: Optional[str]    # why the run stopped, None when it ran through
    errors: Optional[int] = None


# ngspice's messages for a transient that gave up
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
NODE = re.compile(r"trouble with node\s+\"([^\"]+)\"", re.IGNORECASE)
ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)


def stopped(log, returncode, output):
    """Why a run stopped early, from its log, exit code and output file; None if it did not."""
    # the deck's title comes back on the Circuit: line and may hold any words
    lines = [line for line in log.splitlines() if not line.startswith("Circuit:")]
    for line in lines:
        if TOO_SMALL.search(line):
            node = NODE.search(line)
            return f"timestep too small at node {node.group(1)}" if node else "timestep too small"
    for line in lines:
        if line.lstrip().lower().startswith("error") or ABORTED.search(line):
            return f"ngspice: {line.strip()}"
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    if not Path(output).is_file():
        return f"no {Path(output).name}"
    return None


def count_errors(t, v, run):
    """Bit errors of every counted stretch of a run, each with its own levels and delay."""
    bits = prbs7()
    total, notes = 0, []
    for first, end in run.segments:
        result = measure.burst_errors(t, v, bits[first:end], START + first * BIT, BIT, MAX_DELAY_BITS)
        notes.append(f"bits {first} to {end - 1}: delay {result.delay * 1e9:.3g} ns, "
                     f"one {result.one_level * 1e3:.4g} mV, zero {result.zero_level * 1e3:.4g} mV, "
                     f"{result.errors} errors")
        total += result.errors
    return total, notes


def judge(folder, run, log, returncode):
    """The outcome of one finished ngspice process; raises when its output cannot be read."""
    output = Path(folder) / run.output
    reason = stopped(log, returncode, output)
    if reason:
        return Outcome(run.name, reason), []
    data = read_wrdata(output, "time", real=["v(out)"])
    t, v = data["time"], data["v(out)"]
    if t[-1] < run.tstop * (1 - 1e-6):
        return Outcome(run.name, f"record ends at {t[-1] * 1e9:.4g} ns of {run.tstop * 1e9:.4g} ns"), []
    errors, notes = count_errors(t, v, run)
    return Outcome(run.name, None, errors), notes


def simulate(run, folder, header, netlist):
    """Run one deck in folder and judge it."""
    folder = Path(folder)
    output = folder / run.output
    output.unlink(missing_ok=True)
    source = folder / f"{run.name}.sp"
    params = {"tmax": run.tmax, "tstop": run.tstop, **run.params}
    source.write_text(blocks.compose(run.deck, header, netlist, params))
    log_path = folder / f"{run.name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    outcome, notes = judge(folder, run, log_path.read_text(errors="replace"), result.returncode)

    # keep each run's record for a look afterwards
    if output.is_file():
        output.rename(folder / f"{run.name}.txt")
    return outcome, notes


def tally(outcomes):
    """Runs that stopped, and the bit errors of those that ran through."""
    aborted = sum(1 for outcome in outcomes if outcome.stopped)
    errors = sum(outcome.errors for outcome in outcomes if not outcome.stopped)
    return aborted, errors


def check_pattern():
    """The include must hold the pattern that START and BIT describe."""
    first = (blocks.ROOT / PATTERN).read_text().splitlines()[0]
    match = re.search(r"--start (\S+) --bit ([^\s`]+)", first)
    if not match or abs(float(match.group(1)) - START) > 1e-15 or abs(float(match.group(2)) - BIT) > 1e-15:
        raise MeasurementError(f"{PATTERN} was not made with --start {START:g} --bit {BIT:g}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tia.steps",
        description="PRBS7 bursts at maximum time steps of 2 to 20 ps and a manual range change "
                    "in a burst, at the corner that signoff sets in SIGNOFF_* variables.")
    parser.parse_args(argv)
    report = Report("steps")
    try:
        env = blocks.signoff_environment()
        check_pattern()
        outcomes = []
        for run in RUNS:
            began = time.monotonic()
            outcome, notes = simulate(run, env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
            seconds = time.monotonic() - began
            if outcome.stopped:
                report.note(f"{run.name}: stopped ({outcome.stopped}), {seconds:.0f} s")
            else:
                report.note(f"{run.name}: {outcome.errors} errors, {seconds:.0f} s")
            for note in notes:
                report.note(f"{run.name}: {note}")
            outcomes.append(outcome)
        aborted, errors = tally(outcomes)
    except (MeasurementError, OSError) as error:
        report.fail(str(error))
        return 1
    report.figure("aborted", aborted)
    report.figure("errors", errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
