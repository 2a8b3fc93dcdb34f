"""Eye at the far-end pad against the skew of one 4 GHz phase and the duty-cycle error of all four, on the model.

The blocks are measured once at the corner. Skewing ck4[j] moves the opening of window j and the closing of window
j + 1 by the skew; a duty-cycle error lengthens every phase's high time, so every window opens half of it earlier and
closes half of it later. The transistor check runs the launch bench and the lane with one phase late through its
own kit inverter and compares the window edges and the eye with the model's.
"""

import argparse
import dataclasses
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

import tutla_model
from tutla import lane, measure, record, spice, stimulus, vectors
from tutla_model import blocks, link
from tutla_model.parameters import WINDOWS, ModelError

ROOT = Path(__file__).resolve().parent.parent
UI = stimulus.UI
PERIOD = stimulus.CK4_PERIOD
SKEWS = np.arange(-40, 41, 1.0) * 1e-12
# at 25 % either way the windows close or each reaches the next but one
DUTY_ERRORS = np.arange(-24, 24.25, 0.5) / 100
CHECK_SKEW = 10e-12
CHECK_PHASE = 1
EDGE_AGREEMENT = 2e-12
HEIGHT_AGREEMENT_PCT = 10.0
LANE_BITS = 288
ARRIVAL = 250e-12


class MarginError(Exception):
    pass


class NoCrossing(MarginError):
    pass


def eye_limits(path=spice.LIMITS):
    """The specification's eye height (V) and width (UI) at the far-end pad."""
    specs = {spec.get("name"): spec for spec in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        height, width = specs["eye_height"], specs["eye_width"]
        if height["unit"] != "mV" or width["unit"] != "UI":
            raise KeyError("unit")
        return float(height["min"]) * 1e-3, float(width["min"])
    except (KeyError, TypeError, ValueError):
        raise MarginError(f"{path} holds no eye height in mV and width in UI") from None


def moved(params, rise, fall):
    """The parameters with the window edges moved by rise and fall; the channel's step response is kept."""
    found = dataclasses.replace(params, window_rise=params.window_rise + rise, window_fall=params.window_fall + fall,
                                notes=dict(params.notes))
    if "_step" in params.__dict__:
        found.__dict__["_step"] = params.__dict__["_step"]
    return found


def skewed(params, phase, seconds):
    """ck4[phase] late by seconds (early where negative)."""
    if not 0 <= phase < WINDOWS:
        raise MarginError(f"there is no 4 GHz phase {phase}")
    rise, fall = np.zeros(WINDOWS), np.zeros(WINDOWS)
    rise[phase] = seconds
    fall[(phase + 1) % WINDOWS] = seconds
    return moved(params, rise, fall)


def duty(params, error):
    """Every 4 GHz phase high for the fraction error of its period longer than half of it (shorter where
    negative)."""
    half = error * PERIOD / 2
    return moved(params, np.full(WINDOWS, -half), np.full(WINDOWS, half))


def crossing(values, figures, limit, direction):
    """The value, going from zero one way (direction +1 or -1), at which a figure first falls to its limit, linear
    between the points either side. The values must rise and hold zero, where the figure must lie above the limit;
    a figure that stays above it to the end of the values fails."""
    values, figures = np.asarray(values, float), np.asarray(figures, float)
    if values.ndim != 1 or values.shape != figures.shape or len(values) < 2:
        raise MarginError("a scan needs matching values and figures, at least two of each")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(figures)) and np.all(np.diff(values) > 0)):
        raise MarginError("a scan's values must rise and every figure be finite")
    if direction not in (1, -1):
        raise MarginError(f"a direction is +1 or -1, not {direction!r}")
    zero = np.nonzero(np.isclose(values, 0.0, rtol=0, atol=1e-6 * np.ptp(values)))[0]
    if len(zero) != 1:
        raise MarginError("the scan does not hold zero")
    start = int(zero[0])
    if figures[start] <= limit:
        raise MarginError(f"the figure is {figures[start]:.4g} at zero, already at or below its limit {limit:.4g}")
    order = range(start + 1, len(values)) if direction > 0 else range(start - 1, -1, -1)
    previous = start
    for index in order:
        if figures[index] <= limit:
            fraction = (figures[previous] - limit) / (figures[previous] - figures[index])
            return float(values[previous] + fraction * (values[index] - values[previous]))
        previous = index
    raise NoCrossing(f"the figure stays above {limit:.4g} out to {values[previous]:.4g}")


