"""Block benches at one corner and the parameters read from them.

Every deck runs in one folder with header.spice (models, corner, vdd), cells.spice (the leaf netlists) and
parts.spice, taken from $SIGNOFF_HEADER and $SIGNOFF_NETLIST when given. Nothing is reused from an earlier run.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tutla import spice, stimulus, trimcode

from . import driver, frontend, line, link
from . import netlist as netlists
from .parameters import CMP_CODES, FINGER_CODES, WINDOWS, ModelError, Parameters

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "spice/tutla_tx.sp"

SWEEP_POINTS = 41
START = 200e-12
ARRIVAL = 250e-12
UI = stimulus.UI
HALF_WORD = stimulus.CK2_PERIOD
# the steps, then both directions into every mux4 window after a single bit and after a longer run; the last word
# only holds the line low after the last transition, so its bits need not reach the pads
LAUNCH_WORDS = [0x00, 0xF0, 0x0F, 0x00, 0xB6, 0xA9, 0x54, 0x00]
LAUNCH_TAIL = 1.0e-9
# the rising and the falling step, each after a run long enough to settle the pad
STEP_BITS = (12, 20)
LAUNCH_STEP = 2e-12
LEG_OHM = 50.0
PAD_FARAD = 200e-15
# segments on post in the launch bench, as the lane holds them at the usual best k; each group drives its own pads
# into the share of 50 ohm and 200 fF a leg that its count of the 16 segments carries
LAUNCH_POST = 5
EDGE_SPAN = (-150e-12, 400e-12)
EDGE_GRID = 0.25e-12
CHECK_K = 5
CHECK_LIMIT_V = 1e-3
DETECTOR_DELTA = 10e-3
DETECTOR_SHIFT = 10e-3
STROBE_MARGIN_V = 2e-3
# cmp_trim's low bits are binary and the top ones thermometer units of 2**CMP_BINARY_BITS codes each, as in the
# StrongARM cell, whose units carry the labels therm1, therm2 and so on; 6 is an all-binary trim, as the resistor
# trim in use is, and the tail-fraction cell kept aside (cells/strongarm_tail.sch) would take 4
CMP_BINARY_BITS = 6
MID_TRIM = 64
COMPARATOR_BRACKETS = {0: (0.06, 0.38), MID_TRIM: (-0.04, 0.04), CMP_CODES - 1: (-0.38, -0.06)}
COMPARATOR_RUNS = 7
COMPARATOR_STEP = (".tran 2p {stop} 0 0.1n", ".tran 1p {stop} 0 0.02n")
# the other codes search either side of the line through the codes found before them, to the mid code's resolution:
# a code next to one found needs less room, since only the step between them is unknown. Any search of the nominal
# set that ends at an edge starts again about that edge with twice the room and one run more, at most CARRY_MOVES
# times; a seed's searches keep their windows.
CARRY_ROOM = 5e-3
CARRY_RUNS = 4
NEIGHBOUR_ROOM = 2.5e-3
NEIGHBOUR_RUNS = 3
CARRY_MOVES = 5
SOURCE_STEPPING = ".options noopiter gminsteps=0"
# the dc sweeps start by source stepping where it converges at every finger code and gives gmin stepping's codes and
# eye in about half the time; at ss it finds no operating point at finger code 12
SOURCE_STEPPING_CORNERS = ("tt", "ff")
NEAR_NAME = re.compile(r"^v\(n(short|open|\d+(?:\.\d+)?)_p\)$")
PPDET_PORTS = ["in", "reset", "track", "high", "sample", "vcm", "en", "out", "vdd", "vss"]


def run(folder, deck, text=None, timeout=3600):
    """Run a deck of benches/ (or the given text) in the folder; its log."""
    folder = Path(folder)
    if text is None:
        source = BENCHES / f"{deck}.sp"
        if not source.exists():
            raise ModelError(f"{source} is missing")
        text = source.read_text()
    # wrdata appends under appendwrite, so a file left by an earlier run must go first
    for name in re.findall(r"^\s*wrdata\s+(\S+)", text, re.M):
        (folder / name).unlink(missing_ok=True)
    (folder / f"{deck}.sp").write_text(text)
    return spice.run(folder / f"{deck}.sp", folder, timeout)


def run_stepped(folder, deck, text=None, first=None, then=SOURCE_STEPPING, timeout=3600, retry=None):
    """run with the operating point methods of the order `first` and, only where the log says that no operating
    point was found, once more as {deck}_retry with the order `then`. An order is a line or a tuple of lines: an
    options line goes after the title, any other line (an optran line) first into the control block. None is
    ngspice's own order, gmin stepping before source stepping. retry, where given, turns the first log into the text
    of the second deck (only the points that failed, say). The logs of both runs are returned, the first before the
    second. The timeout only guards against a hang: a run that passes it fails and never selects an order."""
    folder = Path(folder)
    text = text if text is not None else (BENCHES / f"{deck}.sp").read_text()

    def with_order(deck_text, order):
        lines = deck_text.splitlines()
        order = (order,) if isinstance(order, str) else tuple(order or ())
        control = [line for line in order if not line.startswith(".")]
        lines = lines[:1] + [line for line in order if line.startswith(".")] + lines[1:]
        if control:
            starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
            if not starts:
                raise ModelError(f"{deck}: {', '.join(control)} needs a control block, and the deck has none")
            lines = lines[:starts[0] + 1] + control + lines[starts[0] + 1:]
        return "\n".join(lines) + "\n"

    try:
        return run(folder, deck, with_order(text, first), timeout)
    except spice.SpiceError as error:
        log = folder / f"{deck}.log"
        failed = log.read_text() if log.exists() else ""
        if "ran past" in str(error) or "operating point could not be simulated" not in failed:
            raise
    return failed + run(folder, f"{deck}_retry", with_order(retry(failed) if retry else text, then), timeout)


def logged(log, names):
    found = spice.values(log)
    if missing := [name for name in names if name not in found]:
        raise ModelError(f"{', '.join(missing)} missing from the ngspice log")
    return {name: found[name] for name in names}


def read_rows(path, names):
    """A wrdata file with a header of vector names and rows of numbers."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != names:
        raise ModelError(f"{path} has columns {lines[0] if lines else None}, expected {names}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path} is garbled") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise ModelError(f"{path} is garbled")
    return rows


