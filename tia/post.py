"""Post command of the TIA testbenches: python3 -m tia.post BENCH [options]."""

import argparse
import contextlib
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import auto_burst, datasheet_measure, measure, noise_shares, operating_point
from .measure import MeasurementError, NotSettled
from .prbs import prbs7
from .wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]

F_REF = 10e6
F_STOP = 250e6
F_SUPPLY_START = 1e6

# photocurrent at which the input clamp must hold in
CLAMP_CURRENT = 1e-3

# level on in at which the clamp alone is judged
CLAMP_LEVEL = 1.83

# sink current at tt, the buffer's design value
DESIGN_SINK = 4.7e-3


class Report:
    """Figures go to stdout as `name = number`, everything else to stderr."""

    def __init__(self, bench):
        self.bench = bench
        self.failed = False

    def figure(self, name, value):
        if isinstance(value, (int, np.integer)):
            text = str(int(value))
        else:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
            text = f"{value:.6g}"
        print(f"{name} = {text}", flush=True)

    def note(self, message):
        print(f"{self.bench}: {message}", file=sys.stderr, flush=True)

    def fail(self, message):
        self.failed = True
        self.note(message)

    @contextlib.contextmanager
    def attempt(self, what):
        try:
            yield
        except MeasurementError as error:
            self.fail(f"{what} not printed: {error}")


def db20(value):
    return 20.0 * math.log10(value)


def unsettled(report, figure, error, release, t_end, unit, scale):
    """Report the whole window after release, a lower bound on the settling time."""
    window = (t_end - release) * 1e9
    report.figure(figure, window)
    report.note(
        f"{figure}: never settled, still {abs(error.final_error) * scale:.4g} {unit} off "
        f"at the end of the record ({window:.4g} ns after release)")


# benches

def bench_ac(folder, args, report):
    zt = {}
    for name in ("high", "low"):
        with report.attempt(f"zt_{name}_dbohm, bw_{name}_mhz and zt_step_db"):
            data = read_wrdata(folder / f"ac_{name}.txt", "frequency", cplx=["v(out)"])
            freq, z = data["frequency"], data["v(out)"]
            zt[name] = measure.zt_at(freq, z, F_REF)
            report.figure(f"zt_{name}_dbohm", db20(zt[name]))
        if name in zt:
            with report.attempt(f"bw_{name}_mhz"):
                report.figure(f"bw_{name}_mhz", measure.bandwidth_3db(freq, z, F_REF) / 1e6)
    if len(zt) == 2:
        report.figure("zt_step_db", db20(zt["high"]) - db20(zt["low"]))


def bench_amp(folder, args, report):
    with report.attempt("zt_amp_dbohm"):
        data = read_wrdata(folder / "amp_high.txt", "frequency", cplx=["v(amp_out)"])
        report.figure("zt_amp_dbohm", db20(measure.zt_at(data["frequency"], data["v(amp_out)"], F_REF)))


def input_noise(folder):
    """Output noise to 250 MHz over the 10 MHz transimpedance, in A rms."""
    noise = read_wrdata(Path(folder) / "noise_high.txt", "frequency", real=["onoise_spectrum"])
    gain = read_wrdata(Path(folder) / "zt_noise.txt", "frequency", cplx=["v(out)"])
    output = measure.integrated_noise(noise["frequency"], noise["onoise_spectrum"], F_STOP)
    return output / measure.zt_at(gain["frequency"], gain["v(out)"], F_REF)


def bench_noise(folder, args, report):
    with report.attempt("in_rms_na"):
        report.figure("in_rms_na", input_noise(folder) * 1e9)


def bench_noise_shares(folder, args, report):
    with report.attempt("noise shares"):
        result = noise_shares.read_run(folder)
        for share in result.groups:
            report.figure(f"{share.key}_na", share.rms * 1e9)
        report.figure("total_na", result.total * 1e9)


def bench_s22(folder, args, report):
    for name in ("high", "low"):
        with report.attempt(f"s22_{name}_db"):
            data = read_wrdata(folder / f"s22_{name}.txt", "frequency", cplx=["v(out)"])
            report.figure(f"s22_{name}_db", measure.s22_db(data["frequency"], data["v(out)"], F_STOP))


