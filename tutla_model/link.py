"""Far-end waveform by superposition, its eye, the peak-distortion eye and the estimated error rate.

The far-end differential voltage is the channel's response to the driver's level sequence,
v(t) = sum_i (D_i - D_i-1) y(t - tau_i), where D_i is bit i's differential level into 50 ohm a leg from the
driver's V-I, tau_i its launch time: the opening of its mux4 window for a rise, the closing of the window before for a
fall, shifted by the path (main or post), the direction and whether the run before it is a single bit, as measured.
Where a window opens after the one before has closed, no input is selected and a run of ones falls for the gap. y is
the far-end response to a unit level step: the channel's transfer G(f) behind 50 ohm a leg, times the driver's edge
w(t). The edge is the launch step u(t) into the pads' 200 fF with the pads' own pole taken out, w = u + tau_pad du/dt,
because the channel holds its pads.
"""

import math
from typing import NamedTuple

import numpy as np
from scipy.signal import fftconvolve
from scipy.special import log_ndtr

from . import driver
from .parameters import WINDOWS, ModelError

UI = 62.5e-12
PRBS_BITS = 127
PERIOD_BITS = PRBS_BITS * WINDOWS
STEPS = 64
NOISE_V = 1e-3
JITTER_S = 1e-12
FFE_CODES = range(8)
SEARCH_UI = 2


class Eye(NamedTuple):
    height_v: float
    width_ui: float
    pd_height_v: float
    pd_width_ui: float
    ber_log10: float


def prbs7(count=PRBS_BITS):
    """x^7 + x^6 + 1 from a seed of seven ones, as the logic sends it."""
    bits = [1] * 7
    while len(bits) < count + 7:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[7:7 + count])


def edge_spectrum(params, frequencies):
    """Spectrum of the driver's normalised edge derivative w'(t), about the edge's nominal time.

    u(t) is piecewise linear between its samples, so the transform of u' is exact; the pad pole then multiplies
    it by (1 + j w tau_pad).
    """
    times, edge = params.edge_times, params.edge
    if abs(edge[0]) > 0.02 or abs(edge[-1] - 1) > 0.02:
        raise ModelError(f"the launch edge runs from {edge[0]:.3f} to {edge[-1]:.3f}, not from 0 to 1")
    omega = 2 * np.pi * np.asarray(frequencies, float)[:, None]
    slopes = np.diff(edge) / np.diff(times)
    start, stop = times[:-1], times[1:]
    with np.errstate(invalid="ignore", divide="ignore"):
        pieces = np.where(omega > 0, (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega),
                          stop - start)
    spectrum = pieces @ slopes / (edge[-1] - edge[0])
    return spectrum * (1 + 1j * omega[:, 0] * params.pad_time_constant)


def channel_lines(params, period_bits):
    """Frequencies and channel transfer on the lines of a period of period_bits, from the measured grid."""
    spacing = 1 / (period_bits * UI)
    ratio = spacing / params.far_frequencies[0]
    stride = int(round(ratio))
    if stride < 1 or abs(ratio - stride) > 1e-6:
        raise ModelError(f"a {period_bits}-bit period does not fall on the channel's frequency grid")
    frequencies = params.far_frequencies[stride - 1::stride]
    if not np.allclose(frequencies, spacing * np.arange(1, len(frequencies) + 1), rtol=1e-9):
        raise ModelError("the channel's frequencies are not a uniform grid from its spacing")
    return frequencies, params.far_transfer[stride - 1::stride]


