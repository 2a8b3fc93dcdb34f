#!/usr/bin/env python3
"""The crossed command bench: the driver's impedance after calibration at the four crossings of the specification's
ranges, on the nominal model, with the comparator's trim step and cover, the detectors' droop and the trim decode's
in-band step from the same block runs."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import tutla_model  # noqa: E402
from tutla import cost, crossed, logicsim, spice, trimcode, trimtable  # noqa: E402
from tutla_model import blocks, driver  # noqa: E402
from tutla_model.frontend import ZERO  # noqa: E402

SEGMENTS = driver.SEGMENTS
# the model's best k at every locked corner; the calibration-only block set has no eye to pick k with
K = 5
STATES = (("aligned", "high"), ("aligned", "low"), ("deemph", "high"), ("deemph", "low"))
CASES = (("no_residue", 0), ("residue_up", 1), ("residue_down", -1))
SOURCE_OHM = 50.0

LINE_DECK = """\
* crossed: near-end dc resistance a leg of the matched line, from a source behind 50 ohm a leg
.include header.spice
.include parts.spice
vp sp 0 dc 1
vn sn 0 dc -1
rp sp np {source}
rn sn nn {source}
xline np nn fp fn channel
.control
op
let near_dc = v(np) - v(nn)
print near_dc
rusage
.endc
.end
"""


class BenchError(Exception):
    pass


# the matched line at dc

def line_dc_ohm(log, source=SOURCE_OHM):
    """The line's dc resistance a leg from the near-end voltage that the line deck prints (2 V open circuit)."""
    found = spice.values(log)
    if "near_dc" not in found:
        raise BenchError("the line deck printed no near_dc")
    near = found["near_dc"]
    if not 0 < near < 2:
        raise BenchError(f"near-end dc voltage {near!r} V lies outside 0 to 2 V")
    return source * near / (2 - near)


def measure_line(folder, header, netlist):
    folder = spice.prepare(folder, header_file=header, netlist_file=netlist)
    (folder / "line_dc.sp").write_text(LINE_DECK.format(source=SOURCE_OHM))
    return line_dc_ohm(spice.run(folder / "line_dc.sp", folder))


# leg impedance

def pulling_up(state, level, k=K):
    """Segments of pad P's leg that pull up in a settled state; pad N's leg has the rest pulling up."""
    if state == "aligned":
        return SEGMENTS if level == "high" else 0
    if state == "deemph":
        return SEGMENTS - k if level == "high" else k
    raise BenchError(f"no driver state {state} {level}")


def check_curves(params):
    volts = np.asarray(params.pad_volts, float)
    for name in ("pull_up", "pull_down"):
        curves = np.asarray(getattr(params, name), float)
        if curves.ndim != 2 or curves.shape[1] != len(volts) or not np.all(np.isfinite(curves)):
            raise BenchError(f"the model's {name} curves are garbled")
    if volts.ndim != 1 or len(volts) < 4 or not np.all(np.isfinite(volts)) or np.any(np.diff(volts) <= 0):
        raise BenchError("the model's pad voltages are garbled")


def impedances(params, fingers, ohm, k=K):
    """Pad P's leg at both levels, aligned and de-emphasised; the model's N leg is its mirror image."""
    check_curves(params)
    return {f"{state}_{level}": driver.leg_slope(params, fingers, pulling_up(state, level, k), ohm)
            for state, level in STATES}


def extremes(values):
    values = list(values)
    if not values:
        raise BenchError("no impedance was measured")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("an impedance is not a finite number")
    return min(values), max(values)


# residue of the offset null

def trim_step(trip, cmp_trim):
    """The comparator's trim step across which the offset null turned: its trip at cmp_trim - 1 less at cmp_trim."""
    trip = np.asarray(trip, float)
    if trip.shape != (logicsim.TABLE_SHAPE[2],) or not np.all(np.isfinite(trip)):
        raise BenchError(f"the comparator's trip table is garbled (shape {trip.shape})")
    if not 1 <= cmp_trim < len(trip):
        raise BenchError(f"the offset null ended at cmp_trim {cmp_trim}, which has no step below it")
    step = float(trip[cmp_trim - 1] - trip[cmp_trim])
    if step <= 0:
        raise BenchError(f"the trip point does not fall from cmp_trim {cmp_trim - 1} to {cmp_trim}")
    return step


