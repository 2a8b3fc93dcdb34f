#!/usr/bin/env python3
"""The deemph and swing command benches: levels of the transition and settled bits at the near pad, at every FFE
code k from 0 to 7 (deemph) or at k = 0 (swing).

The slice is tutla_tx as the lane runs it, its 16 segments as two m-scaled instances of 16 - k and k copies (exact
without mismatch), less the idle detectors and comparator. Runs of four and five bits, with a rising and a falling
transition in each mux4 window, go from the bench's kit-cell drivers through the clock buffers, the 2:1 and 4:1 muxes
and the segments, the post word one line bit behind the main word as the logic sends it. Each pad carries 200 fF to
ground and 50 ohm to a centre tap decoupled by 100 pF. The trim code is the one that the logic loads after calibrating
against the model at the corner, offset table included, as in the lane.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import tutla_model  # noqa: E402
from tutla import cost, lane, levels, logicsim, measure, spice, stimulus, trimcode  # noqa: E402
from tutla_model.netlist import subcircuit  # noqa: E402

UI = stimulus.UI
START = lane.START
ARRIVAL = 250e-12
MAX_STEP = lane.MAX_STEP
LEAD_BITS = 8
# rising edges land in mux4 windows 0, 1, 2, 3 and falling edges in 1, 2, 3, 0
RUNS = (5, 4, 5, 4, 5, 4, 5, 4)
# ser_* change to the near pad's bit 0, 0.63 ns at ss
LATENCY_ROOM = 0.8e-9
CODES = range(8)
PAD_FARAD = 200e-15
LEG_OHM = 50
TAP_FARAD = 100e-12
# in data mode cal_en is low and the detectors and comparator sit behind the chopper's open switches
IDLE_CELLS = ("ppdet", "strongarm")


class BenchError(Exception):
    pass


def pattern():
    """Line bits: a low lead, the runs from a one, and the other value to the end of the next whole half word.

    The serialiser sends the last half word over and over once its sources stop, so that one must be constant.
    """
    bits = [0] * LEAD_BITS
    for index, length in enumerate(RUNS):
        bits += [1 - index % 2] * length
    return bits + [1 - bits[-1]] * (-len(bits) % 8 + 8)


def half_words(bits):
    """ser_main and ser_post for each ck2 cycle; the post stream is the main stream one line bit late."""
    post = [0] + bits[:-1]
    pack = lambda line: [sum(line[8 * cycle + bit] << bit for bit in range(8)) for cycle in range(len(line) // 8)]  # noqa: E731
    return pack(bits), pack(post)


def stop_time(bits):
    last = max(last for _, last, _ in levels.runs(bits))
    return START + ARRIVAL + LATENCY_ROOM + (last + 2) * UI


def slice_lines(paired_text):
    """tutla_tx_paired's instances and wire loads at top level, less the idle detectors and comparator."""
    lines = subcircuit(paired_text, "tutla_tx_paired")
    head = lines[0].split()
    ports = head[2:]
    if ports != stimulus.TX_PORTS:
        raise BenchError("tutla_tx_paired's ports differ from the bench's pin list")
    kept, dropped = [], set()
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "x" and words[-1] in IDLE_CELLS:
            dropped.add(words[-1])
            continue
        if words[0][0].lower() not in "xc":
            raise BenchError(f"tutla_tx holds an element that the bench does not place: {line}")
        kept.append(line)
    if sorted(dropped) != sorted(IDLE_CELLS):
        raise BenchError(f"tutla_tx lacks {', '.join(set(IDLE_CELLS) - dropped)}")
    return kept


