"""The lane's driver as 16 segment instances against the two m-scaled instances that the lane bench runs, on one
short PRBS7 run at one corner: the largest difference of the near-end and far-end differential waveforms."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tutla import lane, spice, trimcode, vectors

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 1.0


def run(folder, corner, vdd, fingers, k, bits, arrival, paired):
    """One short lane deck; the waveforms are compared on their own, so the eye is not measured."""
    folder = Path(folder)
    spice.prepare(folder, corner)
    streams = vectors.lane_streams((bits + 15) // 16, folder / "vectors")
    stop = lane.stop_time(len(streams.ser_main), arrival, lane.line_delay("channel"))
    if paired:
        (folder / "paired.spice").write_text(lane.paired_top((folder / "cells.spice").read_text(), lane.TOP.read_text(), k))
    (folder / "lane.sp").write_text(lane.lane_deck(streams, vdd, fingers, k, stop, arrival, paired=paired))
    spice.run(folder / "lane.sp", folder)
    return {name: lane.read_wave(folder / f"lane_{name}.txt", stop) for name in ("near", "far")}


def difference(first, second):
    """Largest difference of two waveforms on the first one's time points."""
    times, volts = first
    return float(np.max(np.abs(volts - np.interp(times, *second))))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, default=14)
    parser.add_argument("--k", type=int, default=6)
    parser.add_argument("--bits", type=int, default=64)
    parser.add_argument("--arrival", type=float, default=250e-12)
    parser.add_argument("--out", default=str(ROOT / "build/runs/lane_pair"))
    args = parser.parse_args(argv)
    vdd = lane.corner_vdd(args.corner)
    fingers = trimcode.fingers(args.code)
    out = Path(args.out) / args.corner
    with ThreadPoolExecutor(2) as pool:
        whole, paired = pool.map(lambda pair: run(out / pair[0], args.corner, vdd, fingers, args.k, args.bits,
                                                  args.arrival, pair[1]), (("segments16", False), ("paired", True)))
    worst = {name: difference(whole[name], paired[name]) for name in ("near", "far")}
    print(f"code = {args.code}")
    print(f"ffe_k = {args.k}")
    print(f"bits_driven = {(args.bits + 15) // 16 * 16}")
    for name, value in worst.items():
        print(f"{name}_difference_mv = {value * 1e3:.4f}")
    return 0 if max(worst.values()) < LIMIT_MV * 1e-3 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, vectors.VectorError, trimcode.TrimCodeError, lane.measure.MeasureError) as error:
        print(f"lane_pair: {error}", file=sys.stderr)
        sys.exit(1)
