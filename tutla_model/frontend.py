"""The calibration front end: pad and reference swings in the track window, and the comparator's decision.

In the track window the line is a resistance a leg (line.resistance), so pad P sits where the driver's two legs
and the line share one loop current. The detectors read pad P and the reference, and the comparator sees
out_A - out_B = g (x_A - x_B) + c (cm_A - cm_B) + offset[state], against its trip point at cmp_trim.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from tutla.logicsim import offset_null
from tutla.offset_table import OFFSETS

from . import driver
from .line import Line, resistance
from .parameters import CMP_CODES, CODES, FINGER_CODES, ModelError

PHASE0, PHASE1, ZERO = 0, 1, 2
CHOP_STATES = (PHASE0, PHASE1, ZERO)
SEARCH_OHM = (5.0, 500.0)


def _line(line):
    if not isinstance(line, Line):
        raise ModelError(f"a Line is needed, not {line!r}")
    return line


def pad_levels(params, fingers, line):
    """Pad P in the high and in the low track window: all 16 segments pull pad P up (down) and pad N down (up)."""
    if hasattr(params, "pad_levels"):
        return params.pad_levels(fingers, _line(line))
    ohm = resistance(params, _line(line))
    cache = params.__dict__.setdefault("_pads", {})
    key = (int(fingers), ohm)
    if key not in cache:
        high, _ = driver.loop(params, fingers, driver.SEGMENTS, 0, ohm)
        low, _ = driver.loop(params, fingers, 0, driver.SEGMENTS, ohm)
        cache[key] = (high, low)
    return cache[key]


def pad_swing(params, fingers, line):
    high, low = pad_levels(params, fingers, line)
    return high - low


def reference_levels(params, fingers):
    """The reference in the high and low track windows: refdiv from the replica, with the detectors' load."""
    if hasattr(params, "reference_levels"):
        return params.reference_levels(fingers)
    _, _, ref_high, ref_low = driver.replica(params, fingers)
    return ref_high + params.reference_shift[0], ref_low + params.reference_shift[1]


def reference_swing(params, fingers):
    ref_high, ref_low = reference_levels(params, fingers)
    return ref_high - ref_low


def _swings(params, fingers, line):
    """Swing and common mode of pad P and of the reference."""
    high, low = pad_levels(params, fingers, line)
    ref_high, ref_low = reference_levels(params, fingers)
    return high - low, (high + low) / 2, ref_high - ref_low, (ref_high + ref_low) / 2


def _code_curve(params, line):
    """Pad swing less half the open-circuit swing at each 5-bit code; it rises with the code."""
    return np.array([pad_swing(params, fingers, line) - pad_swing(params, fingers, Line.open()) / 2
                     for fingers in params.trim_table])


def _balance_curve(params, line):
    """Pad swing less the reference swing at each 5-bit code, the comparator's input with ideal detectors."""
    return np.array([pad_swing(params, fingers, line) - reference_swing(params, fingers)
                     for fingers in params.trim_table])


def _crossing(params, line, curve=_code_curve):
    excess = curve(params, line)
    if excess[0] >= 0:
        return -math.inf
    if excess[-1] < 0:
        return math.inf
    upper = int(np.argmax(excess >= 0))
    lower = upper - 1
    return lower + float(-excess[lower] / (excess[upper] - excess[lower]))


def crossing_code(params, line):
    """The fractional code at which pad P's swing is half its open-circuit swing, between neighbouring codes."""
    found = _crossing(params, line)
    if math.isinf(found):
        raise ModelError(f"the pad swing on a {line.ohm:g} ohm line does not cross half the open-circuit swing "
                         f"within codes 0 to {CODES - 1}")
    return found


def balance_code(params, line):
    """The fractional code at which pad P's swing equals the reference swing. refdiv's ratio puts it half a code
    above the code that calibration should load, because the sequencer rounds the mean of its phase codes down."""
    found = _crossing(params, line, _balance_curve)
    if math.isinf(found):
        raise ModelError(f"the pad swing on a {line.ohm:g} ohm line does not cross the reference swing within codes "
                         f"0 to {CODES - 1}")
    return found


def termination_for_crossing(params, target_code, balance=False):
    """The far-end termination (ohm a leg) that puts the crossing, or with balance the balance code, at
    target_code."""
    if not 0 <= target_code <= CODES - 1:
        raise ModelError(f"target code {target_code} is outside 0 to {CODES - 1}")
    curve = _balance_curve if balance else _code_curve

    def miss(ohm):
        found = _crossing(params, Line(ohm), curve)
        return max(min(found, CODES + 1.0), -2.0) - target_code

    low, high = SEARCH_OHM
    if miss(low) < 0 or miss(high) > 0:
        raise ModelError(f"no termination between {low} and {high} ohm puts the crossing at {target_code}")
    return brentq(miss, low, high, xtol=1e-6)


def _state(chop_state):
    if chop_state not in CHOP_STATES:
        raise ModelError(f"chopper state {chop_state!r} is not 0, 1 or 2")
    return chop_state


def _trim(cmp_trim):
    if isinstance(cmp_trim, bool) or not isinstance(cmp_trim, (int, np.integer)) or not 0 <= cmp_trim < CMP_CODES:
        raise ModelError(f"cmp_trim {cmp_trim!r} is outside 0 to {CMP_CODES - 1}")
    return int(cmp_trim)