def periodic_waveform(params, changes, mean_level, period_bits):
    """Far-end waveform over one period (STEPS points a UI) of a periodic level sequence.

    changes is a list of (time, level change) within the period, mean_level the time average of the level.
    """
    frequencies, transfer = channel_lines(params, period_bits)
    samples = period_bits * STEPS
    frequencies, transfer = frequencies[:samples // 2 - 1], transfer[:samples // 2 - 1]
    times = np.array([time for time, _ in changes])
    steps = np.array([change for _, change in changes])
    omega = 2 * np.pi * frequencies
    levels = (np.exp(-1j * np.outer(omega, times)) @ steps) / (1j * omega * period_bits * UI)
    spectrum = np.zeros(samples // 2 + 1, complex)
    spectrum[0] = params.far_dc * mean_level
    spectrum[1:len(frequencies) + 1] = levels * transfer * edge_spectrum(params, frequencies)
    return np.fft.irfft(spectrum * samples, n=samples)


def step_response(params, period_bits=None):
    """Far-end response to a unit level step at time 0 on a grid of STEPS points a UI, over the channel's period.

    The impulse response repeats with the period of the measured grid, so the tail beyond it folds back; it is taken
    as the dc response after the period.
    """
    cache = params.__dict__.setdefault("_step", {})
    if "step" not in cache:
        period_bits = period_bits or int(round(1 / (params.far_frequencies[0] * UI)))
        frequencies, transfer = channel_lines(params, period_bits)
        samples = period_bits * STEPS
        frequencies, transfer = frequencies[:samples // 2 - 1], transfer[:samples // 2 - 1]
        spectrum = np.zeros(samples // 2 + 1, complex)
        spectrum[0] = params.far_dc
        spectrum[1:len(frequencies) + 1] = transfer * edge_spectrum(params, frequencies)
        impulse = np.fft.irfft(spectrum, n=samples)
        # each sample holds the area about its own time, so half of it lies ahead of that time
        cache["step"] = np.cumsum(impulse) - impulse / 2
    return cache["step"]


def step_at(params, times):
    """y(t) for any times, zero before the edge and the dc response beyond the computed span (straight lines between
    the grid's points)."""
    step = step_response(params)
    place = np.asarray(times, float) / (UI / STEPS)
    below = np.clip(np.floor(place).astype(int), 0, len(step) - 2)
    fraction = np.clip(place - below, 0.0, 1.0)
    values = step[below] + fraction * (step[below + 1] - step[below])
    return np.where(place < 0, 0.0, np.where(place > len(step) - 1, params.far_dc, values))


def window_gaps(params):
    """Time from each mux4 window's opening back to the closing of the window before: a gap where positive, in which
    no input is selected, and an overlap where negative."""
    return params.window_rise - np.roll(params.window_fall, 1)


def window_launches(params):
    """Each mux4 window's launch about its slot: the middle of its opening and the closing of the window before."""
    return (params.window_rise + np.roll(params.window_fall, 1)) / 2


def launch_times(params, count, start=0):
    """Launch time of line bits start .. start + count - 1, bit 0 in mux4 window 0, at its window's launch. A rise
    into the bit comes half the window's gap later, a fall half of it earlier."""
    index = np.arange(start, start + count)
    return index * UI + window_launches(params)[index % WINDOWS]


def shift(params, path, bit, single):
    """A transition's time after its nominal launch: path 0 main, 1 post; bit the stream's new bit; single whether
    the stream's run before it is one bit."""
    return params.edge_shifts[path, int(bit), int(single)]


def transitions(params, bits, states, times, history):
    """(time, level change) at each boundary of a sequence of main bits, whose post bit is the main bit before.

    At boundary i the main segments move the level from D(m_i-1, m_i-2) to D(m_i, m_i-2) and the post segments on
    to D(m_i, m_i-1), each at tau_i (times, from launch_times, bits[0] in mux4 window 0) moved by half the window gap,
    later for a rise and earlier for a fall, plus its own shift. A stream that stays high through a gap falls at the
    closing with its shift and rises the gap later: the pads' shifts after a single bit are those of a swing that a
    bit left unfinished, which a dip shorter than a bit does not make. history holds the three main bits before
    bits[0], latest first.
    """
    gaps = window_gaps(params)
    full = list(reversed(history)) + list(bits)
    found = []
    for index, time in enumerate(times):
        now, one, two, three = full[index + 3], full[index + 2], full[index + 1], full[index]
        gap = gaps[index % WINDOWS]
        edge = (time - gap / 2, time + gap / 2)
        main = states[(now, two)] - states[(one, two)]
        post = states[(now, one)] - states[(now, two)]
        main_dip = states[(0, two)] - states[(1, two)] if now == one == 1 and gap > 0 else 0.0
        post_dip = states[(now, 0)] - states[(now, 1)] if one == two == 1 and gap > 0 else 0.0
        if main:
            found.append((edge[now] + shift(params, 0, now, one != two), main))
        if main_dip:
            found += [(edge[0] + shift(params, 0, 0, one != two), main_dip),
                      (edge[1] + shift(params, 0, 0, one != two), -main_dip)]
        if post:
            found.append((edge[one] + shift(params, 1, one, two != three), post))
        if post_dip:
            found += [(edge[0] + shift(params, 1, 0, two != three), post_dip),
                      (edge[1] + shift(params, 1, 0, two != three), -post_dip)]
    return found


def prbs_levels(params, fingers, k):
    """PRBS7 over four mux4 windows, and the differential level of each (main, post) state."""
    bits = np.tile(prbs7(), WINDOWS)
    states = {(main, old): driver.level(params, fingers, main, old, k) for main in (0, 1) for old in (0, 1)}
    return bits, states


def eye_opening(opening, step_ui, search=None):
    """Height, centre index and width (UI) of the open region about the best phase within `search` (a slice of the
    phases), zero crossings interpolated."""
    search = search or slice(0, len(opening))
    centre = search.start + int(np.argmax(opening[search]))
    height = float(opening[centre])
    if height <= 0:
        return height, centre, 0.0
    left, right = centre, centre
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    while right < len(opening) - 1 and opening[right + 1] > 0:
        right += 1
    if left == 0 or right == len(opening) - 1:
        raise ModelError("the eye reaches the end of the phases searched")
    start = left - opening[left] / (opening[left] - opening[left - 1])
    stop = right + opening[right] / (opening[right] - opening[right + 1])
    return height, centre, float((stop - start) * step_ui)


def _launched(params):
    if failure := params.notes.get("launch_failure"):
        raise ModelError(f"the launch bench gave no edge or timing: {failure}")


def _fingers(params, fingers):
    _launched(params)
    fingers = params.data_fingers if fingers is None else fingers
    if fingers is None or fingers < 0:
        raise ModelError("no data code: the parameters hold no calibrated finger code")
    return fingers


def pulse_span(params):
    """First and last grid points (STEPS a UI after a bit's nominal launch) of the run about the peak of the far-end
    response to a one-UI pulse in which that response is at least half its peak."""
    step = step_response(params)
    pulse = step - np.concatenate([np.zeros(STEPS), step[:-STEPS]])
    peak = int(np.argmax(pulse))
    if not pulse[peak] > 0:
        raise ModelError("the far-end response to a one-UI pulse never rises above zero")
    low = pulse < pulse[peak] / 2
    before = np.nonzero(low[:peak])[0]
    after = np.nonzero(low[peak:])[0]
    first = before[-1] + 1 if len(before) else 0
    last = peak + after[0] - 1 if len(after) else len(pulse) - 1
    return int(first), int(last)


def peak_distortion(params, fingers, k, phases):
    """Worst-case eye over every bit pattern at each sampling phase (s after the cursor's slot on the bit clock).

    A boundary's level change and timing depend on the four main bits up to it (its level states, each stream's
    direction and whether its run before is a single bit, and a stream's dip where it stays high through a window
    gap), so the sample is a sum of terms in consecutive bits. The lowest one and the highest zero are found exactly by
    dynamic programming over the three latest bits, the cursor in each of the four mux4 windows.
    """
    states = {(main, old): driver.level(params, fingers, main, old, k) for main in (0, 1) for old in (0, 1)}
    level = np.array([[states[(main, old)] for old in (0, 1)] for main in (0, 1)])
    bit = np.arange(2)
    now, one, two, three = np.meshgrid(bit, bit, bit, bit, indexing="ij")
    main = level[now, two] - level[one, two]
    post = level[now, one] - level[now, two]
    main_dip = np.where((now == 1) & (one == 1), level[0, two] - level[1, two], 0.0)
    post_dip = np.where((one == 1) & (two == 1), level[now, 0] - level[now, 1], 0.0)
    main_single, post_single = (one != two).astype(int), (two != three).astype(int)
    phases = np.asarray(phases, float)
    past = len(step_response(params)) // STEPS + 1
    slots = np.arange(-past, int(math.ceil(phases.max() / UI)) + 3)
    windows = (np.arange(WINDOWS)[:, None] + slots[None, :]) % WINDOWS

    # rows are (cursor window, phase); a fall leaves at the closing of the window before, a rise at the opening of
    # its own; the level before the first slot is D(m_-1, m_-2) at dc
    edges = (params.window_fall[(windows - 1) % WINDOWS], params.window_rise[windows])
    delays = [(phases[None, :, None] - (slots * UI + edge)[:, None, :]).reshape(-1, len(slots)) for edge in edges]
    responses = np.array([[[step_at(params, delays[new] - params.edge_shifts[path, new, single]) for single in (0, 1)]
                           for new in (0, 1)] for path in (0, 1)])
    # a dip ends the gap after it began, with its beginning's shift
    dip_ends = np.array([[step_at(params, delays[1] - params.edge_shifts[path, 0, single]) for single in (0, 1)]
                         for path in (0, 1)])
    gapped = np.repeat(window_gaps(params)[windows] > 0, len(phases), axis=0)
    start = np.broadcast_to(level[:, :, None] * params.far_dc, (len(delays[0]), 2, 2, 2))
    lowest, highest = start.copy(), start.copy()
    for column, slot in enumerate(slots):
        here, ends = responses[..., column], dip_ends[..., column]
        main_step = np.moveaxis(here[0][now, main_single], -1, 0)
        post_step = np.moveaxis(here[1][one, post_single], -1, 0)
        term = main[None] * main_step + post[None] * post_step
        if gapped[:, column].any():
            main_pulse = np.moveaxis(here[0, 0][main_single] - ends[0][main_single], -1, 0)
            post_pulse = np.moveaxis(here[1, 0][post_single] - ends[1][post_single], -1, 0)
            dips = main_dip[None] * main_pulse + post_dip[None] * post_pulse
            term = term + np.where(gapped[:, column][:, None, None, None, None], dips, 0.0)
        low = np.min(lowest[:, None] + term, axis=-1)
        high = np.max(highest[:, None] + term, axis=-1)
        if slot == 0:
            low[:, 0], high[:, 1] = np.inf, -np.inf
        lowest, highest = low, high
    opening = lowest.reshape(len(delays[0]), -1).min(axis=1) - highest.reshape(len(delays[0]), -1).max(axis=1)
    return opening.reshape(WINDOWS, len(phases)).min(axis=0)


def error_rate(margins, slopes, noise=NOISE_V, jitter=JITTER_S):
    """log10 of the mean error probability of bits with these margins (V, signed) and slopes (V/s) at the sampling
    instant, with Gaussian noise and sampling jitter taken together."""
    margins, slopes = np.asarray(margins, float), np.asarray(slopes, float)
    sigma = np.sqrt(noise ** 2 + (slopes * jitter) ** 2)
    logs = log_ndtr(-margins / sigma)
    top = logs.max()
    return float((top + np.log(np.mean(np.exp(logs - top)))) / np.log(10))


def eye(params, k, fingers=None):
    """Superposition eye of PRBS7 at the far-end pad, peak-distortion eye, and estimated error rate, at the data code
    unless fingers is given."""
    return eye_and_centre(params, k, fingers)[0]


class Bathtub(NamedTuple):
    phases_s: np.ndarray
    opening_v: np.ndarray
    ber_log10: np.ndarray
    centre: int
    height_v: float
    width_ui: float


def width_at(phases_ui, ber_log10, level):
    """Span (UI) of the phases about the lowest error rate where log10 of the rate lies below level, its edges
    interpolated between phases; zero where even the lowest does not. The phases must rise in equal steps, and the span
    must close inside them. It is eye_opening's width with level - log10(rate) as the opening."""
    phases, rates = np.asarray(phases_ui, float), np.asarray(ber_log10, float)
    if phases.ndim != 1 or phases.shape != rates.shape or len(phases) < 3:
        raise ModelError("a bathtub needs matching phases and rates, at least three of each")
    steps = np.diff(phases)
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(rates)) and np.all(steps > 0)
            and np.allclose(steps, steps[0], rtol=1e-6, atol=0)):
        raise ModelError("a bathtub's phases must rise in equal steps and its rates be finite")
    return eye_opening(level - rates, float(steps[0]))[2]


def bathtub(params, k, fingers=None, noise=NOISE_V, jitter=JITTER_S):
    """Superposition eye opening and estimated error rate of PRBS7 at the far-end pad at each sampling phase (s after
    a bit's nominal launch, a 64th of a UI apart over the pulse response's upper half and two UI either side), at the
    data code unless fingers is given; noise (V rms) and jitter (s rms) are those error_rate takes. A closed eye has
    its height (at most zero) at its best phase and no width."""
    if k not in FFE_CODES:
        raise ModelError(f"FFE code {k} is outside 0 to 7")
    fingers = _fingers(params, fingers)
    bits, states = prbs_levels(params, fingers, k)
    times = launch_times(params, PERIOD_BITS)
    changes = transitions(params, bits, states, times, (bits[-1], bits[-2], bits[-3]))
    final = np.array([states[(main, old)] for main, old in zip(bits, np.roll(bits, 1))])
    durations = np.diff(np.append(times, times[0] + PERIOD_BITS * UI))
    mean_level = float(np.sum(final * durations) / (PERIOD_BITS * UI))
    wave = periodic_waveform(params, changes, mean_level, PERIOD_BITS)
    slope = np.gradient(wave, UI / STEPS)

    # phases from two UI before to two UI after the pulse response's upper half, on the waveform's grid. An open eye
    # needs its cursor to be the pulse's largest sample, so its centre lies there however late a lossy line's step
    # reaches its middle; only the right alignment of bits and samples opens an eye, so the best phase is the centre
    first, last = pulse_span(params)
    offsets = np.arange(first - SEARCH_UI * STEPS, last + SEARCH_UI * STEPS + 1)
    index = (np.arange(PERIOD_BITS)[:, None] * STEPS + offsets[None, :]) % len(wave)
    folded, slopes = wave[index], slope[index]
    ones = bits == 1
    opening = folded[ones].min(axis=0) - folded[~ones].max(axis=0)
    height, centre, width = eye_opening(opening, 1 / STEPS)

    signs = np.where(ones, 1.0, -1.0)[:, None]
    rates = np.array([error_rate(signs[:, 0] * folded[:, column], slopes[:, column], noise, jitter)
                      for column in range(len(offsets))])
    return Bathtub(offsets * UI / STEPS, opening, rates, centre, height, width)


def eye_and_centre(params, k, fingers=None):
    """The eye, and its centre in seconds after a bit's nominal launch."""
    tub = bathtub(params, k, fingers)
    phases, opening, centre, height = tub.phases_s, tub.opening_v, tub.centre, tub.height_v

    # the worst case lies inside the PRBS eye, so its phases are those of the open eye and two either side; a closed
    # eye takes its best phase and two either side, as far as the phases searched go
    left, right = centre, centre
    if height > 0:
        while opening[left - 1] > 0:
            left -= 1
        while opening[right + 1] > 0:
            right += 1
    inner = slice(max(left - 2, 0), right + 3)
    distortion = peak_distortion(params, _fingers(params, fingers), k, phases[inner])
    pd_height, _, pd_width = eye_opening(distortion, 1 / STEPS)
    return Eye(height, tub.width_ui, pd_height, pd_width, float(tub.ber_log10.min())), phases[centre]


def best_k(params, fingers=None):
    """The FFE code with the highest superposition eye (the wider eye on a tie). A closed eye counts by its height,
    at most zero, so where every eye is closed the least closed one is taken."""
    found = {k: eye(params, k, fingers) for k in FFE_CODES}
    return max(FFE_CODES, key=lambda k: (round(found[k].height_v, 9), round(found[k].width_ui, 6), -k))


def far_end_samples(params, drive, fingers=None):
    """Far-end differential voltage at each line bit's eye centre for a sequence of normalised leg levels.

    drive[0] is the first line bit of a half word (mux4 window 0); the line rests at drive[0]'s level before it.
    A bit's main bit is the sign of its drive; its whole level change takes the main segments' timing, at the opening
    of its window where the main bit is one and the closing of the window before where it is zero. Where a main bit
    of one follows another through a window gap, the whole level falls to that of the opposite drive for the gap,
    which is exact at k = 0 and deeper than the main segments alone take it otherwise. Transitions older than the
    computed step response count at the dc response.
    """
    drive = np.asarray(drive, float)
    if drive.ndim != 1 or len(drive) < 1:
        raise ModelError("the drive sequence is empty or not a list of levels")
    fingers = _fingers(params, fingers)
    if not math.isfinite(params.centre_s):
        raise ModelError("the parameters hold no eye centre")
    levels = driver.levels_of(params, fingers, drive)
    changes = np.diff(levels, prepend=levels[0])
    main = (drive > 0).astype(int)
    single = np.zeros(len(drive), int)
    single[2:] = main[1:-1] != main[:-2]
    held = np.zeros(len(drive), bool)
    held[1:] = (main[1:] == 1) & (main[:-1] == 1)
    depth = driver.levels_of(params, fingers, -drive) - levels
    step = step_response(params)
    span = len(step) // STEPS
    before = int(math.ceil(params.centre_s / UI)) + 2
    slot = np.arange(-before, span)
    samples = np.full(len(drive), levels[0] * params.far_dc)
    index = np.arange(len(drive))
    gaps = window_gaps(params)

    def add(moved, edge, path_bit, run):
        nonlocal samples
        if not moved.any():
            return
        delay = slot * UI + params.centre_s - edge - shift(params, 0, path_bit, run)
        kernel = step_at(params, delay) - params.far_dc
        full = fftconvolve(moved, kernel)[before:before + len(drive)]
        reached = np.cumsum(np.concatenate([moved, np.zeros(before)]))[before:before + len(drive)]
        samples = samples + full + params.far_dc * reached

    for window in range(WINDOWS):
        here = index % WINDOWS == window
        edges = (params.window_fall[(window - 1) % WINDOWS], params.window_rise[window])
        for new in (0, 1):
            for run in (0, 1):
                add(np.where(here & (main == new) & (single == run), changes, 0.0), edges[new], new, run)
        if gaps[window] > 0:
            for run in (0, 1):
                add(np.where(here & held & (single == run), depth, 0.0), edges[0], 0, run)
                add(np.where(here & held & (single == run), -depth, 0.0), edges[1], 0, run)
    return samples
