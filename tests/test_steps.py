import re

import numpy as np
import pytest

from support import run_module, write_wrdata
from tia import steps
from tia.measure import MeasurementError
from tia.prbs import prbs7
from tia.steps import BIT, START, Outcome, Run

CLEAN_LOG = "Circuit: steps burst\nInitial Transient Solution\nNo. of Data Rows : 2400\n"
TOO_SMALL_LOG = (
    'doAnalyses: TRAN:  Timestep too small; time = 1.925e-09, timestep = 1.25e-23: '
    'trouble with node "xdut.net_106_275"\n\ntran simulation(s) aborted\n'
    "Error: incomplete or empty netlist\n")

BURST = Run("burst_case", "tests/cases/steps_clean.sp", "case.txt", 20e-12, ((0, 16),))
RANGE = Run("range_case", "tests/cases/steps_clean.sp", "case.txt", 5e-12, ((0, 13), (15, 24)))


def record(run, levels, flips=(), garbage=None, stop=None):
    """The pattern through 300 ps: levels[i] (zero, one) from the first bit of stretch i on.

    Flipped bits are inverted, and the bits of garbage (first, end) sit at 1 V.
    """
    end = stop or run.tstop
    t = np.linspace(0, end, int(round(end / 10e-12)) + 1)
    index = np.floor((t - START) / BIT).astype(int)
    bits = np.array(prbs7())
    value = np.where(index >= 0, bits[np.clip(index, 0, len(bits) - 1)], 0)
    value = np.where(np.isin(index, flips), 1 - value, value)
    stretch = np.searchsorted([first for first, _ in run.segments[1:]], index, side="right")
    zero, one = np.array(levels).T
    ideal = zero[stretch] + (one - zero)[stretch] * value
    if garbage is not None:
        ideal = np.where((index >= garbage[0]) & (index < garbage[1]), 1.0, ideal)

    smooth = np.empty(len(t))
    smooth[0] = ideal[0]
    decay = np.exp(-(t[1] - t[0]) / 300e-12)
    for k in range(1, len(t)):
        smooth[k] = decay * smooth[k - 1] + (1 - decay) * ideal[k]
    return t, smooth


def write_record(folder, run, *args, **changes):
    t, v = record(run, *args, **changes)
    return write_wrdata(folder / run.output, ("time", t), {"v(out)": v})


# outcome of a run from its log

@pytest.mark.parametrize("log, returncode, has_output, reason", [
    (CLEAN_LOG, 0, True, None),
    (TOO_SMALL_LOG, 1, True, "timestep too small at node xdut.net_106_275"),
    ("Timestep too small; time = 1e-09\n", 0, True, "timestep too small$"),
    ("Error on line 10 or its substitute:\n", 1, False, "ngspice: Error on line 10"),
    ("run simulation(s) aborted\n", 0, True, "ngspice: run simulation"),
    (CLEAN_LOG, 1, True, "exited with 1"),
    (CLEAN_LOG, 0, False, "no case.txt"),
    ("Circuit: steps case: timestep too small, error\n" + CLEAN_LOG, 0, True, None),
])
def test_stopped(tmp_path, log, returncode, has_output, reason):
    output = tmp_path / "case.txt"
    if has_output:
        output.write_text("time v(out)\n")
    found = steps.stopped(log, returncode, output)
    if reason is None:
        assert found is None
    else:
        assert found is not None and re.search(reason, found)


# bit errors of a record

def test_clean_burst_has_no_error(tmp_path):
    write_record(tmp_path, BURST, [(0.57, 0.78)])
    assert steps.judge(tmp_path, BURST, CLEAN_LOG, 0)[0] == Outcome("burst_case", None, 0)


@pytest.mark.parametrize("flips, expected", [((9,), 1), ((3, 9, 14), 3)])
def test_flipped_bits_are_counted(tmp_path, flips, expected):
    write_record(tmp_path, BURST, [(0.57, 0.78)], flips=flips)
    assert steps.judge(tmp_path, BURST, CLEAN_LOG, 0)[0].errors == expected


def test_each_range_has_its_own_levels(tmp_path):
    # the low range's one (0.627 V) lies under the high range's threshold
    write_record(tmp_path, RANGE, [(0.57, 0.78), (0.57, 0.627)], garbage=(13, 15))
    assert steps.judge(tmp_path, RANGE, CLEAN_LOG, 0)[0] == Outcome("range_case", None, 0)


