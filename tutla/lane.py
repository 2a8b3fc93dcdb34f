"""PRBS7 through the transistor lane and the channel: the deck, its run and the measurement at the far-end pad."""

import os
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tutla import channel, measure, spice, stimulus, vectors
from tutla_model.netlist import scaled, subcircuit

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel/channel.sp"
TOP = ROOT / "spice/tutla_tx.sp"
UI = stimulus.UI
HALF_WORD = stimulus.CK2_PERIOD
START = 200e-12
WARMUP_BITS = 16
MAX_STEP = 2e-12
PHASES = 16
TIE = 0.02
ROOM_UI = 3
STOP_SLACK = 0.1e-12
# with uic the first point written can lie a few fs after zero
START_SLACK = 1e-12
# serialiser and driver latency (about 0.8 ns at tt) and the last bit's fold
TAIL = 1e-9


class Counts(NamedTuple):
    """Bits compared and errors among them; driven = warmup + bits + in_flight. latency_s runs from the ck2 edge at
    the sources that launches the first half word to the far-end eye centre of its first line bit."""
    bits: int
    errors: int
    driven: int
    warmup: int
    in_flight: int
    latency_s: float


@dataclass
class LaneRun:
    found: Counts
    eye: measure.Eye
    centre: float
    times: np.ndarray
    volts: np.ndarray
    stop: float
    sent: np.ndarray = None

    def __iter__(self):
        return iter((self.found, self.eye, self.centre, self.times, self.volts))


def corner_vdd(name):
    return float(os.environ.get("SIGNOFF_VDD") or spice.corners()[name]["vdd"])


def paired_top(cells, top, k):
    """tutla_tx with its 16 driver segments written as two instances, 16 - k copies on the main stream and k on the
    post stream, each copy count on every device line. Exact while the segments share their inputs and carry no
    mismatch, as in the lane; it costs about half the time of the 16 instances."""
    lines = subcircuit(top, "tutla_tx")
    segments = {int(match[1]): line for line in lines if (match := re.match(r"xseg(\d+)\s", line, re.I))}
    if sorted(segments) != list(range(16)) or any(line.split()[-1] != "segment" for line in segments.values()):
        raise spice.SpiceError("tutla_tx does not hold exactly the segments xseg0 to xseg15")
    if not 0 <= k <= 8:
        raise spice.SpiceError(f"de-emphasis code {k} is outside 0 to 8")
    body = [line for line in lines[1:-1] if line not in segments.values()]
    # post_sel15 always selects main, post_sel0 selects post once k > 0
    groups = [("main", 16 - k, segments[15]), ("post", k, segments[0])]
    out = [scaled(cells, "segment", count, f"segment_{name}{count}") for name, count, _ in groups if count]
    instances = [f"xseg_{name} {' '.join(line.split()[1:-1])} segment_{name}{count}" for name, count, line in groups if count]
    head = re.sub(r"(?i)^\.subckt\s+tutla_tx\b", ".subckt tutla_tx_paired", lines[0])
    return "".join(out) + "\n".join([head, *body, *instances, ".ends tutla_tx_paired"]) + "\n"


