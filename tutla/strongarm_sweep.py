"""Input offset against trim code, resolution, decision time and kick-back of the StrongARM comparator."""

import argparse
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tutla import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/strongarm_tb.sp"
REPORTED_CODES = [0, 16, 32, 48, 63]
CENTRE_CODES = list(range(24, 41))
TOLERANCE = 50e-6
LIMIT = 0.4
COLUMNS = ["time", "clk", "out", "inp", "inn", "supply", "sourcep", "sourcen"]


class SweepError(Exception):
    pass


def find_trip(decide, low, high, tolerance=TOLERANCE):
    """Bisect for the differential input at which the decision turns from 0 to 1."""
    if decide(low):
        raise SweepError(f"decision is already 1 at {low * 1e3:.3f} mV: trip point below the window")
    if not decide(high):
        raise SweepError(f"decision is still 0 at {high * 1e3:.3f} mV: trip point above the window")
    while high - low > tolerance:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def bracket(decide, guess, width, limit=LIMIT):
    """Grow a window around a guessed trip point until the decision differs at its two ends."""
    low, high = guess - width, guess + width
    while True:
        low_decision, high_decision = decide(low), decide(high)
        if not low_decision and high_decision:
            return low, high
        if low_decision and high_decision:
            high, low = low, low - 2 * width
        elif not low_decision and not high_decision:
            low, high = high, high + 2 * width
        else:
            raise SweepError(f"decision falls from 1 to 0 between {low * 1e3:.3f} and {high * 1e3:.3f} mV")
        width *= 2
        if low < -limit or high > limit:
            raise SweepError(f"no trip point within +-{limit * 1e3:.0f} mV")


def step_summary(trips):
    """Steps between neighbouring codes; a higher code must lower the trip point."""
    codes = sorted(trips)
    steps = [trips[a] - trips[b] for a, b in zip(codes, codes[1:]) if b == a + 1]
    if not steps:
        raise SweepError("no two neighbouring codes to take a step from")
    return min(steps), max(steps), all(step > 0 for step in steps)


def null_code(trips):
    return min(trips, key=lambda code: (abs(trips[code]), code))


def crossings(time, signal, level):
    """Times at which the signal crosses the level, linearly interpolated, with the direction (+1 rising)."""
    found = []
    for k in range(1, len(time)):
        before, after = signal[k - 1] - level, signal[k] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            found.append((time[k - 1] + fraction * (time[k] - time[k - 1]), 1 if after >= 0 else -1))
    return found


def strobe_edges(time, clk, vdd):
    edges = crossings(time, clk, vdd / 2)
    rising = [t for t, direction in edges if direction > 0]
    falling = [t for t, direction in edges if direction < 0]
    if not rising:
        raise SweepError("the clock never rises")
    return rising, falling


def value_at(time, signal, when):
    for k in range(1, len(time)):
        if time[k] >= when:
            fraction = (when - time[k - 1]) / (time[k] - time[k - 1])
            return signal[k - 1] + fraction * (signal[k] - signal[k - 1])
    raise SweepError(f"waveform ends at {time[-1]:.4g} s, before {when:.4g} s")


def strobes(table, vdd, settle=20e-12, after_fall=0.4e-9):
    """Per strobe: decision, decision time after the clock edge and kick-back on the held inputs.

    The kick is taken against the held inputs just before the rising edge, up to shortly after the falling edge
    (the sources step 0.5 ns after it). The residue is the distance from the sources just before the next strobe.
    """
    columns = list(zip(*table))
    if len(columns) != len(COLUMNS):
        raise SweepError(f"waveform table has {len(columns)} columns, expected {len(COLUMNS)}")
    time, clk, out, inp, inn, _, sourcep, sourcen = columns
    rising, falling = strobe_edges(time, clk, vdd)
    changes = crossings(time, out, vdd / 2)
    result = []
    for index, edge in enumerate(rising):
        last = index + 1 == len(rising)
        end = time[-1] if last else rising[index + 1] - settle
        fall = next((t for t in falling if t > edge), None)
        if fall is None:
            raise SweepError(f"the strobe at {edge:.4g} s never ends")
        flips = [t for t, _ in changes if edge < t < fall]
        before = edge - settle
        held_p, held_n = value_at(time, inp, before), value_at(time, inn, before)
        window = [k for k in range(len(time)) if edge <= time[k] <= min(fall + after_fall, end)]
        result.append({
            "edge": edge,
            "decision": int(value_at(time, out, fall - settle) > vdd / 2),
            "delay": flips[0] - edge if flips else None,
            "kick": max(max(abs(inp[k] - held_p), abs(inn[k] - held_n)) for k in window),
            "kick_differential": max(abs((inp[k] - inn[k]) - (held_p - held_n)) for k in window),
            "residue": None if last else max(abs(value_at(time, inp, end) - value_at(time, sourcep, end)),
                                             abs(value_at(time, inn, end) - value_at(time, sourcen, end))),
        })
    return result


