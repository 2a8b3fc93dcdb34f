"""Bit check, latency and eye width of the serialiser bench (benches/serialiser_tb.sp)."""

import argparse
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tutla import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/serialiser_tb.sp"
WAVES = "serialiser_waves.txt"
UI = 62.5e-12
WORD = 8 * UI
WORDS = 18
WARMUP_WORDS = 2
COLUMNS = ["ck2_in"] + [f"ser_main_{k}" for k in range(8)] + ["main", "post"]


class CheckError(Exception):
    pass


def prbs7(count, history=0x7F):
    """b[n] = b[n-6] ^ b[n-7] from seven ones, as the logic's generator."""
    bits = []
    for _ in range(count):
        bit = ((history >> 5) ^ (history >> 6)) & 1
        bits.append(bit)
        history = ((history << 1) | bit) & 0x7F
    return bits


def source_lines(words=WORDS):
    """PWL sources of the main and post half words; the kit inverters behind them invert, so each source is the complement."""
    line = prbs7(8 * words)
    post = [0] + line[:-1]
    lines = []
    for stream, bits in (("main", line), ("post", post)):
        for k in range(8):
            points = [f"0 {{vdd*{1 - bits[k]}}}"]
            for word in range(1, words):
                before, after = 1 - bits[8 * (word - 1) + k], 1 - bits[8 * word + k]
                start = round(word * WORD * 1e12, 1)
                points.append(f"{start:g}p {{vdd*{before}}} {start + 10:g}p {{vdd*{after}}}")
            lines.append(f"vsrc_{stream}_{k} src_{stream}_{k} 0 pwl({' '.join(points)}) td={{tclk+arrive}}")
    return lines


def load_lines(segments=16, trim_fingers=21):
    """main and post drive what they drive in tutla_tx: the 16 segments into the channel, and the replica on main.

    Segment s selects post when s < k (a .param of the deck), so k = 0 is the heaviest load on main; post drives the
    post inverters of all 16 at every k. The replica holds main with its input grounded (cal_en low in data).
    """
    trim = " ".join(f"trim{bit}" for bit in range(7))
    lines = ["vseg vdd_seg 0 {vdd}"]
    for bit in range(7):
        level = "{vdd}" if (trim_fingers >> bit) & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_src 0 {level}", f"rtrim{bit} trim{bit}_src trim{bit} 2k"]
    for segment in range(segments):
        lines += [f"vsel{segment} sel{segment}_src 0 {{k > {segment} ? vdd : 0}}",
                  f"rsel{segment} sel{segment}_src sel{segment} 2k",
                  f"xseg{segment} main post sel{segment} {trim} padp padn vdd_seg 0 segment"]
    lines += ["vcal cal_src 0 0", "rcal cal_src cal_en 2k",
              f"xreplica main cal_en {trim} rep vdd_seg 0 replica",
              "xline padp padn farp farn channel"]
    return lines