def lane_deck(streams, vdd, fingers, k, stop, arrival, behavioural=False, line="channel", paired=False):
    """The deck of one lane run. post_sel0 .. post_sel(k-1) take the post stream. With paired, the slice is
    tutla_tx_paired from paired.spice in the run folder."""
    lines = ["* tutla lane, PRBS7 at 16 Gb/s", ".include header.spice", ".include cells.spice", ".include parts.spice",
             *[".include paired.spice"] * paired, *stimulus.supplies()]
    if behavioural:
        # debugging stand-in: an ideal 50 ohm driver of the line bits, no IP blocks, idle as the slice (main and post 0)
        level = vdd * k / 16
        points = [(0.0, level)]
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
        # a paired pin drives the select of every copy, so its tie is as strong as all of theirs
        copies = {0: k, 15: 16 - k} if paired else {}
        for segment in range(16):
            lines += stimulus.static(f"post_sel{segment}", int(segment < k), vdd, copies.get(segment, 1) or 1)
        lines += stimulus.bus("trim", 7, fingers, vdd)
        lines += stimulus.bus("cmp_trim", 7, 64, vdd)
        for name in stimulus.CONTROLS:
            lines += stimulus.static(name, 0, vdd)
        lines.append(stimulus.instance() + "_paired" * paired)
    lines += [f"xchannel padp padn farp farn {line}",
              f".tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e} uic",
              ".control", "run", "wrdata lane_far.txt v(farp)-v(farn)", "wrdata lane_near.txt v(padp)-v(padn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wave(path, stop):
    """A written waveform, which must reach the stop time of its run; ngspice can end early and still exit 0."""
    try:
        rows = np.array(spice.read_table(path))
    except (OSError, ValueError, spice.SpiceError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 2:
        raise measure.MeasureError(f"{path} does not hold one waveform")
    times, volts = rows[:, 0], rows[:, 1]
    if not 0 <= times[0] <= START_SLACK:
        raise measure.MeasureError(f"{path} starts at {times[0]:.6g} s, not at zero")
    if times[-1] < stop - STOP_SLACK:
        raise measure.MeasureError(f"{path} ends at {times[-1]:.6g} s, before the stop time {stop:.6g} s: "
                                   "the run ended early")
    keep = np.concatenate([[True], np.diff(times) > 0])
    return times[keep], volts[keep]


def line_delay(name="channel", path=CHANNEL):
    """Delay of a line subcircuit: its T lines in series plus the slowest of its subcircuits, taken from the netlist."""
    circuits, current = {}, None
    for line in spice_lines(Path(path)):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = circuits.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(words)

    def delay(circuit, depth=0):
        if circuit not in circuits:
            raise measure.MeasureError(f"no subcircuit {circuit} in {path}")
        if depth > 16:
            raise measure.MeasureError(f"subcircuit {circuit} nests too deep in {path}")
        total, inner = 0.0, [0.0]
        for words in circuits[circuit]:
            if words[0].startswith("t"):
                found = [word.split("=", 1)[1] for word in words if word.startswith("td=")]
                if len(found) != 1:
                    raise measure.MeasureError(f"T line {words[0]} in {path} has no single td")
                try:
                    total += channel.spice_number(found[0])
                except channel.ChannelError as error:
                    raise measure.MeasureError(f"T line {words[0]} in {path}: {error}") from None
            elif words[0].startswith("x"):
                inner.append(delay([word for word in words if "=" not in word][-1], depth + 1))
        return total + max(inner)

    return delay(name.lower())


def spice_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    if not path.exists():
        raise measure.MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def stop_time(half_words, arrival, delay):
    """The last half word leaves the sources, crosses the serialiser, the driver and the line, and is folded whole."""
    return START + arrival + half_words * HALF_WORD + delay + TAIL


def fold_eye(times, volts, values, counted, middle):
    """The fold starts half a UI before the middle, moved until the whole eye lies inside it."""
    eyes = []
    for shift in range(-PHASES // 4, PHASES // 4 + 1):
        starts = middle - UI / 2 + shift / PHASES * UI + counted * UI
        try:
            eye = measure.eye_opening(times, volts, UI, values, starts)
        except measure.MeasureError:
            continue
        eyes.append((eye.height, eye.width, -abs(shift), eye, starts[0]))
    if not eyes:
        raise measure.MeasureError("no fold of the far-end pad holds the whole eye")
    *_, eye, start = max(eyes)
    return eye, start - counted[0] * UI + eye.centre * UI


def measure_lane(times, volts, bits, warmup=WARMUP_BITS):
    """Latency, sampling instant, error count and eye of the far-end pad, over exactly the bits counted.

    Sent bits 0 to warmup-1 are not counted, nor the last bits whose far-end UI, with room to move the sampling
    instant, is not whole inside the waveform. Of the instants a sixteenth of a UI apart within one UI of the
    aligned one, those with the fewest errors whose worst sample lies farthest on the right side of zero are
    taken, and the eye is folded about the middle of their run. The errors are counted at the eye's centre.
    """
    sent = np.asarray(bits)
    latency = measure.find_latency(times, volts, sent, UI, PHASES)
    room = ROOM_UI * UI
    end = int(np.floor((times[-1] - room - latency.first) / UI)) + 1
    end = min(end, len(sent))
    if latency.first + warmup * UI - room < times[0]:
        raise measure.MeasureError("the first counted bit lies too close to the start of the waveform")
    if end - warmup < measure.MINIMUM_COMPARED:
        raise measure.MeasureError(f"only {max(end - warmup, 0)} bits reach the far end whole, "
                                   f"at least {measure.MINIMUM_COMPARED} needed")
    counted = np.arange(warmup, end)
    values = sent[counted]
    symbols = 2 * values - 1
    upright = latency.polarity * np.asarray(volts, float)

    # instants within one UI of the aligned one, with the inverted line turned upright
    found = {}
    for step in range(-PHASES, PHASES + 1):
        samples = measure.sample_waveform(times, upright, UI, latency.first + step / PHASES * UI + counted[0] * UI,
                                          len(counted))
        found[step] = (int(np.count_nonzero((samples > 0) != (values == 1))), float(np.min(samples * symbols)))
    best = min(found, key=lambda step: (found[step][0], -found[step][1]))
    errors, margin = found[best]

    def ties(step):
        return step in found and found[step][0] == errors and found[step][1] >= margin - TIE * abs(margin)

    first, last = best, best
    while ties(first - 1):
        first -= 1
    while ties(last + 1):
        last += 1
    middle = latency.first + (first + last) / 2 / PHASES * UI
    eye, centre = fold_eye(times, upright, values, counted, middle)
    if abs(centre - latency.first) > UI:
        raise measure.MeasureError(f"the eye centre lies {(centre - latency.first) / UI:.2f} UI from the aligned bit")

    # count at the centre, in the line's own polarity
    samples = measure.sample_waveform(times, volts, UI, centre + counted[0] * UI, len(counted))
    errors = int(np.count_nonzero((samples > 0) != (values == 1)))
    if latency.polarity < 0:
        eye = measure.eye_opening(times, volts, UI, values, centre - UI / 2 + counted * UI)
    counts = Counts(len(counted), errors, len(sent), warmup, len(sent) - end, centre - START)
    return counts, eye, centre


def plot_eye(times, volts, centre, path, title, found=None):
    """Two UI about the eye centre for every counted bit; without the counts, for every bit after the warm-up."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4))
    warmup = WARMUP_BITS if found is None else found.warmup
    end = None if found is None else found.warmup + found.bits
    index = warmup
    while (end is None or index < end) and centre + (index + 1) * UI <= times[-1]:
        start = centre + (index - 1) * UI
        window = (times >= start) & (times <= start + 2 * UI)
        axes.plot((times[window] - start) / UI, volts[window] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
        index += 1
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("far-end differential (mV)")
    axes.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def opening_about_centre(run, phases=128, span=1.5):
    """Opening (V) of the far-end eye against sampling phase, in UI from the eye centre (span / 2 either side), over
    the bits the run counted; the eye centre is the phase of its largest opening."""
    counted = np.arange(run.found.warmup, run.found.warmup + run.found.bits)
    if run.sent is None or len(run.sent) < counted[-1] + 1:
        raise measure.MeasureError("the run does not hold the bits it counted")
    grid, opening = measure.opening_by_phase(run.times, run.volts, UI, run.sent[counted],
                                             run.centre - span / 2 * UI + counted * UI, phases, span)
    return grid - span / 2, opening


def plot_bathtub(path, model, lane, title, floor=-40):
    """Two panels side by side: the model's estimated error rate against sampling phase (log10, drawn down to floor)
    with its 1e-12 width, and the transistor eye's opening against phase beside the model's.

    model is (phases in UI from its centre, log10 rates, opening in V, noise V, jitter s, width at 1e-12 in UI);
    lane is (phases in UI from its centre, opening in V, bits counted, width in UI)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    phases, rates, model_opening, noise, jitter, width = model
    lane_phases, lane_opening, bits, lane_width = lane
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 4))
    left.plot(phases, np.maximum(rates, floor), color="tab:blue")
    left.axhline(-12, color="tab:red", linewidth=0.8, linestyle="--")
    left.set_ylim(floor, 0.5)
    left.set_xlim(-0.75, 0.75)
    left.set_xlabel("sampling phase from the eye centre (UI)")
    left.set_ylabel("log10 estimated error rate (drawn down to 1e%d)" % floor)
    left.set_title(f"model: {noise * 1e3:g} mV rms noise, {jitter * 1e12:g} ps rms jitter; "
                   f"{width:.3f} UI at 1e-12", fontsize=8)
    left.grid(alpha=0.3)
    right.plot(lane_phases, lane_opening * 1e3, color="tab:green", label=f"schematic, {bits} bits")
    right.plot(phases, model_opening * 1e3, color="tab:blue", linestyle="--", label="model, superposition")
    right.axhline(0, color="black", linewidth=0.6)
    right.set_xlim(-0.75, 0.75)
    bottom = min(0.0, float(np.min(lane_opening)) * 1e3)
    right.set_ylim(max(bottom, -60), None)
    right.set_xlabel("sampling phase from the eye centre (UI)")
    right.set_ylabel("eye opening (mV)")
    right.set_title(f"transistor eye: opens over {lane_width:.3f} UI", fontsize=8)
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    figure.suptitle("\n".join(textwrap.wrap(title, 130)), fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def prbs_run(folder, vdd, fingers, k, bits, arrival, behavioural=False, line="channel", paired=False):
    """One PRBS7 run of the lane deck, measured at the far-end pad. bits are driven, rounded up to whole words.

    The result unpacks as (found, eye, centre, times, volts); centre is the far-end eye centre of the first line bit.
    """
    folder = Path(folder)
    streams = vectors.lane_streams((bits + 15) // 16, folder / "vectors")
    stop = stop_time(len(streams.ser_main), arrival, line_delay(line))
    if paired:
        (folder / "paired.spice").write_text(paired_top((folder / "cells.spice").read_text(), TOP.read_text(), k))
    (folder / "lane.sp").write_text(lane_deck(streams, vdd, fingers, k, stop, arrival, behavioural, line, paired))
    for name in ("lane_far.txt", "lane_near.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(folder / "lane.sp", folder)
    times, volts = read_wave(folder / "lane_far.txt", stop)
    found, eye, centre = measure_lane(times, volts, streams.main_bits)
    return LaneRun(found, eye, centre, times, volts, stop, np.asarray(streams.main_bits))
