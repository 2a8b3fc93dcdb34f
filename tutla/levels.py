"""Levels of a driver's near-pad waveform at bit centres: the transition and settled bit of every run, and the
de-emphasis, its error against the segment split and the launch swing taken from them."""

import math
from typing import NamedTuple

import numpy as np

from tutla import lane, measure
from tutla.measure import MeasureError

SEGMENTS = 16
RUN = 4
# an edge counts once the pad passes this share of the largest level on the far side of zero
HYSTERESIS = 0.2
SPACING = 0.25
REFINE = 2


class RunLevel(NamedTuple):
    """A run of equal bits: its first bit (the transition bit) and last bit (the settled bit), their levels at the
    bit centres, and the step between them in dB."""
    first: int
    last: int
    bit: int
    transition: float
    settled: float
    db: float


class Levels(NamedTuple):
    origin: float
    runs: tuple


def runs(bits, length=RUN):
    """(first, last, bit) of the runs that can be measured: at least `length` bits long, after a run at least as
    long, and ended by a bit of the other value, so the first and last runs of the pattern never count."""
    bits = measure._bits(bits, "sent bits")
    starts = [0] + [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]] + [len(bits)]
    found = []
    for before, start, end, _ in zip(starts, starts[1:], starts[2:], starts[3:]):
        if start - before >= length and end - start >= length:
            found.append((start, end - 1, int(bits[start])))
    return found


def edges(times, volts, threshold, state):
    """Zero crossings (the last one before the far threshold is passed) and their direction, with hysteresis, from
    a first state of 1 or -1. A de-emphasised level may never pass the threshold, so the state is not read from it."""
    last_zero, found = None, []
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < 0) != (after < 0) or after == 0:
            fraction = before / (before - after) if before != after else 0.0
            last_zero = times[index - 1] + fraction * (times[index] - times[index - 1])
        level = 1 if after >= threshold else -1 if after <= -threshold else 0
        if level and level != state:
            if last_zero is not None:
                found.append((last_zero, level))
            state = level
    return found


def crossing(times, volts, level, start, end):
    """The one crossing of `level` between start and end."""
    inside = (times >= start) & (times <= end)
    span_times = np.concatenate([[start], times[inside], [end]])
    span = np.interp(span_times, times, volts) - level
    index = np.nonzero((span[1:] >= 0) != (span[:-1] >= 0))[0]
    if len(index) != 1:
        raise MeasureError(f"{len(index)} crossings of {level * 1e3:.1f} mV between {start:.6g} and {end:.6g} s, "
                           "expected one")
    index = index[0]
    return span_times[index] + span[index] / (span[index] - span[index + 1]) * (span_times[index + 1] - span_times[index])