# driver and refdiv

def sweep_dc(folder, corner):
    """The segment and refdiv sweeps, by source stepping at the corners that allow it and, should that find no
    operating point, once more in ngspice's own order."""
    if corner in SOURCE_STEPPING_CORNERS:
        return run_stepped(folder, "model_dc", first=SOURCE_STEPPING, then=None)
    return run(folder, "model_dc")


def read_dc(folder):
    rows = read_rows(Path(folder) / "model_dc.txt", ["v-sweep", "code", "padp_high", "padn_low", "supply"])
    if rows.shape[0] != FINGER_CODES * SWEEP_POINTS:
        raise ModelError(f"model_dc.txt holds {rows.shape[0]} rows, expected {FINGER_CODES * SWEEP_POINTS}")
    table = rows.reshape(FINGER_CODES, SWEEP_POINTS, -1)
    fractions = table[0, :, 0]
    if not np.allclose(table[:, :, 0], fractions) or not np.allclose(fractions, np.linspace(0, 1, SWEEP_POINTS)):
        raise ModelError("model_dc.txt does not sweep pad P from 0 to vdd")
    if not np.array_equal(table[:, :, 1], np.repeat(np.arange(FINGER_CODES), SWEEP_POINTS).reshape(FINGER_CODES, -1)):
        raise ModelError("model_dc.txt does not hold finger codes 0 to 127 in order")
    vdd = float(np.mean(table[:, :, 4]))
    # pad N ran from vdd down to 0, so its curve is reversed onto the rising grid
    return vdd, vdd * fractions, table[:, :, 2], table[:, ::-1, 3]


def read_refdiv(folder):
    rows = read_rows(Path(folder) / "model_refdiv.txt", ["v-sweep", "v(rep)", "rep_current", "v(ref)", "v(vcm)"])
    if rows.shape[0] != SWEEP_POINTS:
        raise ModelError(f"model_refdiv.txt holds {rows.shape[0]} rows, expected {SWEEP_POINTS}")
    return rows[:, 1], rows[:, 2], rows[:, 3], float(np.mean(rows[:, 4]))


# channel

def read_far(folder, log):
    rows = spice.read_table(Path(folder) / "model_channel_far.txt")
    rows = np.array(rows)
    if rows.shape[1] != 5:
        raise ModelError("model_channel_far.txt is garbled")
    values = logged(log, ["far_dc"])
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], values["far_dc"]


def read_near(folder, half_period):
    """Window resistance a leg of each simulated termination, from pad P over the source (0.5 V a leg)."""
    path = Path(folder) / "model_channel_near.txt"
    if not path.exists():
        raise ModelError(f"{path} was not written")
    header = path.read_text().splitlines()[0].split()
    names = header[1::2]
    if header[0] != "frequency" or header[1::2] != header[2::2] or not names:
        raise ModelError(f"{path} has an unexpected header")
    rows = read_rows(path, header)
    terminations, windows = [], []
    for index, name in enumerate(names):
        match = NEAR_NAME.match(name)
        if not match:
            raise ModelError(f"{path}: column {name} names no termination")
        label = match[1]
        ohm = math.inf if label == "open" else line.SHORT_OHM if label == "short" else float(label)
        ratio = line.square_wave_window(rows[:, 0], 2 * (rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index]),
                                        half_period)
        terminations.append(ohm)
        windows.append(line.window_ohm(ratio))
    order = np.argsort(terminations)
    return np.array(terminations)[order], np.array(windows)[order]


# launch

def segment_text(cells, copies):
    return "".join(netlists.scaled(cells, "segment", count, name) for name, count in copies.items())


