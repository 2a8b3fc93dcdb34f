"""Input offset against trim code, resolution, decision time and kick-back of the StrongARM comparator."""

import argparse
import contextlib
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tutla import spice
from tutla.cost import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/strongarm_tb.sp"
REST_DECK = ROOT / "benches/strongarm_rest_tb.sp"
BENCHES = ROOT / "benches"
TOP = 127
UNIT = 16
TOLERANCE = 50e-6
LIMIT = 0.4

# neighbouring codes whose step is measured: both ends, and the carries into the thermometer units (63 to 64 is the
# middle). The short set takes the ends, the middle and one carry of the lower half, whose mirror image is the
# upper half's, to keep a point near 600 CPU s.
ENDS = [(0, 1), (TOP - 1, TOP)]
CARRIES = [(UNIT * unit - 1, UNIT * unit) for unit in range(1, 8)]
# The bounds set holds every step that moves more than one select device per side, beyond the bit-0 steps at both
# ends: every thermometer carry, and the bit-3 carry (seven fins off, eight on) of the lowest and the top unit. A bit-0
# step moves the same two 1-fin devices at every even code, and the bit-1 and bit-2 carries move fewer fins than the
# bit-3 carry on the same lines, so the ends and the carries bound them.
BIT3_CARRIES = [(7, 8), (TOP - 8, TOP - 7)]
PAIRS = {"short": ENDS + [(31, 32), (63, 64)], "carries": ENDS + CARRIES,
         "bounds": ENDS + BIT3_CARRIES + CARRIES, "all": [(code, code + 1) for code in range(TOP)]}
# first guesses: the trip at code 0 and its search window, and a step's window against its guess
COVER_GUESS = 0.2
COVER_WIDTH = 0.05
STEP_WIDTH = 0.6
COLUMNS = ["time", "clk", "out", "inp", "inn", "supply", "sourcep", "sourcen"]
# a lone decision strobes at 0.1 ns and is read 0.9 ns later, long after out has settled
SINGLE = {"start": "0.1n", "decide": "0.9n", "stop": "1.05n"}
# strobe spacings that must give one trip: the comparator bench's and calibration's step (2,048 ns at the defaults)
SPACINGS = {"decision3": "10n", "decision2": "2048n"}
SPACING_CODES = (0, TOP)
REST_FINER = (("sin(2e11*time)", "sin(5e11*time)"), (".tran 2p {third+1.5n} 0 1n", ".tran 1p {third+1.5n} 0 1n"))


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
    steps = {a: trips[a] - trips[b] for a, b in zip(codes, codes[1:]) if b == a + 1}
    if not steps:
        raise SweepError("no two neighbouring codes to take a step from")
    return min(steps.values()), max(steps.values()), all(step > 0 for step in steps.values())


def largest_step(trips):
    """The lower code of the largest step between neighbours, and that step."""
    steps = {a: trips[a] - trips[a + 1] for a in sorted(trips) if a + 1 in trips}
    if not steps:
        raise SweepError("no two neighbouring codes to take a step from")
    code = max(steps, key=lambda a: (steps[a], -a))
    return code, steps[code]


def null_code(trips):
    return min(trips, key=lambda code: (abs(trips[code]), code))


