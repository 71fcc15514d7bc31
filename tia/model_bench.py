"""Model bench: python3 -m tia.model_bench, run by signoff at each corner.

It runs the block simulations of tia.blocks in $SIGNOFF_DIR, builds the
two-pole model of each range from them, and prints the model's bandwidth,
transimpedance and noise beside the transistors' own at the same corner.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import blocks, measure
from .measure import MeasurementError
from .model import BOLTZMANN, F_FLAT, F_REF, Model, Response
from .polefit import fit_two_poles
from .post import Report, db20, input_noise, read_loop_gain
from .wrdata import read_wrdata

RANGES = ("high", "low")


def _at(freq, values, f0):
    return complex(np.interp(f0, freq, values.real) + 1j * np.interp(f0, freq, values.imag))


def build(folder, name, corner, temp_c):
    """The model of one range from the block simulations in folder."""
    folder = Path(folder)

    freq, loop_gain = read_loop_gain(folder, name)
    loop = fit_two_poles(freq, loop_gain)

    network = read_wrdata(folder / f"network_{name}.txt", "frequency", cplx=["i(vs2)", "i(vfeedback)"])
    grid = network["frequency"]
    beta = network["i(vfeedback)"] / -network["i(vs2)"]
    admittance = network["i(vfeedback)"]

    open_loop = read_wrdata(folder / f"open_{name}.txt", "frequency",
                            cplx=["v(amp_out)", "i(vfeedback)", "i(vdrive)"])
    buffer = read_wrdata(folder / "buffer.txt", "frequency", cplx=["v(out)"])
    for other, what in ((open_loop, f"open_{name}.txt"), (buffer, "buffer.txt")):
        if len(other["frequency"]) != len(grid) or not np.allclose(other["frequency"], grid, rtol=1e-6):
            raise MeasurementError(f"{what} and network_{name}.txt differ in frequency")

    # M2 current is the feedback current over beta, so R_eff A_out = v(amp_out) beta / i_fb
    output = -open_loop["v(amp_out)"] * beta / open_loop["i(vfeedback)"]
    r_eff = abs(output[0])

    noise = read_wrdata(folder / "open_noise.txt", "frequency", real=["inoise_spectrum"])
    e_n = float(np.interp(F_FLAT, noise["frequency"], noise["inoise_spectrum"]))
    input_admittance = _at(grid, -open_loop["i(vdrive)"], F_FLAT)
    c_t = input_admittance.imag / (2 * math.pi * F_FLAT)
    white = 4 * BOLTZMANN * (temp_c + 273.15) * admittance[0].real

    notes = {"loop_fit_band_hz": loop.band, "loop_fit_rms_error": loop.rms_error,
             "loop_fit_points": loop.points}
    return Model(corner=corner, range=name, temp_c=temp_c, t0=float(loop.t0), p1=float(loop.p1),
                 p2=float(loop.p2), r_eff=float(r_eff), beta=Response(grid, beta),
                 output=Response(grid, output / r_eff), buffer=Response(grid, buffer["v(out)"]),
                 white=float(white), e_n=e_n, c_t=float(c_t), notes=notes)


def transistors(folder, name):
    """Transimpedance at 10 MHz and bandwidth of the closed loop on transistors."""
    data = read_wrdata(Path(folder) / f"ac_{name}.txt", "frequency", cplx=["v(out)"])
    freq, z = data["frequency"], data["v(out)"]
    return measure.zt_at(freq, z, F_REF), measure.bandwidth_3db(freq, z, F_REF)


def compare(folder, corner, temp_c, report):
    """Print the model beside the transistors and write model_RANGE.json."""
    for name in RANGES:
        with report.attempt(f"{name} range"):
            model = build(folder, name, corner, temp_c)
            model.to_json(Path(folder) / f"model_{name}.json")
            zt, bandwidth = transistors(folder, name)
            model_bandwidth = model.bandwidth()
            error = abs(model_bandwidth / bandwidth - 1) * 100

            prefix = "" if name == "high" else "low_"
            report.figure(f"{prefix}bw_error_pct", error)
            report.figure(f"bw_{name}_model_mhz", model_bandwidth / 1e6)
            report.figure(f"bw_{name}_mhz", bandwidth / 1e6)
            report.figure(f"zt_{name}_model_dbohm", db20(model.zt_ref()))
            report.figure(f"zt_{name}_dbohm", db20(zt))
            report.figure(f"t0_{name}", model.t0)
            report.figure(f"p1_{name}_mhz", model.p1 / 1e6)
            report.figure(f"p2_{name}_mhz", model.p2 / 1e6)
            if name == "high":
                report.figure("noise_model_na", model.noise_rms() * 1e9)
                report.figure("noise_na", input_noise(folder) * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tia.model_bench",
        description="Block simulations, two-pole model and its comparison with the transistors "
                    "at the corner that signoff sets in SIGNOFF_* variables.")
    parser.parse_args(argv)
    report = Report("model")
    try:
        env = blocks.signoff_environment(("SIGNOFF_CORNER", "SIGNOFF_TEMP"))
        folder = Path(env["SIGNOFF_DIR"])
        blocks.simulate(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        compare(folder, env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"]), report)
    except MeasurementError as error:
        report.fail(str(error))
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