def planted(clean, shifted):
    """The chopper phases of the shifted table with the zero state of the clean one. An offset in every state would
    move the null by a step and leave no residue, so the residue goes into the two phases only."""
    clean, shifted = logicsim.check_table(clean), logicsim.check_table(shifted)
    table = shifted.copy()
    table[:, ZERO, :] = clean[:, ZERO, :]
    return table


# the front end's own rows from the same block runs

def two_codes(params, code, line):
    """Pad swing (V) gained from code - 1 to code + 1 of the decode, on the line."""
    table = params.trim_table
    if not 1 <= code < len(table) - 1:
        raise BenchError(f"the loaded code {code} has no neighbour on both sides")
    low, high = (tutla_model.pad_swing(params, int(table[neighbour]), line) for neighbour in (code - 1, code + 1))
    if not high > low:
        raise BenchError(f"the pad swing does not rise from code {code - 1} to {code + 1}")
    return high - low


def comparator_rows(params, code, line):
    """The comparator's largest trim step between neighbouring measured codes, referred to the pad, in driver codes
    at the loaded code, whether every measured step falls, and the cover."""
    step, upper = blocks.largest_step(params.trip)
    monotonic = all(fall > 0 for fall in blocks.measured_steps(params.trip).values())
    gain = float(params.detector_gain[0])
    if not (math.isfinite(gain) and gain > 0):
        raise BenchError(f"detector gain {gain!r}")
    two = two_codes(params, code, line)
    return {"cmp_step_max_mv": step * 1e3, "cmp_step_max_code": upper, "cmp_step_pad_mv": step / gain * 1e3,
            "two_codes_mv": two * 1e3, "cmp_step_pad_codes": 2 * step / gain / two, "cmp_monotonic": int(monotonic),
            "cover_mv": min(params.trip[0], -params.trip[-1]) * 1e3}


def droop(params):
    """The larger of the two detectors' droops over a step, each detector's own, and vcm's move over the step."""
    found = np.asarray(params.notes.get("droop_mv", ()), float)
    vcm = params.notes.get("droop_vcm_mv")
    if found.shape != (2,) or not np.all(np.isfinite(found)) or not isinstance(vcm, float) or not math.isfinite(vcm):
        raise BenchError(f"the model's detector droop is missing or garbled ({found.tolist()}, vcm {vcm!r})")
    return {"droop_mv": float(np.max(np.abs(found))), "droop_a_mv": float(found[0]), "droop_b_mv": float(found[1]),
            "droop_vcm_mv": vcm}


def band_step(params, ohm):
    """The largest step (ohm) between neighbouring codes of the decode that touches the 45 to 55 ohm band, with
    each code's leg the mean of its aligned high and low slopes into the line."""
    check_curves(params)
    curve = [np.mean([driver.leg_slope(params, int(fingers), pulling, ohm) for pulling in (SEGMENTS, 0)])
             for fingers in params.trim_table]
    figures = trimtable.table_figures(curve, range(len(curve)))
    if not figures["monotonic"]:
        raise BenchError("the leg impedance does not fall with every code of the decode")
    if not math.isfinite(figures["step_band"]):
        raise BenchError(f"no step of the decode touches {trimtable.BAND[0]:g} to {trimtable.BAND[1]:g} ohm")
    return figures["step_band"]


# one crossing

def calibration(folder, table):
    """The RTL's loaded code on a decision table, which must be the protocol's read off the same table."""
    code, fingers, result = logicsim.data_code(folder, table)
    if result.violation_count:
        raise BenchError(f"{result.violation_count} sequencing violations: {'; '.join(result.violations[:3])}")
    outcome = logicsim.protocol(table)
    got = (result.cmp_trim, result.code0, result.code1, code)
    want = (outcome.cmp_trim, outcome.code0, outcome.code1, outcome.trim)
    if outcome.flag != "cal_done" or got != want:
        raise BenchError(f"the RTL ends at cmp_trim, code0, code1, trim {got}; the protocol gives {outcome}")
    return code, fingers, result