def trim_figures(trips, top=TOP):
    """Cover, steps and null of a sweep that holds both end codes."""
    if 0 not in trips or top not in trips:
        raise SweepError(f"the sweep holds no trip at code 0 and code {top}")
    step_min, step_max, monotonic = step_summary(trips)
    where, _ = largest_step(trips)
    codes = sorted(trips)
    swept = all(trips[a] > trips[b] for a, b in zip(codes, codes[1:]))
    null = null_code(trips)
    return {"cover_mv": min(trips[0], -trips[top]) * 1e3, "step_max_mv": step_max * 1e3,
            "step_min_mv": step_min * 1e3, "step_max_code": where, "monotonic": int(monotonic and swept),
            "null_code": null, "null_offset_mv": trips[null] * 1e3}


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

    def __init__(self, corner, folder, vcm, workers=2, crossing=None, tolerance=TOLERANCE):
        self.crossing, self.corner, self.vcm, self.tolerance = crossing, corner, vcm, tolerance
        if crossing:
            from tutla import crossed
            setting = crossed.setting(crossing)
            self.corner, self.vdd = setting["base"], float(setting["vdd"])
        else:
            self.vdd = float(spice.corners()[corner]["vdd"])
        self.folders = [self.prepare(Path(folder) / f"worker{k}") for k in range(workers)]
        self.free = list(self.folders)
        self.lock = threading.Lock()
        self.runs = 0
        self.retries = 0

    @contextlib.contextmanager
    def worker(self):
        with self.lock:
            folder = self.free.pop()
        try:
            yield folder
        finally:
            with self.lock:
                self.free.append(folder)

    def stepped(self, folder, params, deck, finer):
        """The deck's log; a run that stops with "Timestep too small" runs once more on the params and deck that finer(folder, params) gives."""
        try:
            return self.simulate(folder, params, deck)
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error):
                raise
            with self.lock:
                self.retries += 1
            return self.simulate(folder, *finer(folder, params))

    def run(self, **params):
        # A near-metastable decision now and then stalls ngspice at 2 ps; the same run at 1 ps goes through.
        with self.worker() as folder:
            log = self.stepped(folder, params, DECK, lambda folder, params: ({**params, "step": "1p"}, DECK))
            table = spice.read_table(folder / "strongarm_tb.txt")
            with self.lock:
                self.runs += 1
            return spice.values(log), table

    def prepare(self, folder):
        if self.crossing:
            from tutla import crossed
            return crossed.prepare(folder, self.crossing)
        return spice.prepare(folder, self.corner)

    def header(self, params):
        if self.crossing:
            from tutla import crossed
            return crossed.header(self.crossing, params)
        return spice.header(self.corner, params)

    def simulate(self, folder, params, deck=DECK):
        (folder / "header.spice").write_text(self.header({"vcm": self.vcm, **params}))
        return spice.run(deck, folder)

    def rest(self, code, diff):
        """Decisions on one held input after the operating point, after a rest of 2,048 ns and 10 ns later."""
        params = {"code": code, "diff": diff}
        with self.worker() as folder:
            found = spice.values(self.stepped(folder, params, REST_DECK,
                                              lambda folder, params: (params, finer_rest(folder))))
        missing = [name for name in ("decision1", *SPACINGS) if name not in found]
        if missing:
            raise SweepError(f"the rest deck printed no {', '.join(missing)}")
        with self.lock:
            self.runs += 1
        return {name: found[name] > self.vdd / 2 for name in ("decision1", *SPACINGS)} | {
            "supply_rest_na": found.get("supply_rest_na")}

    def decide(self, code, diff):
        found, _ = self.run(code=code, diff1=diff, strobes=1, **SINGLE)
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
        return find_trip(decide, low, high, self.tolerance)

    def sequence(self, code, diffs):
        _, table = self.run(code=code, strobes=len(diffs), **{f"diff{k + 1}": d for k, d in enumerate(diffs)})
        return table


def guess_between(trips, code):
    """A trip guessed by straight lines between the nearest codes already found."""
    below = max((known for known in trips if known < code), default=None)
    above = min((known for known in trips if known > code), default=None)
    if below is None or above is None:
        raise SweepError(f"no codes found either side of {code}")
    share = (code - below) / (above - below)
    return trips[below] + share * (trips[above] - trips[below])


def sweep_pairs(bench, pairs, workers=1):
    """Trip points of both codes of each pair: code 0 first, code 127 from its mirror image, then the rest of each
    pair from its neighbour, and the other pairs from lines between the codes found."""
    trips = {0: bench.trip(0, COVER_GUESS, COVER_WIDTH)}
    trips[TOP] = bench.trip(TOP, -trips[0], max(abs(trips[0]) * 0.02, 2e-3))
    mean = (trips[0] - trips[TOP]) / TOP

    anchors = dict(trips)

    def pair(codes):
        first, second = codes
        found = {}
        if first not in anchors and second not in anchors:
            found[first] = bench.trip(first, guess_between(anchors, first), max(mean, 1e-3))
        if first not in anchors and first not in found:
            found[first] = bench.trip(first, anchors[second] + mean, STEP_WIDTH * mean)
        if second not in anchors:
            base = anchors[first] if first in anchors else found[first]
            found[second] = bench.trip(second, base - mean, STEP_WIDTH * mean)
        return found

    with ThreadPoolExecutor(workers) as pool:
        for found in pool.map(pair, pairs):
            trips.update(found)
    return trips


def finer_rest(folder):
    """The rest deck with the guide ringing at 5e11 and a 1 ps first step, written into folder. The deck at 2e11
    stopped on the first strobe at ff."""
    text = REST_DECK.read_text()
    for old, new in REST_FINER:
        if text.count(old) != 1:
            raise SweepError(f"the rest deck does not hold {old} once")
        text = text.replace(old, new)
    deck = Path(folder) / "strongarm_rest_finer_tb.sp"
    deck.write_text(text)
    return deck


