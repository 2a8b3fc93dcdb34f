#!/usr/bin/env python3
"""The logic RTL under Icarus with its loops closed around the model.

The model's blocks are measured at tt, ss and ff from the cells netlist, and Icarus reads the model's comparator
decisions for each line from a table. The wake cases send the RTL's own half words through the model's channel to
the far-end pad, so only tt runs the launch and the far channel; ss and ff run the calibration-only block set. Every
calibration case runs at the default CAL_CONFIG timing except the wake cases, whose calibration only sets the codes
that must be kept through idle, and the offset-null cases, whose decisions from the table do not depend on the step's
length. These run with a 64 word clock half period and one settle period.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import tutla_model  # noqa: E402
from tutla import cost, logicsim, spice, trimcode  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LAUNCH_CORNERS = ("tt",)
FRACTIONS = (0.1, 0.9)
OFFSETS = [2, -1, 1, -2]
PREVIOUS = 9
COMPARATOR_OFFSET_V = 0.130
# the trial code that each bit of the offset null decides, one near the middle of the range for each bit weight
NULL_TRIALS = {64: 63, 32: 95, 16: 47, 8: 71, 4: 59, 2: 65, 1: 62}
PLACEMENT = 0.02
# refdiv's ratio puts the comparator's balance half a code above the code to load, since the mean is rounded down
HALF_CODE = 0.5
SHORT = {"half_period": 64, "settle_periods": 1}
RESET_SOURCES = ["tests/rtl/tb_reset.sv", *logicsim.SOURCES]
RESET_FIGURE = re.compile(r"^reset_unknown_outputs = (\d+)$", re.M)
RESET_SAMPLES = re.compile(r"^reset_samples = (\d+)$", re.M)


class BenchError(Exception):
    pass


class Checks:
    def __init__(self):
        self.failed = []

    def expect(self, name, good, detail):
        if not good:
            self.failed.append(name)
            print(f"FAIL {name}: {detail}")
        return good


def measure(folder, netlist, jobs=1):
    """Block parameters at each corner, at most `jobs` corners side by side on one ngspice thread each."""
    def one(corner):
        place = folder / f"blocks_{corner}"
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(spice.header(corner))
        return tutla_model.measure_blocks(place, header=str(header), netlist=str(netlist), corner=corner, jobs=1,
                                          calibration_only=corner not in LAUNCH_CORNERS)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(CORNERS)))) as pool:
        found = dict(zip(CORNERS, pool.map(one, CORNERS)))
    return found


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / source) for source in RESET_SOURCES]
    logicsim.run_tool(["iverilog", "-g2012", "-s", "tb_reset", "-o", "tb_reset.vvp", *sources], folder, "iverilog")
    log = logicsim.run_tool(["vvp", "-n", "tb_reset.vvp"], folder, "vvp")
    figure, samples = RESET_FIGURE.findall(log), RESET_SAMPLES.findall(log)
    if len(figure) != 1 or len(samples) != 1:
        raise BenchError(f"the reset test printed {len(figure)} unknown-output counts and {len(samples)} sample counts")
    return int(figure[0]), int(samples[0])


def expected_code(nearest, offsets):
    offsets = offsets or [0, 0, 0, 0]
    return min(31, max(0, nearest + offsets[nearest // 8]))


def calibration_case(checks, name, folder, table, offsets=None, trace=False, **settings):
    """One Icarus run; the RTL must end exactly where the protocol, read off the same table, ends."""
    outcome = logicsim.protocol(table, offsets)
    result = logicsim.calibrate(folder / name, table, offset_table=offsets, previous_trim=PREVIOUS, trace=trace,
                                **settings)
    for text in result.violations:
        print(f"{name}: {text}")
    checks.expect(f"{name}_sequence", result.violation_count == 0, f"{result.violation_count} sequencing violations")
    flags = [flag for flag, value in result.flags.items() if value]
    trim = PREVIOUS if outcome.trim is None else outcome.trim
    got = (flags, result.cmp_trim, result.code0, result.code1, result.trim)
    want = ([outcome.flag], outcome.cmp_trim, outcome.code0, outcome.code1, trim)
    checks.expect(f"{name}_protocol", got == want, f"flags, cmp_trim, code0, code1, trim {got}, protocol gives {want}")
    print(f"{name}_code0 = {result.code0}")
    print(f"{name}_code1 = {result.code1}")
    print(f"{name}_trim = {result.trim}")
    print(f"{name}_cmp_trim = {result.cmp_trim}")
    print(f"{name}_word_clocks = {result.word_clocks}")
    return result


def target_code(params, line):
    """The fractional code that calibration aims at on a line: the comparator's balance less half a code."""
    return tutla_model.balance_code(params, line) - HALF_CODE


