"""The driver's legs from one segment's V-I: pad levels into a load, tap levels for each k, and the replica.

A leg is 16 segments in parallel, each pulling up or down, so its current out of the pad is
n_up * up(V) + (16 - n_up) * down(V). The P and N legs of a segment are mirror images, so the curves of pad P
pulling up and pad N pulling down serve both legs.
"""

import functools
import math

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .parameters import FINGER_CODES, ModelError

SEGMENTS = 16
LEVEL_OHM = 50.0
IDLE_K = 8
# an open pad rests at a rail, where the swept currents end a leakage away from zero
SLACK_AMPERE = 1e-9
INVERSE_POINTS = 7001


def _fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or not 0 <= fingers < FINGER_CODES:
        raise ModelError(f"finger code {fingers!r} is outside 0 to {FINGER_CODES - 1}")
    return int(fingers)


def curves(params, fingers):
    """up(V) and down(V) of one segment at a finger code, current out of the pad."""
    fingers = _fingers(fingers)
    cache = params.__dict__.setdefault("_curves", {})
    if fingers not in cache:
        cache[fingers] = (CubicSpline(params.pad_volts, params.pull_up[fingers]),
                          CubicSpline(params.pad_volts, params.pull_down[fingers]))
    return cache[fingers]


def leg(params, fingers, pulling_up):
    """Current out of a leg's pad with pulling_up of its 16 segments pulling up and the rest down."""
    up, down = curves(params, fingers)
    return lambda volts: pulling_up * up(volts) + (SEGMENTS - pulling_up) * down(volts)


def inverse(params, fingers, pulling_up):
    """Pad voltage against leg current, from the leg's current on a fine grid of pad voltages (falling, so
    invertible)."""
    cache = params.__dict__.setdefault("_inverse", {})
    key = (_fingers(fingers), pulling_up)
    if key not in cache:
        volts = np.linspace(params.pad_volts[0], params.pad_volts[-1], INVERSE_POINTS)
        currents = leg(params, fingers, pulling_up)(volts)
        if np.any(np.diff(currents) >= 0):
            raise ModelError(f"the leg current at finger code {fingers} does not fall as the pad rises")
        cache[key] = (currents[::-1], volts[::-1])
    return cache[key]


def pad_voltage(params, fingers, pulling_up, current):
    """The pad voltage at which a leg carries `current` out of its pad."""
    currents, volts = inverse(params, fingers, pulling_up)
    if not currents[0] - SLACK_AMPERE <= current <= currents[-1] + SLACK_AMPERE:
        raise ModelError(f"no pad voltage in the swept range carries {current * 1e3:.3f} mA at finger code {fingers}")
    return float(np.interp(current, currents, volts))


def loop(params, fingers, p_up, n_up, ohm):
    """Pad P and pad N of two legs that drive a load of ohm a leg to a floating centre.

    The current I leaves pad P and returns into pad N, so up_P(V_P) = I, up_N(V_N) = -I and V_P - V_N = 2 I ohm.
    Returns (V_P, V_N). ohm = inf is an open load.
    """
    if np.isinf(ohm):
        return pad_voltage(params, fingers, p_up, 0.0), pad_voltage(params, fingers, n_up, 0.0)
    if not ohm > 0:
        raise ModelError(f"load of {ohm} ohm a leg")
    p_currents, _ = inverse(params, fingers, p_up)
    n_currents, _ = inverse(params, fingers, n_up)

    def excess(current):
        return (pad_voltage(params, fingers, p_up, current) - pad_voltage(params, fingers, n_up, -current)
                - 2 * current * ohm)

    # the excess falls with the current, which both legs must be able to carry within the swept pad range
    start, stop = max(p_currents[0], -n_currents[-1]), min(p_currents[-1], -n_currents[0])
    if not start < stop or excess(start) < 0 or excess(stop) > 0:
        raise ModelError(f"no loop current into {ohm:.3f} ohm at finger code {fingers}")
    current = brentq(excess, start, stop, xtol=1e-13)
    return pad_voltage(params, fingers, p_up, current), pad_voltage(params, fingers, n_up, -current)


