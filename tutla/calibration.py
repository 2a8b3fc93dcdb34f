"""Impedance calibration of tutla_tx on transistors.

Two kinds of run live here. The whole-slice calibration (make calibration) steps the protocol through tutla_tx
and the channel, one run a decision; it is kept as a record, because one decision of the whole slice costs more
than 25 CPU minutes. The front-end runs take one decision from 16 segments (one instance with m = 16 on every
device line), the replica, refdiv, chopper, both detectors and the StrongARM, with pad P in the line's settled
load, through the last two track windows of a step, the sample and the strobe.
"""

import dataclasses
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tutla_model.netlist import scaled

from . import logicsim, measure, spice, stimulus, trimcode, trimtable

HALF_PERIOD = 256e-9
CLOCK_START = 0.2e-9
ARRIVAL = 250e-12
SAMPLE = (0.0, 8e-9)
STROBE = (10e-9, 14e-9)
RESET = (20e-9, 28e-9)
STROBE_HIGH = STROBE[1] - STROBE[0]
STROBE_PERIOD = 8e-9
ZERO, PHASE0, PHASE1 = "zero", "phase0", "phase1"
CHOP = {ZERO: (0, 1), PHASE0: (0, 0), PHASE1: (1, 0)}
CODES = 32
CMP_BITS = 7
CMP_CODES = 2 ** CMP_BITS


class CalibrationError(Exception):
    pass


@dataclasses.dataclass
class Result:
    cmp_trim: int
    code0: int
    code1: int
    trim: int
    timeout: bool = False
    range_flag: bool = False
    runs: int = 0

    def figures(self):
        found = {"cmp_trim": self.cmp_trim, "code0": self.code0, "code1": self.code1, "trim_loaded": self.trim,
                 "cal_timeout": int(self.timeout), "cal_range": int(self.range_flag), "cal_runs": self.runs}
        return found


def square_wave(half_periods, half=HALF_PERIOD):
    """Data level of each half period (a warm-up low half, then the step's high and low halves), and the clock
    bursts that carry each level to the pads.

    A burst ends 30 ps after a ck2 rising edge, when ck4[0] and ck4[3] are high: the mux4 then holds window 0
    selected, so the pads keep the new level while the clocks are still.
    """
    levels = [(index * half, index % 2) for index in range(half_periods)]
    bursts = [(CLOCK_START + time - 0.5e-9, CLOCK_START + time + 2.03e-9) for time, _ in levels]
    return levels, bursts