@pytest.mark.parametrize("flips, expected", [((4,), 1), ((16,), 1), ((4, 17, 22), 3), ((2, 9, 16), 3)])
def test_both_stretches_are_counted(tmp_path, flips, expected):
    write_record(tmp_path, RANGE, [(0.57, 0.78), (0.57, 0.627)], flips=flips)
    assert steps.judge(tmp_path, RANGE, CLEAN_LOG, 0)[0].errors == expected


def test_settling_window_is_not_counted_but_the_rest_is(tmp_path):
    write_record(tmp_path, RANGE, [(0.57, 0.78), (0.57, 0.627)], garbage=(13, 17))
    assert steps.judge(tmp_path, RANGE, CLEAN_LOG, 0)[0].errors > 0


def test_short_record_counts_as_stopped(tmp_path):
    write_record(tmp_path, BURST, [(0.57, 0.78)], stop=BURST.tstop / 2)
    outcome, _ = steps.judge(tmp_path, BURST, CLEAN_LOG, 0)
    assert outcome.stopped.startswith("record ends at")


@pytest.mark.parametrize("damage", ["truncated", "garbled"])
def test_damaged_record_fails(tmp_path, damage):
    path = write_record(tmp_path, BURST, [(0.57, 0.78)])
    text = path.read_text()
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    else:
        lines = text.splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        steps.judge(tmp_path, BURST, CLEAN_LOG, 0)


def test_stopped_run_is_not_read(tmp_path):
    (tmp_path / "case.txt").write_text("garbled\n")
    outcome, _ = steps.judge(tmp_path, BURST, TOO_SMALL_LOG, 1)
    assert outcome.stopped and outcome.errors is None


# totals

@pytest.mark.parametrize("outcomes, expected", [
    ([Outcome("a", None, 0), Outcome("b", None, 0)], (0, 0)),
    ([Outcome("a", None, 2), Outcome("b", None, 5)], (0, 7)),
    ([Outcome("a", "timestep too small"), Outcome("b", None, 3)], (1, 3)),
    ([Outcome("a", None, 3), Outcome("b", "no case.txt"), Outcome("c", "ngspice exited with 1")], (2, 3)),
])
def test_tally(outcomes, expected):
    assert steps.tally(outcomes) == expected
    assert steps.tally(outcomes[::-1]) == expected


# the bench's own runs

def test_runs_cover_the_measure():
    steps.check_pattern()
    for run in steps.RUNS:
        last = run.segments[-1][1]
        assert run.tstop >= START + (last + steps.MAX_DELAY_BITS - 0.5) * BIT
        assert run.tstop < START + (last + steps.MAX_DELAY_BITS) * BIT
    burst_steps = sorted(run.tmax for run in steps.RUNS if run.deck.endswith("burst.sp"))
    assert burst_steps == pytest.approx([2e-12, 5e-12, 10e-12, 20e-12])


def test_range_change_lies_in_the_window():
    (run,) = [run for run in steps.RUNS if "change" in run.params]
    (_, before_end), (after_first, _) = run.segments
    assert START + before_end * BIT <= run.params["change"] < START + after_first * BIT


# ngspice runs

@pytest.fixture
def cells(tmp_path):
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return tmp_path / "header.spice", tmp_path / "cells.spice"


@pytest.mark.parametrize("deck, reason", [
    ("tests/cases/steps_too_small.sp", "timestep too small at node a"),
    ("tests/cases/steps_error.sp", "ngspice"),
    ("tests/cases/steps_short.sp", "record ends at"),
])
def test_failed_run_counts(tmp_path, cells, deck, reason):
    run = BURST._replace(deck=deck)
    outcome, _ = steps.simulate(run, tmp_path, *cells)
    assert outcome.stopped and reason in outcome.stopped


def test_clean_run(tmp_path, cells):
    outcome, notes = steps.simulate(BURST, tmp_path, *cells)
    assert outcome == Outcome("burst_case", None, 0)
    assert (tmp_path / "burst_case.txt").is_file() and len(notes) == 1


@pytest.mark.parametrize("env, message", [
    ({}, "not run by signoff"),
    ({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "/nonexistent/header.spice",
      "SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "is missing"),
])
def test_bench_that_cannot_run_fails(env, message):
    result = run_module("tia.steps", env=env)
    assert result.returncode == 1
    assert message in result.stderr
    assert "aborted =" not in result.stdout
