#!/usr/bin/env python3
"""Supply energy per bit of the serialiser, its clock buffers and the driver at 16 Gb/s, with the detectors off.

The circuit is tutla_tx as the lane runs it (the 16 segments as two m-scaled instances), each group of blocks on a
supply source of its own, so that the kit-cell drivers of the bench are left out. The pads drive the near-end load of
the matched line. PRBS7 runs at the model's best k and the trim code of the model's own calibration.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import tutla_model  # noqa: E402
from tutla import cost, energy, lane, logicsim, measure, spice, stimulus, trimcode, vectors  # noqa: E402
from tutla_model.netlist import subcircuit  # noqa: E402

UI = stimulus.UI
START = lane.START
ARRIVAL = 250e-12
WARMUP_BITS = 16
PERIODS = 1
# the first bit is centred at the near pad about 0.65 ns after ser_* change, at tt
LATENCY_ROOM = 1.5e-9
ROOM_BITS = lane.ROOM_UI
MAX_STEP = lane.MAX_STEP

# near-end load of the matched line: pad and ESD capacitance and the line's impedance a leg, to a decoupled centre tap
PAD_FARAD = 200e-15
LEG_OHM = 50
TAP_FARAD = 100e-12

# the replica grounds its own input while cal_en is low, so it should draw leakage only in data mode; it is
# measured on a supply of its own and counted
GROUPS = ("serialiser", "clock", "driver", "replica")
CELL_GROUPS = {"mux2": "serialiser", "mux4": "serialiser", "clkbuf": "clock", "replica": "replica", "refdiv": "replica"}
DRIVER_CELL = re.compile(r"segment_(main|post)\d+$")
# in data mode cal_en is low and every input of these is static, so they draw leakage only; their one tie to the data
# path is the chopper's open switch on pad P
IDLE_CELLS = ("chopper", "ppdet", "strongarm")
SOURCES = {group: (f"vdd_{group}", f"vsupply_{group}") for group in GROUPS}


class BenchError(Exception):
    pass


def circuit(paired_text):
    """The instance and wire-load lines of tutla_tx_paired, at top level, with the vdd of each group renamed to the
    group's own supply. The idle detectors are left out; any other cell is an error."""
    lines = subcircuit(paired_text, "tutla_tx_paired")
    kept, nets, found = [], set(), set()
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            cell = words[-1]
            group = "driver" if DRIVER_CELL.match(cell) else CELL_GROUPS.get(cell)
            if group is None:
                if cell in IDLE_CELLS:
                    continue
                raise BenchError(f"tutla_tx holds a cell that the bench does not place in a group: {line}")
            ports = words[1:-1]
            if "vdd" not in ports:
                raise BenchError(f"instance without a vdd pin: {line}")
            kept.append(" ".join([words[0], *[SOURCES[group][0] if net == "vdd" else net for net in ports], cell]))
            nets.update(ports)
            found.add(group)
        elif kind == "c":
            if words[1] in nets or words[2] in nets:
                kept.append(line)
        else:
            raise BenchError(f"tutla_tx holds an element that the bench does not place: {line}")
    if missing := [group for group in GROUPS if group not in found]:
        raise BenchError(f"no instance of {', '.join(missing)} in tutla_tx")
    return kept


def stop_time(bits):
    return START + ARRIVAL + LATENCY_ROOM + (WARMUP_BITS + bits + energy.SHIFTS - 1 + ROOM_BITS) * UI