def matched_cases(checks, folder, corner, params):
    """Targets at x.1 and x.9 of a code near the corner's own on the matched line; the nearest code, plus its
    offset."""
    natural = target_code(params, tutla_model.Line.matched())
    base = min(29, max(1, math.floor(natural)))
    traced = None
    for fraction in FRACTIONS:
        target = base + fraction
        ohm = tutla_model.termination_for_crossing(params, target + HALF_CODE, balance=True)
        line = tutla_model.Line(ohm)
        placed = target_code(params, line)
        tag = f"matched_{corner}_x{round(fraction * 10)}"
        print(f"{tag}_termination_ohm = {ohm:.3f}")
        print(f"{tag}_crossing = {placed:.3f}")
        checks.expect(f"{tag}_placed", abs(placed - target) <= PLACEMENT, f"target {placed:.3f}, asked for {target:.2f}")
        nearest = math.floor(target + 0.5)
        table = tutla_model.decision_table(params, line)
        runs = [(tag, None)] + ([(f"{tag}_offset", OFFSETS)] if fraction == FRACTIONS[-1] else [])
        for name, offsets in runs:
            trace = corner == "tt" and fraction == FRACTIONS[0] and offsets is None
            result = calibration_case(checks, name, folder, table, offsets, trace=trace)
            want = expected_code(nearest, offsets)
            checks.expect(f"{name}_done", result.cal_done, f"flags {result.flags}")
            checks.expect(f"{name}_nearest", result.trim == want, f"loaded {result.trim}, nearest code plus offset is {want}")
            if trace:
                traced = (result, placed)
    return natural, traced


def fault_cases(checks, folder, params):
    tt = params["tt"]
    result = calibration_case(checks, "open_tt", folder, tutla_model.decision_table(tt, tutla_model.Line.open()))
    timeouts = int(result.cal_timeout and not result.cal_done and not result.cal_range)
    checks.expect("open_tt_timeout", timeouts == 1, f"flags {result.flags}")
    checks.expect("open_tt_kept", result.trim == PREVIOUS, f"trim {result.trim}, previous {PREVIOUS}")

    lines = [("short_tt", "tt", tutla_model.Line.short())]
    lines += [(f"ohm25_{corner}", corner, tutla_model.Line(25.0)) for corner in CORNERS]
    for name, corner, line in lines:
        result = calibration_case(checks, name, folder, tutla_model.decision_table(params[corner], line))
        checks.expect(f"{name}_range", result.cal_range and not result.cal_done, f"flags {result.flags}")
        checks.expect(f"{name}_kept", result.trim == PREVIOUS, f"trim {result.trim}, previous {PREVIOUS}")
    return timeouts


def offset_cases(checks, folder, params, naturals):
    for corner in CORNERS:
        nearest = math.floor(naturals[corner] + 0.5)
        for sign, label in ((1, "plus"), (-1, "minus")):
            name = f"offset_{label}130_{corner}"
            table = tutla_model.decision_table(params[corner], tutla_model.Line.matched(),
                                               extra_offset_v=sign * COMPARATOR_OFFSET_V)
            result = calibration_case(checks, name, folder, table)
            checks.expect(f"{name}_done", result.cal_done, f"flags {result.flags}")
            checks.expect(f"{name}_code", abs(result.trim - nearest) <= 1 and 1 <= result.trim <= 30,
                          f"loaded {result.trim}, matched target {naturals[corner]:.2f}")


def null_target(trip, null):
    """Zero-state comparator input midway between the trips at cmp_trim null - 1 and null, so that null is the
    lowest code that reads 1; null 0 and len(trip) lie one whole step beyond the ends of the range."""
    trip = np.asarray(trip, dtype=float)
    if not np.all(np.isfinite(trip)) or not np.all(np.diff(trip) < 0):
        raise BenchError("the comparator's trip does not fall at every cmp_trim step")
    if null == 0:
        return 2 * trip[0] - trip[1]
    if null == len(trip):
        return 2 * trip[-1] - trip[-2]
    if not 0 < null < len(trip):
        raise BenchError(f"no cmp_trim {null} to place the offset null at")
    return (trip[null - 1] + trip[null]) / 2


def null_cases(checks, folder, params, naturals):
    """A comparator offset that puts the null one code either side of the trial that each bit decides, and one trim
    step beyond each end of the range, where the null holds at 0 or 127 and the chopped phases judge the residue."""
    codes = logicsim.CMP_CODES
    places = []
    for index, (weight, trial) in enumerate(NULL_TRIALS.items()):
        corner = CORNERS[index % len(CORNERS)]
        places += [(f"null_bit{weight}_{corner}_code{null}", corner, null, True) for null in (trial, trial + 1)]
    for corner in CORNERS:
        places += [(f"null_beyond_{end}_{corner}", corner, null, False) for end, null in (("low", 0), ("high", codes))]

    for name, corner, null, inside in places:
        line = tutla_model.Line.matched()
        native = tutla_model.frontend.comparator_input(params[corner], params[corner].trim_table[-1], line,
                                                       tutla_model.frontend.ZERO)
        offset = null_target(params[corner].trip, null) - native
        print(f"{name}_offset_mv = {offset * 1e3:.2f}")
        table = tutla_model.decision_table(params[corner], line, extra_offset_v=offset)
        result = calibration_case(checks, name, folder, table, **SHORT)
        checks.expect(f"{name}_null", result.cmp_trim == min(null, codes - 1),
                      f"cmp_trim {result.cmp_trim}, offset placed for {min(null, codes - 1)}")
        if inside:
            checks.expect(f"{name}_done", result.cal_done, f"flags {result.flags}")
        if result.cal_done:
            nearest = math.floor(naturals[corner] + 0.5)
            checks.expect(f"{name}_code", abs(result.trim - nearest) <= 1,
                          f"loaded {result.trim}, matched target {naturals[corner]:.2f}")


