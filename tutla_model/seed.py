"""The calibration front end of one mismatch seed, from block benches on that seed's own copies of the cells.

Only what the calibration reads is measured: the leg currents of the 16 mismatched segments in both data states, near
the levels that the matched line gives, and the replica and refdiv reference in both states, at the codes where the
seed's decisions turn; the detector pair up to its read and the comparator, through the corner's own detector and
comparator benches with the seed's copies in place of the cells. Everything the mismatch does not change (the line
in the track window, the trim decode, vdd) comes from the corner's nominal parameters.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np

from tutla import logicsim, mismatch, spice

from . import blocks, driver, frontend
from .line import Line, resistance
from .parameters import CMP_CODES, CODES, FINGER_CODES, ModelError, Parameters

SEGMENTS = driver.SEGMENTS
CURVES = ("p_high", "n_high", "p_low", "n_low")
# rounds of driver runs after the first, each at the codes whose decisions the last one left unsimulated
ROUNDS = 3
FRONT_CELLS = {"xrefdiv": "refdiv", "xchopper": "chopper", "xdetector_a": "ppdet_a", "xdetector_b": "ppdet_b",
               "xstrongarm": "strongarm"}
# a seed's comparator offset moves its trip points by tens of millivolts, so each search starts from the nominal
# trip point with this much room either side
TRIP_ROOM = 0.12
TRIP_RUNS = 6
# the seed's comparator is measured at the ends and either side of the middle carry, and takes the shape between
# them (the carries of the thermometer units) from the nominal cell, so a seed costs 24 decisions, not 96
TRIP_CODES = (0, blocks.MID_TRIM - 1, blocks.MID_TRIM, CMP_CODES - 1)
# the detector bench's run, and where the seed's copy of it ends: 50 ps after the read, before the strobe
DETECTOR_STOP = (".tran 10p {stop} 0 0.5n", ".tran 10p {read+50p} 0 0.5n")
# operating points by count: direct Newton, then source stepping, with neither gmin stepping nor an operating point
# by transient (ff seed 16's driver deck ran 17 minutes through source stepping and the transient operating point
# and failed). 1 Gohm from every node lets source stepping converge where a node is held only by devices that are
# off, and moves a leg current by under 1 uA in 3 mA. KLU takes a fifth to a half off the driver and zout decks
# against Sparse 1.3, which spends seconds reordering after each singular first iteration; a point whose source
# stepping still fails under KLU (two codes of ff seed 9) runs once more alone under Sparse 1.3, which finds it.
COUNTED = (".options rshunt=1e9 klu", "optran 1 0 1 0 0 0")
RETRY = (".options rshunt=1e9 sparse", "optran 1 0 1 0 0 0")


def names(seed):
    """The seed's copy of each mismatched cell, as tutla.mismatch.slice_plan names them."""
    return {"segments": [mismatch.segment_name(seed, index) for index in range(SEGMENTS)],
            "replica": f"replica_s{seed}", "refdiv": f"refdiv_s{seed}", "chopper": f"chopper_s{seed}",
            "ppdet_a": f"ppdet_s{seed}_a", "ppdet_b": f"ppdet_s{seed}_b", "strongarm": f"strongarm_s{seed}"}


def centres(nominal, fingers):
    """Pad P and pad N in the high and the low state on the matched line, from the nominal V-I."""
    ohm = resistance(nominal, Line.matched())
    high = driver.loop(nominal, fingers, SEGMENTS, 0, ohm)
    low = driver.loop(nominal, fingers, 0, SEGMENTS, ohm)
    return high + low


def nominal_legs(nominal, fingers, volts):
    """Leg current (16 segments, out of the pad) and its slope dI/dV on each curve at the given pad voltages."""
    up, down = driver.curves(nominal, fingers)
    found = []
    for curve, at in zip((up, down, down, up), volts):
        found.append((SEGMENTS * float(curve(at)), SEGMENTS * float(curve(at, 1))))
    return np.array(found)


def centre_code(nominal):
    """The 5-bit code nearest the nominal crossing on the matched line, where the detector bench is set up."""
    crossing = frontend.crossing_code(nominal, Line.matched())
    return min(max(int(np.floor(crossing + 0.5)), 0), CODES - 1)


