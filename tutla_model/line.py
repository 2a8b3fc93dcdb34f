"""The attached line as the calibration sees it: its near end in the track window of the square wave."""

import dataclasses
import math

import numpy as np

from .parameters import ModelError

SOURCE_OHM = 50.0
SHORT_OHM = 1e-3


@dataclasses.dataclass(frozen=True)
class Line:
    """The channel with ohm a leg at its far end: 50 matched, 0 a short, math.inf open."""

    ohm: float

    def __post_init__(self):
        if isinstance(self.ohm, bool) or not isinstance(self.ohm, (int, float)) or math.isnan(self.ohm) or self.ohm < 0:
            raise ModelError(f"a line needs a termination of at least 0 ohm, not {self.ohm!r}")
        object.__setattr__(self, "ohm", float(self.ohm))

    @classmethod
    def matched(cls):
        return cls(50.0)

    @classmethod
    def open(cls):
        return cls(math.inf)

    @classmethod
    def short(cls):
        return cls(0.0)


def square_wave_window(frequencies, transfer, half_period, window=None):
    """Mean of the periodic response in the last `window` of the high half, less that of the low half, per volt of
    square-wave step (low to high).

    transfer is the response at the odd harmonics k / (2 half_period), k = 1, 3, 5, ...
    The square wave of unit step is 1/2 sign(sin(pi t / half_period)), whose harmonic k has amplitude 2 / (pi k).
    Beyond the last harmonic the real part is held at its last value, whose sum is known in closed form, and the
    imaginary part is dropped (its window means alternate in sign).
    """
    frequencies = np.asarray(frequencies, float)
    transfer = np.asarray(transfer, complex)
    window = half_period / 8 if window is None else window
    if frequencies.ndim != 1 or frequencies.shape != transfer.shape or len(frequencies) < 2:
        raise ModelError("near-end response and its frequencies are missing or unequal")
    if not (np.all(np.isfinite(transfer)) and np.all(np.isfinite(frequencies))):
        raise ModelError("near-end response is garbled")
    orders = frequencies * 2 * half_period
    if not np.allclose(orders, 2 * np.arange(len(orders)) + 1, rtol=0, atol=1e-6):
        raise ModelError("near-end frequencies are not the odd harmonics of the square wave")
    omega = 2 * np.pi * frequencies
    start, stop = half_period - window, half_period

    # window mean of the unit harmonic sin(w t), and the high window less the low window (half-wave symmetry)
    mean = (np.cos(omega * start) - np.cos(omega * stop)) / (omega * window)
    shift = (np.sin(omega * stop) - np.sin(omega * start)) / (omega * window)
    tail = transfer[-1].real
    sums = np.sum(2 / (np.pi * orders) * ((transfer.real - tail) * mean + transfer.imag * shift))
    # a flat transfer passes the square wave unchanged: high window 1/2, low window -1/2
    return float(tail + 2 * sums)


def window_ohm(ratio, source_ohm=SOURCE_OHM):
    """Resistance a leg that puts ratio of the open-circuit swing across it in the window, behind source_ohm."""
    if not 0 < ratio:
        raise ModelError(f"near-end window ratio {ratio:.6f} is not positive")
    if ratio >= 1:
        return math.inf
    return source_ohm * ratio / (1 - ratio)


def resistance(params, line):
    """The line's resistance a leg in the track window, between the simulated terminations.

    Near the simulated ones the excess over the termination (cable resistance and creep) is interpolated; above the
    largest finite one the window conductance runs straight to that of the open line.
    """
    ohm = max(line.ohm, SHORT_OHM)
    terminations, window = params.terminations, params.window_ohm
    finite = np.isfinite(terminations)
    if not np.any(np.isinf(terminations)) or finite.sum() < 2:
        raise ModelError("the near-end table needs an open line and two terminated ones")
    if ohm < terminations[0]:
        raise ModelError(f"{line.ohm} ohm lies below the simulated terminations")
    if math.isinf(ohm):
        return float(window[~finite][0])
    largest = terminations[finite][-1]
    if ohm <= largest:
        return float(ohm + np.interp(ohm, terminations[finite], window[finite] - terminations[finite]))
    open_conductance = 1 / window[~finite][0]
    last_conductance = 1 / window[finite][-1]
    conductance = open_conductance + (last_conductance - open_conductance) * largest / ohm
    return math.inf if conductance <= 0 else float(1 / conductance)