def supply_between(table, start, stop):
    """Time average of the current drawn from the cell's supply."""
    column = COLUMNS.index("supply")
    rows = [(row[0], -row[column]) for row in table if start <= row[0] <= stop]
    if len(rows) < 2:
        raise SweepError(f"no samples between {start:.4g} and {stop:.4g} s")
    area = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(rows, rows[1:]))
    return area / (rows[-1][0] - rows[0][0])


class Bench:
    """Runs the deck in one folder per worker; only the header changes from run to run."""

    def __init__(self, corner, folder, vcm, workers=2):
        self.corner, self.vcm = corner, vcm
        self.vdd = float(spice.corners()[corner]["vdd"])
        self.folders = [spice.prepare(Path(folder) / f"worker{k}", corner) for k in range(workers)]
        self.free = list(self.folders)
        self.lock = threading.Lock()
        self.runs = 0
        self.retries = 0

    def run(self, **params):
        with self.lock:
            folder = self.free.pop()
        try:
            try:
                log = self.simulate(folder, params)
            except spice.SpiceError as error:
                # A near-metastable decision now and then stalls ngspice at 2 ps; the same run at 1 ps goes through.
                if "Timestep too small" not in str(error):
                    raise
                with self.lock:
                    self.retries += 1
                log = self.simulate(folder, {**params, "step": "1p"})
            table = spice.read_table(folder / "strongarm_tb.txt")
            with self.lock:
                self.runs += 1
            return spice.values(log), table
        finally:
            with self.lock:
                self.free.append(folder)

    def simulate(self, folder, params):
        (folder / "header.spice").write_text(spice.header(self.corner, {"vcm": self.vcm, **params}))
        return spice.run(DECK, folder)

    def decide(self, code, diff):
        found, _ = self.run(code=code, diff1=diff, strobes=1)
        if "decision1" not in found:
            raise SweepError("the deck printed no decision1")
        return found["decision1"] > self.vdd / 2

    def trip(self, code, guess, width):
        known = {}

        def decide(diff):
            if diff not in known:
                known[diff] = self.decide(code, diff)
            return known[diff]

        low, high = bracket(decide, guess, width)
        return find_trip(decide, low, high)

    def sequence(self, code, diffs):
        _, table = self.run(code=code, strobes=len(diffs), **{f"diff{k + 1}": d for k, d in enumerate(diffs)})
        return table


def sweep_codes(bench, codes, workers):
    """Codes 32, 0 and 63 first, then the rest from a straight-line guess between them."""
    trips = {}
    anchors = {32: (0.0, 0.02), 0: (0.2, 0.05), 63: (-0.2, 0.05)}
    with ThreadPoolExecutor(workers) as pool:
        for group in ([32], [0, 63]):
            group = [code for code in group if code in codes]
            for code, trip in zip(group, pool.map(lambda code: bench.trip(code, *anchors[code]), group)):
                trips[code] = trip
        slope = (trips[0] - trips[63]) / 63 if 0 in trips and 63 in trips else 5e-3
        centre = trips.get(32, 0.0)
        rest = [code for code in codes if code not in trips]
        guesses = {code: centre - slope * (code - 32) for code in rest}
        width = max(abs(slope) * 3, 2e-3)
        for code, trip in zip(rest, pool.map(lambda code: bench.trip(code, guesses[code], width), rest)):
            trips[code] = trip
    return trips