def scan(params, k, fingers, changed, errors):
    """Superposition and peak-distortion eye at each error (changed(params, error) gives the parameters there)."""
    rows = []
    for error in errors:
        eye = link.eye(changed(params, error), k, fingers)
        rows.append((error, eye.height_v, eye.width_ui, eye.pd_height_v, eye.pd_width_ui))
    return np.array(rows)


def margins(rows, limits):
    """The errors either side of zero at which the eye height and the eye width fall to their limits; None where a
    figure stays above its limit to the end of the scan."""
    height, width = limits
    found = {}
    for name, column, limit in (("height", 1, height), ("width", 2, width)):
        for direction in (-1, 1):
            try:
                found[(name, direction)] = crossing(rows[:, 0], rows[:, column], limit, direction)
            except NoCrossing:
                found[(name, direction)] = None
    return found


def margin_lines(found, kind, sides, scale, unit, end):
    """name = value lines of margins, the sign kept; a figure that never reaches its limit says so."""
    lines = []
    for (name, direction), value in found.items():
        label = f"{kind}_at_{name}_limit_{sides[direction > 0]}_{unit}"
        if value is None:
            lines.append(f"{label} = none, above the limit out to {direction * end * scale:+.2f}")
        else:
            lines.append(f"{label} = {value * scale:+.2f}")
    return lines


def show_scan(title, unit, scale, rows):
    print(f"# {title}")
    print(f"# {unit:>9} height_mv width_ui pd_height_mv pd_width_ui")
    for error, height, width, pd_height, pd_width in rows:
        print(f"{error * scale:11.2f} {height * 1e3:9.2f} {width:8.3f} {pd_height * 1e3:12.2f} {pd_width:11.3f}")


def plot(path, skew_rows, duty_rows, limits, phase, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    panels = ((skew_rows[:, 0] * 1e12, f"skew of ck4[{phase}] (ps, late > 0)"),
              (duty_rows[:, 0] * 100, "duty-cycle error of all four phases (%)"))
    for axis, (values, label), rows in zip(axes, panels, (skew_rows, duty_rows)):
        axis.plot(values, rows[:, 1] * 1e3, color="tab:blue", label="height")
        axis.axhline(limits[0] * 1e3, color="tab:blue", linestyle="--", linewidth=0.8)
        axis.set_xlabel(label)
        axis.set_ylabel("eye height (mV)", color="tab:blue")
        axis.set_ylim(-20, rows[:, 1].max() * 1.1e3)
        other = axis.twinx()
        other.plot(values, rows[:, 2], color="tab:red", label="width")
        other.axhline(limits[1], color="tab:red", linestyle="--", linewidth=0.8)
        other.set_ylabel("eye width (UI)", color="tab:red")
        other.set_ylim(0, 1)
        axis.grid(alpha=0.3)
    figure.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=6.5, wrap=True)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


# transistor check

def late_clock(text, phase, seconds, vdd, stop, start):
    """A deck's ck4[phase] source with every edge late by seconds; exactly one such source must be in the deck."""
    name = f"v_ck4_{phase} "
    lines = text.splitlines()
    places = [index for index, line in enumerate(lines) if line.startswith(name)]
    if len(places) != 1:
        raise MarginError(f"the deck holds {len(places)} sources {name.strip()}, not one")
    changes = stimulus.clock_changes(PERIOD, start + phase * UI + seconds, stop)
    lines[places[0]] = stimulus.driven(f"ck4_{phase}", changes, vdd)[0]
    return "\n".join(lines) + "\n"


def launch_table(folder):
    try:
        return blocks.launch_rows(folder)
    except ModelError as error:
        raise MarginError(str(error)) from None


def nearest_crossings(times, values, guesses, directions):
    """The crossing of each direction nearest its guess, within a third of a UI; none there fails."""
    found, signs = blocks.crossings(times, values)
    chosen = []
    for guess, direction in zip(guesses, directions):
        near = np.nonzero((signs == direction) & (np.abs(found - guess) < UI / 3))[0]
        if not len(near):
            raise MarginError(f"no {'rise' if direction > 0 else 'fall'} within a third of a UI of {guess:.4e} s")
        chosen.append(found[near[np.argmin(np.abs(found[near] - guess))]])
    return np.array(chosen)


