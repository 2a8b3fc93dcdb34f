#!/usr/bin/env python3
"""The calibration front end on transistors at one corner, against the model that the logic calibrates on."""

import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from tutla import calibration, cost, spice, trimcode  # noqa: E402
from tutla.calibration import PHASE0, PHASE1  # noqa: E402

FLIP = 5e-3
BISECTIONS = 5
AGREEMENT = 1.7e-3
STATE = {PHASE0: 0, PHASE1: 1}


def run_model(folder, header, netlist, corner, jobs):
    """The model at this corner, the logic's calibration on its decision table, and what the model says."""
    import tutla_model
    from tutla import logicsim
    from tutla_model import driver
    from tutla_model.line import Line, resistance

    params = tutla_model.measure_blocks(folder / "model", header, netlist, corner, jobs=min(jobs, 2),
                                        calibration_only=True)
    line = Line.matched()
    result = logicsim.calibrate(folder / "logic", tutla_model.decision_table(params, line))
    if not result.cal_done or result.cal_timeout or result.cal_range:
        raise calibration.FrontEndError(f"the logic ends its calibration on the model without a code: {result}")
    averaged = (result.code0 + result.code1) // 2
    if not 0 <= averaged < calibration.CODES - 1:
        raise calibration.FrontEndError(f"averaged code {averaged} has no upper neighbour")

    def threshold(cmp_trim, state):
        return tutla_model.threshold(params, trimcode.fingers(averaged), STATE[state], cmp_trim)

    # the threshold search runs at whichever trim code either side of the null's change lies nearer balance,
    # so that the null's residue (up to one trim step) cannot carry a phase beyond 5 mV
    candidates = [code for code in (result.cmp_trim - 1, result.cmp_trim) if 0 <= code < calibration.CMP_CODES]
    test_trim = min(candidates, key=lambda code: max(abs(threshold(code, PHASE0)), abs(threshold(code, PHASE1))))
    said = {(code, state): tutla_model.decision(params, line, trimcode.fingers(code), STATE[state], result.cmp_trim)
            for code in (averaged, averaged + 1) for state in (PHASE0, PHASE1)}
    excess = {code: tutla_model.pad_swing(params, trimcode.fingers(code), line)
              - tutla_model.reference_swing(params, trimcode.fingers(code)) for code in (averaged, averaged + 1)}

    # the slope of pad P's swing against the load's conductance at the averaged code, to steer the first loads
    def swing(ohm):
        high, _ = driver.loop(params, trimcode.fingers(averaged), driver.SEGMENTS, 0, ohm)
        low, _ = driver.loop(params, trimcode.fingers(averaged), 0, driver.SEGMENTS, ohm)
        return high - low

    ohm = resistance(params, line)
    slope = (swing(ohm + 1) - swing(ohm - 1)) / (1 / (ohm + 1) - 1 / (ohm - 1))
    return dict(line_ohm=ohm, code0=result.code0, code1=result.code1, averaged=averaged, cmp_trim=result.cmp_trim,
                test_trim=test_trim, thresholds={state: threshold(test_trim, state) for state in (PHASE0, PHASE1)},
                said=said, excess=excess, slope=slope)


def summary(model, flips, brackets, straddle, open_line):
    """The figures: flips, thresholds against the model's, the decisions at the averaged code and its neighbour, and
    the open line. brackets hold the last (not above, above) pair of each phase, or None where it did not flip."""
    code = model["averaged"]
    figures = {"line_ohm": model["line_ohm"], "code0": model["code0"], "code1": model["code1"], "averaged_code": code,
               "cmp_trim": model["cmp_trim"], "cmp_trim_test": model["test_trim"],
               "flips_phase0": flips[PHASE0], "flips_phase1": flips[PHASE1]}
    for state in (PHASE0, PHASE1):
        figures[f"model_threshold_{state}_mv"] = model["thresholds"][state] * 1e3
    if all(brackets.get(state) for state in (PHASE0, PHASE1)):
        thresholds = {state: (below.delta + over.delta) / 2 for state, (below, over) in brackets.items()}
        mean = sum(thresholds.values()) / 2
        model_mean = sum(model["thresholds"].values()) / 2
        for state in (PHASE0, PHASE1):
            figures[f"threshold_{state}_mv"] = thresholds[state] * 1e3
        figures["threshold_bracket_mv"] = max(over.delta - below.delta for below, over in brackets.values()) * 1e3
        figures["threshold_mean_mv"] = mean * 1e3
        figures["model_threshold_mean_mv"] = model_mean * 1e3
        figures["threshold_error_mv"] = (mean - model_mean) * 1e3
        figures["threshold_ok"] = int(abs(mean - model_mean) < AGREEMENT)

    # the pad swing less the reference swing lies below zero at the averaged code and above at its neighbour, on
    # transistors as in the model, and every decision there is the model's
    excess = {at: sum(straddle[(at, state)].delta for state in (PHASE0, PHASE1)) / 2 for at in (code, code + 1)}
    for at, suffix in ((code, "code"), (code + 1, "upper")):
        figures[f"excess_{suffix}_mv"] = excess[at] * 1e3
        figures[f"model_excess_{suffix}_mv"] = model["excess"][at] * 1e3
        for state in (PHASE0, PHASE1):
            figures[f"decision_{suffix}_{state}"] = straddle[(at, state)].cmp_out
            figures[f"model_decision_{suffix}_{state}"] = model["said"][(at, state)]
    agree = all(decision.cmp_out == model["said"][key] for key, decision in straddle.items())
    crossing = excess[code] < 0 < excess[code + 1] and model["excess"][code] < 0 < model["excess"][code + 1]
    figures["straddle_ok"] = int(agree and crossing)
    figures["open_line_above"] = int(len(open_line) == 2 and all(decision.above for decision in open_line))
    return figures