def wake_case(checks, folder, params, half_rate):
    rate = "8g" if half_rate else "16g"
    name = f"wake_{rate}"
    k = tutla_model.best_k(params)
    table = tutla_model.decision_table(params, tutla_model.Line.matched())
    outcome = logicsim.protocol(table)
    result = logicsim.wake(folder / name, table, k, half_rate=half_rate, **SHORT)
    for text in result.violations:
        print(f"{name}: {text}")
    checks.expect(f"{name}_sequence", result.violation_count == 0, f"{result.violation_count} sequencing violations")
    checks.expect(f"{name}_calibrated", result.cal_done and result.trim == outcome.trim,
                  f"flags {result.flags}, trim {result.trim}, protocol gives {outcome.trim}")
    checks.expect(f"{name}_codes_kept", result.codes_kept, "trim_fingers or cmp_trim moved through data, idle and wake")
    # the far-end samples and the latency are the model's at its own code
    checks.expect(f"{name}_model_code", result.fingers == params.data_fingers,
                  f"the RTL drives fingers {result.fingers}, the model's eye centre is taken at {params.data_fingers}")
    drive = logicsim.line_drive(result.launches)
    samples = tutla_model.far_end_samples(params, drive)
    try:
        found = logicsim.wake_time(result.launches, result.release_ps, samples, params.latency_s, half_rate)
    except logicsim.LogicSimError as error:
        checks.expect(f"{name}_error_free", False, str(error))
        return
    print(f"{name}_k = {k}")
    print(f"{name}_bits = {found.bits}")
    print(f"{name}_errors_before = {found.errors_before}")
    print(f"{name}_first_word = {found.first_word}")
    print(f"wake_word_clocks_{rate} = {found.word_clocks}")


def plot_trace(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(figsize=(8, 4.5))
    for phase, colour in ((0, "tab:blue"), (1, "tab:orange")):
        steps = [(index, step) for index, step in enumerate(result.steps) if step.phase == phase]
        axes.plot([index for index, _ in steps], [step.code for _, step in steps], "o-", color=colour, markersize=3,
                  label=f"phase {phase} (code{phase} = {result.code0 if phase == 0 else result.code1})")
    axes.axhline(result.trim, color="gray", linestyle="--", label=f"loaded code {result.trim}")
    nulls = sum(step.phase == "null" for step in result.steps)
    axes.axvspan(-0.5, nulls - 0.5, color="0.9", label=f"offset null, cmp_trim {result.cmp_trim}")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel("step (2 x 256 x 4 word clocks)")
    axes.set_ylabel("trim code")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plots", action="store_true")
    parser.add_argument("--jobs", type=int, default=1, help="corners' block benches side by side (1 to 3)")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/logic")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text(spice.leaf_netlist())
    checks = Checks()

    # reset test first: it needs no model
    unknown, samples = reset_test(folder / "reset")
    print(f"reset_samples = {samples}")
    print(f"reset_unknown_outputs = {unknown}")

    params = measure(folder, netlist, args.jobs)
    for corner in LAUNCH_CORNERS:
        if math.isfinite(params[corner].latency_s):
            print(f"latency_{corner}_ns = {params[corner].latency_s * 1e9:.3f}")
        else:
            print(f"the model gives no latency at {corner}")

    naturals, traced = {}, None
    for corner in CORNERS:
        naturals[corner], trace = matched_cases(checks, folder, corner, params[corner])
        traced = traced or trace
    timeouts = fault_cases(checks, folder, params)
    offset_cases(checks, folder, params, naturals)
    null_cases(checks, folder, params, naturals)
    for half_rate in (False, True):
        wake_case(checks, folder, params["tt"], half_rate)

    print(f"open_line_timeout = {timeouts}")
    print(f"failures = {len(checks.failed)}")
    if args.plots:
        result, crossing = traced
        plot_trace(result, ROOT / "doc/plots/training_trace.png",
                   f"calibration by the RTL under Icarus on the model at tt, target at code {crossing:.2f}\n"
                   f"({' '.join(['python3 benches/logic.py', *sys.argv[1:]])})")
    cost.show()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logicsim.LogicSimError, tutla_model.ModelError, spice.SpiceError, trimcode.TrimCodeError, BenchError,
            subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
