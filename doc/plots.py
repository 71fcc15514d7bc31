#!/usr/bin/env python3
"""Datasheet plots (doc/*.png) from the bench folders of a whole run."""

import argparse
import io
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from results_table import ROOT, views  # noqa: E402

sys.path.insert(0, str(ROOT))
from tia import auto_burst, eye  # noqa: E402
from tia.eye_record import PEAKS, seed_of  # noqa: E402
from tia.measure import MeasurementError, final_mean, integrated_noise, zt_at  # noqa: E402
from tia.model import Model  # noqa: E402
from tia.post import F_REF, F_STOP  # noqa: E402
from tia.wrdata import read_wrdata  # noqa: E402

# the specification's five corners and the crossing kept in signoff/tia.toml
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "ss_cold_rlow"]
COLORS = dict(zip(CORNERS, ["black", "tab:blue", "tab:cyan", "tab:red", "tab:orange", "tab:purple"]))
RANGES = {"high": "-", "low": "--"}

ZT_SPAN = (1e6, 5e9)
S22_LIMIT_DB = -10.0
WAKE_BEFORE = 5e-9
WAKE_AFTER = 35e-9

SIZE = (8.0, 5.0)
DPI = 100

# eye density grid
EYE_COLUMNS = 100
EYE_ROWS = 160
EYE_CHUNK = 4096


class Run:
    """Reads one whole run's bench folders and keeps every problem found."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.problems = []

    def problem(self, message):
        if message not in self.problems:
            self.problems.append(message)

    def corner_folder(self, bench, corner):
        if not (self.folder / bench).is_dir():
            self.problem(f"{bench}/: bench folder missing")
            return None
        folder = self.folder / bench / corner
        if not folder.is_dir():
            self.problem(f"{bench}/{corner}/: corner folder missing")
            return None
        return folder

    def read(self, bench, corner, name, **columns):
        folder = self.corner_folder(bench, corner)
        if folder is None:
            return None
        try:
            return read_wrdata(folder / name, **columns)
        except MeasurementError as error:
            self.problem(f"{bench}/{corner}/{error}")
            return None

    def measure(self, where, function, *args):
        try:
            return function(*args)
        except MeasurementError as error:
            self.problem(f"{where}: {error}")
            return None

    def covers(self, where, values, low, high, unit):
        if values[0] > low or values[-1] < high:
            self.problem(f"{where}: the record runs from {values[0]:g} to {values[-1]:g} {unit}, "
                         f"not over {low:g} to {high:g} {unit}")
            return False
        return True


# reading

def read_zt(run):
    curves = {}
    for corner in CORNERS:
        for name in RANGES:
            data = run.read("ac", corner, f"ac_{name}.txt", scale="frequency", cplx=["v(out)"])
            if data and run.covers(f"ac/{corner}/ac_{name}.txt", data["frequency"], *ZT_SPAN, "Hz"):
                curves[corner, name] = data["frequency"], data["v(out)"]
    return curves


def read_noise(run):
    curves = {}
    for corner in CORNERS:
        noise = run.read("noise", corner, "noise_high.txt", scale="frequency", real=["onoise_spectrum"])
        gain = run.read("noise", corner, "zt_noise.txt", scale="frequency", cplx=["v(out)"])
        if not (noise and gain):
            continue

        # referred by the mid-band transimpedance, as the noise row is
        zt = run.measure(f"noise/{corner}/zt_noise.txt", zt_at, gain["frequency"], gain["v(out)"], F_REF)
        if zt is None:
            continue
        freq, density = noise["frequency"], noise["onoise_spectrum"] / zt
        total = run.measure(f"noise/{corner}/noise_high.txt", integrated_noise, freq, density, F_STOP)
        if total is not None:
            curves[corner] = freq, density, total
    return curves


def read_s22(run):
    curves = {}
    for corner in CORNERS:
        for name in RANGES:
            where = f"s22/{corner}/s22_{name}.txt"
            data = run.read("s22", corner, f"s22_{name}.txt", scale="frequency", cplx=["v(out)"])
            if not data or not run.covers(where, data["frequency"], data["frequency"][0], F_STOP, "Hz"):
                continue

            # the port drives 1 V through 50 ohm, so S22 = 2 v(out) - 1
            reflection = np.abs(2.0 * data["v(out)"] - 1.0)
            if np.any(reflection == 0):
                run.problem(f"{where}: S22 is exactly zero at some frequency")
                continue
            curves[corner, name] = data["frequency"], 20.0 * np.log10(reflection)
    return curves


def release_time(run, corner):
    """The power-down release that the run's own post command was given."""
    folder = run.corner_folder("wake", corner)
    if folder is None:
        return None
    path = folder / "post.log.cmd"
    if not path.is_file():
        run.problem(f"wake/{corner}/post.log.cmd: missing, so the release time is unknown")
        return None
    found = re.findall(r"--release[= ]+(\S+?)'?(?:\s|$)", path.read_text())
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        run.problem(f"wake/{corner}/post.log.cmd: no --release number in the post command")
        return None


