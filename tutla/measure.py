import numbers
from typing import NamedTuple

import numpy as np

ALIGNMENT_LIMIT = 0.25
MINIMUM_COMPARED = 100
MINIMUM_EVIDENCE = 32
MINIMUM_PHASES = 64
MINIMUM_BITS_EACH = 8


class MeasureError(ValueError):
    pass


class Alignment(NamedTuple):
    lag: int
    bits: int
    errors: int


class Latency(NamedTuple):
    first: float
    polarity: int
    score: float
    evidence: float


class Eye(NamedTuple):
    height: float
    centre: float
    width: float


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} is not an integer: {value!r}")
    return int(value)


def _series(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise MeasureError(f"{name} is garbled: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: a non-empty list of numbers is needed")
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"something other than numbers in {name}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"NaN or infinity in {name}")
    return array


def _bits(values, name):
    array = _series(values, name)
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must be 0 or 1")
    return array.astype(int)


def _waveform(times, volts):
    times = _series(times, "times")
    volts = _series(volts, "voltages")
    if len(times) != len(volts):
        raise MeasureError(f"{len(times)} times but {len(volts)} voltages")
    if len(times) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not np.all(np.diff(times) > 0):
        raise MeasureError("times must strictly increase")
    return times, volts


def _interpolate(times, volts, instants):
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise MeasureError(f"sampling from {instants.min():.6g} s to {instants.max():.6g} s "
                           f"falls outside the waveform ({times[0]:.6g} s to {times[-1]:.6g} s)")
    return np.interp(instants, times, volts)


def align_bits(sent, received, skip, lags):
    """Align the received bits with the sent ones and count the errors.

    Received sample i carries sent bit i - lag. A received bit is 1 where its
    voltage is positive. Samples before index skip are neither used for the
    search nor counted. The lag is the one that agrees with the sent bits in
    either polarity, so an inverted stream is aligned and then counted as
    errors. Exactly one lag of the range may align, so the range must be
    shorter than the period of a repeating pattern.
    """
    sent = _bits(sent, "sent bits")
    received = (_series(received, "received samples") > 0).astype(int)
    skip = _integer(skip, "skip")
    if skip < 0:
        raise MeasureError(f"skip is negative: {skip}")
    if lags is None:
        raise MeasureError("lag range is missing")
    lags = [_integer(lag, "lag") for lag in lags]
    if not lags:
        raise MeasureError("lag range is empty")

    candidates = []
    for lag in lags:
        first = max(skip, lag)
        last = min(len(received), len(sent) + lag)
        count = max(last - first, 0)
        if count < MINIMUM_COMPARED:
            raise MeasureError(f"only {count} bits to compare at lag {lag}, at least {MINIMUM_COMPARED} needed")
        errors = np.count_nonzero(received[first:last] != sent[first - lag:last - lag])
        candidates.append(Alignment(lag, count, int(errors)))

    def mismatch(candidate):
        return min(candidate.errors, candidate.bits - candidate.errors) / candidate.bits

    aligned = [candidate for candidate in candidates if mismatch(candidate) <= ALIGNMENT_LIMIT]
    if not aligned:
        best = min(candidates, key=mismatch)
        raise MeasureError(f"no lag aligns the streams; the best, {best.lag}, differs in {mismatch(best):.0%} of its bits")
    if len(aligned) > 1:
        raise MeasureError(f"lags {[candidate.lag for candidate in aligned]} all align; narrow the lag range")
    return aligned[0]


def sample_waveform(times, volts, unit_interval, phase, count=None):
    """Voltages at phase + k * unit_interval by linear interpolation.

    Without a count, every sample that falls inside the waveform is returned.
    """
    times, volts = _waveform(times, volts)
    unit_interval = _number(unit_interval, "unit interval")
    phase = _number(phase, "sampling phase")
    if unit_interval <= 0:
        raise MeasureError(f"unit interval must be positive: {unit_interval}")

    if count is None:
        count = int(np.floor((times[-1] - phase) / unit_interval)) + 1
        while count > 0 and phase + unit_interval * (count - 1) > times[-1]:
            count -= 1
        if count < 1:
            raise MeasureError(f"sampling phase {phase:.6g} s lies after the waveform")
    count = _integer(count, "sample count")
    if count < 1:
        raise MeasureError(f"sample count must be positive: {count}")

    instants = phase + unit_interval * np.arange(count)
    return _interpolate(times, volts, instants)


def find_latency(times, volts, bits, unit_interval, phases=16, idle=0):
    """Sampling instant of the first sent bit, searched over the whole waveform.

    The waveform must start before the pattern, which follows an idle level
    (the line bit idle). At each of phases instants in a unit interval every
    position of the pattern is scored by the correlation of the samples with
    the expected symbols (+-1): idle before the first bit, then the sent bits,
    and nothing after the last one. The idle run is what tells positions one
    pattern period apart. The largest magnitude wins, so an inverted line is
    found with polarity -1. The winner must lead every position at least two
    unit intervals away by MINIMUM_EVIDENCE bits, counted in the mean sample
    magnitude over the pattern. first is in seconds, score the correlation of
    the winner over the samples it covers (1 when every sample has the
    expected sign) and evidence its lead in bits.
    """
    times, volts = _waveform(times, volts)
    unit_interval = _number(unit_interval, "unit interval")
    if unit_interval <= 0:
        raise MeasureError(f"unit interval must be positive: {unit_interval}")
    symbols = 2.0 * _bits(bits, "sent bits") - 1
    idle = 2.0 * _bits([idle], "idle bit")[0] - 1
    phases = _integer(phases, "phase count")
    if phases < 1:
        raise MeasureError(f"phase count must be positive: {phases}")

    positions = []
    for step in range(phases):
        phase = times[0] + step / phases * unit_interval
        samples = sample_waveform(times, volts, unit_interval, phase)
        count = len(samples)
        lags = np.arange(max(count - MINIMUM_COMPARED + 1, 0))
        if not len(lags):
            continue
        pattern = np.correlate(samples, symbols, mode="full")[len(symbols) - 1:][lags]
        before = idle * np.concatenate([[0.0], np.cumsum(samples)])[lags]
        magnitude = np.concatenate([[0.0], np.cumsum(np.abs(samples))])
        ends = np.minimum(lags + len(symbols), count)
        for lag, raw, end in zip(lags, pattern + before, ends):
            mean = (magnitude[end] - magnitude[lag]) / (end - lag)
            positions.append((phase + lag * unit_interval, raw, magnitude[end], mean))
    if not positions:
        raise MeasureError(f"the waveform holds fewer than {MINIMUM_COMPARED} unit intervals")

    instants = np.array([position[0] for position in positions])
    raw = np.array([position[1] for position in positions])
    totals = np.array([position[2] for position in positions])
    means = np.array([position[3] for position in positions])
    best = int(np.argmax(np.abs(raw)))
    if means[best] <= 0:
        raise MeasureError("the waveform is flat")
    far = np.abs(instants - instants[best]) >= 2 * unit_interval
    runner_up = float(np.max(np.abs(raw[far]))) if np.any(far) else 0.0
    evidence = (abs(raw[best]) - runner_up) / means[best]
    score = abs(raw[best]) / totals[best]
    if score < 1 - 2 * ALIGNMENT_LIMIT:
        raise MeasureError(f"no position of the pattern fits the waveform; the best agrees only to {score:.2f}")
    if evidence < MINIMUM_EVIDENCE:
        raise MeasureError(f"the pattern start is ambiguous: the best position at {instants[best]:.6g} s leads "
                           f"the next by {evidence:.1f} bits, at least {MINIMUM_EVIDENCE} needed")
    return Latency(float(instants[best]), int(np.sign(raw[best])), float(score), float(evidence))


def opening_by_phase(times, volts, unit_interval, bits, starts, phases=128, span=1.0):
    """The waveform folded over `span` unit intervals from each bit's start: the phases (in unit intervals after
    the start, `phases` to a unit interval) and the opening at each, the lowest voltage among ones minus the highest
    among zeros.

    starts is the time of each bit's start, or the first bit's start with the others one unit interval apart.
    """
    times, volts = _waveform(times, volts)
    unit_interval = _number(unit_interval, "unit interval")
    if unit_interval <= 0:
        raise MeasureError(f"unit interval must be positive: {unit_interval}")
    bits = _bits(bits, "bits")
    phases = _integer(phases, "phase count")
    if phases < MINIMUM_PHASES:
        raise MeasureError(f"{phases} phases, at least {MINIMUM_PHASES} needed")
    ones = bits == 1
    if min(np.count_nonzero(ones), np.count_nonzero(~ones)) < MINIMUM_BITS_EACH:
        raise MeasureError(f"the eye needs at least {MINIMUM_BITS_EACH} ones and {MINIMUM_BITS_EACH} zeros")

    if isinstance(starts, numbers.Real):
        starts = _number(starts, "first bit start") + unit_interval * np.arange(len(bits))
    else:
        starts = _series(starts, "bit starts")
        if len(starts) != len(bits):
            raise MeasureError(f"{len(starts)} bit starts for {len(bits)} bits")

    span = _number(span, "span")
    if not 0 < span <= 4:
        raise MeasureError(f"a fold spans more than 0 and at most 4 unit intervals, not {span}")
    grid = np.arange(int(round(phases * span))) / phases
    instants = starts[:, None] + unit_interval * grid[None, :]
    folded = _interpolate(times, volts, instants.ravel()).reshape(instants.shape)
    return grid, folded[ones].min(axis=0) - folded[~ones].max(axis=0)


def eye_opening(times, volts, unit_interval, bits, starts, phases=128):
    """Inner eye of a waveform folded into one unit interval.

    starts is the time of each bit's start, or the first bit's start with the
    others one unit interval apart. At each phase the opening is the lowest
    voltage among ones minus the highest among zeros. Height is the largest
    opening (volts), centre its phase and width the span of positive opening
    around it, both in unit intervals. A closed eye has height <= 0 and width 0.
    """
    grid, opening = opening_by_phase(times, volts, unit_interval, bits, starts, phases)
    phases = len(grid)

    centre = int(np.argmax(opening))
    height = float(opening[centre])
    if height <= 0:
        return Eye(height, float(grid[centre]), 0.0)

    left = centre
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    right = centre
    while right < phases - 1 and opening[right + 1] > 0:
        right += 1
    if left == 0 or right == phases - 1:
        raise MeasureError("the eye reaches the edge of the fold; move the bit starts by about half a unit interval")

    # zero crossings interpolated between grid phases
    step = 1 / phases
    opening_start = grid[left] - step * opening[left] / (opening[left] - opening[left - 1])
    opening_end = grid[right] + step * opening[right] / (opening[right] - opening[right + 1])
    return Eye(height, float(grid[centre]), float(opening_end - opening_start))


def output_impedance(first, second):
    """Small-signal impedance dV/dI of a pad from two (voltage, current) points.

    Current is positive into the pad, from the line into the driver, so a
    passive source reads positive.
    """
    (first_voltage, first_current), (second_voltage, second_current) = _point(first), _point(second)
    if first_current == second_current:
        raise MeasureError(f"both points carry {first_current:.6g} A")
    return (second_voltage - first_voltage) / (second_current - first_current)


def leg_resistance(point, level, vdd=None):
    """Large-signal resistance of the leg that drives the pad high or low.

    Current is positive into the pad, as for output_impedance. A leg driving
    high is (VDD - V) / (-I), one driving low is V / I. A current that flows
    the wrong way for the leg raises, because it means a swapped sign.
    """
    voltage, current = _point(point)
    if current == 0:
        raise MeasureError("no current through the leg")
    if level == "high":
        if vdd is None:
            raise MeasureError("a leg driving high needs vdd")
        resistance = (_number(vdd, "vdd") - voltage) / -current
    elif level == "low":
        resistance = voltage / current
    else:
        raise MeasureError(f"level must be high or low, not {level!r}")
    if resistance <= 0:
        raise MeasureError(f"a leg driving {level} cannot carry {current:.6g} A at {voltage:.6g} V")
    return resistance


def _point(point):
    if point is None:
        raise MeasureError("operating point is missing")
    try:
        voltage, current = point
    except (TypeError, ValueError):
        raise MeasureError(f"an operating point is (voltage, current), not {point!r}") from None
    return _number(voltage, "voltage"), _number(current, "current")


def model_error_pct(model_height, lane_height):
    """The model's eye height against the transistor lane's, in percent of the lane's. A lane eye at or below zero
    gives no disagreement to speak of, so it is refused."""
    model_height, lane_height = _number(model_height, "model eye height"), _number(lane_height, "lane eye height")
    if lane_height <= 0:
        raise MeasureError(f"the lane's eye is closed ({lane_height * 1e3:.2f} mV), so no disagreement is defined")
    return abs(model_height - lane_height) / lane_height * 100