def spacing_check(bench, code, trip, band):
    """The trip at each strobe spacing lies within band of the single strobe's trip when every spacing decides 0 at
    trip - band and 1 at trip + band; the two spacings then agree within twice the band."""
    below, above = bench.rest(code, trip - band), bench.rest(code, trip + band)
    right = {name: int(not below[name] and above[name]) for name in SPACINGS}
    return right, below["supply_rest_na"]


def spacing_trips(bench, code, trip, band):
    """Each spacing's own trip, by bisection about the single strobe's, where the band check failed."""
    found = {}
    for name in SPACINGS:
        def decide(diff, name=name):
            return bench.rest(code, diff)[name]

        found[name] = find_trip(decide, *bracket(decide, trip, 2 * band), TOLERANCE)
    return found


def spacing_figures(bench, trips, step):
    """Half a mean trim step as the band, checked at the end codes, where all the trim current flows to one side."""
    band = step / 4
    figures = {"spacing_band_mv": band * 1e3}
    for code in SPACING_CODES:
        right, supply = spacing_check(bench, code, trips[code], band)
        for name, spacing in SPACINGS.items():
            figures[f"spacing_code{code}_{spacing}_within_band"] = right[name]
        if not all(right.values()):
            found = spacing_trips(bench, code, trips[code], band)
            for name, spacing in SPACINGS.items():
                figures[f"trip_code{code}_{spacing}_mv"] = found[name] * 1e3
            figures[f"spacing_code{code}_apart_mv"] = abs(found["decision3"] - found["decision2"]) * 1e3
        else:
            figures[f"spacing_code{code}_apart_at_most_mv"] = 2 * band * 1e3
        if supply is not None:
            figures[f"supply_rest_code{code}_na"] = supply
    apart = [value for name, value in figures.items() if name.startswith("spacing_code") and "_apart" in name]
    figures["spacing_apart_max_mv"] = max(apart)
    figures["spacing_agrees"] = int(figures["spacing_apart_max_mv"] <= 2 * band * 1e3 + 1e-9)
    return figures


def resolution(bench, code, trip, overdrive=1e-3, swing=0.1):
    """Decisions at the trip point +-1 mV, each run starting after a large input of the other sign."""
    sequences = [[trip + swing, trip - overdrive, trip + overdrive, trip - overdrive],
                 [trip - swing, trip + overdrive, trip - overdrive, trip + overdrive]]
    runs = []
    for diffs in sequences:
        table = bench.sequence(code, diffs)
        runs.append((diffs, strobes(table, bench.vdd), table))
    return runs


def resolution_figures(runs, trip):
    """Right decisions at +-1 mV, decision times, kick-back and the supply current while clk is low."""
    decisions = [(diff, strobe) for diffs, result, _ in runs for diff, strobe in zip(diffs, result)]
    small = [(diff, strobe) for diff, strobe in decisions if abs(diff - trip) < 0.01]
    large = [(diff, strobe) for diff, strobe in decisions if abs(diff - trip) >= 0.01]
    delays = [strobe["delay"] for _, strobe in small if strobe["delay"] is not None]
    if not delays:
        raise SweepError("out never changed at +-1 mV, so no decision time")
    every = [strobe for _, result, _ in runs for strobe in result]
    first, table = runs[0][1], runs[0][2]
    return {"resolution_right": sum(strobe["decision"] == int(diff > trip) for diff, strobe in small),
            "resolution_decisions": len(small), "decision_time_1mv_ps": max(delays) * 1e12,
            "decision_time_100mv_ps": max(strobe["delay"] or 0 for _, strobe in large) * 1e12,
            "kick_peak_mv": max(s["kick"] for s in every) * 1e3,
            "kick_differential_mv": max(s["kick_differential"] for s in every) * 1e3,
            "kick_residue_mv": max(s["residue"] for s in every if s["residue"] is not None) * 1e3,
            "supply_clk_low_na": supply_between(table, first[0]["edge"] + 5e-9, first[1]["edge"] - 0.5e-9) * 1e9}