def bench_wake(folder, args, report):
    with report.attempt("settle_ns"):
        wake = read_wrdata(folder / "wake.txt", "time", real=["v(out)"])
        reference = read_wrdata(folder / "wake_ref.txt", "time", real=["v(out)"])
        level = measure.final_mean(reference["time"], reference["v(out)"])
        t, v = wake["time"], wake["v(out)"]
        try:
            settled = measure.settling_time(t, v, level, args.band, args.release)
        except NotSettled as error:
            unsettled(report, "settle_ns", error, args.release, t[-1], "mV", 1e3)
            return
        report.figure("settle_ns", (settled - args.release) * 1e9)


def bench_step(folder, args, report):
    for name in ("high", "low"):
        with report.attempt(f"overshoot_{name}_pct"):
            data = read_wrdata(folder / f"step_{name}.txt", "time", real=["v(out)"])
            report.figure(f"overshoot_{name}_pct",
                          measure.overshoot_pct(data["time"], data["v(out)"], args.at))


def read_loop_gain(folder, name):
    """Frequency and Tian's loop gain of one range of a loop bench run."""
    columns = dict(scale="frequency", cplx=["v(x)", "i(vprobe)"])
    voltage_run = read_wrdata(Path(folder) / f"loop_{name}_v.txt", **columns)
    current_run = read_wrdata(Path(folder) / f"loop_{name}_i.txt", **columns)
    freq = voltage_run["frequency"]
    other = current_run["frequency"]
    if len(freq) != len(other) or not np.allclose(freq, other, rtol=1e-6, atol=0):
        raise MeasurementError(f"loop_{name}_v.txt and loop_{name}_i.txt differ in frequency")
    loop_gain = measure.loop_gain_tian(
        voltage_run["v(x)"], voltage_run["i(vprobe)"],
        current_run["v(x)"], current_run["i(vprobe)"])
    return freq, loop_gain


def bench_loop(folder, args, report):
    for name in ("high", "low"):
        with report.attempt(f"pm_{name}_deg"):
            freq, loop_gain = read_loop_gain(folder, name)
            report.figure(f"pm_{name}_deg", measure.phase_margin(freq, loop_gain))


def bench_startup(folder, args, report):
    runs = {}
    for name in ("slow", "fast", "pd"):
        with report.attempt("iref_ua and sink_settle_ns" if name == "pd" else "iref_ua"):
            runs[name] = read_wrdata(folder / f"startup_{name}.txt", "time", real=["iref", "isink"])

    with report.attempt("iref_ua"):
        if len(runs) == 3:
            lowest = min(measure.final_mean(run["time"], run["iref"]) for run in runs.values())
            report.figure("iref_ua", lowest * 1e6)

    with report.attempt("sink_settle_ns"):
        if "pd" in runs:
            t, isink = runs["pd"]["time"], runs["pd"]["isink"]
            level = measure.final_mean(t, isink)
            if level < 0.1 * args.design_sink:
                # a dead sink never reaches its working current: the whole window is reported
                print(f"sink_settle_ns: the sink ends at {level:.3g} A, under a tenth of its "
                      f"design current, so it never woke", file=sys.stderr)
                report.figure("sink_settle_ns", (t[-1] - args.release) * 1e9)
                return
            try:
                settled = measure.settling_time(t, isink, level, 0.02 * level, args.release)
            except NotSettled as error:
                unsettled(report, "sink_settle_ns", error, args.release, t[-1], "uA", 1e6)
                return
            report.figure("sink_settle_ns", (settled - args.release) * 1e9)


def bench_bias(folder, args, report):
    with report.attempt("unit_ua"):
        data = read_wrdata(folder / "bias.txt", "time", real=["iunit"])
        report.figure("unit_ua", measure.final_mean(data["time"], data["iunit"]) * 1e6)


