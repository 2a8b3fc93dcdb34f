#!/usr/bin/env python3
"""Output impedance after calibration at one corner over the mismatch seeds, on transistors.

Every seed gets its own copy of each of the 16 segments, the replica, refdiv, the chopper, both detectors and the
StrongARM, with delvtrand drawn for every FinFET (tutla/mismatch.py, sigma 15 mV, seeds 1 to 16). The seed's block
benches give its model, the sequencer RTL calibrates on that model on a matched line, and the leg impedance is
measured on the seed's segments at the code the RTL loaded: dV/dI at the settled dc level into the channel, for
pad P and pad N, at both data levels, with all 16 segments aligned and with the corner's best k on post.
"""

import argparse
import csv
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import tutla_model  # noqa: E402
from tutla import logicsim, mismatch, spice, trimcode  # noqa: E402
from tutla_model import blocks  # noqa: E402
from tutla_model import seed as seeds  # noqa: E402

INJECT_A = 200e-6
# the link from pad P to the line runs 1 mohm times exp(open): matched at 0, open (10 Gohm) at 30
OPEN_STEPS = (0, 10, 20, 30)
STATES = (("aligned", "high"), ("aligned", "low"), ("deemph", "high"), ("deemph", "low"))
LEGS = ("p", "n")


class BenchError(Exception):
    pass


def state_name(state, level):
    return f"{state}_{level}"