def read_wake(run):
    curves = {}
    for corner in CORNERS:
        wake = run.read("wake", corner, "wake.txt", scale="time", real=["v(out)"])
        reference = run.read("wake", corner, "wake_ref.txt", scale="time", real=["v(out)"])
        release = release_time(run, corner)
        if not (wake and reference) or release is None:
            continue
        t, v = wake["time"], wake["v(out)"]
        if not run.covers(f"wake/{corner}/wake.txt", t, release - WAKE_BEFORE, release + WAKE_AFTER, "s"):
            continue
        level = run.measure(f"wake/{corner}/wake_ref.txt", final_mean, reference["time"], reference["v(out)"])
        if level is not None:
            curves[corner] = t, v, level, release
    return curves


# the automatic burst drawn in the timing plot: 300 uA with light at release
BURST_PLOT = 3
BURST_BEFORE = 10e-9
BURST_AFTER = 40e-9


def read_burst(run):
    bursts = auto_burst.schedule(auto_burst.PLANS["auto_burst"])
    burst = bursts[BURST_PLOT]
    record = run.read("auto_burst", "tt", "auto_burst.txt", scale="time",
                      real=["v(out)", "v(in)", "v(range_state)", "amp_out"])
    if not record:
        return None
    if not run.covers("auto_burst/tt/auto_burst.txt", record["time"], burst.release - BURST_BEFORE,
                      burst.payload + BURST_AFTER, "s"):
        return None
    return burst, record