def launch_streams(words=LAUNCH_WORDS):
    """Half words on main and post; the post line is the main line one bit later."""
    main_bits = [(word >> bit) & 1 for word in words for bit in range(8)]
    post_bits = [0] + main_bits[:-1]
    post = [sum(post_bits[8 * index + bit] << bit for bit in range(8)) for index in range(len(words))]
    return list(words), post, main_bits, post_bits


def launch_deck(vdd, fingers, top_text):
    main, post, _, _ = launch_streams()
    stop = START + ARRIVAL + (len(main) - 1) * HALF_WORD + LAUNCH_TAIL
    lines = ["* model launch: serialiser and driver, the segments on main and those on post each into their own pads",
             ".include header.spice", ".include cells.spice", ".include parts.spice", ".include model_segments.spice",
             *stimulus.supplies()]
    for index in range(8):
        lines += stimulus.driven(f"ser_main{index}", [(START + ARRIVAL + cycle * HALF_WORD, (value >> index) & 1)
                                                     for cycle, value in enumerate(main)], vdd)
        lines += stimulus.driven(f"ser_post{index}", [(START + ARRIVAL + cycle * HALF_WORD, (value >> index) & 1)
                                                     for cycle, value in enumerate(post)], vdd)
    lines += stimulus.clocks(vdd, stop, start=START)
    lines += netlists.data_path(top_text)
    lines += stimulus.bus("trim", 7, fingers, vdd)
    lines += stimulus.static("sel_main", 0, vdd) + stimulus.static("sel_post", 1, vdd)
    lines += stimulus.static("cal_en", 0, vdd)
    trims = " ".join(f"trim{bit}" for bit in range(7))
    lines += [f"xdrive_main main post sel_main {trims} main_p main_n vdd vss segment_main",
              f"xdrive_post main post sel_post {trims} post_p post_n vdd vss segment_post",
              f"xreplica main cal_en {trims} rep vdd vss replica",
              "xrefdiv rep cal_en ref vcm vdd vss refdiv",
              "vmid mid 0 {vdd/2}"]
    for pad, count in (("main_p", 16 - LAUNCH_POST), ("main_n", 16 - LAUNCH_POST), ("post_p", LAUNCH_POST),
                       ("post_n", LAUNCH_POST)):
        lines += [f"rload_{pad} {pad} mid {LEG_OHM * 16 / count:.6g}",
                  f"cload_{pad} {pad} 0 {PAD_FARAD * count / 16:.6g}"]
    lines += [f".tran 0.5p {stop:.6e} 0 {LAUNCH_STEP:.3e} uic", ".control", "run", "set wr_singlescale",
              "let pad_main = v(main_p) - v(main_n)", "let pad_post = v(post_p) - v(post_n)",
              "let mux_main = v(main) - v(vdd) / 2",
              "wrdata model_launch.txt pad_main pad_post mux_main", "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(times, values):
    """Zero crossings, linearly interpolated, with their direction (+1 rising)."""
    sign = values >= 0
    index = np.nonzero(sign[1:] != sign[:-1])[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index]), np.where(sign[index + 1], 1, -1)


def match_transitions(times, values, bits, first, place="pad"):
    """Crossing time of each transition of bits from index first on, found as the one run of crossings whose
    directions and spacing follow the bits."""
    wanted = [index for index in range(max(first, 1), len(bits)) if bits[index] != bits[index - 1]]
    directions = [1 if bits[index] else -1 for index in wanted]
    found, signs = crossings(times, values)
    for start in range(len(found) - len(wanted) + 1):
        chosen = found[start:start + len(wanted)]
        if list(signs[start:start + len(wanted)]) != directions:
            continue
        spacing = np.diff(chosen) - np.diff(wanted) * UI
        last = start + len(wanted) == len(found) or found[start + len(wanted)] - chosen[-1] > UI
        if np.all(np.abs(spacing) < UI / 3) and last:
            return np.array(wanted), chosen
    raise ModelError(f"the launched {place} waveform does not follow the sent bits: {len(wanted)} transitions sent "
                     f"from bit {first}, {len(found)} crossings at the {place}, none in the sent order and spacing")


def after_single(bits, indices):
    """Whether the run of bits before each transition index is a single bit."""
    return np.array([index >= 2 and bits[index - 1] != bits[index - 2] for index in indices])


def class_means(values, windows, bits_after, single):
    """Mean of values for each (new bit, single) class; a class without a transition fails."""
    found = np.zeros((2, 2))
    for bit in (0, 1):
        for run in (0, 1):
            chosen = (bits_after == bit) & (single == run)
            if not np.any(chosen):
                raise ModelError(f"the launch bench holds no transition to {bit} after a "
                                 f"{'single bit' if run else 'longer run'}")
            found[bit, run] = values[chosen].mean()
    return found