def level(params, fingers, main, post, k):
    """Differential level (V_P - V_N) into 50 ohm a leg for main bit main and post bit post with k segments on post.

    A segment on post drives the inverted post bit. k = 8 with main = post is the idle level.
    """
    if k not in range(IDLE_K + 1) or main not in (0, 1) or post not in (0, 1):
        raise ModelError(f"no driver state for main {main}, post {post}, k {k}")
    p_up = (SEGMENTS - k) * main + k * (1 - post)
    padp, padn = loop(params, fingers, p_up, SEGMENTS - p_up, LEVEL_OHM)
    return padp - padn


def drive(k, main, post):
    """The normalised leg level of a driver state."""
    return ((SEGMENTS - k) * (2 * main - 1) + k * (1 - 2 * post)) / SEGMENTS


@functools.lru_cache(maxsize=None)
def _states():
    """Every driver state once for each distinct normalised level: k = 0 to 8, both signs."""
    found = {}
    for k in range(IDLE_K + 1):
        for main in (0, 1):
            for post in (0, 1):
                found.setdefault(drive(k, main, post), (k, main, post))
    return tuple(sorted(found.items()))


def level_table(params, fingers):
    """Normalised leg level against differential level into 50 ohm, rising."""
    cache = params.__dict__.setdefault("_levels", {})
    fingers = _fingers(fingers)
    if fingers not in cache:
        drives = np.array([value for value, _ in _states()])
        levels = np.array([level(params, fingers, main, post, k) for _, (k, main, post) in _states()])
        if np.any(np.diff(levels) <= 0):
            raise ModelError(f"the driver's levels do not rise with the normalised level at finger code {fingers}")
        cache[fingers] = (drives, levels)
    return cache[fingers]


def levels_of(params, fingers, drives):
    """Differential level for each normalised leg level, between the driver's own states by straight lines."""
    table, levels = level_table(params, fingers)
    drives = np.asarray(drives, float)
    if drives.size and (np.any(~np.isfinite(drives)) or drives.min() < -1 - 1e-9 or drives.max() > 1 + 1e-9):
        raise ModelError("a normalised leg level lies outside -1 to 1")
    return np.interp(drives, table, levels)


def slope_ohm(params, fingers, volts, pulling_up, step=5e-3):
    """Small-signal output impedance dV/dI of a leg whose segments all pull one way, at a pad voltage."""
    up, down = curves(params, fingers)
    curve = up if pulling_up else down
    change = curve(volts - step) - curve(volts + step)
    if change <= 0:
        raise ModelError(f"no positive output impedance at {volts:.3f} V")
    return 2 * step / change / SEGMENTS


def leg_slope(params, fingers, pulling_up, ohm):
    """dV/dI of pad P's leg at its settled level into ohm a leg, with pulling_up of the 16 segments pulling up and
    the rest pulling down."""
    up, down = curves(params, fingers)
    volts, _ = loop(params, fingers, pulling_up, SEGMENTS - pulling_up, ohm)
    conductance = -(pulling_up * float(up(volts, 1)) + (SEGMENTS - pulling_up) * float(down(volts, 1)))
    if not (math.isfinite(conductance) and conductance > 0):
        raise ModelError(f"no positive output conductance at finger code {fingers}")
    return 1 / conductance


def replica(params, fingers):
    """Replica output and reference in the high and low data states: the segment's pad P leg into refdiv.

    The replica cell is that leg with its power-down devices (768 and 384 fins) in series with the trim banks; the
    model leaves them out, since they carry only refdiv's current."""
    up, down = curves(params, fingers)
    load = CubicSpline(params.rep_volts, params.rep_current)
    low, high = params.rep_volts[0], params.rep_volts[-1]
    found = []
    for curve in (up, down):
        balance = lambda volts: curve(volts) - load(volts)  # noqa: E731
        if balance(low) < 0 or balance(high) > 0:
            raise ModelError(f"the replica at finger code {fingers} finds no level into refdiv")
        volts = brentq(balance, low, high, xtol=1e-9)
        found.append((volts, float(np.interp(volts, params.rep_volts, params.ref_volts))))
    (rep_high, ref_high), (rep_low, ref_low) = found
    return rep_high, rep_low, ref_high, ref_low