def bench_dc(folder, args, report):
    with report.attempt("dc figures"):
        names = ["v(out)", "v(vterm)", "v(amp_out)", "s2", "ifollower", "isink"]
        data = read_wrdata(folder / "dc.txt", "time", real=names)
        mean = {name: measure.final_mean(data["time"], data[name]) for name in names}
        report.figure("out_offset_mv", (mean["v(out)"] - mean["v(vterm)"]) * 1e3)
        report.figure("pin_mv", mean["v(out)"] * 1e3)
        report.figure("m2_vds_mv", (mean["v(amp_out)"] - mean["s2"]) * 1e3)
        report.figure("sink_ma", mean["isink"] * 1e3)
        if mean["isink"] < args.design_sink / 10:
            report.fail(
                f"follower_pct refused: the sink is dead ({mean['isink'] * 1e3:.3g} mA "
                f"against {args.design_sink * 1e3:.3g} mA designed)")
            return
        report.figure("follower_pct", 100.0 * mean["ifollower"] / mean["isink"])


def bench_operating_point(folder, args, report):
    for case, _, _ in operating_point.CASES:
        with report.attempt(f"{case} figures"):
            point = operating_point.read_case(folder, case)
            for device in ("m1", "m2", "follower", "sink"):
                report.figure(f"{device}_margin_{case}_mv", operating_point.margin(point, device) * 1e3)
            if case == "0u_high":
                report.figure("idd_ma", point["idd"] * 1e3)
                report.figure("unit_ohm", point["unit_ohm"])


def supply_current(folder, file_name, column="i(vdd)"):
    data = read_wrdata(folder / file_name, "time", real=[column])
    level = measure.final_mean(data["time"], data[column])
    if level > 0:
        raise MeasurementError(
            f"{file_name}: {column} settles at +{level:.3g} A, so the IP delivers current into the supply")
    return -level


def bench_supply(folder, args, report):
    with report.attempt("idd_ma"):
        report.figure("idd_ma", supply_current(folder, "supply.txt") * 1e3)


def bench_powerdown(folder, args, report):
    with report.attempt("idd_ua"):
        report.figure("idd_ua", supply_current(folder, "powerdown.txt") * 1e6)


def bench_auto_supply(folder, args, report):
    with report.attempt("auto_idd_ma"):
        report.figure("auto_idd_ma", supply_current(folder, "auto_waiting.txt") * 1e3)
    with report.attempt("auto_pd_ua"):
        report.figure("auto_pd_ua", supply_current(folder, "auto_asleep.txt") * 1e6)


def bench_detector_off(folder, args, report):
    with report.attempt("detector_off_na"):
        report.figure("detector_off_na", supply_current(folder, "detector_off.txt", "i(vdetect)") * 1e9)


def bench_burst(folder, args, report):
    bits = prbs7()
    total = 0
    with report.attempt("errors"):
        for name in ("high", "low"):
            data = read_wrdata(folder / f"burst_{name}.txt", "time", real=["v(out)"])
            result = measure.burst_errors(data["time"], data["v(out)"], bits, args.start, args.bit)
            report.note(
                f"burst_{name}: delay {result.delay * 1e9:.4g} ns, one {result.one_level * 1e3:.4g} mV, "
                f"zero {result.zero_level * 1e3:.4g} mV, {result.errors} errors")
            total += result.errors
        report.figure("errors", total)


def bench_trip(folder, args, report):
    columns = ["v(out)", "v(in)", "v(light)", "v(over)", "v(vdd)", "i(vclamp)"]
    sweeps = {}
    for name, clamp_file in (("high", "trip_high_clamp.txt"), ("low", "trip_low.txt")):
        with report.attempt(f"i1db_{name}_ua"):
            data = read_wrdata(folder / f"trip_{name}.txt", "i-sweep", real=columns)
            data["i1db"] = measure.compression_1db(data["i-sweep"], data["v(out)"])
            report.figure(f"i1db_{name}_ua", data["i1db"] * 1e6)
            sweeps[name] = data
        with report.attempt(f"in_1ma_{name}_v"):
            clamp = read_wrdata(folder / clamp_file, "i-sweep", real=columns)
            _reaches(CLAMP_CURRENT, clamp["i-sweep"], clamp_file)
            report.figure(f"in_1ma_{name}_v", float(np.interp(CLAMP_CURRENT, clamp["i-sweep"], clamp["v(in)"])))
    if "high" not in sweeps:
        return

    high = sweeps["high"]
    report.figure("clamp_ua", float(np.interp(high["i1db"], high["i-sweep"], high["i(vclamp)"])) * 1e6)
    trips = trip_points(high, report)
    if "trip_ua" in trips:
        report.figure("trip_ratio", trips["trip_ua"] / high["i1db"])