def window_edges(indices, relative, bits_after, single):
    """Opening and closing time of each mux4 window from the pads' transitions after a single bit, relative to their
    bits' slots.

    A rise into a bit of window j is window j opening, a fall into it window j - 1 closing. The mean of each direction
    is taken out, so the windows abut on average and the direction's delay stays with the pads' shifts; the mux4
    output, whose runs of ones do not dip, shows no gap to place between them.
    """
    rise, fall = np.zeros(WINDOWS), np.zeros(WINDOWS)
    for window in range(WINDOWS):
        for bit, edges, place in ((1, rise, window), (0, fall, (window - 1) % WINDOWS)):
            chosen = (indices % WINDOWS == window) & (bits_after == bit) & single
            if not np.any(chosen):
                raise ModelError(f"the launch bench holds no {'rise' if bit else 'fall'} into mux4 window {window} "
                                 "after a single bit")
            edges[place] = relative[chosen].mean()
    return rise - rise.mean(), fall - fall.mean()


def check_runs(times, mux, bits, indices, mux_times):
    """Refuse a run of ones that dips at the mux4 output where two of its bits meet to less than half the output's
    high level above half the supply: the windows would leave a gap that their edges cannot place."""
    origin = float(np.mean(mux_times - np.asarray(indices) * UI))
    after = times > mux_times[0]
    high = float(np.median(mux[after & (mux > 0)])) if np.any(after & (mux > 0)) else 0.0
    for bit in range(max(indices[0], 2), len(bits)):
        if not bits[bit] == bits[bit - 1] == 1:
            continue
        inside = (times > origin + (bit - 0.3) * UI) & (times < origin + (bit + 0.3) * UI)
        if not np.any(inside):
            raise ModelError(f"the launch bench holds no mux4 output about bit {bit}")
        if mux[inside].min() < high / 2:
            raise ModelError(f"a run of ones dips to {mux[inside].min() / high * 100:.0f} % of its level at the mux4 "
                             f"output into bit {bit} (window {bit % WINDOWS}): the windows leave a gap that their "
                             "edges cannot place")


def edge_of(rise, fall, indices, bits_after):
    """The window edge that launches each transition: the opening of its bit's window for a rise, the closing of the
    window before for a fall."""
    windows = np.asarray(indices) % WINDOWS
    return np.where(np.asarray(bits_after) == 1, rise[windows], fall[(windows - 1) % WINDOWS])


def launch_rows(folder):
    """The launch bench's time, pad main, pad post and mux4 output columns, with repeated time points dropped."""
    path = Path(folder) / "model_launch.txt"
    if not path.exists():
        raise ModelError(f"{path} was not written")
    try:
        rows = np.array(spice.read_table(path))
    except (spice.SpiceError, ValueError):
        raise ModelError(f"{path} is garbled") from None
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise ModelError(f"{path} has {rows.shape[-1]} columns, not time, both pads and the mux4 output")
    keep = np.concatenate([[True], np.diff(rows[:, 0]) > 0])
    return rows[keep]


def read_launch(folder, pad_time_constant):
    """Edge, mux4 window edges, transition timing classes and delay from the launch bench.

    Transitions after a single bit reach every mux4 window in both directions and give the time at which each window
    opens and closes. Every pad transition is taken relative to its window edge; the launch time is the mean of the
    rising and falling transitions after longer runs, and each path's transitions are grouped by direction and by
    whether a single bit came before, each group's mean being its shift. The mux4 output must follow the bits, and
    its runs of ones must not dip.
    """
    rows = launch_rows(folder)
    times, main, post, mux = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    _, _, main_bits, post_bits = launch_streams()
    first = STEP_BITS[0]
    indices, main_times = match_transitions(times, main, main_bits, first)
    bits_after = np.array(main_bits)[indices]
    single = after_single(main_bits, indices)
    mux_indices, mux_times = match_transitions(times, mux, main_bits, first, "mux4 output")
    check_runs(times, mux, main_bits, mux_indices, mux_times)
    rise, fall = window_edges(indices, main_times - indices * UI, bits_after, single)

    relative = main_times - indices * UI - edge_of(rise, fall, indices, bits_after)
    main_classes = class_means(relative, indices, bits_after, single)
    origin = float(main_classes[:, 0].mean())

    # the post segments drive the inverted post stream, which is the main stream one bit later through a mux4 on the
    # same clocks
    inverted = [1 - bit for bit in post_bits]
    post_indices, post_times = match_transitions(times, post, inverted, first + 1)
    post_after = np.array(post_bits)[post_indices]
    post_classes = class_means(post_times - post_indices * UI - edge_of(rise, fall, post_indices, post_after),
                               post_indices, post_after, after_single(post_bits, post_indices))
    shifts = np.array([main_classes, post_classes]) - origin

    # the edge, normalised and averaged over the steps after the long runs, each about its own class's time
    grid = np.arange(EDGE_SPAN[0], EDGE_SPAN[1] + EDGE_GRID / 2, EDGE_GRID)
    shapes = []
    for bit in STEP_BITS:
        position = np.nonzero(indices == bit)[0]
        if not len(position):
            raise ModelError(f"no transition at launch bit {bit}")
        centre = origin + bit * UI + edge_of(rise, fall, [bit], [main_bits[bit]])[0] + shifts[0, main_bits[bit], 0]
        before = np.mean(np.interp(centre + np.linspace(-250e-12, EDGE_SPAN[0], 21), times, main))
        after = np.mean(np.interp(centre + np.linspace(EDGE_SPAN[1], EDGE_SPAN[1] + 80e-12, 21), times, main))
        shapes.append((np.interp(centre + grid, times, main) - before) / (after - before))
    edge = np.mean(shapes, axis=0)
    edge[0], edge[-1] = 0.0, 1.0
    if np.any(edge < -0.1) or np.any(edge > 1.1):
        raise ModelError("the launch edge over- or undershoots by more than 10 %")
    return dict(edge_times=grid, edge=edge, window_rise=rise, window_fall=fall, edge_shifts=shifts,
                launch_delay=origin - START, pad_time_constant=pad_time_constant)


