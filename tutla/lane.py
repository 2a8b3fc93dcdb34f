"""PRBS7 through the transistor lane and the channel: the deck, its run and the measurement at the far-end pad."""

import os

import numpy as np

from tutla import measure, spice, stimulus, vectors

UI = stimulus.UI
HALF_WORD = stimulus.CK2_PERIOD
START = 200e-12
LATENCY_GUESS = 9.6e-9
SKIP_BITS = 16
LAGS = range(-48, 49)
MAX_STEP = 2e-12
PHASES = 16
TIE = 0.02


def corner_vdd(name):
    return float(os.environ.get("SIGNOFF_VDD") or spice.corners()[name]["vdd"])


def lane_deck(streams, vdd, fingers, k, stop, arrival, behavioural=False):
    """The deck of one lane run. post_sel0 .. post_sel(k-1) take the post stream."""
    lines = ["* tutla lane, PRBS7 at 16 Gb/s", ".include header.spice", ".include cells.spice", ".include parts.spice",
             *stimulus.supplies()]
    if behavioural:
        # debugging stand-in: an ideal 50 ohm driver of the line bits, no IP blocks
        points, level = [(0.0, vdd / 2)], vdd / 2
        for index, (main, post) in enumerate(zip(streams.main_bits, streams.post_bits)):
            time = START + arrival + 0.45e-9 + index * UI
            target = vdd * ((16 - k) * main + k * (1 - post)) / 16
            points += [(time, level), (time + 15e-12, target)]
            level = target
        wave = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
        lines += [f"vp padp_src 0 pwl({wave})", "ep padn_src 0 vdd padp_src 1", "rp padp_src padp 50", "rn padn_src padn 50"]
    else:
        for index in range(8):
            main = [(START + arrival + cycle * HALF_WORD, (value >> index) & 1) for cycle, value in enumerate(streams.ser_main)]
            post = [(START + arrival + cycle * HALF_WORD, (value >> index) & 1) for cycle, value in enumerate(streams.ser_post)]
            lines += stimulus.driven(f"ser_main{index}", main, vdd)
            lines += stimulus.driven(f"ser_post{index}", post, vdd)
        lines += stimulus.clocks(vdd, stop, start=START)
        for segment in range(16):
            lines += stimulus.static(f"post_sel{segment}", int(segment < k), vdd)
        lines += stimulus.bus("trim", 7, fingers, vdd)
        lines += stimulus.bus("cmp_trim", 6, 32, vdd)
        for name in stimulus.CONTROLS:
            lines += stimulus.static(name, 0, vdd)
        lines.append(stimulus.instance())
    lines += ["xchannel padp padn farp farn channel",
              f".tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e} uic",
              ".control", "run", "wrdata lane_far.txt v(farp)-v(farn)", "wrdata lane_near.txt v(padp)-v(padn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    rows = np.array(spice.read_table(path))
    times, volts = rows[:, 0], rows[:, 1]
    keep = np.concatenate([[True], np.diff(times) > 0])
    return times[keep], volts[keep]


def measure_lane(times, volts, bits, first_arrival):
    """Sampling phase by alignment at 16 phases of a UI, then the eye about the sent bits and the error count at its centre.

    Of the phases with the fewest errors, those whose worst sample lies farthest on the right side of zero are
    taken, and the bit starts half a UI before their middle put the crossings at the edges of the fold.
    """
    found = {}
    for step in range(PHASES):
        phase = first_arrival + step / PHASES * UI
        try:
            samples = measure.sample_waveform(times, volts, UI, phase)
            result = measure.align_bits(bits, samples, SKIP_BITS, LAGS)
        except measure.MeasureError:
            continue
        sent = np.array(bits[SKIP_BITS - min(result.lag, 0):len(samples) - result.lag])
        received = samples[SKIP_BITS - min(result.lag, 0) + result.lag:][:len(sent)]
        margin = np.min(np.where(sent == 1, received, -received))
        found[result.lag * PHASES + step] = (result.errors, margin)
    if not found:
        raise measure.MeasureError("no sampling phase aligns the far-end pad with the sent bits")

    # the middle of the run of neighbouring positions (sixteenths of a UI) that tie with the best
    best = min(found, key=lambda position: (found[position][0], -found[position][1]))
    errors, margin = found[best]

    def ties(position):
        return position in found and found[position][0] == errors and found[position][1] >= margin - TIE * abs(margin)

    first, last = best, best
    while ties(first - 1) and best - first < PHASES:
        first -= 1
    while ties(last + 1) and last - best < PHASES:
        last += 1
    middle = (first + last) / 2
    lag = int(middle // PHASES)
    phase = first_arrival + (middle - lag * PHASES) / PHASES * UI
    end = min(len(bits), int((times[-1] - phase) / UI) - lag - 1)
    counted = range(SKIP_BITS - min(lag, 0) + 1, end - 1)
    values = [bits[index] for index in counted]

    # the fold starts half a UI before that middle, moved until the whole eye lies inside it
    eyes = []
    for shift in range(-PHASES // 4, PHASES // 4 + 1):
        starts = phase - UI / 2 + shift / PHASES * UI + (np.array(counted) + lag) * UI
        try:
            eye = measure.eye_opening(times, volts, UI, values, starts)
        except measure.MeasureError:
            continue
        eyes.append((eye.height, eye.width, -abs(shift), eye, starts[0]))
    if not eyes:
        raise measure.MeasureError("no fold of the far-end pad holds the whole eye")
    *_, eye, start = max(eyes)
    centre = start - (counted[0] + lag) * UI + eye.centre * UI
    samples = measure.sample_waveform(times, volts, UI, centre)
    final = measure.align_bits(bits, samples, SKIP_BITS, LAGS)
    return final, eye, centre


def plot_eye(times, volts, centre, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    start = centre - 1.5 * UI
    while start + 2 * UI < times[0] + 12e-9:
        start += UI
    while start + 2 * UI <= times[-1]:
        window = (times >= start) & (times <= start + 2 * UI)
        axes.plot((times[window] - start) / UI, volts[window] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
        start += UI
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def prbs_run(folder, vdd, fingers, k, bits, arrival, behavioural=False):
    """One PRBS7 run of the lane deck, measured at the far-end pad."""
    streams = vectors.lane_streams((bits + 15) // 16, folder / "vectors")
    stop = START + arrival + len(streams.ser_main) * HALF_WORD + 0.3e-9
    (folder / "lane.sp").write_text(lane_deck(streams, vdd, fingers, k, stop, arrival, behavioural))
    spice.run(folder / "lane.sp", folder)
    times, volts = read_wave(folder / "lane_far.txt")
    found, eye, centre = measure_lane(times, volts, streams.main_bits, START + arrival + LATENCY_GUESS - 20 * UI)
    return found, eye, centre, times, volts