def driver_deck(main, post, vdd, fingers, k, stop, paired_text, max_step=MAX_STEP):
    lines = [f"* tutla driver levels, k = {k}", ".include header.spice", ".include cells.spice",
             ".include parts.spice", ".include paired.spice", *stimulus.supplies()]
    for index in range(8):
        lines += stimulus.driven(f"ser_main{index}", [(START + ARRIVAL + cycle * lane.HALF_WORD, (value >> index) & 1)
                                                     for cycle, value in enumerate(main)], vdd)
        lines += stimulus.driven(f"ser_post{index}", [(START + ARRIVAL + cycle * lane.HALF_WORD, (value >> index) & 1)
                                                     for cycle, value in enumerate(post)], vdd)
    lines += stimulus.clocks(vdd, stop, start=START)

    # post_sel0 stands for the k segments on post, post_sel15 for the 16 - k on main
    for pin, bit, copies in (("post_sel0", 1, k), ("post_sel15", 0, 16 - k)):
        if copies:
            lines += stimulus.static(pin, bit, vdd, copies)
    lines += stimulus.bus("trim", 7, fingers, vdd)
    for name in stimulus.CONTROLS:
        lines += stimulus.static(name, 0, vdd)
    lines += slice_lines(paired_text)

    # near-end load: pad and ESD capacitance and 50 ohm a leg to a centre tap decoupled to ground, started at
    # mid-rail where the legs hold it, so that it does not charge through the run
    lines += [f"cpad_p padp 0 {PAD_FARAD:g}", f"cpad_n padn 0 {PAD_FARAD:g}",
              f"rload_p padp tap {LEG_OHM:g}", f"rload_n padn tap {LEG_OHM:g}", f"ctap tap 0 {TAP_FARAD:g}",
              f".ic v(tap)={vdd / 2:.6g}",
              f".tran 0.5p {stop:.6e} 0 {max_step:.3e} uic", ".control", "run",
              "wrdata driver_near.txt v(padp)-v(padn)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_code(folder, vdd, fingers, k, max_step=MAX_STEP):
    """One run at FFE code k: the levels of every measured run at the near pad."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("header.spice", "cells.spice", "parts.spice"):
        (folder / part).write_bytes((folder.parent / part).read_bytes())
    bits = pattern()
    main, post = half_words(bits)
    stop = stop_time(bits)
    paired_text = lane.paired_top((folder / "cells.spice").read_text(), lane.TOP.read_text(), k)
    (folder / "paired.spice").write_text(paired_text)
    (folder / "driver.sp").write_text(driver_deck(main, post, vdd, fingers, k, stop, paired_text, max_step))
    (folder / "driver_near.txt").unlink(missing_ok=True)
    spice.run(folder / "driver.sp", folder)
    return levels.measure_file(folder / "driver_near.txt", stop, bits, UI)


def model_code(folder, corner):
    """Trim and finger code that the logic loads after calibrating against the model on a matched line, from the
    corner's calibration-only block benches, as the lane runs."""
    params = tutla_model.measure_blocks(folder / "model", str(folder / "header.spice"), str(folder / "cells.spice"),
                                        corner, jobs=1, calibration_only=True)
    table = tutla_model.decision_table(params, tutla_model.Line.matched())
    code, fingers, _ = logicsim.data_code(folder / "logic", table)
    return code, fingers


def table(found):
    """The levels of each k, one line each and not in the name = number form: the mean levels and step of the runs
    of ones and of zeros, the smallest step of any run, the largest error of any run, and bit 0's start after the
    ser_* change."""
    rows = ["k  ideal_db  ones_db  zeros_db  least_db  worst_error_db  ones_transition_mv  ones_settled_mv  "
            "zeros_transition_mv  zeros_settled_mv  latency_ps"]
    for k, result in found.items():
        means = levels.polarity_means(result)
        error = max(levels.errors_db(result, k), key=abs)
        rows.append(f"{k}  {levels.ideal_db(k):8.3f}  {means[1][2]:7.3f}  {means[0][2]:8.3f}  "
                    f"{levels.reached_db(result):8.3f}  {error:+14.3f}  {means[1][0] * 1e3:18.2f}  "
                    f"{means[1][1] * 1e3:15.2f}  {means[0][0] * 1e3:19.2f}  {means[0][1] * 1e3:16.2f}  "
                    f"{(result.origin - START - ARRIVAL) * 1e12:10.1f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("command", choices=["deemph", "swing"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, help="trim code in place of the logic's (debugging only)")
    parser.add_argument("--k", type=int, action="append", help="only these FFE codes (debugging only)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="ngspice's largest time step in s")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/D" / f"{args.command}_{args.corner}")
    spice.prepare(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    vdd = lane.corner_vdd(args.corner)

    if args.code is None:
        code, fingers = model_code(folder, args.corner)
        print(f"setting: trim code {code}, finger code {fingers}, as the logic loads it after calibrating on the "
              "model at this corner (tutla.logicsim)")
    else:
        code, fingers = args.code, trimcode.fingers(args.code)
        print(f"setting: trim code {code} given on the command line, not from the model")
    print("setting: near pad into 200 fF and 50 ohm a leg to a 100 pF centre tap; segments as 16 - k and k copies; "
          f"runs of {', '.join(map(str, RUNS))} bits after a lead of {LEAD_BITS}")

    codes = [0] if args.command == "swing" else sorted(set(args.k or CODES))
    found = {k: run_code(folder / f"k{k}", vdd, fingers, k, args.max_step) for k in codes}

    print(f"trim_code = {code}")
    if args.command == "swing":
        print(f"launch_vppd = {levels.launch_swing(found[0]):.5f}")
    else:
        for row in table(found):
            print(row)
        if codes != list(CODES):
            print("partial: not every k from 0 to 7 was run, so no figure is printed")
            return 1
        worst_k, worst = levels.worst_error(found)
        print(f"max_db = {levels.reached_db(found[max(CODES)]):.4f}")
        print(f"error_db = {abs(worst):.4f}")
        print(f"worst_error_k = {worst_k}")
        print(f"worst_error_signed_db = {worst:.4f}")
    means = levels.polarity_means(found[0])
    print(f"k0_step_db = {max(levels.errors_db(found[0], 0), key=abs):.4f}")
    print(f"k0_settled_one_mv = {means[1][1] * 1e3:.3f}")
    print(f"k0_settled_zero_mv = {means[0][1] * 1e3:.3f}")
    cost.show()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, trimcode.TrimCodeError, tutla_model.ModelError,
            logicsim.LogicSimError, BenchError) as error:
        print(f"driver: {error}", file=sys.stderr)
        sys.exit(1)
