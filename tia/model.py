"""Two-pole model of the closed loop, one range at one corner.

    T(s)  = T0 / ((1 + s/p1) (1 + s/p2))
    Zt(s) = R_eff A_out(s) (1/beta(s)) T(s)/(1 + T(s)) H_buf(s)
    i_n^2(f) = i_w^2 + (e_n 2 pi f C_T)^2

T0, p1 and p2 are fitted to the loop gain. beta(s) is the feedback network's
own current ratio, so the zero of the peaking capacitors stays in 1/beta(s).
R_eff A_out(s) is the amplifier output node's voltage per amp of M2 current,
A_out(0) = 1: its pole near 1 GHz sits outside the global loop. H_buf(s) is the
follower into the terminated load. The photodiode's own divider (100 fF
behind 20 ohm and 1 nH, 16 GHz) is left out. The white term i_w^2 is the
feedback network's thermal noise 4kT Re(Y_F) and e_n is the open amplifier's
input voltage noise, flat within the band, across the input's capacitance.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasurementError

BOLTZMANN = 1.380649e-23
F_REF = 10e6
F_NOISE = 250e6
# the open amplifier's input voltage noise and capacitance are read here
F_FLAT = 100e6
FORMAT = 1


@dataclass
class Response:
    """A sampled complex response, interpolated on a log frequency axis."""

    freq: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        self.freq, self.value = measure._sweep(self.freq, self.value, complex)
        if np.any(self.value == 0):
            raise MeasurementError("a response is exactly zero at some frequency")
        self._log_mag = np.log(np.abs(self.value))
        self._phase = np.unwrap(np.angle(self.value))
        self._log_freq = np.log(self.freq)

    def __call__(self, freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        if np.any(freq > self.freq[-1] * (1 + 1e-9)):
            raise MeasurementError(
                f"the response is known up to {self.freq[-1]:g} Hz, asked at {freq.max():g} Hz")
        if np.any(freq < 0):
            raise MeasurementError("negative frequency")
        # below the sweep the response is flat at its first point
        log_freq = np.log(np.maximum(freq, self.freq[0]))
        magnitude = np.exp(np.interp(log_freq, self._log_freq, self._log_mag))
        phase = np.interp(log_freq, self._log_freq, self._phase)
        phase = np.where(freq < self.freq[0], self._phase[0] * freq / self.freq[0], phase)
        return magnitude * np.exp(1j * phase)

    def to_dict(self):
        return {"freq": self.freq.tolist(), "real": self.value.real.tolist(),
                "imag": self.value.imag.tolist()}

    @classmethod
    def from_dict(cls, data):
        return cls(np.array(data["freq"], dtype=float),
                   np.array(data["real"], dtype=float) + 1j * np.array(data["imag"], dtype=float))


@dataclass
class Model:
    corner: str
    range: str
    temp_c: float
    t0: float
    p1: float
    p2: float
    r_eff: float
    beta: Response
    output: Response
    buffer: Response
    white: float
    e_n: float
    c_t: float
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("t0", "p1", "p2", "r_eff", "white", "e_n", "c_t"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MeasurementError(f"model {name} = {value!r} must be a positive number")
        if self.range not in ("high", "low"):
            raise MeasurementError(f"model range {self.range!r} is neither high nor low")

    # equations

    def loop_gain(self, freq):
        s = 1j * np.asarray(freq, dtype=float)
        return self.t0 / ((1 + s / self.p1) * (1 + s / self.p2))

    def zt(self, freq):
        loop = self.loop_gain(freq)
        return (self.r_eff * self.output(freq) / self.beta(freq)
                * loop / (1 + loop) * self.buffer(freq))

    def input_noise_density(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.white + (self.e_n * 2 * math.pi * freq * self.c_t) ** 2

    # figures, measured as the benches measure the transistors

    def grid(self, stop=None):
        return np.logspace(math.log10(self.beta.freq[0]), math.log10(stop or self.beta.freq[-1]), 800)

    def zt_ref(self):
        return float(abs(self.zt(F_REF)[0]))

    def bandwidth(self):
        freq = self.grid()
        return measure.bandwidth_3db(freq, self.zt(freq), F_REF)

    def noise_rms(self, f_stop=F_NOISE):
        """Output noise to f_stop over the 10 MHz transimpedance, as the noise bench does."""
        freq = np.concatenate(([0.0], self.grid(f_stop * 1.05)))
        output = self.input_noise_density(freq) * np.abs(self.zt(freq)) ** 2
        return measure.integrated_noise(freq, np.sqrt(output), f_stop) / self.zt_ref()

    # files

    def to_json(self, path):
        data = {"format": FORMAT, "corner": self.corner, "range": self.range, "temp_c": self.temp_c,
                "t0": self.t0, "p1_hz": self.p1, "p2_hz": self.p2, "r_eff_ohm": self.r_eff,
                "white_a2_per_hz": self.white, "e_n_v_per_rthz": self.e_n, "c_t_f": self.c_t,
                "beta": self.beta.to_dict(), "output": self.output.to_dict(),
                "buffer": self.buffer.to_dict(), "notes": self.notes}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path.name}: missing")
        try:
            data = json.loads(path.read_text())
            if data.get("format") != FORMAT:
                raise MeasurementError(f"{path.name}: format {data.get('format')!r}, {FORMAT} expected")
            return cls(
                corner=str(data["corner"]), range=str(data["range"]), temp_c=float(data["temp_c"]),
                t0=float(data["t0"]), p1=float(data["p1_hz"]), p2=float(data["p2_hz"]),
                r_eff=float(data["r_eff_ohm"]), white=float(data["white_a2_per_hz"]),
                e_n=float(data["e_n_v_per_rthz"]), c_t=float(data["c_t_f"]),
                beta=Response.from_dict(data["beta"]), output=Response.from_dict(data["output"]),
                buffer=Response.from_dict(data["buffer"]), notes=dict(data.get("notes", {})))
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise MeasurementError(f"{path.name}: garbled ({type(error).__name__}: {error})") from None