def turn_codes(code0, code1):
    """code0 and the code above it, where phase 0 turns, and code1 and the code below it, where phase 1 turns."""
    return sorted({code for code in (code0, code0 + 1, code1 - 1, code1) if 0 <= code < CODES})


def deciding_codes(params):
    """The codes whose decisions set the calibration, as the protocol reads the seed's table. The decisions move
    monotonically with the code, so the four turn codes settle the outcome whatever the codes between them give."""
    outcome = logicsim.protocol(frontend.decision_table(params, Line.matched()))
    return turn_codes(outcome.code0, outcome.code1)


def check_measured(params, code0, code1):
    """The RTL's code0 and code1 must turn between codes simulated on the seed, not between estimated ones."""
    if missing := sorted(set(turn_codes(code0, code1)) - set(np.nonzero(params.measured)[0].tolist())):
        raise ModelError(f"seed {params.seed}: the decisions turn at codes {code0} and {code1}, but code "
                         f"{', '.join(map(str, missing))} was not simulated")


# driver, replica and refdiv

def driver_deck(seed, vdd, fingers_list, levels, numbers=None):
    """The 16 segment copies as one driver in both data states, every pad held at its nominal level on the matched
    line, and the replica copy into the refdiv copy in both states, one operating point per finger code. An
    operating point from scratch at each code costs less than a sweep across codes, whose steps end in gmin
    stepping whenever a trim inverter flips. numbers name the points (0 onwards by default)."""
    cells = names(seed)
    trims = " ".join(f"trim{bit}" for bit in range(7))
    lines = [f"* seed {seed} driver: 16 segments in both data states and the replica into refdiv, at each finger code",
             ".include header.spice", ".include cells.spice", ".include parts.spice", ".include seed_cells.spice",
             "vdd vdd 0 {vdd}", "vone one 0 {vdd}", "vzero zero 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(7)]
    for state, data in (("high", "one"), ("low", "zero")):
        for index, cell in enumerate(cells["segments"]):
            lines.append(f"x{state}{index} {data} zero zero {trims} pad_p_{state} pad_n_{state} vdd 0 {cell}")
        lines += [f"xreplica_{state} {data} one {trims} rep_{state} vdd 0 {cells['replica']}",
                  f"xrefdiv_{state} rep_{state} one ref_{state} vcm_{state} vdd 0 {cells['refdiv']}"]
    lines += [f"vforce_{curve} pad_{curve[0]}_{curve[2:]} 0 0" for curve in CURVES]
    lines += [".control"]
    numbers = range(len(fingers_list)) if numbers is None else numbers
    for number, fingers, level in zip(numbers, fingers_list, levels, strict=True):
        lines += [f"alter vtrim{bit} dc = {vdd * ((fingers >> bit) & 1):.6f}" for bit in range(7)]
        lines += [f"alter vforce_{curve} dc = {value:.6f}" for curve, value in zip(CURVES, level)]
        lines += ["op"]
        lines += [f"let {curve}_{number} = i(vforce_{curve})" for curve in CURVES]
        lines += [f"let {name}_{number} = v({name})" for name in REFERENCE]
        lines += ["print " + " ".join(f"{name}_{number}" for name in (*CURVES, *REFERENCE))]
    lines += ["rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


REFERENCE = ("rep_high", "ref_high", "rep_low", "ref_low", "vcm_high")


def missing_points(log, count):
    """The driver points whose values the log does not hold (an operating point that failed)."""
    found = spice.values(log)
    return [number for number in range(count) if any(f"{name}_{number}" not in found for name in (*CURVES, *REFERENCE))]


def run_driver(folder, deck, seed, vdd, fingers_list, levels):
    """The driver deck; the points whose operating point failed run once more, alone, in the second order."""
    def failed(log):
        numbers = missing_points(log, len(fingers_list))
        return driver_deck(seed, vdd, [fingers_list[number] for number in numbers],
                           [levels[number] for number in numbers], numbers)

    return read_driver(run_stepped(folder, deck, driver_deck(seed, vdd, fingers_list, levels), failed),
                       len(fingers_list))


def settle(points, parameters, measure):
    """Rounds of measure(round, codes) at the deciding codes of parameters(points) that points lacks, until it lacks
    none; the last parameters. A round can move the turns onto codes not yet simulated, so the rounds are counted."""
    for round_number in range(1, ROUNDS + 2):
        found = parameters(points)
        wanted = [code for code in deciding_codes(found) if code not in points]
        if not wanted:
            return found
        if round_number > ROUNDS:
            raise ModelError(f"after {ROUNDS} rounds the decisions still turn at codes {', '.join(map(str, wanted))}, "
                             "which were not simulated")
        measure(round_number, wanted)


def measure_codes(folder, round_number, seed, nominal, codes, points):
    """The driver at the given 5-bit codes, into points ({code: (currents, reference)})."""
    fingers = [int(nominal.trim_table[code]) for code in codes]
    levels = [centres(nominal, value) for value in fingers]
    currents, reference = run_driver(folder, f"seed_driver{round_number}", seed, nominal.vdd, fingers, levels)
    for number, code in enumerate(codes):
        points[code] = (currents[number], reference[number])


def read_driver(log, count):
    """Leg currents out of each pad (16 segments, one per curve) and the replica, reference and vcm, per code."""
    found = blocks.logged(log, [f"{name}_{number}" for number in range(count) for name in (*CURVES, *REFERENCE)])
    currents = np.array([[found[f"{curve}_{number}"] for curve in CURVES] for number in range(count)])
    reference = np.array([[found[f"{name}_{number}"] for name in REFERENCE] for number in range(count)])
    return currents, reference


def linear_loop(out, back, ohm):
    """Pad voltages and current of a leg driving I out and a leg taking it back through 2 ohm in series, each leg
    a straight line (volts, current, slope) about its measured point."""
    (v_out, i_out, s_out), (v_back, i_back, s_back) = out, back
    if s_out >= 0 or s_back >= 0:
        raise ModelError("a leg current does not fall as its pad rises")
    # I = i_out + s_out (V1 - v_out), -I = i_back + s_back (V2 - v_back), V1 - V2 = 2 I ohm
    matrix = np.array([[s_out, 0.0, -1.0], [0.0, s_back, 1.0], [1.0, -1.0, -2 * ohm]])
    rhs = np.array([s_out * v_out - i_out, s_back * v_back - i_back, 0.0])
    volts_out, volts_back, current = np.linalg.solve(matrix, rhs)
    return float(volts_out), float(volts_back), float(current)


@dataclasses.dataclass
class SeedParameters:
    """What the calibration of one seed reads: for every 5-bit code, each leg's point (pad voltage, current out of
    the pad for 16 segments, slope dI/dV) on the four curves (pad P and N in the high state, pad P and N in the low
    state) and the replica, reference and vcm in both states. measured marks the codes simulated on the seed."""

    seed: int
    nominal: Parameters
    legs: np.ndarray
    reference: np.ndarray
    measured: np.ndarray
    detector_gain: np.ndarray
    detector_common_mode: float
    detector_offset: np.ndarray
    detector_level: float
    trip: np.ndarray
    reference_shift: np.ndarray
    notes: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        shapes = {"legs": (CODES, 4, 3), "reference": (CODES, len(REFERENCE)), "measured": (CODES,),
                  "detector_gain": (2,), "detector_offset": (3,), "trip": (CMP_CODES,), "reference_shift": (2,)}
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), float)
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise ModelError(f"seed {self.seed}: {name} has shape {value.shape}, expected {shape}, or is not finite")
            setattr(self, name, value)
        if np.any(self.detector_gain <= 0):
            raise ModelError(f"seed {self.seed}: detector gain {self.detector_gain} is not positive")
        self.measured = self.measured.astype(bool)
        self.vdd = self.nominal.vdd
        self.trim_table = self.nominal.trim_table
        self.finger_codes = np.array(self.trim_table, int)
        self._levels = {}

    def code(self, fingers):
        found = np.nonzero(self.finger_codes == int(fingers))[0]
        if not len(found):
            raise ModelError(f"finger code {fingers} is not a code of the trim decode")
        return int(found[0])

    def pad_levels(self, fingers, line):
        """Pad P in the high and the low state, the two legs through the line's resistance."""
        ohm = resistance(self.nominal, line)
        key = (int(fingers), ohm)
        if key not in self._levels:
            legs = self.legs[self.code(fingers)]
            high, _, _ = linear_loop(legs[0], legs[1], ohm)
            _, low, _ = linear_loop(legs[3], legs[2], ohm)
            self._levels[key] = (high, low)
        return self._levels[key]

    def reference_levels(self, fingers):
        _, ref_high, _, ref_low, _ = self.reference[self.code(fingers)]
        return ref_high + self.reference_shift[0], ref_low + self.reference_shift[1]


