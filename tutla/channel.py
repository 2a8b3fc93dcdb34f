import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, lsq_linear

LEG_OHM = 50.0
PAD_FARAD = 200e-15
TAP_FARAD = 100e-12
LOSS_DB = 14.0
LOSS_HZ = 8e9
SECTIONS = 16


class ChannelError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    """One leg of the cable in odd mode, as whole-length totals."""
    delay: float = 9e-9
    impedance: float = LEG_OHM
    dc_ohm: float = 0.43  # one 28 AWG copper conductor, 2 m
    skin: float = 1.5e-3
    tangent: float = 1e-3
    tangent_hz: float = 8e9
    # a wideband Debye form keeps the loss tangent causal; it is flat within this band
    debye_low_hz: float = 1e4
    debye_high_hz: float = 1e12

    @property
    def inductance(self):
        return self.impedance * self.delay

    @property
    def capacitance(self):
        return self.delay / self.impedance

    def debye(self, s):
        low, high = 2 * math.pi * self.debye_low_hz, 2 * math.pi * self.debye_high_hz
        return np.log((high + s) / (low + s)) / math.log(high / low)

    @property
    def debye_step(self):
        """Relative capacitance step of the wideband Debye form that has the loss tangent at tangent_hz."""
        if self.tangent == 0:
            return 0.0
        shape = self.debye(2j * math.pi * self.tangent_hz)

        def excess(step):
            value = 1 + step * shape
            return -value.imag / value.real - self.tangent
        return brentq(excess, 0.0, 1.0, xtol=1e-15)

    def loss_series(self, s):
        """Rdc + Rs sqrt(f), with the internal reactance that keeps it causal: Rs (1 + j) sqrt(f) on the jw axis."""
        return self.dc_ohm + self.skin * math.sqrt(2) * np.sqrt(np.asarray(s, dtype=complex) / (2 * math.pi))

    def loss_shunt(self, s):
        """Excess admittance of the dielectric: G(f) = w C tan d and the capacitance that goes with it."""
        s = np.asarray(s, dtype=complex)
        return s * self.capacitance * self.debye_step * self.debye(s)

    def series(self, s):
        return np.asarray(s, dtype=complex) * self.inductance + self.loss_series(s)

    def shunt(self, s):
        return np.asarray(s, dtype=complex) * self.capacitance + self.loss_shunt(s)

    def abcd(self, s):
        impedance, admittance = self.series(s), self.shunt(s)
        gamma = np.sqrt(impedance * admittance)
        characteristic = np.sqrt(impedance / admittance)
        return np.array([[np.cosh(gamma), characteristic * np.sinh(gamma)],
                         [np.sinh(gamma) / characteristic, np.cosh(gamma)]])


def with_loss(line, loss_db, frequency=8e9):
    """The same line with its skin coefficient set for loss_db between matched ends."""
    s = 2j * math.pi * frequency

    def excess(skin):
        return insertion_loss_db(replace(line, skin=skin).abcd(s)) - loss_db
    if excess(0.0) > 0:
        raise ChannelError(f"dc and dielectric loss alone exceed {loss_db} dB")
    return replace(line, skin=brentq(excess, 0.0, 1.0, xtol=1e-14))


def design():
    """The target line and its fitted ladder."""
    line = with_loss(Line(), LOSS_DB, LOSS_HZ)
    return line, fit_ladder(line, SECTIONS)


# two-ports