def energy_deck(streams, vdd, fingers, k, stop, paired_text):
    lines = ["* tutla energy, PRBS7 at 16 Gb/s, detectors off", ".include header.spice", ".include cells.spice",
             ".include parts.spice", ".include paired.spice", *stimulus.supplies()]

    # a supply source of its own for each group
    for node, source in SOURCES.values():
        lines.append(f"{source} {node} 0 pwl(0 0 100p {{vdd}})")

    # data, clocks and register bits through kit cells and ties on the bench supply
    for index in range(8):
        main = [(START + ARRIVAL + cycle * lane.HALF_WORD, (value >> index) & 1) for cycle, value in enumerate(streams.ser_main)]
        post = [(START + ARRIVAL + cycle * lane.HALF_WORD, (value >> index) & 1) for cycle, value in enumerate(streams.ser_post)]
        lines += stimulus.driven(f"ser_main{index}", main, vdd)
        lines += stimulus.driven(f"ser_post{index}", post, vdd)
    lines += stimulus.clocks(vdd, stop, start=START)
    # post_sel0 stands for the k segments on post, post_sel15 for the 16 - k on main
    for pin, bit, copies in (("post_sel0", 1, k), ("post_sel15", 0, 16 - k)):
        if copies:
            lines += stimulus.static(pin, bit, vdd, copies)
    lines += stimulus.bus("trim", 7, fingers, vdd)
    lines += stimulus.static("cal_en", 0, vdd)

    lines += circuit(paired_text)
    lines += [f"cpad_p padp 0 {PAD_FARAD:g}", f"cpad_n padn 0 {PAD_FARAD:g}",
              f"rload_p padp tap {LEG_OHM:g}", f"rload_n padn tap {LEG_OHM:g}", f"ctap tap 0 {TAP_FARAD:g}",
              # the tap starts at mid-rail, where the legs hold it, so that it does not charge through the window
              f".ic v(tap)={vdd / 2:.6g}"]
    lines += [f".tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e} uic", ".control", "run",
              "wrdata energy_near.txt v(padp)-v(padn)", "wrdata energy_tap.txt v(tap)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata energy_supplies.txt {' '.join(energy.supply_vectors(SOURCES))}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_settings(folder, header, netlist, corner):
    """Best k from the corner's block benches, and the trim and finger code that the logic loads after calibrating
    against the model on a matched line, as the lane runs."""
    params = tutla_model.measure_blocks(folder / "model", header, netlist, corner, jobs=1)
    k = tutla_model.best_k(params)
    table = tutla_model.decision_table(params, tutla_model.Line.matched())
    code, fingers, _ = logicsim.data_code(folder / "logic", table)
    return k, code, fingers


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--periods", type=int, default=PERIODS, help="PRBS7 periods in the window")
    parser.add_argument("--k", type=int, help="with --code, skip the model (debugging only)")
    parser.add_argument("--code", type=int, help="with --k, the trim code")
    parser.add_argument("--set", action="append", default=[], help="name=value corner parameter override, cwire=0.3e-15 for doubled wire loads")
    args = parser.parse_args(argv)
    if (args.k is None) != (args.code is None):
        raise BenchError("--k and --code go together")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs" / f"energy_{args.corner}")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    spice.prepare(folder, args.corner, header, netlist, spice.corner_overrides(args.set))
    vdd = lane.corner_vdd(args.corner)

    if args.k is None:
        k, code, fingers = model_settings(folder, str(folder / "header.spice"), str(folder / "cells.spice"), args.corner)
        print(f"setting: best k {k} from the model's block benches at this corner (tutla_model.best_k); trim code "
              f"{code}, finger code {fingers}, as the logic loads it after calibrating on the model (tutla.logicsim)")
    else:
        k, code, fingers = args.k, args.code, trimcode.fingers(args.code)
        print(f"setting: k {k} and trim code {code} given on the command line, not from the model")
    print("setting: near-end load of the matched line, 200 fF and 50 ohm a leg to a 100 pF centre tap; "
          "cal_en low; the replica and refdiv on their own supply, the idle detectors left out")

    bits = energy.check_bits(args.periods * energy.PRBS7_PERIOD)
    stop = stop_time(bits)
    driven = WARMUP_BITS + bits + energy.SHIFTS + ROOM_BITS + math.ceil(LATENCY_ROOM / UI) + 32
    streams = vectors.lane_streams(math.ceil(driven / 16), folder / "vectors")
    energy.check_prbs7(streams.main_bits, WARMUP_BITS, bits)

    paired_text = lane.paired_top((folder / "cells.spice").read_text(), lane.TOP.read_text(), k)
    (folder / "paired.spice").write_text(paired_text)
    (folder / "energy.sp").write_text(energy_deck(streams, vdd, fingers, k, stop, paired_text))
    for name in ("energy_near.txt", "energy_tap.txt", "energy_supplies.txt"):
        (folder / name).unlink(missing_ok=True)
    spice.run(folder / "energy.sp", folder)

    # the near pad must carry the sent bits through the whole window
    times, volts = lane.read_wave(folder / "energy_near.txt", stop)
    found, _, centre = lane.measure_lane(times, volts, streams.main_bits, warmup=WARMUP_BITS)
    if found.errors:
        raise BenchError(f"the near pad does not follow the sent bits: {found.errors} errors in {found.bits}")
    if found.bits < bits + energy.SHIFTS - 1:
        raise BenchError(f"only {found.bits} bits reach the near pad whole, the window needs {bits + energy.SHIFTS - 1}")
    first = centre - UI / 2 + WARMUP_BITS * UI

    supplies = energy.read_supplies(folder / "energy_supplies.txt", SOURCES, stop)
    split = {group: energy.energy_per_bit(supplies.times, energy.delivered_power(supplies.volts[group],
                                                                                 supplies.currents[group]),
                                          first, bits, UI)
             for group in GROUPS}
    tap_times, tap_volts = lane.read_wave(folder / "energy_tap.txt", stop)
    drift = float(np.interp(first + (bits + energy.SHIFTS - 1) * UI, tap_times, tap_volts)
                  - np.interp(first, tap_times, tap_volts))

    print(f"pj_per_bit = {sum(split.values()) * 1e12:.4f}")
    for group in GROUPS:
        print(f"{group}_pj_per_bit = {split[group] * 1e12:.4f}")
    print(f"power_mw = {sum(split.values()) / UI * 1e3:.3f}")
    print(f"bits = {bits}")
    print(f"windows = {energy.SHIFTS}")
    print(f"near_bits_compared = {found.bits}")
    print(f"near_errors = {found.errors}")
    print(f"tap_drift_mv = {drift * 1e3:.3f}")
    print(f"ffe_k = {k}")
    print(f"trim_code = {code}")
    print(f"trim_fingers = {fingers}")
    cost.show()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, vectors.VectorError, trimcode.TrimCodeError,
            tutla_model.ModelError, logicsim.LogicSimError, BenchError) as error:
        print(f"energy: {error}", file=sys.stderr)
        sys.exit(1)