def model_pad_crossings(params, indices, step=0.1e-12):
    """Crossing times of the launch bench's main pads as the model draws them: the sum of the launch edges of the
    main stream's transitions (and dips), about the bits' slots."""
    _, _, bits, _ = blocks.launch_streams()
    states = {(main, old): 2.0 * main - 1 for main in (0, 1) for old in (0, 1)}
    changes = link.transitions(params, bits, states, link.launch_times(params, len(bits)), (0, 0, 0))
    grid = np.arange(-UI, (len(bits) + 1) * UI, step)
    wave = np.full(len(grid), 2.0 * bits[0] - 1)
    for time, change in changes:
        wave += change * np.interp(grid - time, params.edge_times, params.edge, left=0.0, right=1.0)
    directions = np.where(np.array(bits)[indices] == 1, 1, -1)
    return nearest_crossings(grid, wave, np.asarray(indices) * UI, directions)


def transition_moves(nominal_folder, late_folder, phase):
    """How far each launch transition moved at the mux4 output and at the main pads between the nominal launch bench
    and one with ck4[phase] late, and whether that phase launches it (a rise into its window, a fall out of the
    next). The late run's runs of ones may dip, so its transitions are taken nearest the nominal ones."""
    nominal, late = launch_table(nominal_folder), launch_table(late_folder)
    _, _, bits, _ = blocks.launch_streams()
    found = {}
    for name, column in (("mux", 3), ("pad", 1)):
        indices, times = blocks.match_transitions(nominal[:, 0], nominal[:, column], bits, blocks.STEP_BITS[0],
                                                  "mux4 output" if column == 3 else "pad")
        directions = np.where(np.array(bits)[indices] == 1, 1, -1)
        found[name] = nearest_crossings(late[:, 0], late[:, column], times, directions) - times
    after = np.array(bits)[indices]
    windows = indices % WINDOWS
    launched = ((after == 1) & (windows == phase)) | ((after == 0) & (windows == (phase + 2) % WINDOWS))
    return indices, after, launched, found