# detector pair and comparator

def check_ppdet(cells):
    lines = netlists.subcircuit(cells, "ppdet")
    ports = lines[0].split()[2:]
    if [port.lower() for port in ports] != PPDET_PORTS:
        raise ModelError(f"ppdet has ports {ports}, the detector bench needs {PPDET_PORTS}")


def read_detector(log, strobes=True):
    """Gain, common-mode sensitivity and offsets of out_A - out_B against the pad and reference levels that the
    front ends held at the ends of their track windows, and the reference's high and low level in phase 0.

    Phase 0 gives three equations in gain, common-mode sensitivity and offset; phase 1 is taken at one swing with
    phase 0's gain and sensitivity, since the chopper only swaps which detector reads the pad.
    """
    cases = ("zero", "plus0", "minus0", "shift0", "plus1")
    names = [f"{case}_{item}" for case in cases for item in ("a", "b", "pad_high", "pad_low", "ref_high", "ref_low")]
    values = logged(log, names + ["vcm_level"])
    difference, swing, common = {}, {}, {}
    for case in cases:
        difference[case] = values[f"{case}_a"] - values[f"{case}_b"]
        swing[case] = (values[f"{case}_pad_high"] - values[f"{case}_pad_low"]
                       - values[f"{case}_ref_high"] + values[f"{case}_ref_low"])
        common[case] = (values[f"{case}_pad_high"] + values[f"{case}_pad_low"]
                        - values[f"{case}_ref_high"] - values[f"{case}_ref_low"]) / 2
    phase0 = ("plus0", "minus0", "shift0")
    system = np.array([[swing[case], common[case], 1.0] for case in phase0])
    if abs(np.linalg.det(system)) < 1e-12:
        raise ModelError("the phase 0 front ends do not separate gain, common mode and offset")
    gain, sensitivity, offset0 = np.linalg.solve(system, [difference[case] for case in phase0])
    offset1 = difference["plus1"] + gain * swing["plus1"] + sensitivity * common["plus1"]
    level = float(np.mean([values[f"{case}_{side}"] for case in cases for side in "ab"]))
    found = dict(detector_gain=np.array([gain, gain]), detector_offset=np.array([offset0, offset1, difference["zero"]]),
                 detector_common_mode=float(sensitivity), detector_level=level,
                 window_ref=(values["plus0_ref_high"], values["plus0_ref_low"]))
    if not strobes:
        return found
    decisions = logged(log, [f"{case}_out" for case in cases])
    return found | dict(strobes={case: (difference[case], decisions[f"{case}_out"]) for case in cases})


HELD = ("held_a_start", "held_a_end", "held_b_start", "held_b_end", "vcm_start", "vcm_end")


def swing_droop(values):
    """The change of each detector's held swing (out - vcm) over a calibration step, A then B, and vcm's own move
    over it, in mV from levels in V; a fall is negative.

    Each output is vcm plus the held swing, and vcm recovers behind refdiv's 15 kohm and 4 pF for tens of ns after
    the track windows, so a level read against ground would count that recovery as droop."""
    if missing := [name for name in HELD if name not in values]:
        raise ModelError(f"no {', '.join(missing)} for the droop")
    if not all(math.isfinite(values[name]) for name in HELD):
        raise ModelError(f"held levels {[values[name] for name in HELD]} for the droop")
    vcm = values["vcm_end"] - values["vcm_start"]
    droop = [values[f"held_{side}_end"] - values[f"held_{side}_start"] - vcm for side in "ab"]
    return {"droop_mv": [1e3 * value for value in droop], "droop_vcm_mv": 1e3 * vcm}


def read_droop(log):
    return swing_droop(logged(log, HELD))


def check_strobes(strobes, trip, vdd, margin=STROBE_MARGIN_V):
    """The front ends' own strobes at cmp_trim 64 against the comparator's trip there, wherever the input clears it
    by the margin; the number of strobes checked."""
    checked = 0
    for case, (difference, out) in strobes.items():
        if vdd * 0.2 < out < vdd * 0.8:
            raise ModelError(f"the {case} front end's comparator output sits between the rails ({out:.3f} V)")
        if abs(difference - trip) < margin:
            continue
        if (difference > trip) != (out > vdd / 2):
            raise ModelError(f"the {case} front end decided {int(out > vdd / 2)} with {difference * 1e3:.2f} mV "
                             f"against a trip point of {trip * 1e3:.2f} mV")
        checked += 1
    return checked