def seed_legs(nominal, codes, currents, reference):
    """Every code's leg points and reference: the measured codes as simulated, each other code at its nominal level
    plus the seed's departure from nominal at the nearest measured code (only the sign of their decisions counts)."""
    legs = np.zeros((CODES, 4, 3))
    refs = np.zeros((CODES, len(REFERENCE)))
    nominal_refs = np.zeros((CODES, len(REFERENCE)))
    for code in range(CODES):
        fingers = int(nominal.trim_table[code])
        volts = np.array(centres(nominal, fingers))
        values = nominal_legs(nominal, fingers, volts)
        legs[code] = np.column_stack([volts, values[:, 0], values[:, 1]])
        rep_high, rep_low, ref_high, ref_low = driver.replica(nominal, fingers)
        nominal_refs[code] = [rep_high, ref_high, rep_low, ref_low, nominal.vcm]
    refs[:] = nominal_refs
    nominal_currents = legs[:, :, 1].copy()
    for number, code in enumerate(codes):
        legs[code, :, 1] = currents[number]
        refs[code] = reference[number]
    for code in range(CODES):
        if code in codes:
            continue
        nearest = min(codes, key=lambda measured: abs(measured - code))
        legs[code, :, 1] += legs[nearest, :, 1] - nominal_currents[nearest]
        refs[code] += refs[nearest] - nominal_refs[nearest]
    measured = np.isin(np.arange(CODES), codes)
    return legs, refs, measured