def revision():
    """Short commit of the checkout, with a note when its files differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    # the plots rewrite themselves, which must not mark the next run as changed
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", ".", ":(exclude,glob)doc/*.png")
    return head + (" with uncommitted changes" if changed else "")


# drawing

def figure(title, stamp):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    fig.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.16)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.grid(True, which="minor", color="0.93", linewidth=0.4)
    add_stamp(fig, stamp)
    return fig, axes


def add_stamp(fig, stamp):
    fig.text(0.01, 0.012, "\n".join(textwrap.wrap(stamp, 150)), fontsize=6.5, color="0.35")


def save(fig, path, stamp):
    # a 256-colour palette takes the antialiased lines from about 80 kB to 25 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", stamp)
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path}")


def corner_handles():
    return [Line2D([], [], color=COLORS[corner], linewidth=1.2, label=corner) for corner in CORNERS]


def range_handles():
    return [Line2D([], [], color="0.3", linestyle=style, linewidth=1.2, label=f"{name} range")
            for name, style in RANGES.items()]


def plot_zt(curves, stamp, path):
    fig, axes = figure("Transimpedance, both ranges", stamp)
    for (corner, name), (freq, z) in curves.items():
        axes.semilogx(freq, 20.0 * np.log10(np.abs(z)), RANGES[name], color=COLORS[corner], linewidth=1.0)
    axes.set_xlim(*ZT_SPAN)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Zt (dBohm)")
    axes.legend(handles=corner_handles() + range_handles(), fontsize=8, loc="lower left", ncol=2)
    save(fig, path, stamp)


def plot_noise(curves, stamp, path):
    fig, axes = figure(f"Input-referred noise, high range (output noise over Zt at {F_REF / 1e6:g} MHz)",
                       stamp)
    for corner, (freq, density, total) in curves.items():
        axes.loglog(freq, density * 1e12, color=COLORS[corner], linewidth=1.0,
                    label=f"{corner}, {total * 1e9:.1f} nA rms")
    axes.axvline(F_STOP, color="tab:green", linestyle=":", linewidth=1.2,
                 label=f"{F_STOP / 1e6:g} MHz, integration limit")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.tick_params(axis="y", which="minor", labelsize=7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise current density (pA/sqrt(Hz))")
    axes.legend(fontsize=8, loc="upper right")
    save(fig, path, stamp)


def plot_s22(curves, stamp, path):
    fig, axes = figure("Output reflection S22 into 50 ohm, both ranges", stamp)
    for (corner, name), (freq, s22) in curves.items():
        axes.semilogx(freq, s22, RANGES[name], color=COLORS[corner], linewidth=1.0)
    limit = axes.axhline(S22_LIMIT_DB, color="0.45", linestyle="-.", linewidth=1.6,
                         label=f"limit {S22_LIMIT_DB:g} dB")
    stop = axes.axvline(F_STOP, color="tab:green", linestyle=":", linewidth=1.2, label=f"{F_STOP / 1e6:g} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("S22 (dB)")
    axes.set_ylim(top=max(axes.get_ylim()[1], S22_LIMIT_DB + 4.0))
    axes.legend(handles=corner_handles() + range_handles() + [limit, stop], fontsize=8,
                loc="center left", ncol=2)
    save(fig, path, stamp)


def plot_wake(curves, stamp, path):
    fig, axes = figure("Wake-up at the pin after power-down, high range", stamp)
    releases = sorted({release for _, _, _, release in curves.values()})
    for corner, (t, v, level, release) in curves.items():
        axes.plot(t * 1e9, v, color=COLORS[corner], linewidth=1.0, label=corner)
        axes.axhline(level, color=COLORS[corner], linestyle=":", linewidth=0.8)
    for release in releases:
        axes.axvline(release * 1e9, color="tab:green", linestyle="--", linewidth=1.2)
    axes.set_xlim((releases[0] - WAKE_BEFORE) * 1e9, (releases[-1] + WAKE_AFTER) * 1e9)
    handles = corner_handles() + [
        Line2D([], [], color="0.3", linestyle=":", linewidth=0.8, label="level without power-down"),
        Line2D([], [], color="tab:green", linestyle="--", linewidth=1.2, label="power-down release")]
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("v(out) (V)")
    axes.legend(handles=handles, fontsize=8, loc="lower right", ncol=2)
    save(fig, path, stamp)


def plot_burst(found, stamp, path):
    burst, record = found
    t = record["time"]
    keep = (t >= burst.release - BURST_BEFORE) & (t <= burst.payload + BURST_AFTER)
    x = (t[keep] - burst.release) * 1e9
    fig, panels = plt.subplots(4, 1, sharex=True, figsize=(SIZE[0], 7.0), dpi=DPI)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.94, bottom=0.1, hspace=0.12)
    panels[0].set_title(f"Automatic range decision at tt, {burst.peak * 1e6:g} uA burst with light at "
                        f"release, 100 MHz clock", fontsize=11)
    traces = [("v(in)", "in (V)", 1.0), ("amp_out", "amp_out (V)", 1.0),
              ("v(range_state)", "range_state (V)", 1.0), ("v(out)", "out (mV)", 1e3)]
    for axes, (column, label, scale) in zip(panels, traces):
        axes.plot(x, record[column][keep] * scale, color="black", linewidth=0.8)
        axes.set_ylabel(label, fontsize=9)
        axes.grid(True, color="0.85", linewidth=0.6)
        axes.axvline((burst.payload - burst.release) * 1e9, color="tab:green", linestyle="--", linewidth=1.0)
    panels[0].text((burst.payload - burst.release) * 1e9, 0.95, " payload", transform=panels[0].get_xaxis_transform(),
                   fontsize=8, color="tab:green", va="top")
    panels[-1].set_xlabel("time after power-down release (ns)")
    add_stamp(fig, stamp)
    save(fig, path, stamp)


def plot_eye(samples, samples_per_bit, title, stamp, path, offset=0):
    """Eye of an output record folded on two unit intervals, as a trace density.

    A trace starts every bit from sample `offset` on, so the caller aligns the
    record to put bit edges where it wants them.
    """
    samples = np.asarray(samples)
    if samples.ndim != 1 or np.iscomplexobj(samples):
        raise ValueError("the eye needs a one-dimensional real record")
    samples = samples.astype(float)
    if not np.all(np.isfinite(samples)):
        raise ValueError("the eye record holds a NaN or an infinity")
    if int(samples_per_bit) != samples_per_bit or samples_per_bit < 2:
        raise ValueError(f"samples per bit must be a whole number of at least 2, not {samples_per_bit}")
    if int(offset) != offset or offset < 0:
        raise ValueError(f"the offset must be a whole number of samples, not {offset}")
    per_bit = int(samples_per_bit)
    samples = samples[int(offset):]
    starts = np.arange(0, len(samples) - 2 * per_bit, per_bit)
    if len(starts) < 2:
        raise ValueError(f"{len(samples)} samples hold too few bits for an eye")

    # resample every trace on a fixed grid of columns, linear between samples
    grid = np.linspace(0.0, 2 * per_bit, 2 * EYE_COLUMNS + 1)
    index = np.minimum(grid.astype(int), 2 * per_bit - 1)
    fraction = grid - index
    low, high = samples.min(), samples.max()
    margin = 0.08 * (high - low) or 0.01
    low, high = low - margin, high + margin
    counts = np.zeros(len(grid) * EYE_ROWS, dtype=np.int64)
    columns = np.arange(len(grid)) * EYE_ROWS
    for first in range(0, len(starts), EYE_CHUNK):
        base = starts[first:first + EYE_CHUNK, None] + index[None, :]
        values = samples[base] * (1.0 - fraction) + samples[base + 1] * fraction
        rows = np.clip(((values - low) / (high - low) * EYE_ROWS).astype(int), 0, EYE_ROWS - 1)
        counts += np.bincount((columns + rows).ravel(), minlength=len(counts))
    density = np.ma.masked_equal(counts.reshape(len(grid), EYE_ROWS).T, 0)

    fig, axes = figure(title, stamp)
    axes.grid(False)
    axes.imshow(np.ma.log10(density), origin="lower", aspect="auto", cmap="viridis",
                extent=(0.0, 2.0, low, high), interpolation="nearest")
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("v(out) (V)")
    axes.set_xlim(0.0, 2.0)
    save(fig, path, stamp)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=ROOT / "build/signoff/tia/spec",
                        help="the run's spec folder, holding BENCH/CORNER/ (default %(default)s)")
    parser.add_argument("--netlists", type=Path,
                        help="the run's netlists folder (default: netlists beside --dir)")
    parser.add_argument("--run", required=True, help="name of the run, printed on every plot")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--eye", type=Path, metavar="MODEL_JSON",
                        help="also draw the eye of this model (model_high.json of a model bench run)")
    parser.add_argument("--eye-run", default="signoff sim signoff/tia.toml model",
                        help="name of the run that wrote the model, printed on the eye")
    args = parser.parse_args(argv)

    if not args.dir.is_dir():
        raise SystemExit(f"run folder {args.dir} does not exist")
    view = views(args.netlists or args.dir.parent / "netlists")
    stamp = f"doc/plots.py at commit {revision()}, from {args.run}, with {view}"

    run = Run(args.dir)
    data = {"zt": read_zt(run), "noise": read_noise(run), "s22": read_s22(run), "wake": read_wake(run),
            "burst": read_burst(run)}
    if run.problems:
        print(f"{args.dir}: no plots written, because", file=sys.stderr)
        for problem in run.problems:
            print(f"  {problem}", file=sys.stderr)
        raise SystemExit(1)

    args.out.mkdir(parents=True, exist_ok=True)
    plot_zt(data["zt"], stamp, args.out / "zt.png")
    plot_noise(data["noise"], stamp, args.out / "noise.png")
    plot_s22(data["s22"], stamp, args.out / "s22.png")
    plot_wake(data["wake"], stamp, args.out / "wake.png")
    plot_burst(data["burst"], stamp, args.out / "burst.png")
    if args.eye:
        draw_model_eye(args.eye, f"doc/plots.py at commit {revision()}, from {args.eye_run}, "
                                 f"{args.eye.parent.name}", args.out / "eye.png")


def draw_model_eye(path, stamp, output):
    """One line of make eye, with its pattern, peak and seed, drawn as an eye."""
    model = Model.from_json(path)
    peak = PEAKS[model.range]
    seed = seed_of(model.corner, model.range)
    _, samples, measured = eye.model_record(model, peak, seed)
    per_bit = eye.SAMPLES_PER_BIT
    # traces start at the phase where most samples sit near the threshold, so
    # the crossings land on 0, 1 and 2 UI
    swing = abs(measured.one_level - measured.zero_level)
    near = [np.mean(np.abs(samples[phase::per_bit] - measured.threshold) < 0.1 * swing)
            for phase in range(per_bit)]
    offset = int(np.argmax(near))
    title = (f"Model eye, {model.corner}, {model.range} range, {peak * 1e6:g} uA peak, 400 Mb/s PRBS15: "
             f"height {measured.height * 1e3:.1f} mV, width {measured.width_ui:.2f} UI, seed {seed}")
    plot_eye(samples, per_bit, title, stamp, output, offset=offset)


if __name__ == "__main__":
    sys.exit(main())
