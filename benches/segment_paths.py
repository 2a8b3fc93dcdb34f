#!/usr/bin/env python3
"""The segment paths bench: one edge through the main path of some segments and the inverted post path of others.

The deck benches/segment_paths_tb.sp times every pad of the segments under test. This command runs it at the corner
and prints, for each direction of the edge on main and post, the post pair's crossing less the main pair's at the same
trim code and the pad P leg's crossing less the pad N leg's of the same segment, each the signed worst over the
segments, with the delay of each path from its input net beside them.
"""

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import cost, spice  # noqa: E402

DECK = ROOT / "benches/segment_paths_tb.sp"
CODES = ("weak", "strong")
PATHS = ("main", "post")
TRACES = ("pair", "p", "n")
# main and post change 300 ps and 800 ps into the run; a crossing belongs to the edge whose window holds it
EDGES = {"rise": (300e-12, 750e-12), "fall": (800e-12, 1250e-12)}


class BenchError(Exception):
    pass


def crossings(values):
    """Crossing times keyed by (net or segment, edge, trace), each checked to lie in its edge's window."""
    wanted = [(path, edge, "net") for path in PATHS for edge in EDGES]
    wanted += [(f"{path}_{code}", edge, trace) for path in PATHS for code in CODES for edge in EDGES
               for trace in TRACES]
    found = {}
    for name, edge, trace in wanted:
        key = f"{name}_{edge}" if trace == "net" else f"{name}_{trace}_{edge}"
        if key not in values:
            raise BenchError(f"{key} is missing from the ngspice log")
        time = values[key]
        start, stop = EDGES[edge]
        if not (math.isfinite(time) and start < time < stop):
            raise BenchError(f"{key} = {time:.4g} s lies outside the window of its edge")
        found[name, edge, trace] = time
    return found


def worst(values):
    """The signed value of the largest magnitude."""
    values = list(values)
    if not values:
        raise BenchError("no value to pick the worst from")
    return max(values, key=abs)


def figures(values):
    """Row figures and details in ps from the measured crossing times."""
    times = crossings(values)
    result = {}
    for edge in EDGES:
        skews = [times[f"post_{code}", edge, "pair"] - times[f"main_{code}", edge, "pair"] for code in CODES]
        legs = [times[f"{path}_{code}", edge, "p"] - times[f"{path}_{code}", edge, "n"]
                for path in PATHS for code in CODES]
        result[f"post_minus_main_{edge}_ps"] = worst(skews) * 1e12
        result[f"p_minus_n_{edge}_ps"] = worst(legs) * 1e12
    for path in PATHS:
        for edge in EDGES:
            delays = [times[f"{path}_{code}", edge, "pair"] - times[path, edge, "net"] for code in CODES]
            result[f"{path}_delay_{edge}_ps"] = max(delays) * 1e12
    for edge in EDGES:
        result[f"net_post_minus_main_{edge}_ps"] = (times["post", edge, "net"] - times["main", edge, "net"]) * 1e12
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs" / f"segment_paths_{args.corner}")
    spice.prepare(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    try:
        log = spice.run(DECK, folder)
        found = figures(spice.values(log))
    except (spice.SpiceError, BenchError) as error:
        print(f"segment_paths: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    cost.show()
    return 0


if __name__ == "__main__":
    sys.exit(main())
