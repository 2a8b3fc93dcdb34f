"""Block parameters of one corner, as the block benches measured them."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

FINGER_CODES = 128
CODES = 32
WINDOWS = 4
UI = 62.5e-12
CMP_CODES = 128
NO_LAUNCH = "the calibration-only block set runs no launch bench and no far channel"


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    """Everything the model knows about the slice at one corner. Currents are per segment, out of the pad."""

    corner: str
    vdd: float

    # driver: one segment's pad current against pad voltage at each finger code
    pad_volts: np.ndarray
    pull_up: np.ndarray
    pull_down: np.ndarray

    # refdiv against its replica input
    rep_volts: np.ndarray
    rep_current: np.ndarray
    ref_volts: np.ndarray
    vcm: float

    # launch: the differential edge at the pad about its nominal time, and the serialiser's timing. window_rise[j] is
    # the time at which mux4 window j opens (ck4[j] rising) after j UI, window_fall[j] the time at which it closes
    # (ck4[j-1] falling) after j + 1 UI, each about its own mean, as the pads show them. edge_shifts holds a
    # transition's time at the pads after its window edge, [path (main, post)][stream bit after it (0, 1)][run before
    # it is a single bit (no, yes)]
    edge_times: np.ndarray
    edge: np.ndarray
    pad_time_constant: float
    window_rise: np.ndarray
    window_fall: np.ndarray
    edge_shifts: np.ndarray
    launch_delay: float
    launch_fingers: int

    # channel: far-end response per volt of differential level into 50 ohm a leg, and the line in the track window
    far_frequencies: np.ndarray
    far_transfer: np.ndarray
    far_dc: float
    terminations: np.ndarray
    window_ohm: np.ndarray
    half_period: float

    # detector pair and comparator, at the comparator inputs
    detector_gain: np.ndarray
    detector_common_mode: float
    detector_offset: np.ndarray
    detector_level: float
    trip: np.ndarray

    # the logic's code to finger decode; the reference in the track windows less its dc level (the detectors load it)
    trim_table: np.ndarray
    reference_shift: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(2))
    data_fingers: int = -1
    latency_s: float = math.nan
    centre_s: float = math.nan
    # false for the calibration-only block set: no launch bench or far channel ran, so their fields above hold
    # stand-ins and every eye function refuses to run
    has_launch: bool = True
    notes: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        check(self)

    def to_json(self):
        found = {}
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if isinstance(value, np.ndarray):
                if np.iscomplexobj(value):
                    value = {"real": value.real.tolist(), "imag": value.imag.tolist()}
                else:
                    value = value.tolist()
            elif isinstance(value, float) and not math.isfinite(value):
                value = repr(value)
            found[item.name] = value
        return json.dumps(found)

    @classmethod
    def from_json(cls, text):
        try:
            found = json.loads(text)
        except (TypeError, json.JSONDecodeError) as error:
            raise ModelError(f"parameters are not JSON: {error}") from None
        if not isinstance(found, dict):
            raise ModelError("parameters are not a JSON object")
        names = {item.name for item in dataclasses.fields(cls)}
        if missing := sorted(names - set(found)):
            raise ModelError(f"parameters lack {', '.join(missing)}")
        if extra := sorted(set(found) - names):
            raise ModelError(f"unknown parameters {', '.join(extra)}")
        values = {}
        for name, value in found.items():
            if isinstance(value, dict) and set(value) == {"real", "imag"}:
                value = np.asarray(value["real"], float) + 1j * np.asarray(value["imag"], float)
            elif isinstance(value, list):
                value = np.asarray(value, float)
            elif value in ("nan", "inf", "-inf"):
                value = float(value)
            values[name] = value
        return cls(**values)

    def save(self, path):
        Path(path).write_text(self.to_json())

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise ModelError(f"{path} is missing")
        return cls.from_json(path.read_text())


SHAPES = {
    "pad_volts": ("points",), "pull_up": (FINGER_CODES, "points"), "pull_down": (FINGER_CODES, "points"),
    "rep_volts": ("refdiv",), "rep_current": ("refdiv",), "ref_volts": ("refdiv",),
    "edge_times": ("edge",), "edge": ("edge",), "window_rise": (WINDOWS,), "window_fall": (WINDOWS,),
    "edge_shifts": (2, 2, 2),
    "far_frequencies": ("far",), "far_transfer": ("far",),
    "terminations": ("lines",), "window_ohm": ("lines",),
    "detector_gain": (2,), "detector_offset": (3,), "trip": (CMP_CODES,), "trim_table": (CODES,),
    "reference_shift": (2,),
}


def check(params):
    """Refuse a parameter set that is incomplete, garbled or inconsistent."""
    sizes = {}
    for name, shape in SHAPES.items():
        value = getattr(params, name)
        try:
            value = np.asarray(value)
        except ValueError:
            raise ModelError(f"{name} is garbled") from None
        if value.dtype.kind not in "iufc":
            raise ModelError(f"{name} holds something other than numbers")
        if value.ndim != len(shape):
            raise ModelError(f"{name} has {value.ndim} dimensions, expected {len(shape)}")
        for axis, size in enumerate(shape):
            if isinstance(size, str):
                size = sizes.setdefault(size, value.shape[axis])
            if value.shape[axis] != size:
                raise ModelError(f"{name} has shape {value.shape}, expected {shape}")
        finite = np.isfinite(value)
        if name in ("terminations", "window_ohm"):
            finite = ~np.isnan(value) & (value > 0)
        if not np.all(finite):
            raise ModelError(f"{name} holds NaN or an infinity")
        setattr(params, name, value.astype(complex if np.iscomplexobj(value) else float))
    for name in ("vdd", "vcm", "pad_time_constant", "launch_delay", "far_dc", "half_period",
                 "detector_common_mode", "detector_level"):
        value = getattr(params, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number: {value!r}")
        setattr(params, name, float(value))
    if not 0.3 < params.vdd < 1.5:
        raise ModelError(f"vdd of {params.vdd} V is not a supply of this kit")
    if np.any(np.diff(params.pad_volts) <= 0) or np.any(np.diff(params.rep_volts) <= 0):
        raise ModelError("pad voltages do not rise")
    if np.any(np.diff(params.edge_times) <= 0) or np.any(np.diff(params.far_frequencies) <= 0):
        raise ModelError("edge times or far-end frequencies do not rise")
    open_s = UI + params.window_fall - params.window_rise
    if np.any(open_s <= 0) or np.any(open_s >= 2 * UI):
        raise ModelError(f"mux4 windows open for {np.round(open_s * 1e12, 2).tolist()} ps, not between 0 and 2 UI")
    if np.any(np.diff(params.terminations) <= 0):
        raise ModelError("terminations do not rise")
    if np.any(params.detector_gain <= 0):
        raise ModelError(f"detector gain {params.detector_gain} is not positive")
    table = params.trim_table
    if np.any(table != np.round(table)) or np.any(table < 0) or np.any(table >= FINGER_CODES):
        raise ModelError("the trim table holds something other than finger codes")
    params.trim_table = table.astype(int)
    for name in ("launch_fingers", "data_fingers"):
        value = getattr(params, name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not -1 <= value < FINGER_CODES:
            raise ModelError(f"{name} is not a finger code: {value!r}")
        setattr(params, name, int(value))
    if not isinstance(params.corner, str) or not params.corner:
        raise ModelError("the corner has no name")
    if not isinstance(params.has_launch, bool):
        raise ModelError(f"has_launch is not true or false: {params.has_launch!r}")
    if not params.has_launch:
        if not (math.isnan(params.latency_s) and math.isnan(params.centre_s)):
            raise ModelError("a parameter set without a launch holds a latency or an eye centre")
        params.notes.setdefault("launch_failure", NO_LAUNCH)
