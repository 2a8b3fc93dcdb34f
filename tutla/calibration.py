"""Impedance calibration of tutla_tx on its channel, every decision taken by the transistor comparator.

The sequencer is not built yet, so the bench does its stepping: the offset null
steps cmp_trim upwards after one sample, as the sequencer will, and each chopper
phase is searched for its crossing code in a window about the code whose DC
impedance is nearest 50 ohm, one run per decision and several side by side.
To save CPU time one run holds one warm-up half period and one whole period of
the square wave (the sequencer waits four), and the serialiser clocks run only
in a burst around each edge of the square wave. The detectors track in the last
eighth of each half period.
"""

import dataclasses
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, spice, stimulus, trimcode, trimtable

HALF_PERIOD = 256e-9
CLOCK_START = 0.2e-9
ARRIVAL = 250e-12
STROBE_PERIOD = 4e-9
ZERO, PHASE0, PHASE1 = "zero", "phase0", "phase1"
CHOP = {ZERO: (0, 1), PHASE0: (0, 0), PHASE1: (1, 0)}
CODES = 32
CMP_CODES = 64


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
    """Data level of each half period (pad P high first), and the clock bursts that carry each level to the pads.

    A burst ends 30 ps after a ck2 rising edge, when ck4[0] and ck4[3] are high: the mux4 then holds window 0
    selected, so the pads keep the new level while the clocks are still.
    """
    levels = [(index * half, 1 - index % 2) for index in range(half_periods)]
    bursts = [(CLOCK_START + time - 0.5e-9, CLOCK_START + time + 2.03e-9) for time, _ in levels]
    return levels, bursts


def deck(vdd, fingers, chop, cmp_codes, line="channel", half=HALF_PERIOD):
    """Warm-up half period, then one period with track at the end of each half, sample, and one strobe per cmp_trim code."""
    levels, bursts = square_wave(3, half)
    end = 3 * half
    strobes = [end + 12e-9 + index * STROBE_PERIOD for index in range(len(cmp_codes))]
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

    trim_changes = [[] for _ in range(6)]
    for strobe, code in zip(strobes, cmp_codes):
        for bit in range(6):
            trim_changes[bit].append((strobe - STROBE_PERIOD / 2, (code >> bit) & 1))
    for bit in range(6):
        lines += stimulus.driven(f"cmp_trim{bit}", trim_changes[bit], vdd, start_level=(cmp_codes[0] >> bit) & 1)

    lines += stimulus.static("cal_en", 1, vdd)
    lines += stimulus.static("chop0", chop[0], vdd)
    lines += stimulus.static("chop1", chop[1], vdd)
    track = [(2 * half - half / 8, 1), (2 * half, 0), (3 * half - half / 8, 1), (3 * half, 0)]
    lines += stimulus.driven("det_track", track, vdd)
    # reset is released inside the first track window, so the detectors restart from the level they track
    reset = [(2 * half - half / 8 + 2e-9, 1), (2 * half - half / 8 + 8e-9, 0)]
    lines += stimulus.driven("det_reset", reset, vdd)
    lines += stimulus.driven("det_sample", [(end + 2e-9, 1), (end + 7e-9, 0)], vdd)
    lines += stimulus.driven("cmp_clk", [change for strobe in strobes for change in ((strobe, 1), (strobe + STROBE_PERIOD / 2, 0))], vdd)
    lines.append(stimulus.instance())
    lines.append(f"xchannel padp padn farp farn {line}")
    edges = [time for time, _ in track + reset] + [end + 2e-9, end + 7e-9]
    edges += [time for strobe in strobes for time in (strobe - STROBE_PERIOD / 2, strobe, strobe + STROBE_PERIOD / 2)]
    settle = 0.6e-9
    lines += stimulus.step_guide([(0.0, settle)] + [(max(start, 0.0), end + settle) for start, end in bursts]
                                 + [(time - 20e-12, time + 0.3e-9) for time in edges])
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
    slopes = [impedance["slope"][fingers] for fingers in trimcode.table()]
    return int(np.argmin(np.abs(np.array(slopes) - 50.0)))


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
        """Zero state: the first cmp_trim code, stepping up, at which cmp_out reads 1."""
        found = self.run("offset_null", CODES - 1, ZERO, list(range(CMP_CODES)))
        if 1 not in found:
            raise CalibrationError("cmp_out never reads 1 over the whole cmp_trim range in the zero state")
        if found[0] == 1:
            raise CalibrationError("cmp_out reads 1 at cmp_trim 0 in the zero state; the offset is out of range")
        return found.index(1)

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