def lane_eye(folder, corner, params, k, fingers, phase, seconds, bits=LANE_BITS, arrival=ARRIVAL):
    """The transistor lane's far-end eye at the code and k given, with ck4[phase] late by seconds."""
    folder = Path(folder)
    spice.prepare(folder, corner)
    streams = vectors.lane_streams((bits + 15) // 16, folder / "vectors")
    stop = lane.stop_time(len(streams.ser_main), arrival, lane.line_delay("channel"))
    (folder / "paired.spice").write_text(lane.paired_top((folder / "cells.spice").read_text(), lane.TOP.read_text(), k))
    text = lane.lane_deck(streams, params.vdd, fingers, k, stop, arrival, paired=True)
    (folder / "lane.sp").write_text(late_clock(text, phase, seconds, params.vdd, stop, lane.START))
    for name in ("lane_far.txt", "lane_near.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(folder / "lane.sp", folder)
    times, volts = lane.read_wave(folder / "lane_far.txt", stop)
    found, eye, _ = lane.measure_lane(times, volts, streams.main_bits)
    return found, eye


def transistor_check(folder, corner, params, k, fingers, phase=CHECK_PHASE, seconds=CHECK_SKEW):
    """The model against the transistors with ck4[phase] late: every launch transition's move, and the eye."""
    folder = Path(folder)
    late = folder / "launch_late"
    late.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "parts.spice", "model_segments.spice"):
        spice.copy(folder / "blocks" / name, late / name)
    stop = blocks.START + blocks.ARRIVAL + (len(blocks.LAUNCH_WORDS) - 1) * blocks.HALF_WORD + blocks.LAUNCH_TAIL
    text = blocks.launch_deck(params.vdd, params.launch_fingers, blocks.TOP.read_text())
    blocks.run(late, "model_launch", late_clock(text, phase, seconds, params.vdd, stop, blocks.START))
    indices, after, launched, moves = transition_moves(folder / "blocks", late, phase)
    edges = np.where(launched, seconds, 0.0)
    late_params = skewed(params, phase, seconds)
    pads = model_pad_crossings(late_params, indices) - model_pad_crossings(params, indices)

    # the window edges are checked at the mux4 output; the pads are shown beside the crossings of the model's summed
    # launch edges, whose shifts by class do not follow a bit that the skew has shortened
    print(f"# ck4[{phase}] {seconds * 1e12:g} ps late: moves of the launch transitions (ps), transistors and model")
    print("#   bit window direction mux4_output model_edge pads model_pads")
    for index, window, bit, mux, edge, pad, model in zip(indices, indices % WINDOWS, after, moves["mux"], edges,
                                                         moves["pad"], pads):
        print(f"{index:7d} {window:6d} {'rise' if bit else 'fall':>9} {mux * 1e12:11.2f} {edge * 1e12:10.2f} "
              f"{pad * 1e12:5.2f} {model * 1e12:10.2f}")
    edge_error = float(np.max(np.abs(moves["mux"] - edges)))
    pad_error = float(np.max(np.abs(moves["pad"] - pads)))
    print(f"check_edge_error_ps = {edge_error * 1e12:.2f}")
    print(f"pad_error_ps = {pad_error * 1e12:.2f}")

    skewed_eye = link.eye(late_params, k, fingers)
    found, eye = lane_eye(folder / "lane_late", corner, params, k, fingers, phase, seconds)
    if eye.height <= 0:
        raise MarginError(f"the transistor eye with ck4[{phase}] late is closed ({eye.height * 1e3:.2f} mV)")
    error = measure.model_error_pct(skewed_eye.height_v, eye.height)
    print(f"check_lane_bits = {found.bits}")
    print(f"check_lane_errors = {found.errors}")
    print(f"check_lane_eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"check_lane_eye_width_ui = {eye.width:.3f}")
    print(f"check_model_eye_height_mv = {skewed_eye.height_v * 1e3:.2f}")
    print(f"check_model_eye_width_ui = {skewed_eye.width_ui:.3f}")
    print(f"check_model_eye_error_pct = {error:.2f}")
    failures = []
    if edge_error > EDGE_AGREEMENT:
        failures.append(f"a window edge moved {edge_error * 1e12:.2f} ps from the model's move")
    if error > HEIGHT_AGREEMENT_PCT:
        failures.append(f"the model's eye height is {error:.1f} % from the transistor lane's")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--phase", type=int, default=CHECK_PHASE, help="the 4 GHz phase skewed")
    parser.add_argument("--out", default=str(ROOT / "build/runs/phase_margin"), help="run folder")
    parser.add_argument("--plot", help="PNG of the eye against skew and duty-cycle error")
    parser.add_argument("--transistor", action="store_true",
                        help=f"also run the launch bench and the lane with the phase {CHECK_SKEW * 1e12:g} ps late")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    limits = eye_limits()
    params = tutla_model.measure_blocks(folder / "blocks", corner=args.corner, jobs=1)
    if "launch_failure" in params.notes:
        raise MarginError(f"the launch bench gave no timing: {params.notes['launch_failure']}")
    params.save(folder / "model_parameters.json")
    k, fingers = params.notes["best_k"], params.data_fingers
    print(f"corner = {args.corner}")
    print(f"ffe_k = {k}")
    print(f"data_fingers = {fingers}")
    print("window_rise_ps = " + " ".join(f"{value * 1e12:.2f}" for value in params.window_rise))
    print("window_fall_ps = " + " ".join(f"{value * 1e12:.2f}" for value in params.window_fall))
    print("window_gap_ps = " + " ".join(f"{value * 1e12:.2f}" for value in link.window_gaps(params)))

    skew_rows = scan(params, k, fingers, lambda found, error: skewed(found, args.phase, error), SKEWS)
    duty_rows = scan(params, k, fingers, duty, DUTY_ERRORS)
    show_scan(f"model, skew of ck4[{args.phase}] (late > 0)", "skew_ps", 1e12, skew_rows)
    show_scan("model, duty-cycle error of all four phases (high longer > 0)", "duty_pct", 100, duty_rows)
    found = {"skew": margins(skew_rows, limits), "duty": margins(duty_rows, limits)}
    print(f"eye_height_limit_mv = {limits[0] * 1e3:g}")
    print(f"eye_width_limit_ui = {limits[1]:g}")
    print("\n".join(margin_lines(found["skew"], "skew", ("early", "late"), 1e12, "ps", SKEWS[-1])))
    print("\n".join(margin_lines(found["duty"], "duty", ("short", "long"), 100, "pct", DUTY_ERRORS[-1])))
    print("\n".join(margin_lines(found["duty"], "duty", ("short", "long"), PERIOD * 1e12, "ps", DUTY_ERRORS[-1])))
    print(f"model_cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")

    if args.plot:
        command = " ".join(["python3 -m tutla.phase_margin", *(sys.argv[1:] if argv is None else argv)])
        plot(args.plot, skew_rows, duty_rows, limits, args.phase,
             f"model (superposition eye, PRBS7, far-end pad), {args.corner}, k={k}, finger code {fingers}; "
             f"dashed: {limits[0] * 1e3:g} mV and {limits[1]:g} UI; {command}; revision {record.revision()}")

    if args.transistor:
        failures = transistor_check(folder, args.corner, params, k, fingers, args.phase)
        print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
        if failures:
            raise MarginError("; ".join(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, vectors.VectorError, ModelError, MarginError) as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        sys.exit(1)