def carry_codes(binary_bits=CMP_BINARY_BITS, codes=CMP_CODES):
    """Code 0, the top code, and both codes about each carry into a thermometer unit (into the top bit of a binary
    trim), where the largest steps are."""
    if binary_bits < 1 or codes < 2 or codes & (codes - 1):
        raise ModelError(f"no trim of {codes} codes with {binary_bits} binary bits")
    unit = 2 ** min(binary_bits, codes.bit_length() - 2)
    found = {0, codes - 1}
    for carry in range(unit, codes, unit):
        found |= {carry - 1, carry}
    return tuple(sorted(found))


COMPARATOR_CODES = carry_codes()


def single_comparator(text, code, instance=0):
    """The comparator deck with one of its instances only, its trim nets tied to the code's bits, so that each code
    takes the runs of its own search."""
    lines, kept = [], 0
    for line in text.splitlines():
        others = [index for index in map(int, re.findall(r"\b(?:xheld|xcmp|xload|decision)(\d+)\b", line))
                  if index != instance]
        if others:
            if re.match(r"\.ic\b", line, re.I) and re.findall(rf"\bxcmp{instance}\b", line):
                raise ModelError("the comparator bench sets the latches of several instances on one .ic line")
            continue
        words = line.split()
        if words and words[0] == f"xcmp{instance}":
            if len(words) != 15 or any(net not in ("zero", "one") for net in words[4:11]):
                raise ModelError(f"xcmp{instance} does not tie seven trim inputs to zero or one: {line}")
            words[4:11] = ["one" if (code >> bit) & 1 else "zero" for bit in range(7)]
            line = " ".join(words)
            kept += 1
        lines.append(line)
    if kept != 1:
        raise ModelError(f"the comparator bench holds {kept} instances xcmp{instance}")
    return "\n".join(lines) + "\n"


def finer_comparator(text):
    """The comparator deck with a 20 ps maximum step at 1 ps, for a decision whose strobe stopped the trapezoidal
    rule at the bench's own step (the tail-fraction cell at ff, cmp_trim 31, 111 mV)."""
    if text.count(COMPARATOR_STEP[0]) != 1:
        raise ModelError(f"the comparator bench does not hold {COMPARATOR_STEP[0]} once")
    return text.replace(COMPARATOR_STEP[0], COMPARATOR_STEP[1])


def bisect(decide, low, high, runs):
    for _ in range(runs):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


def comparator_trips(folder, level, vdd, text=None, searches=None, runs=COMPARATOR_RUNS, codes=COMPARATOR_CODES):
    """Trip point (inp - inn at which the decision turns 1) at every cmp_trim code, interpolated between the codes
    measured, each by bisection with one run of the bench a decision. text replaces the bench's deck (a seed's copy
    of the comparator). searches gives each code's window, every one searched in `runs` runs; without it codes 0, 64
    and 127 start from COMPARATOR_BRACKETS and the others about the line through those found before them."""
    text = text if text is not None else (BENCHES / "model_comparator.sp").read_text()
    codes = [int(code) for code in codes]
    if codes != sorted(set(codes)) or codes[0] != 0 or codes[-1] != CMP_CODES - 1:
        raise ModelError(f"comparator codes {codes} must rise from 0 to {CMP_CODES - 1}")
    if searches is not None and len(searches) != len(codes):
        raise ModelError(f"{len(searches)} comparator searches for {len(codes)} codes")

    def decide(code, difference):
        (Path(folder) / "model_comparator_params.spice").write_text(
            f".param level={level:.6f} diff0={difference:.6e}\n")
        deck = single_comparator(text, code)
        try:
            log = run(folder, "model_comparator", deck)
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error):
                raise
            log = run(folder, "model_comparator_finer", finer_comparator(deck))
        return logged(log, ["decision0"])["decision0"] > vdd / 2

    def fixed(code, first, last, count):
        low, high = bisect(lambda difference: decide(code, difference), first, last, count)
        if min(low - first, last - high) <= 0:
            raise ModelError(f"the comparator's trip point at cmp_trim {code} lies outside its search from {first} "
                             f"to {last} V")
        return (low + high) / 2

    found = {}
    if searches is not None:
        for code, (first, last) in zip(codes, searches):
            found[code] = fixed(code, first, last, runs)
        return np.interp(np.arange(CMP_CODES), codes, [found[code] for code in codes])

    def moving(code, first, last, count):
        start = (first + last) / 2
        for move in range(CARRY_MOVES + 1):
            low, high = bisect(lambda difference: decide(code, difference), first, last, count)
            if low > first and high < last:
                return (low + high) / 2
            if move == CARRY_MOVES:
                raise ModelError(f"the comparator's trip point at cmp_trim {code} lies beyond {first * 1e3:.1f} to "
                                 f"{last * 1e3:.1f} mV, {CARRY_MOVES} moves from {start * 1e3:.2f} mV")
            edge, room = (last if high >= last else first), last - first
            first, last, count = edge - room, edge + room, count + 1

    for code in [code for code in codes if code in COMPARATOR_BRACKETS]:
        found[code] = moving(code, *COMPARATOR_BRACKETS[code], runs)
    if not found:
        raise ModelError("no comparator code has a search of its own to start from")
    waiting = [code for code in codes if code not in found]
    while waiting:
        # the code farthest from those found, so that each guess rests on the nearest measured neighbours
        code = max(waiting, key=lambda code: (min(abs(code - known) for known in found), -code))
        waiting.remove(code)
        known = sorted(found)
        guess = float(np.interp(code, known, [found[key] for key in known]))
        room, count = (NEIGHBOUR_ROOM, NEIGHBOUR_RUNS) if {code - 1, code + 1} & set(found) else (CARRY_ROOM, CARRY_RUNS)
        found[code] = moving(code, guess - room, guess + room, count)
    return np.interp(np.arange(CMP_CODES), codes, [found[code] for code in codes])