def trip_points(sweep, report):
    """Over and light trip points of a photocurrent sweep, and their gap."""
    threshold = float(np.median(sweep["v(vdd)"])) / 2
    trips = {}
    for name, column in (("trip_ua", "v(over)"), ("light_ua", "v(light)")):
        with report.attempt(name):
            trips[name] = measure.rising_crossing(sweep["i-sweep"], sweep[column], threshold)
            report.figure(name, trips[name] * 1e6)
    if len(trips) == 2:
        report.figure("trip_gap_ua", (trips["trip_ua"] - trips["light_ua"]) * 1e6)
    return trips


def bench_threshold(folder, args, report):
    with report.attempt("trip_ua, light_ua and trip_gap_ua"):
        sweep = read_wrdata(folder / "threshold.txt", "i-sweep", real=["v(light)", "v(over)", "v(vdd)"])
        trip_points(sweep, report)


def bench_detect(folder, args, report):
    with report.attempt("light_v, over_v and gap_mv"):
        data = read_wrdata(folder / "detect.txt", "time", real=["v(amp_out)", "v(light)", "v(over)", "v(vdd)"])
        time, amp_out = data["time"], data["v(amp_out)"]
        threshold = float(np.median(data["v(vdd)"])) / 2
        levels = {}
        for name in ("light", "over"):
            try:
                crossing = measure.rising_crossing(time, data[f"v({name})"], threshold)
            except MeasurementError as error:
                raise MeasurementError(f"{name} on the amp_out ramp: {error}") from None
            levels[name] = float(np.interp(crossing, time, amp_out))
            report.figure(f"{name}_v", levels[name])
        report.figure("gap_mv", (levels["over"] - levels["light"]) * 1e3)


def _reaches(value, current, name):
    if not current[0] <= value <= current[-1]:
        raise MeasurementError(f"{name}: the sweep from {current[0]:g} A to {current[-1]:g} A does not reach {value:g} A")


def bench_auto_burst(folder, args, report):
    with report.attempt("automatic-mode figures"):
        data = read_wrdata(folder / f"{args.plan}.txt", "time",
                           real=["v(out)", "v(in)", "v(range_state)", "amp_out", "i(vdd)"])
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan")) if args.vdd is None else args.vdd
        if not math.isfinite(vdd) or vdd <= 0:
            raise MeasurementError("no supply voltage: set SIGNOFF_VDD or pass --vdd")
        result = auto_burst.analyse(data["time"], data["v(out)"], data["v(in)"], data["v(range_state)"],
                                    -data["i(vdd)"], vdd, auto_burst.schedule(auto_burst.PLANS[args.plan]))
        for note in result.notes:
            report.note(note)
        report.figure("errors", result.errors)
        report.figure("wrong_range", result.wrong_range)
        report.figure("in_max_v", result.in_max_v)
        report.figure("detect_ma", result.detect_ma)


def bench_psrr(folder, args, report):
    for name in ("high", "low"):
        with report.attempt(f"supply_gain_{name}_db and psrr_{name}_db"):
            supply = read_wrdata(folder / f"psrr_supply_{name}.txt", "frequency", cplx=["v(out)", "v(vdd)"])
            signal = read_wrdata(folder / f"psrr_signal_{name}.txt", "frequency", cplx=["v(out)"])
            freq = supply["frequency"]
            if len(freq) != len(signal["frequency"]) or not np.allclose(
                    freq, signal["frequency"], rtol=1e-6, atol=0):
                raise MeasurementError(
                    f"psrr_supply_{name}.txt and psrr_signal_{name}.txt differ in frequency")
            gain, at = datasheet_measure.worst_supply_gain(
                freq, supply["v(out)"], supply["v(vdd)"], F_SUPPLY_START, F_STOP)
            ratio, ratio_at = datasheet_measure.worst_psrr(
                freq, supply["v(out)"], supply["v(vdd)"], signal["v(out)"], F_SUPPLY_START, F_STOP)
            report.figure(f"supply_gain_{name}_db", db20(gain))
            report.figure(f"psrr_{name}_db", db20(ratio))
            report.note(f"{name} range: worst supply gain at {at / 1e6:.4g} MHz, "
                        f"worst PSRR at {ratio_at / 1e6:.4g} MHz")


