#!/usr/bin/env python3
"""refdiv's reference against pad P at one of the seven PVT points; exits 2 when the crossing misses its limit."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import cost, crossed, spice  # noqa: E402

LOCKED = ("tt", "ss", "ff")
POINTS = LOCKED + tuple(crossed.CROSSINGS)


def prepare(folder, point):
    return spice.prepare(folder, point) if point in LOCKED else crossed.prepare(folder, point)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--point", default="tt", choices=POINTS)
    parser.add_argument("--transient", action="store_true",
                        help="also run refdiv's transient bench (settling, vcm, divider current with en low)")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build/runs" / f"refdiv_pad_{args.point}")

    figures = crossed.refdiv_pad(prepare(folder / "pad", args.point))
    for name, value in figures.items():
        print(f"refdiv_{name} = {crossed.number(value)}")
    if args.transient:
        log = spice.run(ROOT / "benches/refdiv_tb.sp", prepare(folder / "transient", args.point))
        for name, value in spice.values(log).items():
            print(f"{name} = {value:.6g}")
    cost.show()

    missed = [check for check in crossed.refdiv_checks(figures) if not check.ok]
    for check in missed:
        print(f"refdiv_pad: {args.point}: {check.name} {check.value:.4g} misses {check.limit}", file=sys.stderr)
    return 2 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, crossed.CrossedError, OSError) as error:
        print(f"refdiv_pad: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