def measured_steps(trip, codes=COMPARATOR_CODES):
    """The fall of the trip point from code - 1 to code wherever both were measured, by the upper code."""
    trip = np.asarray(trip, float)
    if trip.shape != (CMP_CODES,) or not np.all(np.isfinite(trip)):
        raise ModelError(f"the comparator's trip table is garbled (shape {trip.shape})")
    steps = {code: float(trip[code - 1] - trip[code]) for code in codes if code - 1 in codes and 1 <= code < CMP_CODES}
    if not steps:
        raise ModelError(f"no two neighbouring codes among {tuple(codes)}")
    return steps


def largest_step(trip, codes=COMPARATOR_CODES):
    """The largest step of the trip point between neighbouring measured codes, whichever way it goes, and its upper
    code; a step the wrong way moves the null's residue as much as one the right way."""
    steps = measured_steps(trip, codes)
    upper = max(steps, key=lambda code: (abs(steps[code]), -code))
    return abs(steps[upper]), upper


# the check of a de-emphasised state and of the other data state

def check_driver(folder, cells, params, fingers, k=CHECK_K):
    (Path(folder) / "model_check_segments.spice").write_text(
        segment_text(cells, {"segment_main": 16 - k, "segment_post": k, "segment_all": 16}))
    (Path(folder) / "model_check_params.spice").write_text(
        ".param " + " ".join(f"f{bit}={(fingers >> bit) & 1}" for bit in range(7)) + "\n")
    text = (BENCHES / "model_check.sp").read_text().replace(".include model_segments.spice",
                                                            ".include model_check_segments.spice")
    found = logged(run(folder, "model_check", text), ["fight", "low_padp", "low_padn"])
    fight = driver.level(params, fingers, 1, 1, k)
    low_p, low_n = driver.loop(params, fingers, 0, driver.SEGMENTS, driver.LEVEL_OHM)
    errors = {"check_deemphasis_error_mv": (fight - found["fight"]) * 1e3,
              "check_low_padp_error_mv": (low_p - found["low_padp"]) * 1e3,
              "check_low_padn_error_mv": (low_n - found["low_padn"]) * 1e3}
    if worst := [name for name, value in errors.items() if abs(value) > CHECK_LIMIT_V * 1e3]:
        raise ModelError(f"the driver levels from the V-I miss the direct run: {', '.join(worst)} "
                         f"({', '.join(f'{errors[name]:.3f} mV' for name in worst)})")
    return errors


# all blocks