def zout_deck(seed, vdd, fingers, k, state, level):
    """The seed's 16 segments at one finger code in one state into the channel. Each state runs on its own: one
    operating point of the four states together took ten times as long as the four apart."""
    cells = seeds.names(seed)["segments"]
    name = state_name(state, level)
    trims = " ".join(f"trim{bit}" for bit in range(7))
    data = "one" if level == "high" else "zero"
    lines = [f"* zcal zout: seed {seed}, finger code {fingers}, {state} {level}, k = {k}, dc into the matched channel",
             ".include header.spice", ".include cells.spice", ".include parts.spice", ".include seed_cells.spice",
             "vdd vdd 0 {vdd}", "vone one 0 {vdd}", "vzero zero 0 0",
             "vinject inject 0 0", "vopen open 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * ((fingers >> bit) & 1):.6f}" for bit in range(7)]
    for index, cell in enumerate(cells):
        select = "one" if state == "deemph" and index < k else "zero"
        lines.append(f"x{index} {data} {data} {select} {trims} pad_p pad_n vdd 0 {cell}")
    for leg in LEGS:
        lines += [f"binj_{leg} 0 pad_{leg} i=v(inject)", f"vsense_{leg} pad_{leg} meter_{leg} 0"]
    # opening pad P's link opens the loop through the far end's centre tap, so both legs show their open level
    lines += ["blink meter_p line_p i=(v(meter_p)-v(line_p))/(1e-3*exp(v(open)))",
              "xline line_p meter_n far_p far_n channel"]
    columns = ["v(open)"] + [f"{kind}_{leg}" for leg in LEGS for kind in ("volts", "amps")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vinject {-INJECT_A:.6e} {INJECT_A * 1.25:.6e} {INJECT_A:.6e} vopen {OPEN_STEPS[0]} "
              f"{OPEN_STEPS[-1]} {OPEN_STEPS[1] - OPEN_STEPS[0]}"]
    for leg in LEGS:
        lines += [f"let volts_{leg} = v(pad_{leg})", f"let amps_{leg} = i(vsense_{leg}) - v(inject)"]
    lines += [f"wrdata zout_{name}.txt " + " ".join(columns), "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["v-sweep", *columns]


def read_zout(path, names):
    """Per leg: the settled level, the leg current out of the pad, dV/dI and the ratio to the open level."""
    rows = blocks.read_rows(path, names)
    inject = np.array([-INJECT_A, 0.0, INJECT_A])
    if rows.shape[0] != len(inject) * len(OPEN_STEPS):
        raise BenchError(f"{path} holds {rows.shape[0]} rows, expected {len(inject) * len(OPEN_STEPS)}")
    table = rows.reshape(len(OPEN_STEPS), len(inject), -1)
    if not (np.allclose(table[:, :, 0], inject[None, :], rtol=0, atol=1e-9)
            and np.allclose(table[:, :, 1], np.array(OPEN_STEPS)[:, None], rtol=0, atol=1e-6)):
        raise BenchError(f"{path} does not sweep the injection inside the link steps")
    found = {}
    for leg in LEGS:
        volts = table[:, :, names.index(f"volts_{leg}")]
        amps = table[:, :, names.index(f"amps_{leg}")]
        found[leg] = leg_impedance(volts[0], amps[0], volts[-1, 1])
    return found


def leg_impedance(volts, amps, open_volts):
    """dV/dI of a leg from its pad voltage and current out of the pad at three injections (the middle one the
    settled point), and V/I: the drop from the open-circuit level over the current."""
    volts, amps = np.asarray(volts, float), np.asarray(amps, float)
    if volts.shape != (3,) or amps.shape != (3,) or not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise BenchError("a leg needs three finite points")
    change = amps[2] - amps[0]
    if change == 0 or not np.isfinite(open_volts):
        raise BenchError("the leg current does not move with the injection")
    slope = -(volts[2] - volts[0]) / change
    if amps[1] == 0:
        raise BenchError("the leg carries no current at its settled level")
    ratio = (open_volts - volts[1]) / amps[1]
    if not (slope > 0 and ratio > 0):
        raise BenchError(f"leg impedance of {slope:.3f} ohm (slope) and {ratio:.3f} ohm (ratio) is not positive")
    return {"volts": float(volts[1]), "amps": float(amps[1]), "slope_ohm": float(slope), "ratio_ohm": float(ratio)}


def extremes(rows):
    """Lowest and highest dV/dI over every seed, state, level and leg, and where each lies."""
    values = [(impedance["slope_ohm"], row["seed"], key) for row in rows for key, impedance in row["zout"].items()]
    if not values:
        raise BenchError("no impedance was measured")
    return min(values), max(values)


def good_seeds(rows):
    """Seeds that ended with cal_done, no flag and no sequencing violation."""
    return [row["seed"] for row in rows if row["cal_done"] and not row["cal_timeout"] and not row["cal_range"]
            and row["violations"] == 0]


def write_table(path, rows):
    keys = [(*pair, leg) for pair in STATES for leg in LEGS]
    head = ["seed", "cpu_s", "cmp_trim", "code0", "code1", "loaded", "fingers", "flags", "window"]
    head += [f"{'_'.join(key)}_{kind}" for key in keys for kind in ("volts", "slope_ohm", "ratio_ohm")]
    with open(path, "w", newline="") as out:
        out.write("# generated by benches/zcal.py; leg impedance after calibration, dV/dI (slope) and V/I (ratio)\n")
        writer = csv.writer(out)
        writer.writerow(head)
        for row in rows:
            flags = "+".join(name for name in ("cal_done", "cal_timeout", "cal_range") if row[name]) or "none"
            line = [row["seed"], f"{row['cpu_s']:.0f}", row["cmp_trim"], row["code0"], row["code1"], row["loaded"],
                    row["fingers"], flags, f"{row['window'][0]}-{row['window'][1]}"]
            for key in keys:
                impedance = row["zout"][key]
                line += [f"{impedance['volts']:.5f}", f"{impedance['slope_ohm']:.3f}", f"{impedance['ratio_ohm']:.3f}"]
            writer.writerow(line)


def cpu_now():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def run_seed(folder, nominal_path, seed, k):
    """One seed from start to end in its own folder (a worker process, so that its CPU time can be counted)."""
    started = cpu_now()
    folder = Path(folder)
    nominal = tutla_model.Parameters.load(nominal_path)
    cells = (folder / "cells.spice").read_text()
    text, drawn = mismatch.netlist(cells, mismatch.slice_plan(seed), seed)
    (folder / "delvtrand.txt").write_text("".join(f"{copy} {device} {value:.6e}\n" for copy, values in drawn.items()
                                                  for device, value in values.items()))
    params = seeds.measure_seed(folder, nominal, seed, text)

    # the RTL on the seed's model; the protocol read off the same table must agree with it
    table = tutla_model.decision_table(params, tutla_model.Line.matched())
    result = logicsim.calibrate(folder / "logic", table)
    outcome = logicsim.protocol(table)
    flags = [flag for flag, value in result.flags.items() if value]
    got = (flags, result.cmp_trim, result.code0, result.code1)
    if got != ([outcome.flag], outcome.cmp_trim, outcome.code0, outcome.code1) or (
            outcome.trim is not None and result.trim != outcome.trim):
        raise BenchError(f"seed {seed}: the RTL ends at {got}, trim {result.trim}; the protocol gives {outcome}")
    fingers = trimcode.fingers(result.trim)
    if result.fingers != fingers:
        raise BenchError(f"seed {seed}: the RTL drives finger code {result.fingers} at code {result.trim}")
    if result.cal_done:
        seeds.check_measured(params, result.code0, result.code1)

    zout = {}
    for state, level in STATES:
        text, names = zout_deck(seed, nominal.vdd, fingers, k, state, level)
        name = state_name(state, level)
        seeds.run_stepped(folder, f"zout_{name}", text)
        for leg, impedance in read_zout(folder / f"zout_{name}.txt", names).items():
            zout[(state, level, leg)] = impedance
    return dict(seed=seed, cmp_trim=result.cmp_trim, code0=result.code0, code1=result.code1, loaded=result.trim,
                fingers=fingers, cal_done=result.cal_done, cal_timeout=result.cal_timeout, cal_range=result.cal_range,
                violations=result.violation_count, window=params.notes["window"], zout=zout,
                detector_offset_mv=(params.detector_offset * 1e3).tolist(),
                trip_mid_mv=float(params.trip[blocks.MID_TRIM] * 1e3),
                cpu_s=cpu_now() - started)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=2, help="seeds side by side, one ngspice thread each (1 to 3)")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(mismatch.SEEDS))
    parser.add_argument("--set", action="append", default=[], help="name=value corner parameter override, cwire=0.3e-15 for doubled wire loads")
    args = parser.parse_args(argv)
    jobs = max(1, min(args.jobs, 3))
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs" / f"zcal_{args.corner}")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    spice.prepare(folder, args.corner, header, netlist, spice.corner_overrides(args.set))
    begun = time.time()

    # the nominal corner: best k, the line in the track window and the trim decode, which no mismatch changes
    nominal = tutla_model.measure_blocks(folder / "nominal", str(folder / "header.spice"), str(folder / "cells.spice"),
                                         args.corner, jobs=min(jobs, 2))
    if "best_k" not in nominal.notes:
        raise BenchError(f"the nominal model gives no best k: {nominal.notes.get('launch_failure')}")
    k = int(nominal.notes["best_k"])
    nominal_path = folder / "nominal_parameters.json"
    nominal.save(nominal_path)

    places = []
    for seed in args.seeds:
        place = folder / f"seed{seed}"
        spice.prepare(place, args.corner, str(folder / "header.spice"), str(folder / "cells.spice"))
        places.append(place)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(run_seed, places, [nominal_path] * len(places), args.seeds, [k] * len(places)))

    write_table(folder / "zcal_seeds.csv", rows)
    (low, low_seed, low_key), (high, high_seed, high_key) = extremes(rows)
    for row in rows:
        slopes = [impedance["slope_ohm"] for impedance in row["zout"].values()]
        print(f"seed{row['seed']}_code = {row['loaded']}")
        print(f"seed{row['seed']}_zout_min_ohm = {min(slopes):.3f}")
        print(f"seed{row['seed']}_zout_max_ohm = {max(slopes):.3f}")
        print(f"seed{row['seed']}_cpu_seconds = {row['cpu_s']:.0f}")
    print(f"best_k = {k}")
    print(f"zout_min_ohm = {low:.3f}")
    print(f"lowest at seed {low_seed}, {' '.join(low_key)}")
    print(f"zout_max_ohm = {high:.3f}")
    print(f"highest at seed {high_seed}, {' '.join(high_key)}")
    print(f"seeds = {len(good_seeds(rows))}")
    print(f"wall_seconds = {time.time() - begun:.0f}")
    print(f"cpu_seconds = {cpu_now():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, tutla_model.ModelError, logicsim.LogicSimError, trimcode.TrimCodeError,
            mismatch.MismatchError, BenchError, OSError) as error:
        print(f"zcal: {error}", file=sys.stderr)
        sys.exit(1)