def align(times, volts, bits, unit_interval):
    """Start of bit 0: the transitions of the sent bits matched to the pad's edges in order, direction and
    spacing, exactly one way, with every transition that begins a measured run among them."""
    transitions = [(index, 1 if bits[index] else -1) for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    needed = max(first for first, _, _ in runs(bits))
    found = edges(times, volts, HYSTERESIS * np.max(np.abs(volts)), 1 if bits[0] else -1)
    fits = []
    for start in range(len(found)):
        chosen = found[start:start + len(transitions)]
        count = len(chosen)
        if transitions[count - 1][0] < needed:
            break
        if start + count < len(found):
            continue
        spacing = [time - chosen[0][0] - (index - transitions[0][0]) * unit_interval
                   for (time, _), (index, _) in zip(chosen, transitions)]
        if all(direction == wanted for (_, direction), (_, wanted) in zip(chosen, transitions)) and \
                max(map(abs, spacing)) < SPACING * unit_interval:
            fits.append([(time, index) for (time, _), (index, _) in zip(chosen, transitions)])
    if not fits:
        raise MeasureError(f"the pad's {len(found)} edges do not follow the {len(transitions)} transitions sent, "
                           "or the waveform ends before the last measured run")
    if len(fits) > 1:
        raise MeasureError("the sent transitions fit the pad's edges in more than one place")
    return float(np.mean([time - index * unit_interval for time, index in fits[0]]))


def measure_levels(times, volts, bits, unit_interval, length=RUN):
    """The levels of every measured run at its bit centres.

    The zero crossings give a first grid. Each edge is then timed where the pad crosses halfway between the
    settled level before it and the transition level after it, so that a de-emphasised edge, whose zero crossing
    comes early, sits on the same grid, and the bit centres lie half a unit interval after the mean of those times.
    """
    times, volts = measure._waveform(times, volts)
    unit_interval = measure._number(unit_interval, "unit interval")
    bits = [int(bit) for bit in measure._bits(bits, "sent bits")]
    chosen = runs(bits, length)
    if not chosen:
        raise MeasureError(f"the sent bits hold no run of {length} or more after another such run")

    origin = align(times, volts, bits, unit_interval)
    for _ in range(REFINE):
        starts = []
        for first, _, _ in chosen:
            before, after = measure.sample_waveform(times, volts, unit_interval, origin + (first - 0.5) * unit_interval, 2)
            edge = crossing(times, volts, (before + after) / 2, origin + (first - 0.5) * unit_interval,
                            origin + (first + 0.5) * unit_interval)
            starts.append(edge - first * unit_interval)
        origin = float(np.mean(starts))

    found = []
    for first, last, bit in chosen:
        transition, settled = (float(measure.sample_waveform(times, volts, unit_interval,
                                                             origin + (index + 0.5) * unit_interval, 1)[0])
                               for index in (first, last))
        sign = 1 if bit else -1
        if transition * sign <= 0 or settled * sign <= 0:
            raise MeasureError(f"the run of {bit}s from bit {first} to {last} reads {transition * 1e3:.2f} and "
                               f"{settled * 1e3:.2f} mV, not both on its side of zero")
        found.append(RunLevel(first, last, bit, transition, settled, 20 * math.log10(transition / settled)))
    return Levels(origin, tuple(found))


def measure_file(path, stop, bits, unit_interval, length=RUN):
    """measure_levels on a written waveform, which must reach the stop time of its run."""
    times, volts = lane.read_wave(path, stop)
    return measure_levels(times, volts, bits, unit_interval, length)


def ideal_db(k, segments=SEGMENTS):
    """20log(16/(16-2k)) for k segments of 16 on the post stream."""
    if not isinstance(k, int) or not 0 <= k < segments / 2:
        raise MeasureError(f"de-emphasis code {k!r} is outside 0 to {segments // 2 - 1}")
    return 20 * math.log10(segments / (segments - 2 * k))


def reached_db(levels):
    """The de-emphasis that every measured run reaches: the smallest step."""
    if not levels.runs:
        raise MeasureError("no measured run")
    return min(run.db for run in levels.runs)


def errors_db(levels, k):
    """Each run's step less the ideal step at k."""
    if not levels.runs:
        raise MeasureError("no measured run")
    return [run.db - ideal_db(k) for run in levels.runs]


def worst_error(by_k):
    """(k, signed error) of the largest distance from the ideal step over every k and run."""
    if not by_k:
        raise MeasureError("no de-emphasis code measured")
    found = [(abs(error), k, error) for k, levels in by_k.items() for error in errors_db(levels, k)]
    _, k, error = max(found)
    return k, error


def launch_swing(levels):
    """Differential peak-to-peak swing of the settled bits: the lowest settled one less the highest settled zero."""
    highs = [run.settled for run in levels.runs if run.bit]
    lows = [run.settled for run in levels.runs if not run.bit]
    if not highs or not lows:
        raise MeasureError("the swing needs settled runs of both polarities")
    return min(highs) - max(lows)


def polarity_means(levels):
    """Mean transition and settled level and the step of those means, for the ones and the zeros."""
    found = {}
    for bit in (1, 0):
        chosen = [run for run in levels.runs if run.bit == bit]
        if not chosen:
            raise MeasureError(f"no measured run of {bit}s")
        transition = float(np.mean([run.transition for run in chosen]))
        settled = float(np.mean([run.settled for run in chosen]))
        found[bit] = (transition, settled, 20 * math.log10(transition / settled))
    return found