def overload_devices():
    cells = datasheet_measure.read_subcircuits(sorted((ROOT / "cells").glob("*.spice")))
    instances = datasheet_measure.read_bench_instances(ROOT / "benches" / "leaves.inc", cells)
    return datasheet_measure.flatten(cells, instances)


def bench_overload(folder, args, report):
    with report.attempt("overload figures"):
        devices = overload_devices()
        columns = datasheet_measure.terminal_columns(devices)
    if report.failed:
        return
    report.note(f"{len(devices)} MOS, {len(columns)} nets, rating {args.rating:g} V")

    for name in ("high", "low"):
        with report.attempt(f"overload_{name}_ua"):
            data = read_wrdata(folder / f"overload_{name}.txt", "i-sweep", real=columns + ["i(vsink)"])
            sink = data["i(vsink)"][0]
            if sink < args.design_sink / 10:
                raise MeasurementError(
                    f"overload_{name}.txt: the sink is dead with no photocurrent "
                    f"({sink * 1e3:.3g} mA against {args.design_sink * 1e3:.3g} mA designed)")
            limit = datasheet_measure.overload_limit(data["i-sweep"], data, devices, args.rating)
            report.figure(f"overload_{name}_ua", limit.current * 1e6)
            message = f"{name} range: {limit.device} |V{limit.pair}| reaches {args.rating:g} V first"
            if limit.runner_up:
                current, device, pair = limit.runner_up
                message += f", then {device} |V{pair}| at {current * 1e6:.4g} uA"
            report.note(message)


def bench_recovery(folder, args, report):
    for name in ("high", "low"):
        with report.attempt(f"recovery_{name}_ns"):
            data = read_wrdata(folder / f"recovery_{name}.txt", "time", real=["v(out)"])
            t, v = data["time"], data["v(out)"]
            try:
                recovery, level = datasheet_measure.recovery_time(t, v, args.start, args.fall, args.band)
            except NotSettled as error:
                unsettled(report, f"recovery_{name}_ns", error, args.fall, t[-1], "mV", 1e3)
                continue
            report.figure(f"recovery_{name}_ns", recovery * 1e9)
            report.note(f"{name} range: settles to {level * 1e3:.4g} mV")


def bench_buffer(folder, args, report):
    with report.attempt("rout_ohm"):
        data = read_wrdata(folder / "buffer.txt", "frequency", cplx=["v(out)"])
        port = data["v(out)"]
        if np.any(np.abs(1.0 - port) < 1e-9):
            raise MeasurementError("buffer.txt: out follows the port exactly, so the follower is open")
        report.figure("rout_ohm", measure.zt_at(data["frequency"], 50.0 * port / (1.0 - port), F_REF))


def bench_clamp(folder, args, report):
    with report.attempt("clamp_ma"):
        data = read_wrdata(folder / "clamp.txt", "i-sweep", real=["v(in)"])
        current, level = data["i-sweep"], data["v(in)"]
        if np.any(np.diff(current) <= 0) or np.any(np.diff(level) <= 0):
            raise MeasurementError("clamp.txt: the current or the voltage on in does not strictly increase")
        if not level[0] <= CLAMP_LEVEL <= level[-1]:
            raise MeasurementError(f"clamp.txt: in goes from {level[0]:g} V to {level[-1]:g} V "
                                   f"and never reaches {CLAMP_LEVEL:g} V")
        report.figure("clamp_ma", float(np.interp(CLAMP_LEVEL, level, current)) * 1e3)


# command line