def _fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or not 0 <= fingers < FINGER_CODES:
        raise ModelError(f"finger code {fingers!r} is outside 0 to {FINGER_CODES - 1}")
    return int(fingers)


def comparator_input(params, fingers, line, chop_state):
    """out_A - out_B at the comparator for a finger code, line and chopper state."""
    pad, pad_cm, ref, ref_cm = _swings(params, _fingers(fingers), line)
    gain0, gain1 = params.detector_gain
    common = params.detector_common_mode
    offset = params.detector_offset[_state(chop_state)]
    if chop_state == PHASE0:
        return gain0 * (pad - ref) + common * (pad_cm - ref_cm) + offset
    if chop_state == PHASE1:
        return gain1 * (ref - pad) + common * (ref_cm - pad_cm) + offset
    return offset


def decision(params, line, fingers, chop_state, cmp_trim, extra_offset_v=0.0):
    """cmp_out: 1 when out_A - out_B, with extra_offset_v added, lies above the comparator's trip at cmp_trim."""
    if not math.isfinite(extra_offset_v):
        raise ModelError(f"extra offset {extra_offset_v!r} is not finite")
    difference = comparator_input(params, fingers, _line(line), chop_state)
    return int(difference + extra_offset_v - params.trip[_trim(cmp_trim)] > 0)


def decision_table(params, line, extra_offset_v=0.0):
    """cmp_out for every finger code, chopper state and cmp_trim, as uint8 [128][3][128]."""
    if not math.isfinite(extra_offset_v):
        raise ModelError(f"extra offset {extra_offset_v!r} is not finite")
    _line(line)
    # a seed is measured at the decode's finger codes only; a code the decode never drives takes the row of the
    # nearest decoded code, so the table is whole (the logic's protocol reads decoded rows only)
    measured = list(getattr(params, "finger_codes", range(FINGER_CODES)))
    rows = {int(fingers): [comparator_input(params, fingers, line, state) for state in CHOP_STATES]
            for fingers in measured}
    nearest = [min(rows, key=lambda code: (abs(code - fingers), code)) for fingers in range(FINGER_CODES)]
    inputs = np.array([rows[code] for code in nearest])
    return (inputs[:, :, None] + extra_offset_v - params.trip[None, None, :] > 0).astype(np.uint8)


def threshold(params, fingers, chop_state, cmp_trim, line=None):
    """Pad swing less reference swing at which cmp_out flips, with pad P's common mode on the line (matched)."""
    line = Line.matched() if line is None else _line(line)
    state = _state(chop_state)
    if state == ZERO:
        raise ModelError("in the zero state both detectors read the reference, so no pad swing flips the decision")
    pad, pad_cm, ref, ref_cm = _swings(params, _fingers(fingers), line)
    trip = params.trip[_trim(cmp_trim)]
    gain = params.detector_gain[state]
    common = params.detector_common_mode * (pad_cm - ref_cm)
    if state == PHASE0:
        return (trip - params.detector_offset[PHASE0] - common) / gain
    return (params.detector_offset[PHASE1] - common - trip) / gain


@dataclass
class Calibration:
    cmp_trim: int
    code0: int
    code1: int
    trim: int
    done: bool
    timeout: bool
    range_flag: bool


def loaded_code(code0, code1, offsets=OFFSETS):
    """The code that the sequencer loads: the mean of the phase codes rounded down, plus the offset of its quarter of
    the code range, held to 0 to 31."""
    offsets = list(offsets)
    if len(offsets) != 4 or any(isinstance(value, bool) or not isinstance(value, (int, np.integer))
                                or not -8 <= value <= 7 for value in offsets):
        raise ModelError(f"an offset table is four whole numbers from -8 to 7, not {offsets!r}")
    if any(isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES
           for code in (code0, code1)):
        raise ModelError(f"phase codes {code0!r} and {code1!r} are not both codes from 0 to {CODES - 1}")
    mean = (code0 + code1) // 2
    return min(max(mean + int(offsets[mean // (CODES // len(offsets))]), 0), CODES - 1)


def calibrate(params, line, offsets=OFFSETS, extra_offset_v=0.0):
    """The calibration protocol read straight off the decisions: the offset null by successive approximation
    (held at 0 or 127 beyond the trim range), both chopper phases from code 31 down, and the code that the sequencer
    loads from the two (loaded_code, with the product's offset table unless another is given). The logic's own run
    is the reference; the model's figures are taken at this code."""
    table = decision_table(params, line, extra_offset_v)
    codes = params.trim_table
    cmp_trim = offset_null(lambda trim: table[codes[-1], ZERO, trim], CMP_CODES)

    def above(state, code):
        out = table[codes[code], state, cmp_trim]
        return bool(out) if state == PHASE0 else not out

    found = {}
    for state in (PHASE0, PHASE1):
        if not above(state, CODES - 1):
            return Calibration(cmp_trim, -1, -1, -1, False, False, True)
        below = [code for code in range(CODES - 1, -1, -1) if not above(state, code)]
        if not below:
            return Calibration(cmp_trim, -1, -1, -1, False, True, False)
        found[state] = below[0] if state == PHASE0 else below[0] + 1
    trim = loaded_code(found[PHASE0], found[PHASE1], offsets)
    return Calibration(cmp_trim, found[PHASE0], found[PHASE1], trim, True, False, False)