def run_stepped(folder, deck, text, retry=None):
    """A deck of operating points in the counted order, and once more under Sparse 1.3 where one failed."""
    return blocks.run_stepped(folder, deck, text, first=COUNTED, then=RETRY, retry=retry)


# detector pair and comparator

def with_cells(text, replacements, scope=None):
    """A bench deck with the cell named last on the given instance lines replaced; every line must be found once."""
    lines = text.splitlines()
    inside = scope is None
    found = dict.fromkeys(replacements, 0)
    for index, line in enumerate(lines):
        if scope is not None and re.match(rf"\.subckt\s+{scope}\b", line, re.I):
            inside = True
        elif scope is not None and re.match(r"\.ends\b", line, re.I):
            inside = False
        words = line.split()
        if inside and words and words[0] in replacements:
            cell, new = replacements[words[0]]
            if words[-1] != cell:
                raise ModelError(f"{words[0]} instances {words[-1]}, not {cell}")
            lines[index] = " ".join(words[:-1] + [new])
            found[words[0]] += 1
    if missing := [name for name, count in found.items() if count != 1]:
        raise ModelError(f"the bench does not hold exactly one of {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def detector_text(seed):
    """The corner's detector bench on the seed's copies, under KLU and run only to the read. The strobes after the
    read check the comparator bench against the front ends' own decisions, which the nominal set does at every
    corner; the calibration reads none of them, and the strobe is where the step stalled (ff seeds 5, 10 and 15)."""
    cells = names(seed)
    replacements = {instance: (cell.split("_")[0], cells[cell]) for instance, cell in FRONT_CELLS.items()}
    text = (blocks.BENCHES / "model_detector.sp").read_text()
    text = text.replace(".include parts.spice", ".include parts.spice\n.include seed_cells.spice", 1)
    if text.count(DETECTOR_STOP[0]) != 1:
        raise ModelError(f"the detector bench does not hold {DETECTOR_STOP[0]} once")
    text = text.replace(DETECTOR_STOP[0], ".options klu\n" + DETECTOR_STOP[1])
    lines = [line for line in text.splitlines() if not re.match(r"\.meas tran \w+_out ", line)]
    return with_cells("\n".join(lines) + "\n", replacements, scope="front")


def run_detector(folder, seed):
    """The seed's detector bench. Should the step stall, it runs again with a 0.1 ns maximum step and the guide
    ringing twice as fast, as in the comparator bench."""
    text = detector_text(seed)
    try:
        return blocks.run(folder, "model_detector", text)
    except spice.SpiceError as error:
        if "Timestep too small" not in str(error):
            raise
    finer = text.replace(DETECTOR_STOP[1], DETECTOR_STOP[1].replace("0.5n", "0.1n")).replace("sin(1e11*time)",
                                                                                              "sin(2e11*time)")
    if finer == text:
        raise ModelError("the detector bench has no step to refine")
    return blocks.run(folder, "model_detector_finer", finer)


def read_detector(log):
    """The detector pair's parameters as blocks.read_detector reads them, from a run that ends at the read."""
    return blocks.read_detector(log, strobes=False)


def comparator_text(seed):
    cells = names(seed)
    text = (blocks.BENCHES / "model_comparator.sp").read_text()
    text = text.replace(".include parts.spice", ".include parts.spice\n.include seed_cells.spice", 1)
    return with_cells(text, {f"xcmp{index}": ("strongarm", cells["strongarm"]) for index in range(3)})


def seed_trips(nominal_trip, measure):
    """The seed's trip at every cmp_trim code: the nominal cell's, carries and all, moved by the seed's own departure
    from it at TRIP_CODES, straight between them. measure takes one search window a code and returns the trips at
    every code, of which only TRIP_CODES are read."""
    nominal_trip = np.asarray(nominal_trip, float)
    if nominal_trip.shape != (CMP_CODES,) or not np.all(np.isfinite(nominal_trip)):
        raise ModelError(f"the nominal comparator trips are {nominal_trip.shape} and must be {CMP_CODES} numbers")
    codes = list(TRIP_CODES)
    found = np.asarray(measure([(trip - TRIP_ROOM, trip + TRIP_ROOM) for trip in nominal_trip[codes]]), float)
    if found.shape != (CMP_CODES,) or not np.all(np.isfinite(found[codes])):
        raise ModelError("the seed's comparator trips are missing or garbled")
    departure = found[codes] - nominal_trip[codes]
    return nominal_trip + np.interp(np.arange(CMP_CODES), codes, departure)


def measure_seed(folder, nominal, seed, seed_cells):
    """The seed's parameters from its block benches in folder, which holds header.spice, cells.spice and
    parts.spice; seed_cells is the text of the seed's copies (tutla.mismatch.netlist of slice_plan).

    The driver runs first at the nominal crossing's code, which sets up the detector bench as in the corner's own.
    With the detector pair and the comparator known, each round simulates the codes whose decisions set the
    calibration and that no round has simulated yet, each other code taking the departure of the nearest one."""
    folder = Path(folder)
    for part in ("header.spice", "cells.spice", "parts.spice"):
        if not (folder / part).exists():
            raise ModelError(f"{folder / part} is missing")
    (folder / "seed_cells.spice").write_text(seed_cells)
    vdd = nominal.vdd
    place = centre_code(nominal)
    points = {}
    measure_codes(folder, 0, seed, nominal, [place], points)

    rep_high, ref_high, rep_low, ref_low, _ = points[place][1]
    (folder / "model_detector_params.spice").write_text(
        f".param rep_hi={rep_high:.6f} rep_lo={rep_low:.6f} ref_hi={ref_high:.6f} ref_lo={ref_low:.6f} "
        f"delta={blocks.DETECTOR_DELTA:g} shift={blocks.DETECTOR_SHIFT:g}\n")
    detector = read_detector(run_detector(folder, seed))
    trip = seed_trips(nominal.trip, lambda searches: blocks.comparator_trips(
        folder, detector["detector_level"], vdd, text=comparator_text(seed), searches=searches, runs=TRIP_RUNS,
        codes=TRIP_CODES))
    window_high, window_low = detector.pop("window_ref")
    shift = np.array([window_high - ref_high, window_low - ref_low])

    def parameters(points):
        codes = sorted(points)
        legs, refs, measured = seed_legs(nominal, codes, [points[code][0] for code in codes],
                                         [points[code][1] for code in codes])
        return SeedParameters(seed=seed, nominal=nominal, legs=legs, reference=refs, measured=measured, trip=trip,
                              reference_shift=shift, **detector)

    try:
        found = settle(points, parameters, lambda number, codes: measure_codes(folder, number, seed, nominal, codes,
                                                                               points))
    except ModelError as error:
        raise ModelError(f"seed {seed}: {error}") from None
    codes = sorted(points)
    found.notes["measured"] = codes
    found.notes["window"] = (codes[0], codes[-1])
    found.notes["place"] = place
    return found