def deck(vdd, fingers, chop, cmp_codes, line="channel", half=HALF_PERIOD):
    """A warm-up half period, then one step: reset, the high and the low track window, sample, and one strobe per
    cmp_trim code."""
    levels, bursts = square_wave(3, half)
    end = 3 * half
    strobes = [end + 10e-9 + index * STROBE_PERIOD for index in range(len(cmp_codes))]
    stop = strobes[-1] + STROBE_PERIOD
    lines = ["* tutla calibration step", ".include header.spice", ".include cells.spice", ".include parts.spice",
             *stimulus.supplies()]
    for index in range(8):
        lines += stimulus.driven(f"ser_main{index}", [(CLOCK_START + ARRIVAL + time, level) for time, level in levels], vdd)
        lines += stimulus.static(f"ser_post{index}", 0, vdd)
    lines += stimulus.clocks(vdd, stop, bursts, start=CLOCK_START)
    for segment in range(16):
        lines += stimulus.static(f"post_sel{segment}", 0, vdd)
    lines += stimulus.bus("trim", 7, fingers, vdd)

    trim_changes = [[] for _ in range(CMP_BITS)]
    for strobe, code in zip(strobes, cmp_codes):
        for bit in range(CMP_BITS):
            trim_changes[bit].append((strobe - STROBE_PERIOD / 2, (code >> bit) & 1))
    for bit in range(CMP_BITS):
        lines += stimulus.driven(f"cmp_trim{bit}", trim_changes[bit], vdd, start_level=(cmp_codes[0] >> bit) & 1)

    lines += stimulus.static("cal_en", 1, vdd)
    lines += stimulus.static("chop0", chop[0], vdd)
    lines += stimulus.static("chop1", chop[1], vdd)
    track = [(2 * half - half / 8, 1), (2 * half, 0), (3 * half - half / 8, 1), (3 * half, 0)]
    high = [(half, 1), (2 * half, 0)]
    reset = [(half + RESET[0], 1), (half + RESET[1], 0)]
    sample = [(end + SAMPLE[0], 1), (end + SAMPLE[1], 0)]
    lines += stimulus.driven("det_track", track, vdd)
    lines += stimulus.driven("det_high", high, vdd)
    lines += stimulus.driven("det_reset", reset, vdd)
    lines += stimulus.driven("det_sample", sample, vdd)
    lines += stimulus.driven("cmp_clk", [change for strobe in strobes for change in ((strobe, 1), (strobe + STROBE_HIGH, 0))], vdd)
    lines.append(stimulus.instance())
    lines.append(f"xchannel padp padn farp farn {line}")
    edges = [time for time, _ in track + high + reset + sample]
    edges += [time for strobe in strobes for time in (strobe - STROBE_PERIOD / 2, strobe, strobe + STROBE_HIGH)]
    settle = 0.6e-9
    lines += stimulus.step_guide([(0.0, settle)] + [(max(start, 0.0), end + settle) for start, end in bursts]
                                 + [(time - 20e-12, time + 0.7e-9) for time in edges])
    lines += [f".tran 5p {stop:.6e} 0 {half / 64:.3e} uic", ".control", "run", "wrdata cmp_out.txt v(cmp_out)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", strobes


def dc_impedance(folder):
    """Leg impedance of one segment against finger code at this run's corner (dV/dI, segment value / 16)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("header.spice", "cells.spice", "parts.spice"):
        (folder / part).write_bytes((folder.parent / part).read_bytes())
    spice.run(trimtable.BENCH, folder)
    return trimtable.corner_impedance(trimtable.read_sweep(folder / "segment_dc.txt"))


def leg_impedance(impedance, code):
    """zout of each pad leg and state at one trim code, from the DC sweep."""
    fingers = trimcode.fingers(code)
    return {f"zout_{leg}_ohm": round(float(value), 2) for (leg, _, _), value in zip(trimtable.LEGS, impedance["legs"][:, fingers])}


def dc_code(impedance):
    """The trim code whose mean leg impedance lies nearest 50 ohm."""
    slopes = np.array([impedance["slope"][fingers] for fingers in trimcode.table()])
    if not np.all(np.isfinite(slopes)):
        raise CalibrationError("the DC sweep holds a slope that is not a number")
    return int(np.argmin(np.abs(slopes - 50.0)))


def decisions(folder, vdd, strobes):
    """cmp_out after each strobe, read just before the next one."""
    rows = spice.read_table(Path(folder) / "cmp_out.txt")
    times = [row[0] for row in rows]
    volts = [row[1] for row in rows]
    keep = [0] + [index for index in range(1, len(times)) if times[index] > times[index - 1]]
    levels = measure.sample_waveform([times[i] for i in keep], [volts[i] for i in keep], STROBE_PERIOD,
                                     strobes[0] + 0.75 * STROBE_PERIOD, len(strobes))
    if any(vdd * 0.2 < level < vdd * 0.8 for level in levels):
        raise CalibrationError(f"cmp_out sits between the rails after a strobe: {[round(level, 3) for level in levels]}")
    return [int(level > vdd / 2) for level in levels]


class Calibrator:
    def __init__(self, folder, corner, vdd, line="channel", half=HALF_PERIOD, jobs=1):
        self.folder, self.corner, self.vdd, self.line, self.half = Path(folder), corner, vdd, line, half
        self.runs, self.jobs, self.decided = 0, jobs, {}

    def run(self, name, code, chop, cmp_codes):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for part in ("header.spice", "cells.spice", "parts.spice"):
            (folder / part).write_bytes((self.folder.parent / part).read_bytes())
        text, strobes = deck(self.vdd, trimcode.fingers(code), CHOP[chop], cmp_codes, self.line, self.half)
        (folder / "step.sp").write_text(text)
        spice.run(folder / "step.sp", folder)
        self.runs += 1
        return decisions(folder, self.vdd, strobes)

    def offset_null(self):
        """Zero state: the sequencer's successive approximation, followed through the decisions of one step that
        strobes every cmp_trim code in turn (one run instead of seven)."""
        found = self.run("offset_null", CODES - 1, ZERO, list(range(CMP_CODES)))
        return logicsim.offset_null(lambda trim: found[trim], CMP_CODES)

    def above(self, phase, code, cmp_trim):
        out = self.run(f"{phase}_code{code}", code, phase, [cmp_trim])[0]
        return out == 1 if phase == PHASE0 else out == 0

    def scan(self, phase, codes, cmp_trim):
        """Decisions at several codes, run side by side."""
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = dict(zip(codes, pool.map(lambda code: self.above(phase, code, cmp_trim), codes)))
        self.decided.setdefault(phase, {}).update(found)
        return found

    def crossing(self, phases, cmp_trim, guess, width=2):
        """For each phase the highest code that reads 'not above' with every decided code over it 'above'.

        The window about the guess widens until the crossing lies inside it: its top reads above and its bottom not,
        or it reaches code 31 (range) or code 0 (no end).
        """
        low, high = max(guess - width, 0), min(guess + width, CODES - 1)
        wanted = {phase: range(low, high + 1) for phase in phases}
        while True:
            for phase in phases:
                missing = [code for code in wanted[phase] if code not in self.decided.get(phase, {})]
                if missing:
                    self.scan(phase, missing, cmp_trim)
            result, more = {}, {}
            for phase in phases:
                decided = self.decided[phase]
                top, bottom = max(decided), min(decided)
                if not decided[top]:
                    result[phase] = None if top == CODES - 1 else "up"
                elif decided[bottom]:
                    result[phase] = -1 if bottom == 0 else "down"
                else:
                    below = [code for code in sorted(decided, reverse=True) if not decided[code]]
                    result[phase] = below[0]
                if result[phase] == "up":
                    more[phase] = range(top + 1, min(top + 1 + 2 * width, CODES))
                elif result[phase] == "down":
                    more[phase] = range(max(bottom - 2 * width, 0), bottom)
            if not more:
                return result
            wanted = {phase: more.get(phase, range(0)) for phase in phases}


def calibrate(folder, corner, vdd, guess, line="channel", jobs=8):
    """Offset null, then both chopped phases about the guessed code; the loaded trim is the mean of the two codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps = Calibrator(folder, corner, vdd, line, jobs=jobs)
    cmp_trim = steps.offset_null()
    found = steps.crossing((PHASE0, PHASE1), cmp_trim, guess)
    if None in found.values():
        return Result(cmp_trim, -1, -1, -1, range_flag=True, runs=steps.runs)
    if -1 in found.values():
        return Result(cmp_trim, -1, -1, -1, timeout=True, runs=steps.runs)
    # phase 0 keeps the first code that is not above, phase 1 the last code that is above
    code0, code1 = found[PHASE0], found[PHASE1] + 1
    return Result(cmp_trim, code0, code1, (code0 + code1) // 2, runs=steps.runs)


# the front end on its own: 16 segments as one instance with m = 16 on every device line, the line's settled load,
# and the replica, refdiv, chopper, detectors and comparator as tutla_tx instantiates them

FRONT_BLOCKS = ("xreplica", "xrefdiv", "xchopper", "xppdet_a", "xppdet_b", "xstrongarm")
FRONT_NETS = ("main", "post", "rep", "ref", "vcm", "det_a", "det_b", "swing_a", "swing_b")
SEGMENTS = 16
SEGMENT_COPY = f"segment_x{SEGMENTS}"
PAD_FARAD = 200e-15
TAP_FARAD = 100e-12
RELEASE = 300e-9
HIGH_END = RELEASE + 30e-9
DATA_EDGE = 1e-9
LEVEL_SPAN = 4e-9
GUIDE_SPAN = 0.5e-9
STROBE_SPAN = 0.5e-9
POWER_UP = 1e-9
# 1e11 rad/s at the control edges and 2e11 at the strobe; with 2e10 at the edges runs died at the end
# of the low window at ff. A run that still dies is repeated once with 2e11 at every edge.
GUIDES = {"firm": (1e11, 2e11), "strict": (2e11, 2e11)}
MAX_STEP = 10e-9


class FrontEndError(CalibrationError):
    pass


def front_end_lines(top):
    """The front end's instances and the wire loads of its nets, taken from tutla_tx, and the first segment's line."""
    match = re.search(r"(?ims)^\.subckt\s+tutla_tx\b.*?\n(.*?)^\.ends\b", top)
    if not match:
        raise FrontEndError("no tutla_tx subcircuit in the top netlist")
    lines, segment = [], None
    for line in match[1].splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        name = words[0].lower()
        if name in FRONT_BLOCKS:
            lines.append(line)
        elif name.startswith("cwire") and words[1] in FRONT_NETS:
            lines.append(line)
        elif name == "xseg0":
            segment = words
    found = {line.split()[0].lower() for line in lines}
    missing = [block for block in FRONT_BLOCKS if block not in found]
    if missing or segment is None:
        raise FrontEndError(f"tutla_tx lacks {', '.join(missing) or 'xseg0'}")
    if segment[-1] != "segment":
        raise FrontEndError(f"xseg0 is not a segment: {' '.join(segment)}")
    return lines, ["xsegments", *segment[1:-1], SEGMENT_COPY]


def load_lines(load_ohm):
    """Pads P and N with their capacitance, and the line's settled resistance a leg to a decoupled centre tap."""
    lines = [f"cpad_p padp 0 {PAD_FARAD:g}", f"cpad_n padn 0 {PAD_FARAD:g}"]
    if math.isinf(load_ohm):
        return lines
    if not load_ohm > 0:
        raise FrontEndError(f"a settled load of {load_ohm} ohm")
    return lines + [f"rload_p padp tap {load_ohm:.6g}", f"rload_n padn tap {load_ohm:.6g}", f"ctap tap 0 {TAP_FARAD:g}"]


def timeline(half=HALF_PERIOD):
    """Times of one front-end decision. The run starts from zero with the supply ramped and reset high in the high
    track window, so that vcm (60 ns) settles; reset falls 30 ns before the window ends, and the low window ends the
    step. An operating point of the front end converged in one run and failed in the next, with the load 2 mOhm
    apart, so no run takes one."""
    low_end = HIGH_END + half
    times = {"high_end": HIGH_END, "data": HIGH_END + DATA_EDGE, "low_start": low_end - half / 8, "low_end": low_end,
             "sample": (low_end + SAMPLE[0], low_end + SAMPLE[1]), "strobe": (low_end + STROBE[0], low_end + STROBE[1])}
    times["read"] = times["strobe"][1] + 0.9e-9
    times["stop"] = times["strobe"][1] + 1e-9
    return times


def guide(windows):
    """A source that rings only inside the windows (w in rad/s), so the time step stays small near the edges and
    grows elsewhere; it touches no net of the IP."""
    lines, terms = [], []
    for index, (speed, spans) in enumerate(windows):
        points = [(0.0, 0.0)]
        for start, end in sorted(spans):
            start = max(start, points[-1][0] + 1e-12)
            points += [(start, 0.0), (start + 1e-12, 1.0), (end, 1.0), (end + 1e-12, 0.0)]
        wave = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        lines.append(f"venvelope{index} envelope{index} 0 pwl({wave})")
        terms.append(f"v(envelope{index})*sin({speed:g}*time)")
    return lines + [f"bguide guide 0 v={{{' + '.join(terms)}}}", "cguide guide 0 1p", "rguide guide 0 1k"]


def front_end_deck(vdd, fingers, chop_state, cmp_trim, load_ohm, top, half=HALF_PERIOD, guides="firm"):
    """One decision of the front end with pad P at the given settled load (math.inf for an open line)."""
    blocks, segments = front_end_lines(top)
    chop = CHOP[chop_state]
    times = timeline(half)
    lines = ["* tutla front end, one decision", ".include header.spice", ".include cells.spice", ".include parts.spice",
             ".include segments.spice", "vdd vdd 0 pwl(0 0 100p {vdd})", "vss vss 0 0"]
    lines += stimulus.driven("main", [(times["data"], 0)], vdd, start_level=1)
    lines += stimulus.static("post", 0, vdd)
    lines += stimulus.static("post_sel0", 0, vdd)
    lines += stimulus.bus("trim", 7, fingers, vdd)
    lines += stimulus.bus("cmp_trim", CMP_BITS, cmp_trim, vdd)
    lines += stimulus.static("cal_en", 1, vdd)
    lines += stimulus.static("chop0", chop[0], vdd)
    lines += stimulus.static("chop1", chop[1], vdd)
    lines += stimulus.driven("det_track", [(times["high_end"], 0), (times["low_start"], 1), (times["low_end"], 0)], vdd, start_level=1)
    lines += stimulus.driven("det_high", [(times["high_end"], 0)], vdd, start_level=1)
    lines += stimulus.driven("det_reset", [(RELEASE, 0)], vdd, start_level=1)
    lines += stimulus.driven("det_sample", [(times["sample"][0], 1), (times["sample"][1], 0)], vdd)
    lines += stimulus.driven("cmp_clk", [(times["strobe"][0], 1), (times["strobe"][1], 0)], vdd)
    lines.append(" ".join(segments))
    lines += load_lines(load_ohm)
    lines += blocks
    lines.append("xcmp_load 0 vdd cmp_out cmp_out_load INVx1_ASAP7_75t_R")
    lines.append(".ic v(xstrongarm.hold)=0 v(xstrongarm.holdb)={vdd}")
    edges = [RELEASE, times["high_end"], times["low_start"], times["low_end"], times["sample"][1], times["strobe"][1]]
    edge_speed, strobe_speed = GUIDES[guides]
    lines += guide([(edge_speed, [(0.0, POWER_UP)] + [(time - 20e-12, time + GUIDE_SPAN) for time in edges + [times["data"]]]),
                    (strobe_speed, [(times["strobe"][0] - 20e-12, times["strobe"][0] + STROBE_SPAN)])])
    high, low = times["high_end"], times["low_end"]
    lines += [".options method=trap chgtol=1e-16", f".tran 10p {times['stop']:.6e} 0 {MAX_STEP:g} uic",
              f".meas tran pad_high avg v(padp) from={high - LEVEL_SPAN:.6e} to={high:.6e}",
              f".meas tran pad_low avg v(padp) from={low - LEVEL_SPAN:.6e} to={low:.6e}",
              f".meas tran ref_high avg v(ref) from={high - LEVEL_SPAN:.6e} to={high:.6e}",
              f".meas tran ref_low avg v(ref) from={low - LEVEL_SPAN:.6e} to={low:.6e}",
              f".meas tran swing_a find v(swing_a) at={times['strobe'][0] - 0.1e-9:.6e}",
              f".meas tran swing_b find v(swing_b) at={times['strobe'][0] - 0.1e-9:.6e}",
              f".meas tran cmp_level find v(cmp_out) at={times['read']:.6e}", ".end"]
    return "\n".join(lines) + "\n"


def steer(points, delta, slope=None):
    """The settled load a leg for pad P's swing to lie delta above the reference swing, from measured (load, excess)
    points at one code: between the two nearest in excess, where the swing is close to linear in conductance, or
    with one point along a given slope (excess per siemens)."""
    loads = {}
    for load, excess in points:
        if math.isfinite(load):
            loads.setdefault(load, excess)
    known = sorted(loads.items(), key=lambda item: abs(item[1] - delta))
    if len(known) >= 2:
        (load0, excess0), (load1, excess1) = known[:2]
        slope = (excess1 - excess0) / (1 / load1 - 1 / load0)
    elif len(known) == 1 and slope is not None:
        load0, excess0 = known[0]
    else:
        raise FrontEndError("no measured load to steer the pad swing from")
    if not slope < 0:
        raise FrontEndError(f"the pad swing does not fall as the load's conductance rises ({slope:.4g} V/S)")
    conductance = 1 / load0 + (delta - excess0) / slope
    if not conductance > 0:
        raise FrontEndError(f"no load gives {delta * 1e3:.2f} mV of swing excess")
    return 1 / conductance


@dataclasses.dataclass
class Decision:
    chop_state: str
    cmp_trim: int
    load_ohm: float
    cmp_out: int
    pad_high: float
    pad_low: float
    ref_high: float
    ref_low: float
    swing_a: float
    swing_b: float
    fingers: int = -1

    @property
    def delta(self):
        """pad P's swing less the reference swing in the track windows"""
        return (self.pad_high - self.pad_low) - (self.ref_high - self.ref_low)

    @property
    def above(self):
        if self.chop_state == ZERO:
            raise FrontEndError("the zero state has no above")
        return self.cmp_out == 1 if self.chop_state == PHASE0 else self.cmp_out == 0


def read_decision(values, vdd, chop_state, cmp_trim, load_ohm, fingers=-1):
    names = ("pad_high", "pad_low", "ref_high", "ref_low", "swing_a", "swing_b", "cmp_level")
    missing = [name for name in names if name not in values]
    if missing:
        raise FrontEndError(f"the decision run measured no {', '.join(missing)}")
    level = values["cmp_level"]
    if not -0.05 * vdd < level < 1.05 * vdd or 0.2 * vdd < level < 0.8 * vdd:
        raise FrontEndError(f"cmp_out reads {level:.3f} V after the strobe")
    return Decision(chop_state, cmp_trim, load_ohm, int(level > vdd / 2), *(values[name] for name in names[:-1]),
                    fingers=fingers)


def bisect(decide, low, high, steps, below=None, over=None):
    """Count-limited bisection of the target swing excess between a decision that is not above (low) and one that
    is (high), either of which may be given already; returns the last pair, each a Decision."""
    below = below or decide(low)
    over = over or decide(high)
    if below.above or not over.above:
        raise FrontEndError(f"no flip between {low * 1e3:.2f} and {high * 1e3:.2f} mV: "
                            f"{int(below.above)} and {int(over.above)}")
    for _ in range(steps):
        middle = (low + high) / 2
        found = decide(middle)
        if found.above:
            high, over = middle, found
        else:
            low, below = middle, found
    return below, over


class FrontEnd:
    """Decisions of the front end at one corner, each run in its own folder under folder."""

    def __init__(self, folder, vdd, top, jobs=1):
        self.folder, self.vdd, self.top, self.jobs = Path(folder), vdd, top, jobs
        self.found, self.retries = [], 0
        (self.folder / "segments.spice").write_text(
            scaled((self.folder / "cells.spice").read_text(), "segment", SEGMENTS, SEGMENT_COPY))

    def place(self, name):
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        for part in ("header.spice", "cells.spice", "parts.spice", "segments.spice"):
            (place / part).write_bytes((self.folder / part).read_bytes())
        return place

    def decide(self, name, fingers, chop_state, cmp_trim, load_ohm):
        place = self.place(name)
        for guides in GUIDES:
            (place / "front.sp").write_text(front_end_deck(self.vdd, fingers, chop_state, cmp_trim, load_ohm, self.top,
                                                           guides=guides))
            try:
                log = spice.run(place / "front.sp", place)
                break
            except spice.SpiceError as error:
                if "Timestep too small" not in str(error) or guides == list(GUIDES)[-1]:
                    raise
                self.retries += 1
        found = read_decision(spice.values(log), self.vdd, chop_state, cmp_trim, load_ohm, fingers)
        self.found.append(found)
        return found

    @property
    def runs(self):
        return len(self.found)

    def at_excess(self, name, fingers, chop_state, cmp_trim, delta, slope=None):
        """A decision with the load steered, from the decisions so far at these fingers, for pad P's swing to lie
        delta above the reference swing."""
        load = steer([(found.load_ohm, found.delta) for found in list(self.found) if found.fingers == fingers], delta, slope)
        return self.decide(f"{name}_{delta * 1e3:+.3f}mv", fingers, chop_state, cmp_trim, load)

    def many(self, jobs):
        """Run (name, fingers, chop_state, cmp_trim, load_ohm) tuples side by side."""
        with ThreadPoolExecutor(max_workers=max(1, self.jobs)) as pool:
            return list(pool.map(lambda job: self.decide(*job), jobs))
