"""Supply energy per bit from the supply waveforms of a PRBS7 run, over whole periods of the pattern."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tutla.measure import MeasureError

PRBS7_PERIOD = 127
# the clocks repeat every ck2 period (8 UI), which 127 UI is not a multiple of, so the window is taken at eight starts
# one UI apart and averaged; each start sees whole pattern periods, and together they see every clock phase once
SHIFTS = 8
START_SLACK = 1e-12
STOP_SLACK = 0.1e-12


class Supplies(NamedTuple):
    """Time points, and the voltage and current of each supply source (ngspice's sign: into the + terminal)."""
    times: np.ndarray
    volts: dict
    currents: dict


def supply_vectors(sources):
    """The vectors the deck writes, in order, for sources given as {name: (node, source)}."""
    return [vector for node, source in sources.values() for vector in (f"v({node})", f"i({source})")]


def read_supplies(path, sources, stop):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header naming the vectors, then time and the
    voltage and current of each source. It must name exactly the expected vectors and reach the stop time."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = supply_vectors(sources)
    if not lines or [name.lower() for name in lines[0][1:]] != [name.lower() for name in expected]:
        raise MeasureError(f"{path} does not name the vectors {' '.join(expected)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or len(rows) < 2 or rows.shape[1] != 1 + len(expected):
        raise MeasureError(f"{path} does not hold {1 + len(expected)} columns of numbers")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    times = rows[:, 0]
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path} runs backwards in time")
    if not 0 <= times[0] <= START_SLACK:
        raise MeasureError(f"{path} starts at {times[0]:.6g} s, not at zero")
    if times[-1] < stop - STOP_SLACK:
        raise MeasureError(f"{path} ends at {times[-1]:.6g} s, before the stop time {stop:.6g} s: the run ended early")
    keep = np.concatenate([[True], np.diff(times) > 0])
    volts = {name: rows[keep, 1 + 2 * index] for index, name in enumerate(sources)}
    currents = {name: rows[keep, 2 + 2 * index] for index, name in enumerate(sources)}
    return Supplies(times[keep], volts, currents)


def delivered_power(volts, currents):
    """Power that a source delivers; ngspice's current flows into its + terminal, so a supply's current is negative."""
    return -np.asarray(volts, float) * np.asarray(currents, float)


def window_energy(times, power, start, end):
    """Trapezoidal integral of power from start to end, with the end points interpolated."""
    times = np.asarray(times, float)
    power = np.asarray(power, float)
    if times.ndim != 1 or times.shape != power.shape or len(times) < 2:
        raise MeasureError("time and power are not two waveforms of one length")
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"the window {start:.6g} s to {end:.6g} s does not lie inside the waveform, "
                           f"{times[0]:.6g} s to {times[-1]:.6g} s")
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [end]])
    values = np.concatenate([[np.interp(start, times, power)], power[inside], [np.interp(end, times, power)]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def check_bits(bits, period=PRBS7_PERIOD):
    """A bit count must be a whole, positive number of pattern periods."""
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise MeasureError(f"bit count must be a positive integer, got {bits!r}")
    if bits % period:
        raise MeasureError(f"{bits} bits are not a whole number of {period}-bit pattern periods")
    return int(bits)


def energy_per_bit(times, power, first, bits, unit_interval, shifts=SHIFTS):
    """Energy per bit of one supply: the integral of its power over bits unit intervals from first, a whole number
    of pattern periods, averaged over `shifts` starts one unit interval apart."""
    bits = check_bits(bits)
    if isinstance(shifts, bool) or not isinstance(shifts, (int, np.integer)) or shifts < 1:
        raise MeasureError(f"shift count must be a positive integer, got {shifts!r}")
    if not (math.isfinite(unit_interval) and unit_interval > 0 and math.isfinite(first)):
        raise MeasureError("the window needs a finite start and a positive unit interval")
    energies = [window_energy(times, power, first + shift * unit_interval, first + (shift + bits) * unit_interval)
                for shift in range(shifts)]
    found = float(np.mean(energies)) / bits
    if found <= 0:
        raise MeasureError(f"the supply takes in energy ({found:.4g} J a bit): its sign or its wiring is wrong")
    return found


def check_prbs7(bits, first, count, shifts=SHIFTS):
    """The sent bits from first on, count of them plus the shifts, hold whole PRBS7 periods: 64 ones in every 127
    bits and the pattern repeating after 127."""
    count = check_bits(count)
    bits = np.asarray(bits, int)
    span = bits[first:first + count + shifts - 1]
    if first < 0 or len(span) != count + shifts - 1:
        raise MeasureError(f"the sent stream holds {len(bits)} bits, fewer than the window's {first + count + shifts - 1}")
    if np.any(span[PRBS7_PERIOD:] != span[:-PRBS7_PERIOD]):
        raise MeasureError("the sent bits do not repeat every 127 bits")
    ones = np.convolve(span, np.ones(PRBS7_PERIOD, int), mode="valid")
    if np.any(ones != (PRBS7_PERIOD + 1) // 2):
        raise MeasureError("a 127-bit window of the sent bits does not hold 64 ones")