def resolution(bench, code, trip, overdrive=1e-3, swing=0.1):
    """Decisions at the trip point +-1 mV, each run starting after a large input of the other sign."""
    sequences = [[trip + swing, trip - overdrive, trip + overdrive, trip - overdrive],
                 [trip - swing, trip + overdrive, trip - overdrive, trip + overdrive]]
    runs = []
    for diffs in sequences:
        table = bench.sequence(code, diffs)
        runs.append((diffs, strobes(table, bench.vdd), table))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="StrongARM offset against trim code at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vcm", type=float, default=0.5)
    parser.add_argument("--codes", default="reported", help="reported, all, or a comma list")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    if args.codes == "reported":
        codes = sorted(set(REPORTED_CODES + CENTRE_CODES))
    elif args.codes == "all":
        codes = list(range(64))
    else:
        codes = sorted({int(code) for code in args.codes.split(",")})
    folder = Path(args.out or ROOT / f"build/runs/strongarm/sweep_{args.corner}_{args.vcm:g}")
    try:
        bench = Bench(args.corner, folder, args.vcm, args.workers)
        trips = sweep_codes(bench, codes, args.workers)
        centre = {code: trips[code] for code in trips if code in CENTRE_CODES} or trips
        step_min, step_max, monotonic = step_summary(centre)
    except (SweepError, spice.SpiceError) as error:
        print(f"strongarm sweep: {error}", file=sys.stderr)
        return 1

    for code in codes:
        print(f"offset_code{code}_mv = {trips[code] * 1e3:.3f}")
    print(f"step_min_mv = {step_min * 1e3:.3f}")
    print(f"step_max_mv = {step_max * 1e3:.3f}")
    print(f"monotonic = {int(monotonic)}")
    if 0 in trips and 63 in trips:
        print(f"cover_mv = {min(trips[0], -trips[63]) * 1e3:.3f}")
        print(f"monotonic_swept = {int(step_summary(trips)[2])}")
    null = null_code(trips)
    print(f"null_code = {null}")
    print(f"null_offset_mv = {trips[null] * 1e3:.3f}", flush=True)

    try:
        runs = resolution(bench, null, trips[null])
    except (SweepError, spice.SpiceError) as error:
        print(f"strongarm sweep: {error}", file=sys.stderr)
        return 1
    small = [(diff, strobe) for diffs, result, _ in runs for diff, strobe in zip(diffs, result)
             if abs(diff - trips[null]) < 0.01]
    large = [(diff, strobe) for diffs, result, _ in runs for diff, strobe in zip(diffs, result)
             if abs(diff - trips[null]) >= 0.01]
    right = sum(strobe["decision"] == int(diff > trips[null]) for diff, strobe in small)
    print(f"resolution_right = {right}")
    print(f"resolution_decisions = {len(small)}")
    delays = [strobe["delay"] for _, strobe in small if strobe["delay"] is not None]
    if not delays:
        print("strongarm sweep: out never changed at +-1 mV, so no decision time", file=sys.stderr)
        return 1
    print(f"decision_time_1mv_ps = {max(delays) * 1e12:.1f}")
    print(f"decision_time_100mv_ps = {max(strobe['delay'] or 0 for _, strobe in large) * 1e12:.1f}")
    every = [strobe for _, result, _ in runs for strobe in result]
    print(f"kick_peak_mv = {max(s['kick'] for s in every) * 1e3:.3f}")
    print(f"kick_differential_mv = {max(s['kick_differential'] for s in every) * 1e3:.3f}")
    print(f"kick_residue_mv = {max(s['residue'] for s in every if s['residue'] is not None) * 1e3:.4f}")
    first = runs[0][1]
    table = runs[0][2]
    print(f"supply_clk_low_na = {supply_between(table, first[0]['edge'] + 5e-9, first[1]['edge'] - 0.5e-9) * 1e9:.2f}")
    print(f"runs = {bench.runs}")
    print(f"retries_at_1ps = {bench.retries}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
