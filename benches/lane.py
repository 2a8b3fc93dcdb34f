#!/usr/bin/env python3
"""PRBS7 through the transistor lane and the channel, at the trim code whose DC impedance is nearest 50 ohm, or with --calibrate after calibrating on the same channel."""

import argparse
import os
import resource
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import calibration, measure, spice, trimcode, trimtable, vectors  # noqa: E402
from tutla.lane import corner_vdd, plot_eye, prbs_run  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bits", type=int, default=456)
    parser.add_argument("--k", type=int, default=5)
    parser.add_argument("--calibrate", action="store_true", help="calibrate on transistors before the PRBS run")
    parser.add_argument("--jobs", type=int, default=8, help="calibration runs side by side")
    parser.add_argument("--arrival", type=float, default=250e-12, help="ser_* change after the ck2 source edge")
    parser.add_argument("--behavioural", action="store_true", help="ideal 50 ohm driver in place of the IP (debugging)")
    parser.add_argument("--plots", action="store_true")
    parser.add_argument("--set", action="append", default=[], help="name=value corner parameter override")
    args = parser.parse_args(argv)

    name = f"lane_{args.corner}" + "_behavioural" * args.behavioural
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs" / name)
    overrides = dict(item.split("=", 1) for item in args.set)
    spice.prepare(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), overrides)
    vdd = corner_vdd(args.corner)

    # debugging stand-in: the line bits from an ideal 50 ohm driver with the same FFE, no IP blocks
    if args.behavioural:
        found, eye, *_ = prbs_run(folder, vdd, 0, args.k, args.bits, args.arrival, behavioural=True)
        print(f"behavioural_bits = {found.bits}")
        print(f"behavioural_errors = {found.errors}")
        print(f"behavioural_eye_height_mv = {eye.height * 1e3:.2f}")
        print(f"behavioural_eye_width_ui = {eye.width:.3f}")
        return 0

    # trim: the DC code, and with --calibrate the transistor calibration about it
    dc = calibration.dc_impedance(folder / "segment_dc")
    code = calibration.dc_code(dc)
    print(f"dc_code = {code}")
    if args.calibrate:
        result = calibration.calibrate(folder / "calibration", args.corner, vdd, code, jobs=args.jobs)
        for name, value in result.figures().items():
            print(f"{name} = {value}")
        if result.trim < 0:
            raise calibration.CalibrationError("calibration ended without a code")
        code = result.trim
    source = "calibrated" if args.calibrate else "DC"
    fingers = trimcode.fingers(code)
    for name, value in calibration.leg_impedance(dc, code).items():
        print(f"{name} = {value:.2f}")

    # prbs lane
    found, eye, centre, times, volts = prbs_run(folder, vdd, fingers, args.k, args.bits, args.arrival)

    print(f"trim_code = {code}")
    print(f"ffe_k = {args.k}")
    print(f"bits = {found.bits}")
    print(f"errors = {found.errors}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.3f}")
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    if args.plots:
        plot_eye(times, volts, centre, ROOT / "doc/plots" / f"eye_{args.corner}.png",
                 f"far-end pad, PRBS7 16 Gb/s, k={args.k}, trim code {code} ({source}), {args.corner}, schematic "
                 f"({' '.join(['benches/lane.py', *sys.argv[1:]])})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, vectors.VectorError, calibration.CalibrationError, trimcode.TrimCodeError, trimtable.TrimError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
