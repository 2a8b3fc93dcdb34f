#!/usr/bin/env python3
"""The whole-slice calibration on transistors, one run of tutla_tx and the channel a decision, and its open-line
check. The front end's resolution and threshold are the frontend bench's (benches/frontend.py)."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import calibration, measure, spice, trimcode, trimtable  # noqa: E402


def open_line(folder, corner, vdd):
    """With the far end open the pad shows its whole open-circuit swing, so no phase may read 'not above' even at code 0."""
    (folder / "open").mkdir(parents=True, exist_ok=True)
    steps = calibration.Calibrator(folder / "open", corner, vdd, line="channel_open", jobs=2)
    cmp_trim = steps.offset_null()
    found = {"open_cmp_trim": cmp_trim}
    for phase in (calibration.PHASE0, calibration.PHASE1):
        found[f"open_{phase}_above_at_code0"] = int(steps.scan(phase, [0], cmp_trim)[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--open-line", action="store_true", help="an open far end never ends a phase")
    parser.add_argument("--jobs", type=int, default=6, help="calibration runs side by side")
    args = parser.parse_args(argv)
    folder = ROOT / "build/runs" / f"calibration_{args.corner}"
    spice.prepare(folder, args.corner)
    vdd = float(spice.corners()[args.corner]["vdd"])
    if args.open_line:
        figures = open_line(folder, args.corner, vdd)
    else:
        dc = calibration.dc_impedance(folder / "segment_dc")
        code = calibration.dc_code(dc)
        result = calibration.calibrate(folder / "calibration", args.corner, vdd, code, jobs=args.jobs)
        figures = {"dc_code": code} | result.figures()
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