BENCHES = {
    "ac": (bench_ac, "transimpedance and bandwidth, both ranges"),
    "amp": (bench_amp, "core transimpedance at amp_out, high range"),
    "noise": (bench_noise, "input-referred noise current to 250 MHz"),
    "noise_shares": (bench_noise_shares, "input-referred noise of each block to 250 MHz"),
    "s22": (bench_s22, "worst output reflection to 250 MHz, both ranges"),
    "wake": (bench_wake, "settling of the output after power-down release"),
    "step": (bench_step, "step overshoot, both ranges"),
    "loop": (bench_loop, "phase margin from Tian's two runs, both ranges"),
    "startup": (bench_startup, "bias reference and sink start-up"),
    "bias": (bench_bias, "tracking current of one sink unit after power-down release"),
    "dc": (bench_dc, "output level and follower bias"),
    "operating_point": (bench_operating_point, "saturation margins, supply current and resistor unit"),
    "supply": (bench_supply, "active supply current"),
    "powerdown": (bench_powerdown, "power-down supply current"),
    "burst": (bench_burst, "bit errors of a PRBS7 burst, both ranges"),
    "trip": (bench_trip, "1 dB compression of both ranges and the detector's trip points"),
    "threshold": (bench_threshold, "the detector's trip points alone, manual high range"),
    "detect": (bench_detect, "amp_out levels where the detector's comparators trip, and their gap"),
    "auto_burst": (bench_auto_burst, "payload errors and ranges of the automatic mode"),
    "auto_supply": (bench_auto_supply, "supply current of the automatic mode, waiting and in power-down"),
    "detector_off": (bench_detector_off, "supply current of the disabled range detector"),
    "psrr": (bench_psrr, "worst supply gain and PSRR from 1 to 250 MHz, both ranges"),
    "overload": (bench_overload, "largest photocurrent within the 1.8 V devices' rating, both ranges"),
    "recovery": (bench_recovery, "output recovery after an overload pulse, both ranges"),
    "buffer": (bench_buffer, "output resistance of the follower alone at 10 MHz"),
    "clamp": (bench_clamp, "current of the input clamp alone with in at 1.83 V"),
}


def build_parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="python3 -m tia.post",
                                     description="Print the figures of one TIA testbench.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")
    sub = {name: benches.add_parser(name, parents=[common], help=text)
           for name, (_, text) in BENCHES.items()}

    sub["wake"].add_argument("--release", type=float, required=True, help="power-down release (s)")
    sub["wake"].add_argument("--band", type=float, default=2e-3, help="settling band (V)")
    sub["step"].add_argument("--at", type=float, required=True, help="step time (s)")
    sub["startup"].add_argument("--release", type=float, required=True,
                                help="power-down release in startup_pd (s)")
    sub["startup"].add_argument("--design-sink", type=float, default=DESIGN_SINK,
                                help="design sink current (A); a sink under a tenth of it never woke")
    sub["dc"].add_argument("--design-sink", type=float, default=DESIGN_SINK, help="design sink current (A)")
    sub["burst"].add_argument("--start", type=float, default=130e-9, help="first bit (s)")
    sub["burst"].add_argument("--bit", type=float, default=2.5e-9, help="bit time (s)")
    sub["auto_burst"].add_argument("--plan", choices=sorted(auto_burst.PLANS), required=True,
                                   help="burst plan of the deck")
    sub["auto_burst"].add_argument("--vdd", type=float, help="supply voltage (default $SIGNOFF_VDD)")
    sub["overload"].add_argument("--rating", type=float, default=datasheet_measure.RATING,
                                 help="highest |Vgs|, |Vgd| and |Vds| (V)")
    sub["overload"].add_argument("--design-sink", type=float, default=DESIGN_SINK,
                                 help="design sink current (A); a sink under a tenth of it is dead")
    sub["recovery"].add_argument("--start", type=float, required=True, help="pulse rising edge (s)")
    sub["recovery"].add_argument("--fall", type=float, required=True, help="pulse falling edge (s)")
    sub["recovery"].add_argument("--band", type=float, default=2e-3, help="settling band (V)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    report = Report(args.bench)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        report.fail("no run folder: set SIGNOFF_DIR or pass --dir")
        return 2
    folder = Path(folder)
    if not folder.is_dir():
        report.fail(f"run folder {folder} does not exist")
        return 2

    bench, _ = BENCHES[args.bench]
    bench(folder, args, report)
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