def pad_figures(corner, folder, crossing=None):
    """Detector gain and the driver's code step at a locked corner or a crossing, from the benches the crossed runner
    uses."""
    from tutla import crossed, trimcode, trimtable

    if crossing:
        context = {}
        step = crossed.code_step(context, crossing, Path(folder) / "segment")["code_step_mv"]
        crossed.ppdet(crossed.Case("ppdet", "ppdet_tb.sp", crossing), Path(folder) / "ppdet", context)
        return context[("ppdet", crossing)]["gain"], step
    segment = spice.prepare(Path(folder) / "segment", corner)
    spice.run(trimtable.BENCH, segment, timeout=3600)
    sweep = trimtable.read_sweep(segment / "segment_dc.txt")
    vdd = float(np.mean(sweep["supply"]))
    step = crossed.segment_figures(sweep, trimcode.table(), vdd)["code_step_mv"]
    detector = spice.prepare(Path(folder) / "ppdet", corner)
    found = crossed.need(spice.values(spice.run(BENCHES / "ppdet_tb.sp", detector)), ["gain"], "ppdet_tb.sp")
    return found["gain"], step


def number(value):
    return f"{value}" if isinstance(value, (int, np.integer)) else f"{value:.4g}"


def main(argv=None):
    # the crossed runner holds the limits and imports this module, so it is imported here
    from tutla import crossed, trimcode, trimtable

    parser = argparse.ArgumentParser(description="StrongARM offset against trim code at one corner or crossing; with "
                                     "--pad, exits 2 when a limit is missed")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--crossing", help="a crossing of tutla.crossed in place of the corner")
    parser.add_argument("--vcm", type=float, default=0.5)
    parser.add_argument("--pairs", default="short", choices=sorted(PAIRS))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--spacing", action="store_true", help="check the trip at 10 ns and 2,048 ns strobe spacings")
    parser.add_argument("--tolerance-mv", type=float, default=TOLERANCE * 1e3, help="bisection width of a trip")
    parser.add_argument("--no-resolution", action="store_true", help="skip the decisions at the trip +-1 mV")
    parser.add_argument("--pad", action="store_true", help="refer the largest step to the pad and check the limits")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    name = args.crossing or args.corner
    folder = Path(args.out or ROOT / f"build/runs/strongarm/sweep_{name}_{args.vcm:g}")
    failures = (SweepError, spice.SpiceError, crossed.CrossedError, trimtable.TrimError, trimcode.TrimCodeError,
                OSError, ValueError, KeyError)
    try:
        bench = Bench(args.corner, folder, args.vcm, args.workers, crossing=args.crossing,
                      tolerance=args.tolerance_mv * 1e-3)
        trips = sweep_pairs(bench, PAIRS[args.pairs], args.workers)
        figures = trim_figures(trips)
        for code in sorted(trips):
            print(f"offset_code{code}_mv = {trips[code] * 1e3:.3f}")
        for code in sorted(trips):
            if code + 1 in trips:
                print(f"step_code{code}_mv = {(trips[code] - trips[code + 1]) * 1e3:.3f}")
        for key, value in figures.items():
            print(f"{key} = {number(value)}", flush=True)
        null = figures["null_code"]
        found = {}
        if not args.no_resolution:
            found = resolution_figures(resolution(bench, null, trips[null]), trips[null])
        for key, value in found.items():
            print(f"{key} = {number(value)}", flush=True)
        spacing = {}
        if args.spacing:
            spacing = spacing_figures(bench, trips, (trips[0] - trips[TOP]) / TOP)
            for key, value in spacing.items():
                print(f"{key} = {number(value)}", flush=True)
        print(f"runs = {bench.runs}")
        print(f"retries_at_1ps = {bench.retries}", flush=True)
        if args.pad:
            gain, step = pad_figures(args.corner, folder, args.crossing)
    except failures as error:
        print(f"strongarm sweep: {error}", file=sys.stderr)
        return 1
    if not args.pad:
        print(f"cpu_seconds = {cpu_seconds():.0f}")
        return 0

    figures = crossed.comparator_figures(trips, found.get("resolution_right", 0), found.get("resolution_decisions", 0),
                                         gain, step)
    for key in ("detector_gain", "code_step_mv", "two_codes_mv", "step_at_pad_mv"):
        print(f"{key} = {figures[key]:.4g}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    checks = [check for check in crossed.comparator_checks(figures) if found or check.name != "resolution_right"]
    if args.spacing:
        checks.append(crossed.at_least("spacing_agrees", spacing["spacing_agrees"], 1))
    missed = [check for check in checks if not check.ok]
    if missed:
        print("verdict = misses " + ", ".join(f"{check.name} {check.value:.4g} ({check.limit})" for check in missed))
        return 2
    print("verdict = meets " + ", ".join(check.name for check in checks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