def measure_blocks(folder, header=None, netlist=None, corner=None, jobs=1, calibration_only=False, droop=False,
                   comparator_codes=COMPARATOR_CODES):
    """Run the block benches in folder, at most `jobs` (1 or 2) ngspice runs at once, and read the parameters of one
    corner. header and netlist are files ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); without them the corner's header and
    the leaf netlists of build/netlist are used.

    calibration_only runs only what the calibration reads: the segment's dc sweep and refdiv, the near channel, the
    detector pair and the comparator. The parameters then have no launch (has_launch false), and the eye, best k and
    latency refuse to run on them. droop adds the detectors' droop over a step and vcm's move over it
    (notes["droop_mv"] and notes["droop_vcm_mv"]), and comparator_codes are the codes whose trip points the
    comparator bench measures."""
    folder = Path(folder)
    if header is None and corner is None:
        raise ModelError("neither a corner header nor a corner name")
    spice.prepare(folder, corner, header, netlist)
    cells = (folder / "cells.spice").read_text()
    check_ppdet(cells)
    top_text = TOP.read_text()
    table = np.array(trimcode.table())
    half_period = 256e-9
    jobs = max(1, min(int(jobs), 2))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        dc_job = pool.submit(sweep_dc, folder, corner)
        far_job = None if calibration_only else pool.submit(run, folder, "model_channel_far")
        near_job = pool.submit(run, folder, "model_channel_near")
        dc_job.result()
        vdd, pad_volts, pull_up, pull_down = read_dc(folder)
        rep_volts, rep_current, ref_volts, vcm = read_refdiv(folder)
        if far_job is not None:
            far_frequencies, far_transfer, far_dc = read_far(folder, far_job.result())
        else:
            # stand-ins that has_launch false keeps from every eye function
            far_frequencies, far_transfer, far_dc = np.zeros(1), np.zeros(1, complex), 0.0
        near_job.result()
        terminations, window_ohm = read_near(folder, half_period)

        # a first set with stand-ins for what the later benches bring, to place the launch and detector runs
        base = dict(corner=corner or "signoff", vdd=vdd, pad_volts=pad_volts, pull_up=pull_up, pull_down=pull_down,
                    rep_volts=rep_volts, rep_current=rep_current, ref_volts=ref_volts, vcm=vcm,
                    edge_times=np.array([0.0, 1e-12]), edge=np.array([0.0, 1.0]), pad_time_constant=0.0,
                    window_rise=np.zeros(4), window_fall=np.zeros(4), edge_shifts=np.zeros((2, 2, 2)),
                    launch_delay=0.0, launch_fingers=0,
                    far_frequencies=far_frequencies, far_transfer=far_transfer, far_dc=far_dc,
                    terminations=terminations, window_ohm=window_ohm, half_period=half_period,
                    detector_gain=np.ones(2), detector_common_mode=0.0, detector_offset=np.zeros(3),
                    detector_level=vcm, trip=np.zeros(CMP_CODES), trim_table=table)
        rough = Parameters(**base)
        crossing = frontend.crossing_code(rough, line.Line.matched())
        fingers = int(table[min(max(int(math.floor(crossing + 0.5)), 0), len(table) - 1)])
        rep_high, rep_low, ref_high, ref_low = driver.replica(rough, fingers)

        launch_job = None
        if not calibration_only:
            (folder / "model_segments.spice").write_text(
                segment_text(cells, {"segment_main": 16 - LAUNCH_POST, "segment_post": LAUNCH_POST}))
            launch_job = pool.submit(run, folder, "model_launch", launch_deck(vdd, fingers, top_text))
        (folder / "model_detector_params.spice").write_text(
            f".param rep_hi={rep_high:.6f} rep_lo={rep_low:.6f} ref_hi={ref_high:.6f} ref_lo={ref_low:.6f} "
            f"delta={DETECTOR_DELTA:g} shift={DETECTOR_SHIFT:g}\n")
        detector = read_detector(pool.submit(run, folder, "model_detector").result())
        held = pool.submit(run, folder, "model_droop").result() if droop else None
        window_high, window_low = detector.pop("window_ref")
        strobes = detector.pop("strobes")
        detector["reference_shift"] = np.array([window_high - ref_high, window_low - ref_low])
        trip = pool.submit(comparator_trips, folder, detector["detector_level"], vdd, codes=comparator_codes).result()
        if launch_job is not None:
            launch_job.result()

    if calibration_only:
        params = Parameters(**(base | detector | dict(trip=trip, launch_fingers=-1, has_launch=False)))
        params.notes["check"] = {"check_strobes": check_strobes(strobes, trip[MID_TRIM], vdd)}
        params.notes["launch_crossing"] = crossing
        if held is not None:
            params.notes |= read_droop(held)
        return finish(params)

    # the pads' pole: 200 fF across a leg and its 50 ohm load, whatever share of the segments drives them
    leg = (driver.slope_ohm(rough, fingers, 0.75 * vdd, True) + driver.slope_ohm(rough, fingers, 0.25 * vdd, False)) / 2
    # a data path that does not follow the bits leaves the front end's parameters good; the eye refuses to run
    try:
        launch, failure = read_launch(folder, PAD_FARAD * leg * LEG_OHM / (leg + LEG_OHM)), None
    except ModelError as error:
        launch, failure = {}, str(error)
    params = Parameters(**(base | launch | detector | dict(trip=trip, launch_fingers=fingers)))
    if failure:
        params.notes["launch_failure"] = failure
    params.notes["check"] = check_driver(folder, cells, params, fingers)
    params.notes["check"]["check_strobes"] = check_strobes(strobes, trip[MID_TRIM], vdd)
    params.notes["launch_crossing"] = crossing
    if held is not None:
        params.notes |= read_droop(held)
    return finish(params)


def finish(params):
    """The model's own calibration on a matched line, its best k and the eye centre behind the latency."""
    result = frontend.calibrate(params, line.Line.matched())
    if not result.done:
        raise ModelError(f"the model's own calibration on a matched line ends without a code: {result}")
    params.data_fingers = int(params.trim_table[result.trim])
    params.notes["calibration"] = dict(cmp_trim=result.cmp_trim, code0=result.code0, code1=result.code1,
                                       trim=result.trim)
    if not params.has_launch or "launch_failure" in params.notes:
        return params
    best = link.best_k(params)
    _, centre = link.eye_and_centre(params, best)
    params.centre_s = float(centre)
    params.latency_s = float(params.launch_delay + centre)
    params.notes["best_k"] = best
    return params