def run_crossing(name, folder, netlist):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(crossed.header(name))
    base = crossed.setting(name)["base"]

    params = tutla_model.measure_blocks(folder / "blocks", str(header), netlist, base, jobs=1, calibration_only=True,
                                        droop=True)
    params.save(folder / "model_parameters.json")
    ohm = measure_line(folder / "line", header, netlist)
    matched = tutla_model.Line.matched()

    clean = tutla_model.decision_table(params, matched)
    code, fingers, result = calibration(folder / "logic_no_residue", clean)
    step = trim_step(params.trip, result.cmp_trim)
    found = {"line_dc_ohm": ohm, "cmp_trim": result.cmp_trim, "cmp_step_mv": step * 1e3,
             "cmp_step_pad_mv": step / float(params.detector_gain[0]) * 1e3}
    runs = {"no_residue": (code, fingers, result)}
    for case, sign in CASES[1:]:
        table = planted(clean, tutla_model.decision_table(params, matched, extra_offset_v=sign * step))
        runs[case] = calibration(folder / f"logic_{case}", table)
        if runs[case][2].cmp_trim != result.cmp_trim:
            raise BenchError(f"the offset null moved from cmp_trim {result.cmp_trim} to {runs[case][2].cmp_trim} "
                             f"with the residue planted ({case})")

    every = []
    for case, (code, fingers, result) in runs.items():
        found[f"code_{case}"] = code
        found[f"code0_{case}"] = result.code0
        found[f"code1_{case}"] = result.code1
        slopes = impedances(params, fingers, ohm)
        every += list(slopes.values())
        if case == "no_residue":
            found |= {f"zout_{key}_ohm": value for key, value in slopes.items()}
    found["zout_min_ohm"], found["zout_max_ohm"] = extremes(every)
    found |= comparator_rows(params, runs["no_residue"][0], matched)
    found |= droop(params)
    found["trim_step_band_ohm"] = band_step(params, ohm)
    return found


def attempt(name, folder, netlist):
    try:
        return run_crossing(name, folder, netlist), None
    except (spice.SpiceError, tutla_model.ModelError, logicsim.LogicSimError, trimcode.TrimCodeError,
            trimtable.TrimError, crossed.CrossedError, BenchError, OSError) as error:
        return None, f"{type(error).__name__}: {error}"


ORDER = ("zout_min_ohm", "zout_max_ohm", "cmp_step_pad_codes", "cmp_monotonic", "cover_mv", "droop_mv",
         "trim_step_band_ohm", "code_no_residue", "code_residue_up", "code_residue_down", "cmp_step_mv",
         "cmp_step_max_mv", "cmp_step_max_code", "cmp_step_pad_mv", "two_codes_mv", "zout_aligned_high_ohm",
         "zout_aligned_low_ohm", "zout_deemph_high_ohm", "zout_deemph_low_ohm")


def lines(name, found):
    prefix = name.replace("-", "_")
    names = [*ORDER, *(key for key in found if key not in ORDER)]
    return [f"{prefix}_{key} = {found[key]}" if isinstance(found[key], (int, np.integer))
            else f"{prefix}_{key} = {found[key]:.3f}" for key in names]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1, help="crossings side by side, one ngspice run each (1 or 2)")
    parser.add_argument("--crossing", action="append", choices=list(crossed.CROSSINGS),
                        help="one crossing (repeatable); every crossing by default")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 2))
    names = args.crossing or list(crossed.CROSSINGS)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/crossed_bench")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text(spice.leaf_netlist())
    netlist = str(netlist)

    # read once before the threads start, since every calibration needs it
    trimcode.table()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda name: attempt(name, folder / name, netlist), names))

    failed = []
    for name, (found, failure) in zip(names, results):
        if failure:
            failed.append(name)
            print(f"crossed: {name}: {failure}", file=sys.stderr)
            continue
        for line in lines(name, found):
            print(line)
    cost.show()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