def crossings(time, value, level, rising=None):
    """Times where value crosses level, linearly interpolated; rising=True or False keeps one direction."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    return np.interp(at, time, value)


def eye(edges, origin):
    """Mean crossing phase in the UI grid from origin, and the eye width at the threshold: UI less the spread of the phases."""
    if len(edges) < 2:
        raise CheckError("fewer than two line edges: the output does not toggle")
    angle = 2 * math.pi * (np.asarray(edges) - origin) / UI
    mean = math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) % (2 * math.pi)
    deviation = (angle - mean + math.pi) % (2 * math.pi) - math.pi
    spread = (deviation.max() - deviation.min()) * UI / (2 * math.pi)
    return mean * UI / (2 * math.pi), UI - spread


def analyse(time, waves, vdd, arrive, latency=None, words=WORDS, warmup=WARMUP_WORDS):
    """Compare the main and post line with the half words sent; latency and eye width of the main line.

    waves maps each name of COLUMNS to its samples. latency (seconds) fixes the bit alignment, as in a sweep of the
    arrival time; without it the alignment with the fewest errors is taken.
    """
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise CheckError(f"missing waveforms: {missing}")
    time = np.asarray(time, float)
    if len(time) < 100 or np.any(np.diff(time) < 0) or any(np.any(~np.isfinite(waves[name])) for name in COLUMNS):
        raise CheckError("waveforms are garbled")
    level = vdd / 2
    clock = crossings(time, waves["ck2_in"], level, rising=True)
    if len(clock) < words:
        raise CheckError(f"only {len(clock)} ck2 edges for {words} half words")
    clock = clock[:words]

    sent = np.zeros((words, 8), int)
    for word in range(words):
        middle = clock[word] + arrive + WORD / 2
        for k in range(8):
            sent[word, k] = sample(time, waves[f"ser_main_{k}"], middle) > level
    line = sent.reshape(-1)
    history = [1] * 7
    for n, bit in enumerate(line):
        if bit != history[n + 1] ^ history[n]:
            raise CheckError(f"the bits sent are not PRBS7 at line bit {n}")
        history.append(bit)

    delays = []
    for k in range(8):
        edges = crossings(time, waves[f"ser_main_{k}"], level)
        for edge in edges[edges > clock[0]]:
            word = int(np.argmin(np.abs(clock - (edge - arrive))))
            delays.append(edge - clock[word])
    if not delays:
        raise CheckError("no data edges at the mux2 inputs")

    stop = time[-1] - UI
    main_edges = crossings(time, waves["main"], level)
    main_edges = main_edges[main_edges > clock[warmup]]
    phase, width = eye(main_edges, clock[0])

    def slots(shift, count):
        """Centres of the slots that carry line bits 0..count-1; only those after the warm-up and inside the run count."""
        centre = clock[0] + phase + (np.arange(count) + shift + 0.5) * UI
        return centre, (centre > clock[warmup]) & (centre < stop)

    def compare(name, expected, shift):
        centre, keep = slots(shift, len(expected))
        if keep.sum() < 64:
            raise CheckError(f"only {keep.sum()} bits of {name} fall inside the run")
        value = sample(time, waves[name], centre[keep])
        errors = np.sum((value > level) != np.asarray(expected)[keep])
        return int(keep.sum()), int(errors), float(np.abs(value - level).min())

    if latency is None:
        shifts = [shift for shift in range(int(2.5e-9 / UI)) if slots(shift, len(line))[1].sum() >= 64]
        if not shifts:
            raise CheckError("the run is too short for 64 line bits")
        shift = min(shifts, key=lambda shift: compare("main", line, shift)[1])
    else:
        shift = int(round((latency - phase) / UI))
    bits, errors, margin = compare("main", line, shift)
    post = np.concatenate([[0], line[:-1]])
    post_bits, post_errors, post_margin = compare("post", post, shift)
    return {"bits": bits, "errors": errors, "post_bits": post_bits, "post_errors": post_errors,
            "latency_ps": (phase + shift * UI) * 1e12, "eye_width_ps": width * 1e12,
            "eye_margin_mv": min(margin, post_margin) * 1e3,
            "arrival_ps": float(np.mean(delays)) * 1e12, "arrival_spread_ps": float(np.ptp(delays)) * 1e12}


def read_waves(path):
    """wrdata writes a time column before every vector."""
    rows = np.array(spice.read_table(path))
    if rows.shape[1] != 2 * len(COLUMNS):
        raise CheckError(f"{path} has {rows.shape[1]} columns, not {2 * len(COLUMNS)}")
    return rows[:, 0], {name: rows[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def simulate(folder, corner, overrides):
    """One run of the bench in its own folder: the figures it printed and its waveforms."""
    folder = spice.prepare(folder, corner, overrides=overrides)
    (folder / WAVES).unlink(missing_ok=True)
    figures = spice.values(spice.run(DECK, folder))
    for name in ("vdd_set", "arrive_set"):
        if name not in figures:
            raise CheckError(f"the bench printed no {name}")
    time, waves = read_waves(folder / WAVES)
    return figures, time, waves


class Window:
    """Earliest and latest ser_* arrival after the ck2 edge at which both paths still send the right bits.

    The bit alignment is fixed by a run at the nominal arrival, because an arrival a whole ck2 period off sends
    the same line one half word later, which a searched alignment would accept. Each edge is bracketed from a
    guess with a growing step, then bisected; the probes of the two edges run side by side.
    """

    def __init__(self, corner, folder, overrides=None, jobs=2):
        self.corner, self.folder, self.overrides = corner, Path(folder), dict(overrides or {})
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.runs = 0
        self.nominal = None

    def run(self, arrive):
        with self.slots:
            found = simulate(self.folder / f"arrive_{arrive * 1e12:+.2f}ps", self.corner,
                             {**self.overrides, "arrive": f"{arrive * 1e12:.4f}p"})
        with self.lock:
            self.runs += 1
        return found

    def latency(self):
        figures, time, waves = self.nominal.result()
        result = analyse(time, waves, figures["vdd_set"], figures["arrive_set"])
        if result["errors"] or result["post_errors"]:
            raise CheckError(f"the nominal arrival of {figures['arrive_set'] * 1e12:.0f} ps sends wrong bits: "
                             f"{result['errors']} of {result['bits']} on main and {result['post_errors']} of "
                             f"{result['post_bits']} on post, main eye {result['eye_width_ps']:.1f} ps wide, margin "
                             f"{result['eye_margin_mv']:.1f} mV")
        return result["latency_ps"] * 1e-12

    def passes(self, arrive):
        figures, time, waves = self.run(arrive)
        try:
            result = analyse(time, waves, figures["vdd_set"], figures["arrive_set"], self.latency())
        except CheckError as error:
            # a mux output stuck by a bad arrival is a failing arrival, anything else a broken run
            if "does not toggle" not in str(error):
                raise
            return False
        return result["errors"] == 0 and result["post_errors"] == 0

    def edge(self, inside, guess, step, resolution, limit):
        """The last passing and the first failing arrival on the far side of inside, near the guess."""
        outward = 1 if guess > inside else -1
        offsets = [step * 2 ** count for count in range(limit)]
        good, bad = inside, None
        first = guess + outward * step
        if self.passes(first):
            good = first
            for offset in offsets[1:]:
                probe = guess + outward * offset
                if not self.passes(probe):
                    bad = probe
                    break
                good = probe
        else:
            bad = first
            for offset in offsets:
                probe = guess - outward * offset
                if outward * (probe - inside) <= 0:
                    break
                if self.passes(probe):
                    good = probe
                    break
                bad = probe
        if bad is None:
            raise CheckError(f"every arrival out to {good * 1e12:.1f} ps passes")
        for _ in range(limit):
            if abs(bad - good) <= resolution:
                return good, bad
            middle = (good + bad) / 2
            if self.passes(middle):
                good = middle
            else:
                bad = middle
        raise CheckError(f"the edge near {guess * 1e12:.1f} ps was not found to {resolution * 1e12:.1f} ps")

    def search(self, nominal=250e-12, guesses=(2e-12, 493e-12), step=4e-12, resolution=1e-12, limit=12):
        with ThreadPoolExecutor(1 + len(guesses)) as pool:
            self.nominal = pool.submit(self.run, nominal)
            edges = [pool.submit(self.edge, nominal, guess, step, resolution, limit) for guess in guesses]
            self.latency()
            figures, time, waves = self.nominal.result()
            result = analyse(time, waves, figures["vdd_set"], figures["arrive_set"])
            (early, early_fail), (late, late_fail) = (edge.result() for edge in edges)
        # probes lie on a grid of a few ps, so rounding only drops the residue of the arithmetic
        window = {"arrive_earliest_ps": round(early * 1e12, 3), "arrive_early_fail_ps": round(early_fail * 1e12, 3),
                  "arrive_latest_ps": round(late * 1e12, 3), "arrive_late_fail_ps": round(late_fail * 1e12, 3),
                  "window_ps": round((late - early) * 1e12, 3), "runs": self.runs}
        return figures, result, window


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the serialiser bench at one corner and check its line")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build/runs/serialiser/tt"))
    parser.add_argument("--set", action="append", default=[], help="name=value, for example arrive=200p")
    parser.add_argument("--latency-ps", type=float, help="fix the bit alignment instead of searching it")
    parser.add_argument("--window", action="store_true", help="search the earliest and latest arrival that pass")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side in the window search")
    args = parser.parse_args(argv)
    overrides = dict(item.split("=", 1) for item in args.set)
    try:
        if args.window:
            figures, result, window = Window(args.corner, args.out, overrides, args.jobs).search()
            result |= window
        else:
            figures, time, waves = simulate(Path(args.out), args.corner, overrides)
            result = analyse(time, waves, figures["vdd_set"], figures["arrive_set"],
                             None if args.latency_ps is None else args.latency_ps * 1e-12)
    except (spice.SpiceError, CheckError, OSError, ValueError) as error:
        print(f"serialiser check failed: {error}", file=sys.stderr)
        return 1
    for name, value in {**figures, **result}.items():
        print(f"{name} = {value:.6g}")
    return 0 if result["errors"] == 0 and result["post_errors"] == 0 else 2


if __name__ == "__main__":
    sys.exit(main())
