#!/usr/bin/env python3
"""Calibration checks on transistors: an open far end, and the front end's resolution."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import calibration, measure, spice, stimulus, trimcode, trimtable  # noqa: E402

STEP_MV = 5.0
PAD_SOURCE_OHM = 25
HALF = calibration.HALF_PERIOD


def open_line(folder, corner, vdd):
    """With the far end open the pad shows its whole open-circuit swing, so no phase may read 'not above' even at code 0."""
    (folder / "open").mkdir(parents=True, exist_ok=True)
    steps = calibration.Calibrator(folder / "open", corner, vdd, line="channel_open", jobs=2)
    cmp_trim = steps.offset_null()
    found = {"open_cmp_trim": cmp_trim}
    for phase in (calibration.PHASE0, calibration.PHASE1):
        found[f"open_{phase}_above_at_code0"] = int(steps.scan(phase, [0], cmp_trim)[0])
    return found


def front_end_deck(vdd, chop, pad_levels, cmp_codes, reference_only=False):
    """Replica, refdiv, chopper, two ppdet and the StrongARM as in tutla_tx, with pad P from a stepped source behind 25 ohm."""
    levels, _ = calibration.square_wave(3)
    end = 3 * HALF
    strobes = [end + 12e-9 + index * calibration.STROBE_PERIOD for index in range(len(cmp_codes))]
    stop = strobes[-1] + calibration.STROBE_PERIOD
    low, high = pad_levels
    pad = [(0.0, high)] + [point for time, level in levels[1:] for point in
                           ((time + 1.2e-9, low if level else high), (time + 1.25e-9, high if level else low))]
    wave = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in pad)
    lines = ["* tutla front end resolution", ".include header.spice", ".include cells.spice", ".include parts.spice",
             *stimulus.supplies(),
             f"vpad pad_src 0 pwl({wave})", f"rpad pad_src padp {PAD_SOURCE_OHM}", "cpad padp 0 200f"]
    lines += stimulus.driven("main", [(time + 1e-9, level) for time, level in levels], vdd)
    lines += stimulus.bus("trim", 7, 0x40, vdd)
    trim_changes = [[] for _ in range(6)]
    for strobe, code in zip(strobes, cmp_codes):
        for bit in range(6):
            trim_changes[bit].append((strobe - calibration.STROBE_PERIOD / 2, (code >> bit) & 1))
    for bit in range(6):
        lines += stimulus.driven(f"cmp_trim{bit}", trim_changes[bit], vdd, start_level=(cmp_codes[0] >> bit) & 1)
    lines += stimulus.static("cal_en", 1, vdd)
    lines += stimulus.static("chop0", chop[0], vdd)
    lines += stimulus.static("chop1", chop[1], vdd)
    lines += stimulus.driven("det_track", [(2 * HALF - HALF / 8, 1), (2 * HALF, 0), (3 * HALF - HALF / 8, 1), (3 * HALF, 0)], vdd)
    lines += stimulus.driven("det_reset", [(2 * HALF - HALF / 8 + 2e-9, 1), (2 * HALF - HALF / 8 + 8e-9, 0)], vdd)
    lines += stimulus.driven("det_sample", [(end + 2e-9, 1), (end + 7e-9, 0)], vdd)
    lines += stimulus.driven("cmp_clk", [change for strobe in strobes for change in ((strobe, 1), (strobe + calibration.STROBE_PERIOD / 2, 0))], vdd)
    lines += ["xreplica main vss vss cal_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 rep rep_n vdd vss segment",
              "xrefdiv rep cal_en ref vcm vdd vss refdiv",
              "xchopper padp ref chop0 chop1 det_track cal_en det_a det_b vdd vss chopper",
              "xppdet_a det_a det_reset det_sample vcm cal_en swing_a vdd vss ppdet",
              "xppdet_b det_b det_reset det_sample vcm cal_en swing_b vdd vss ppdet",
              "xstrongarm swing_a swing_b cmp_clk cmp_trim0 cmp_trim1 cmp_trim2 cmp_trim3 cmp_trim4 cmp_trim5 cmp_out vdd vss strongarm"]
    edges = [time for time, _ in levels[1:]] + [2 * HALF - HALF / 8, 2 * HALF, 3 * HALF - HALF / 8, 3 * HALF, end + 2e-9, end + 7e-9]
    edges += [2 * HALF - HALF / 8 + 2e-9, 2 * HALF - HALF / 8 + 8e-9]
    edges += [time for strobe in strobes for time in (strobe - calibration.STROBE_PERIOD / 2, strobe, strobe + calibration.STROBE_PERIOD / 2)]
    lines += stimulus.step_guide([(0.0, 0.6e-9)] + [(time - 20e-12, time + 1.8e-9) for time in edges])
    lines += [f".tran 5p {stop:.6e} 0 {HALF / 64:.3e} uic", ".control", "run", "wrdata cmp_out.txt v(cmp_out)", "quit",
              f"meas tran ref_low find v(ref) at={2 * HALF - 1e-9:.6e}", f"meas tran ref_high find v(ref) at={3 * HALF - 1e-9:.6e}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", strobes


def front_end(folder, vdd):
    """Offset null in the zero state, then pad swings 5 mV above and below the reference swing in both phases."""
    def run(name, chop, levels, codes):
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        for part in ("header.spice", "cells.spice", "parts.spice"):
            (place / part).write_bytes((folder / part).read_bytes())
        text, strobes = front_end_deck(vdd, chop, levels, codes)
        (place / "front.sp").write_text(text)
        found = spice.values(spice.run(place / "front.sp", place))
        return calibration.decisions(place, vdd, strobes), found

    nominal = (vdd / 4, 3 * vdd / 4)
    null, found = run("null", calibration.CHOP[calibration.ZERO], nominal, list(range(calibration.CMP_CODES)))
    if 1 not in null or null[0] == 1:
        raise calibration.CalibrationError(f"the offset null found no crossing: {null}")
    cmp_trim = null.index(1)
    low, high = found["ref_low"], found["ref_high"]
    result = {"front_cmp_trim": cmp_trim, "front_ref_swing_mv": (high - low) * 1e3}
    step = STEP_MV * 1e-3 / 2
    for phase in (calibration.PHASE0, calibration.PHASE1):
        for sign, name in ((1, "plus"), (-1, "minus")):
            levels = (low - sign * step, high + sign * step)
            out = run(f"{phase}_{name}", calibration.CHOP[phase], levels, [cmp_trim])[0][0]
            above = out == 1 if phase == calibration.PHASE0 else out == 0
            result[f"front_{phase}_{name}5mv_above"] = int(above)
    result["front_flips_both_phases"] = int(all(result[f"front_{phase}_plus5mv_above"] == 1 and result[f"front_{phase}_minus5mv_above"] == 0
                                                for phase in (calibration.PHASE0, calibration.PHASE1)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--front-end", action="store_true", help="front-end resolution: 5 mV of pad-side swing in both phases")
    parser.add_argument("--open-line", action="store_true", help="an open far end never ends a phase")
    parser.add_argument("--jobs", type=int, default=6, help="calibration runs side by side")
    args = parser.parse_args(argv)
    folder = ROOT / "build/runs" / f"calibration_{args.corner}"
    spice.prepare(folder, args.corner)
    vdd = float(spice.corners()[args.corner]["vdd"])
    figures = {}
    if args.front_end:
        figures |= front_end(folder, vdd)
    if args.open_line:
        figures |= open_line(folder, args.corner, vdd)
    if not (args.front_end or args.open_line):
        dc = calibration.dc_impedance(folder / "segment_dc")
        code = calibration.dc_code(dc)
        result = calibration.calibrate(folder / "calibration", args.corner, vdd, code, jobs=args.jobs)
        figures |= {"dc_code": code} | result.figures()
        if result.trim >= 0:
            figures |= calibration.leg_impedance(dc, result.trim)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, calibration.CalibrationError, trimcode.TrimCodeError, trimtable.TrimError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