def chain(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ij...,jk...->ik...", result, matrix)
    return result


def series_element(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.array([[one, impedance], [zero, one]])


def shunt_element(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.array([[one, zero], [admittance, one]])


def lossless(s, delay, impedance=LEG_OHM):
    angle = np.asarray(s, dtype=complex) * delay
    return np.array([[np.cosh(angle), impedance * np.sinh(angle)],
                     [np.sinh(angle) / impedance, np.cosh(angle)]])


def transmission(abcd, ohm=LEG_OHM):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / ohm + c * ohm + d)


def insertion_loss_db(abcd, ohm=LEG_OHM):
    return -20 * np.log10(np.abs(transmission(abcd, ohm)))


def with_pads(s, abcd, pad=PAD_FARAD):
    s = np.asarray(s, dtype=complex)
    return chain(shunt_element(s * pad), abcd, shunt_element(s * pad))


def far_transfer(abcd, source=LEG_OHM, load=LEG_OHM):
    """Far-end voltage over the open-circuit source voltage."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return load / (a * load + b + source * (c * load + d))


def near_transfer(abcd, source=LEG_OHM, load=LEG_OHM):
    """Near-end voltage over the open-circuit source voltage."""
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return (a * load + b) / (a * load + b + source * (c * load + d))


# ladder fit

def log_poles(low_hz, high_hz, per_decade):
    count = int(round(math.log10(high_hz / low_hz) * per_decade)) + 1
    return 2 * math.pi * np.logspace(math.log10(low_hz), math.log10(high_hz), count)


def fit_branches(target, poles, frequencies, floor=0.0):
    """Non-negative weights w_k of the branches w_k s / (s + p_k) that follow target(s) in relative error."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    wanted = target(s)
    basis = s[:, None] / (s[:, None] + np.asarray(poles)[None, :])
    scale = np.abs(wanted) + floor
    rows = np.vstack([basis.real / scale[:, None], basis.imag / scale[:, None]])
    values = np.concatenate([wanted.real / scale, wanted.imag / scale])
    return lsq_linear(rows, values, bounds=(0, np.inf), max_iter=10000).x


def branch_sum(s, weights, poles):
    s = np.asarray(s, dtype=complex)[..., None]
    return np.sum(np.asarray(weights) * s / (s + np.asarray(poles)), axis=-1)


def series_share(angle, knee=1.0, order=4):
    """Part of a loss branch kept in the series arm, from the section's electrical angle at the branch pole.

    On a ladder of equal sections a lumped series loss reflects in phase wherever a section is a whole
    number of half wavelengths. Above the knee a branch is split equally between its own arm and a dual
    in the other arm, which is matched to the line and keeps the attenuation. Below it the branch stays
    where the distributed line has it, so the near end keeps its creep.
    """
    return 0.5 + 0.5 / (1 + (np.asarray(angle) / knee) ** order)


def merge(poles, weights):
    """Branches on one pole become one; empty branches go."""
    order = np.argsort(poles)
    merged_poles, merged_weights = [], []
    for pole, weight in zip(np.asarray(poles)[order], np.asarray(weights)[order]):
        if merged_poles and abs(pole / merged_poles[-1] - 1) < 1e-9:
            merged_weights[-1] += weight
        else:
            merged_poles.append(pole)
            merged_weights.append(weight)
    merged_poles, merged_weights = np.array(merged_poles), np.array(merged_weights)
    kept = merged_weights > 1e-6 * merged_weights.max()
    return merged_poles[kept], merged_weights[kept]


@dataclass(frozen=True)
class Ladder:
    """A leg as equal sections of lossless line, each with a pi of loss branches at its middle; values per section."""
    sections: int
    delay: float
    impedance: float
    dc_ohm: float
    series_poles: np.ndarray
    series_ohm: np.ndarray
    shunt_poles: np.ndarray
    shunt_siemens: np.ndarray

    def series(self, s):
        return self.dc_ohm + branch_sum(s, self.series_ohm, self.series_poles)

    def shunt(self, s):
        return branch_sum(s, self.shunt_siemens, self.shunt_poles)

    def loss(self, s):
        half = shunt_element(self.shunt(s) / 2)
        return chain(half, series_element(self.series(s)), half)

    def abcd(self, s):
        s = np.asarray(s, dtype=complex)
        step = self.delay / self.sections
        loss, middle, end = self.loss(s), lossless(s, step, self.impedance), lossless(s, step / 2, self.impedance)
        matrices = [end]
        for index in range(self.sections):
            matrices += [loss, middle if index < self.sections - 1 else end]
        return chain(*matrices)


def fit_ladder(line, sections=16, per_decade=1.5, pole_band=(1e4, 2e11), dielectric_low_hz=1e7,
               fit_band=(1e5, 4e10), points=800):
    if sections < 1:
        raise ChannelError("a ladder needs at least one section")
    skin_poles = log_poles(*pole_band, per_decade)
    dielectric_poles = skin_poles[skin_poles >= 2 * math.pi * dielectric_low_hz * 0.999]
    frequencies = np.logspace(math.log10(fit_band[0]), math.log10(fit_band[1]), points)
    skin = fit_branches(lambda s: line.loss_series(s) - line.dc_ohm, skin_poles, frequencies, floor=line.dc_ohm)
    dielectric = fit_branches(line.loss_shunt, dielectric_poles, frequencies[frequencies >= 10 * dielectric_low_hz])

    # split between the arms, then per section
    step = line.delay / sections
    skin_share = series_share(skin_poles * step)
    dielectric_share = series_share(dielectric_poles * step)
    impedance_squared = line.impedance ** 2
    series = merge(np.concatenate([skin_poles, dielectric_poles]),
                   np.concatenate([skin * skin_share, dielectric * (1 - dielectric_share) * impedance_squared]) / sections)
    shunt = merge(np.concatenate([dielectric_poles, skin_poles]),
                  np.concatenate([dielectric * dielectric_share, skin * (1 - skin_share) / impedance_squared]) / sections)
    return Ladder(sections, line.delay, line.impedance, line.dc_ohm / sections, *series, *shunt)


# netlist

def number(value):
    return f"{value:.6g}"


def netlist(line, ladder):
    text = ["* generated by channel/fit.py: change the fit there and rerun it, never this file",
            f"* target leg: {number(line.impedance)} ohm odd mode, {number(line.delay * 1e9)} ns, "
            f"Rdc {number(line.dc_ohm)} ohm, Rs {number(line.skin)} ohm/sqrt(Hz), "
            f"tan d {number(line.tangent)} at {number(line.tangent_hz / 1e9)} GHz",
            f"* {ladder.sections} sections a leg: lossless T line and a pi of loss branches at each middle",
            "* bench part: no rscale, cscale or cwire",
            "", ".subckt channel_loss a b"]
    nodes = ["a"] + [f"s{index}" for index in range(1, len(ladder.series_ohm) + 1)] + ["b"]
    text.append(f"rs0 {nodes[0]} {nodes[1]} {number(ladder.dc_ohm)}")
    for index, (ohm, pole) in enumerate(zip(ladder.series_ohm, ladder.series_poles), start=1):
        text.append(f"rs{index} {nodes[index]} {nodes[index + 1]} {number(ohm)}")
        text.append(f"ls{index} {nodes[index]} {nodes[index + 1]} {number(ohm / pole)}")
    for end in "ab":
        for index, (siemens, pole) in enumerate(zip(ladder.shunt_siemens / 2, ladder.shunt_poles), start=1):
            text.append(f"rg{end}{index} {end} g{end}{index} {number(1 / siemens)}")
            text.append(f"cg{end}{index} g{end}{index} 0 {number(siemens / pole)}")
    text += [".ends", "", ".subckt channel_leg near far"]

    step = ladder.delay / ladder.sections
    nodes = ["near"] + [f"n{index}" for index in range(1, 2 * ladder.sections + 1)] + ["far"]
    for index in range(ladder.sections + 1):
        delay = step / 2 if index in (0, ladder.sections) else step
        text.append(f"t{index} {nodes[2 * index]} 0 {nodes[2 * index + 1]} 0 z0={number(ladder.impedance)} "
                    f"td={number(delay)} rel=10")
        if index < ladder.sections:
            text.append(f"x{index + 1} {nodes[2 * index + 1]} {nodes[2 * index + 2]} channel_loss")
    text += [".ends", "", ".subckt channel_cable np nn fp fn", "xp np fp channel_leg", "xn nn fn channel_leg", ".ends",
             "", ".subckt channel np nn fp fn",
             f"cnp np 0 {number(PAD_FARAD)}", f"cnn nn 0 {number(PAD_FARAD)}",
             "xcable np nn fp fn channel_cable",
             f"cfp fp 0 {number(PAD_FARAD)}", f"cfn fn 0 {number(PAD_FARAD)}",
             f"rfp fp tap {number(LEG_OHM)}", f"rfn fn tap {number(LEG_OHM)}",
             f"ctap tap 0 {number(TAP_FARAD)}", ".ends", "",
             "* open far end, pads kept, for the calibration's open-line case",
             ".subckt channel_open np nn fp fn",
             f"cnp np 0 {number(PAD_FARAD)}", f"cnn nn 0 {number(PAD_FARAD)}",
             "xcable np nn fp fn channel_cable",
             f"cfp fp 0 {number(PAD_FARAD)}", f"cfn fn 0 {number(PAD_FARAD)}", ".ends", ""]
    return "\n".join(text)


def section_table(ladder):
    """Rows of element values of one section: arm, element pair, values (each shunt half of the pi has half of G and C)."""
    rows = [("series", "Rdc", f"{number(ladder.dc_ohm)} ohm", "")]
    for ohm, pole in zip(ladder.series_ohm, ladder.series_poles):
        rows.append(("series", f"R||L at {number(pole / 2 / math.pi)} Hz", f"{number(ohm)} ohm", f"{number(ohm / pole)} H"))
    for siemens, pole in zip(ladder.shunt_siemens, ladder.shunt_poles):
        rows.append(("shunt", f"G+C at {number(pole / 2 / math.pi)} Hz", f"{number(1 / siemens)} ohm",
                     f"{number(siemens / pole)} F"))
    return rows


# time domain

def trapezoid(s, amplitude, delay, rise, width=math.inf):
    """Laplace transform of an ngspice pulse from 0: ramp of rise from delay, flat for width, ramp of rise down.

    width=inf gives a step with a ramp.
    """
    s = np.asarray(s, dtype=complex)
    if rise <= 0:
        raise ChannelError("the ramp needs a positive rise time")
    shape = amplitude * np.exp(-s * delay) * -np.expm1(-s * rise) / (rise * s * s)
    if math.isinf(width):
        return shape
    return shape * -np.expm1(-s * (rise + width))


def fourier_response(frequencies, transfer, dc, source, samples):
    """Periodic time response of transfer (on the grid k df, k = 1..K, with its dc value) to source(s).

    Returns times and values over one period 1/df; samples beyond 2K are filled by zero padding.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequencies.ndim != 1 or len(frequencies) < 2 or transfer.shape != frequencies.shape:
        raise ChannelError("transfer and frequency vectors are missing or unequal")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(transfer)) and math.isfinite(dc)):
        raise ChannelError("transfer is garbled")
    step = frequencies[0]
    if step <= 0 or not np.allclose(frequencies, step * np.arange(1, len(frequencies) + 1), rtol=1e-6, atol=0):
        raise ChannelError("frequencies are not the uniform grid k df")
    if samples < 2 * len(frequencies):
        raise ChannelError("too few time samples for the frequency grid")
    period = 1 / step
    zero = source(np.array([2e-6j * math.pi * step]))[0].real
    spectrum = np.concatenate([[dc * zero], transfer * source(2j * math.pi * frequencies)])
    if samples == 2 * len(frequencies):
        spectrum[-1] = spectrum[-1].real
    values = np.fft.irfft(spectrum, n=samples) * samples / period
    return np.arange(samples) * period / samples, values


def laplace_response(function, period, samples, damping=14.0):
    """Time response whose Laplace transform is function(s), by the damped fft over one period.

    Aliases from later periods are weighted by exp(-damping), so the response must stay bounded.
    """
    if period <= 0 or samples < 16 or samples % 2:
        raise ChannelError("bad period or sample count")
    sigma = damping / period
    s = sigma + 2j * math.pi * np.arange(samples // 2 + 1) / period
    spectrum = np.asarray(function(s), dtype=complex)
    if not np.all(np.isfinite(spectrum)):
        raise ChannelError("transform is not finite on the grid")
    spectrum[-1] = spectrum[-1].real
    times = np.arange(samples) * period / samples
    return times, np.fft.irfft(spectrum, n=samples) * samples / period * np.exp(sigma * times)


# comparison

def worst_deviation(times, values, reference_times, reference_values, start, stop, scale):
    """Largest |values - reference| over [start, stop] on the reference samples, over scale; and where it is."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    reference_times = np.asarray(reference_times, dtype=float)
    reference_values = np.asarray(reference_values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or reference_times.shape != reference_values.shape:
        raise ChannelError("waveform vectors are missing or unequal")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(times)) and np.all(np.isfinite(reference_values))):
        raise ChannelError("waveform is garbled")
    if len(times) < 2 or np.any(np.diff(times) < 0):
        raise ChannelError("waveform times do not increase")
    if times[0] > start or times[-1] < stop or not scale > 0:
        raise ChannelError(f"waveform does not cover {start:.4g} to {stop:.4g} s, or the scale is not positive")
    inside = (reference_times >= start) & (reference_times <= stop)
    if not np.any(inside):
        raise ChannelError("no reference samples in the span")
    error = np.abs(np.interp(reference_times[inside], times, values) - reference_values[inside]) / scale
    worst = int(np.argmax(error))
    return float(error[worst]), float(reference_times[inside][worst])


def window_mean(times, values, start, stop):
    """Time average over [start, stop], the ends interpolated."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or not np.all(np.isfinite(values)):
        raise ChannelError("waveform is garbled")
    if len(times) < 2 or times[0] > start or times[-1] < stop or not stop > start:
        raise ChannelError(f"waveform does not cover {start:.4g} to {stop:.4g} s")
    inside = (times > start) & (times < stop)
    points = np.concatenate([[start], times[inside], [stop]])
    levels = np.concatenate([[np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]])
    return float(np.trapezoid(levels, points) / (stop - start))


# ngspice files

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ChannelError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def deck_params(path):
    """Numbers given on .param lines of a deck."""
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in (item.split("=", 1) for item in line.split()[1:]):
                params[name.lower()] = spice_number(value)
    return params


def deck_stop(path):
    """Stop time of the deck's .tran line."""
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".tran":
            if len(fields) < 3:
                raise ChannelError(f"{path}: .tran without a stop time")
            return spice_number(fields[2])
    raise ChannelError(f"{path} has no .tran line")


def read_columns(path, columns):
    """A wrdata file with a single scale: rows of numbers of exactly columns values."""
    path = Path(path)
    if not path.exists():
        raise ChannelError(f"{path} is missing")
    try:
        table = np.array([[float(item) for item in line.split()] for line in path.read_text().splitlines() if line.strip()])
    except ValueError:
        raise ChannelError(f"{path} is garbled") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ChannelError(f"{path} is empty or garbled")
    return table


def read_ac(path, vectors):
    """Frequencies and one complex array for each vector of a wrdata ac file."""
    table = read_columns(path, 1 + 2 * vectors)
    return table[:, 0], [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index in range(vectors)]