def gains(decisions):
    """Slope of the comparator's input (detector A less B) against pad P's swing excess in each phase, over the
    threshold search; a trim step referred to the pad is the step divided by it."""
    found = {}
    for state, sign in ((PHASE0, 1), (PHASE1, -1)):
        points = [(decision.delta, decision.swing_a - decision.swing_b) for decision in decisions
                  if decision.chop_state == state]
        if len({round(delta, 6) for delta, _ in points}) >= 2:
            found[f"gain_{state}"] = sign * float(np.polyfit(*zip(*points), 1)[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side (at most 3)")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 3))
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs" / f"frontend_{args.corner}")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    spice.prepare(folder, args.corner, header, netlist)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[args.corner]["vdd"])

    model = run_model(folder, header and Path(header), netlist and Path(netlist), args.corner, jobs)
    code, cmp_trim, test_trim = model["averaged"], model["cmp_trim"], model["test_trim"]
    fingers = trimcode.fingers(code)
    shutil.rmtree(folder / "front", ignore_errors=True)
    (folder / "front").mkdir()
    for part in ("header.spice", "cells.spice", "parts.spice"):
        (folder / "front" / part).write_bytes((folder / part).read_bytes())
    front = calibration.FrontEnd(folder / "front", vdd, (ROOT / "spice/tutla_tx.sp").read_text(), jobs)

    # the averaged code and its upper neighbour on the matched line, at the logic's cmp_trim, and an open line
    keys = [(at, state) for at in (code, code + 1) for state in (PHASE0, PHASE1)]
    runs = [(f"straddle_{state}_code{at}", trimcode.fingers(at), state, cmp_trim, model["line_ohm"]) for at, state in keys]
    runs += [(f"open_{state}", trimcode.fingers(0), state, cmp_trim, math.inf) for state in (PHASE0, PHASE1)]
    found = front.many(runs)

    # 5 mV either side of the reference in both phases, the load steered from the matched line's run
    searched = []

    def decide(state, delta, name):
        decision = front.at_excess(f"{name}_{state}", fingers, state, test_trim, delta, model["slope"])
        searched.append(decision)
        return decision

    ends = [(state, sign) for state in (PHASE0, PHASE1) for sign in (1, -1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        flip = dict(zip(ends, pool.map(lambda end: decide(end[0], end[1] * FLIP, "flip"), ends)))
    flips = {state: int(flip[(state, 1)].above and not flip[(state, -1)].above) for state in (PHASE0, PHASE1)}

    # thresholds, both phases side by side
    def search(state):
        if not flips[state]:
            return None
        return calibration.bisect(lambda delta: decide(state, delta, "bisect"), -FLIP, FLIP, BISECTIONS,
                                  flip[(state, -1)], flip[(state, 1)])

    with ThreadPoolExecutor(max_workers=min(jobs, 2)) as pool:
        brackets = dict(zip((PHASE0, PHASE1), pool.map(search, (PHASE0, PHASE1))))

    figures = summary(model, flips, brackets, dict(zip(keys, found[:4])), found[4:])
    figures["flip_excess_mv"] = min(abs(decision.delta) for decision in flip.values()) * 1e3
    figures |= gains(searched)
    figures["decisions"] = front.runs
    figures["retries"] = front.retries
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    cost.show()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:  # a failed run of ngspice, Icarus or the model, or a garbled result
        print(f"frontend: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
