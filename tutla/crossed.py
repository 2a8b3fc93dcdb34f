"""Each block's shortest bench at the crossings of the corners that the specification's ranges allow beside the
locked ones, held to the block's own limits."""

import argparse
import csv
import dataclasses
import math
import os
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from tutla import spice, strongarm_sweep, trimcode, trimtable

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/runs/crossed"
BENCHES = ROOT / "benches"

# base corner and what moves from it
CROSSINGS = {
    "ss-cold": {"base": "ss", "temp": 0},
    "ff-hot-low": {"base": "ff", "temp": 100, "vdd": 0.665},
    "ss-rc-low": {"base": "ss", "params": {"rscale": 0.85, "cscale": 0.85}},
    "ff-rc-high": {"base": "ff", "params": {"rscale": 1.15, "cscale": 1.15}},
}
BLOCKS = ("clkbuf", "segment", "refdiv", "ppdet", "strongarm", "mux", "frontend")

# limits
UI_PS = 62.5
RAIL_SHARE = 0.1
PATH_MATCH_PS = 3.0
SETTLING_PCT = 90.0
DROOP_MV = 1.0
QUARTER_CODE = 0.25
TRIM_CODES = 2.0
OFFSET_COVER_MV = 160.0
FRONTEND_AGREEMENT_MV = 1.7
FRONTEND_BRACKET_MV = 0.5
LOAD_OHM = 50.0
BUDGET_STEP_OHM = 1.4
ZOUT_OHM = (45.0, 55.0)
ZCAL_SEEDS = 16

# the StrongARM's steps at both ends, the middle and one thermometer carry; the cover codes are the ends
COMPARATOR_CODES = strongarm_sweep.PAIRS["short"]
COMPARATOR_VCM = 0.5
# refdiv's ratio puts the reference's crossing half a driver code above the code at which pad P's swing exceeds half
# its open-line swing by the code offset common to the seven PVT points (make offset-table, model)
REFDIV_COMMON_MV = 6.40
REFDIV_HALF_CODE = 0.5
REFDIV_DECK = "refdiv_pad_tb.sp"
REFDIV_TABLE = "refdiv_pad.txt"
REFDIV_COLUMNS = ("code", "finger_word", "pad_high", "pad_low", "open_high", "open_low", "rep_high", "rep_low",
                  "ref_high", "ref_low", "supply", "divider_high", "divider_low", "segments_off_high",
                  "segments_off_low", "replica_off_high", "replica_off_low")
REFDIV_SHOWN = ("loaded_code", "crossing_code", "design_code", "error_codes", "code_step_mv", "ratio",
                "divider_current_ua")


class CrossedError(Exception):
    pass


def setting(name):
    """process, vdd, temp and params of a crossing, from its base corner in the locked limits file."""
    if name not in CROSSINGS:
        raise CrossedError(f"unknown crossing {name}; known {', '.join(CROSSINGS)}")
    crossing = CROSSINGS[name]
    base = spice.corners()[crossing["base"]]
    return {"base": crossing["base"], "process": base["process"], "vdd": crossing.get("vdd", base["vdd"]),
            "temp": crossing.get("temp", base["temp"]),
            "params": dict(base.get("params", {})) | dict(crossing.get("params", {}))}


def header_text(corner, overrides=None):
    """The lines of tutla.spice.header for a corner given as a table rather than by name."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = dict(corner.get("params", {})) | dict(overrides or {})
    lines = [f".include {root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def header(name, overrides=None):
    return header_text(setting(name), overrides)


def prepare(folder, name, netlist_file=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name))
    return spice.prepare(folder, header_file=folder / "header.spice", netlist_file=netlist_file)


@dataclasses.dataclass
class Check:
    name: str
    value: float
    limit: str
    ok: bool


def at_least(name, value, limit, unit=""):
    return Check(name, value, f">= {limit:g}{unit}", bool(value >= limit))


def at_most(name, value, limit, unit=""):
    return Check(name, value, f"<= {limit:g}{unit}", bool(value <= limit))


def within(name, value, low, high, unit=""):
    return Check(name, value, f"{low:g} to {high:g}{unit}", bool(low <= value <= high))


@dataclasses.dataclass
class Case:
    block: str
    bench: str
    crossing: str
    figures: dict = dataclasses.field(default_factory=dict)
    checks: list = dataclasses.field(default_factory=list)
    shown: tuple = ()
    cpu_seconds: float = 0.0
    failure: str = ""

    def verdict(self):
        if self.failure:
            return f"run failed: {self.failure}"
        if not self.checks:
            return "run failed: no check was made"
        missed = [check for check in self.checks if not check.ok]
        if missed:
            return "misses " + ", ".join(f"{check.name} {check.value:.4g} ({check.limit})" for check in missed)
        return "meets " + ", ".join(check.name for check in self.checks)

    def passed(self):
        return not self.failure and bool(self.checks) and all(check.ok for check in self.checks)


def need(found, names, bench):
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossedError(f"{bench} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_deck(deck, crossing, folder):
    folder = prepare(folder, crossing)
    return spice.values(spice.run(BENCHES / deck, folder))


# crossing of the 50 ohm point and the driver code at it

def crossing_code(curve, level=LOAD_OHM):
    """Fractional code at which a curve that falls with code crosses level."""
    curve = np.asarray(curve, float)
    if curve.ndim != 1 or len(curve) < 2 or not np.all(np.isfinite(curve)):
        raise CrossedError("the impedance curve is garbled")
    if not np.all(np.diff(curve) < 0):
        raise CrossedError("the impedance does not fall with code")
    below = np.nonzero(curve <= level)[0]
    if not len(below) or below[0] == 0:
        raise CrossedError(f"no code steps across {level:g} ohm (codes span {curve[0]:.2f} to {curve[-1]:.2f} ohm)")
    code = int(below[0]) - 1
    return code + (curve[code] - level) / (curve[code] - curve[code + 1])


def code_step_mv(ratio, vdd, load=LOAD_OHM):
    """Pad swing vdd * load / (Z + load) gained by one code where the large-signal impedance crosses the load."""
    ratio = np.asarray(ratio, float)
    code = min(int(math.floor(crossing_code(ratio, load))), len(ratio) - 2)
    return vdd * load * (1 / (ratio[code + 1] + load) - 1 / (ratio[code] + load)) * 1e3


def mean_step_mv(ratio, vdd, load=LOAD_OHM, reach=2):
    """The same over the codes within reach of the crossing, since the decode's steps differ code to code."""
    ratio = np.asarray(ratio, float)
    code = int(math.floor(crossing_code(ratio, load)))
    low, high = max(code - reach + 1, 0), min(code + reach, len(ratio) - 1)
    return vdd * load * (1 / (ratio[high] + load) - 1 / (ratio[low] + load)) * 1e3 / (high - low)


def crossing_step(curve, level=LOAD_OHM):
    code = min(int(math.floor(crossing_code(curve, level))), len(curve) - 2)
    return float(curve[code] - curve[code + 1])


def segment_figures(sweep, table, vdd):
    impedance = trimtable.corner_impedance(sweep)
    slope = impedance["slope"][list(table)]
    ratio = impedance["ratio"][list(table)]
    figures = trimtable.table_figures(impedance["slope"], table)
    band = (slope >= trimtable.BAND[0]) & (slope <= trimtable.BAND[1])
    return {"leg_ohm_code0": float(slope[0]), "leg_ohm_code31": float(slope[-1]),
            "band_codes": int(band.sum()), "spare_codes_weak": figures["spare_weak"],
            "spare_codes_strong": figures["spare_strong"], "monotonic": int(figures["monotonic"]),
            "largest_step_band_ohm": figures["step_band"], "crossing_code_slope": crossing_code(slope),
            "crossing_step_ohm": crossing_step(slope),
            "crossing_code_ratio": crossing_code(ratio), "code_step_mv": code_step_mv(ratio, vdd),
            "code_step_mean_mv": mean_step_mv(ratio, vdd)}


def segment_checks(figures):
    return [at_least("band_codes", figures["band_codes"], 1),
            at_least("spare_codes_weak", figures["spare_codes_weak"], trimtable.SPARE),
            at_least("spare_codes_strong", figures["spare_codes_strong"], trimtable.SPARE),
            at_least("monotonic", figures["monotonic"], 1),
            at_most("largest_step_band_ohm", figures["largest_step_band_ohm"], BUDGET_STEP_OHM, " ohm")]


# blocks

def clkbuf(case, folder, context):
    found = need(run_deck("clkbuf_tb.sp", case.crossing, folder), ["delay"], "clkbuf_tb.sp")
    case.figures["delay_ps"] = found["delay"] * 1e12
    # no limit of its own: the edge must pass, and its timing is judged in the mux bench it clocks
    case.checks = [Check("edge_passes", case.figures["delay_ps"], "> 0 ps", bool(case.figures["delay_ps"] > 0))]


def mux_figures(found):
    vdd = found["vdd_set"]
    return {"vdd": vdd, "window_delay_ps": max(found[f"window_{edge}{index}_ps"] for edge in ("rise", "fall")
                                               for index in range(4)),
            "window_spread_ps": max(found["spread_rise_ps"], found["spread_fall_ps"]),
            "rise_minus_fall_ps": found["rise_minus_fall_ps"], "edge_ps": max(found["rise_ps"], found["fall_ps"]),
            "min_high_share": found["min_high"] / vdd, "max_low_share": found["max_low"] / vdd}


def mux_checks(figures):
    return [at_least("min_high_share", figures["min_high_share"], 1 - RAIL_SHARE),
            at_most("max_low_share", figures["max_low_share"], RAIL_SHARE),
            at_most("edge_ps", figures["edge_ps"], UI_PS / 2, " ps"),
            at_most("window_spread_ps", figures["window_spread_ps"], PATH_MATCH_PS, " ps"),
            at_most("rise_minus_fall_abs_ps", abs(figures["rise_minus_fall_ps"]), PATH_MATCH_PS, " ps")]


def mux(case, folder, context):
    names = ["vdd_set", "rise_ps", "fall_ps", "spread_rise_ps", "spread_fall_ps", "rise_minus_fall_ps", "min_high",
             "max_low"] + [f"window_{edge}{index}_ps" for edge in ("rise", "fall") for index in range(4)]
    case.figures = mux_figures(need(run_deck("mux4_drive_tb.sp", case.crossing, folder), names, "mux4_drive_tb.sp"))
    case.checks = mux_checks(case.figures)


def segment(case, folder, context):
    folder = prepare(folder, case.crossing)
    spice.run(trimtable.BENCH, folder, timeout=3600)
    sweep = trimtable.read_sweep(folder / "segment_dc.txt")
    vdd = float(np.mean(sweep["supply"]))
    case.figures = segment_figures(sweep, trimcode.table(), vdd)
    case.checks = segment_checks(case.figures)
    context[("segment", case.crossing)] = case.figures


def code_step(context, crossing, folder):
    """The driver's code step at the crossing, from this run's segment sweep (made here when not yet made)."""
    key = ("segment", crossing)
    if key not in context:
        case = Case("segment", "segment_dc.sp", crossing)
        segment(case, Path(folder).parent / f"segment_{crossing}", context)
    return context[key]


def refdiv_table(path, fingers):
    """The pad-P bench's table, one row a trim code in code order, each row at the decode's finger word."""
    path = Path(path)
    if not path.exists():
        raise CrossedError(f"the pad-P bench wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossedError(f"{path.name} holds no row")
    head, rows = lines[0], lines[1:]
    if missing := [name for name in REFDIV_COLUMNS if name not in head]:
        raise CrossedError(f"{path.name} has no {', '.join(missing)} column")
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise CrossedError(f"{path.name} holds a row that is not numbers") from None
    if values.ndim != 2 or values.shape[1] != len(head) or not np.all(np.isfinite(values)):
        raise CrossedError(f"{path.name} is garbled")
    table = {name: values[:, head.index(name)] for name in REFDIV_COLUMNS}
    if list(table["code"]) != list(range(len(fingers))):
        raise CrossedError(f"{path.name} holds codes {[int(code) for code in table['code']]}, not 0 to "
                           f"{len(fingers) - 1} once each")
    if [int(word) for word in table["finger_word"]] != list(fingers):
        raise CrossedError(f"{path.name} was taken at finger words other than the logic's decode")
    return table


def rising_crossing(values, name):
    """The fractional code at which values rise through zero, on a straight line between neighbouring codes."""
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise CrossedError(f"{name} is not a number at every code")
    above = values >= 0
    turns = np.nonzero(above[1:] != above[:-1])[0]
    if above[0] or len(turns) != 1:
        raise CrossedError(f"{name} does not rise through zero exactly once over the codes")
    lower = int(turns[0])
    return lower + float(-values[lower] / (values[lower + 1] - values[lower]))


def refdiv_figures(table, common_mv=REFDIV_COMMON_MV):
    """Where the reference's swing meets pad P's, against where the design puts it, in codes of the driver there.

    The design's crossing lies half a code above the code at which pad P's swing into the line exceeds half its
    open-line swing by common_mv. Both crossings are read off pad P's own swing, so the off devices' leakage, which
    lowers the pad's levels and the replica's alike, moves them together."""
    pad = table["pad_high"] - table["pad_low"]
    open_line = table["open_high"] - table["open_low"]
    reference = table["ref_high"] - table["ref_low"]
    replica = table["rep_high"] - table["rep_low"]
    crossing = rising_crossing(pad - reference, "pad P's swing less the reference's")
    design = rising_crossing(pad - open_line / 2 - common_mv * 1e-3,
                             "pad P's swing less half its open-line swing and the common offset") + REFDIV_HALF_CODE
    loaded = min(int(math.floor(crossing)), len(pad) - 2)
    step = float(pad[loaded + 1] - pad[loaded]) * 1e3
    if not step > 0:
        raise CrossedError(f"pad P's swing does not rise from code {loaded} to {loaded + 1}")
    error = crossing - design
    return {"loaded_code": loaded, "crossing_code": crossing, "design_code": design, "error_codes": error,
            "error_mv": error * step, "code_step_mv": step, "ratio": float(reference[loaded] / replica[loaded]),
            "replica_loading_pct": float(100 * (1 - replica[loaded] / table["supply"][loaded])),
            "divider_current_ua": float(table["divider_high"][loaded] * 1e6),
            "segment_off_high_na": float(abs(table["segments_off_high"][loaded]) * 1e9),
            "segment_off_low_na": float(abs(table["segments_off_low"][loaded]) * 1e9),
            "replica_off_high_na": float(abs(table["replica_off_high"][loaded]) * 1e9),
            "replica_off_low_na": float(abs(table["replica_off_low"][loaded]) * 1e9)}


def refdiv_checks(figures):
    return [within("error_codes", figures["error_codes"], -QUARTER_CODE, QUARTER_CODE, " codes")]


def refdiv_pad(folder):
    """The pad-P bench in a prepared run folder, and its figures."""
    from tutla_model.netlist import scaled

    folder = Path(folder)
    (folder / "segments.spice").write_text(scaled((folder / "cells.spice").read_text(), "segment", 16, "segment_x16"))
    # the deck appends a row a code, so a table left by an earlier run must go first
    (folder / REFDIV_TABLE).unlink(missing_ok=True)
    spice.run(BENCHES / REFDIV_DECK, folder)
    return refdiv_figures(refdiv_table(folder / REFDIV_TABLE, trimcode.table()))


def refdiv(case, folder, context):
    case.bench, case.shown = REFDIV_DECK, REFDIV_SHOWN
    case.figures = refdiv_pad(prepare(folder, case.crossing))
    case.checks = refdiv_checks(case.figures)


def ppdet_figures(found, step, vdd):
    from tutla_model.blocks import swing_droop
    from tutla_model.parameters import ModelError

    try:
        held = swing_droop(found)
    except ModelError as error:
        raise CrossedError(str(error)) from None
    droop_a, droop_b = held["droop_mv"]
    return {"gain": found["gain"], "settling_pct": found["settling_pct"], "cm_error_mv": found["cm_error_mv"],
            "reset_residue_mv": max(abs(found["reset_high_mv"]), abs(found["reset_low_mv"])),
            "droop_mv": max(abs(droop_a), abs(droop_b)), "droop_difference_mv": abs(droop_a - droop_b),
            "droop_vcm_mv": held["droop_vcm_mv"],
            "decisions_right": int(found["plus_decision"] > vdd / 2 > found["minus_decision"]),
            "code_step_mv": step}


def ppdet_checks(figures):
    quarter = QUARTER_CODE * figures["code_step_mv"]
    return [at_least("settling_pct", figures["settling_pct"], SETTLING_PCT, " %"),
            at_most("cm_error_mv", figures["cm_error_mv"], quarter, " mV"),
            at_most("reset_residue_mv", figures["reset_residue_mv"], quarter, " mV"),
            at_most("droop_mv", figures["droop_mv"], DROOP_MV, " mV"),
            at_least("decisions_right", figures["decisions_right"], 1)]


def ppdet(case, folder, context):
    driver = code_step(context, case.crossing, folder)
    names = ["gain", "settling_pct", "cm_error_mv", "reset_high_mv", "reset_low_mv", "held_a_start", "held_a_end",
             "held_b_start", "held_b_end", "vcm_start", "vcm_end", "plus_decision", "minus_decision"]
    found = need(run_deck("ppdet_tb.sp", case.crossing, folder), names, "ppdet_tb.sp")
    case.figures = ppdet_figures(found, driver["code_step_mv"], setting(case.crossing)["vdd"])
    case.checks = ppdet_checks(case.figures)
    context[("ppdet", case.crossing)] = case.figures


class Comparator(strongarm_sweep.Bench):
    """The StrongARM sweep's bench, with the crossing's header in place of a locked corner's."""

    def __init__(self, crossing, folder, vcm=COMPARATOR_VCM):
        self.crossing, self.corner, self.vcm = crossing, setting(crossing)["base"], vcm
        self.vdd = float(setting(crossing)["vdd"])
        self.folders = [prepare(Path(folder) / "worker0", crossing)]
        self.free = list(self.folders)
        self.lock = threading.Lock()
        self.runs = 0
        self.retries = 0

    def simulate(self, folder, params):
        (folder / "header.spice").write_text(header(self.crossing, {"vcm": self.vcm, **params}))
        return spice.run(strongarm_sweep.DECK, folder)


def comparator_figures(trips, resolution_right, resolution_decisions, gain, step):
    """Cover, steps and null from the trips (the lowest and highest codes are the ends), referred to the pad."""
    figures = strongarm_sweep.trim_figures(trips, top=max(trips))
    figures |= {"resolution_right": resolution_right, "resolution_decisions": resolution_decisions,
                "detector_gain": gain, "code_step_mv": step, "two_codes_mv": TRIM_CODES * step,
                "step_at_pad_mv": figures["step_max_mv"] / gain}
    return figures


def comparator_checks(figures):
    return [at_least("monotonic", figures["monotonic"], 1),
            at_least("cover_mv", figures["cover_mv"], OFFSET_COVER_MV, " mV"),
            at_least("resolution_right", figures["resolution_right"], figures["resolution_decisions"]),
            at_most("step_at_pad_mv", figures["step_at_pad_mv"], figures["two_codes_mv"], " mV")]


def strongarm(case, folder, context):
    driver = code_step(context, case.crossing, folder)
    if ("ppdet", case.crossing) not in context:
        ppdet(Case("ppdet", "ppdet_tb.sp", case.crossing), Path(folder).parent / f"ppdet_{case.crossing}", context)
    gain = context[("ppdet", case.crossing)]["gain"]
    bench = Comparator(case.crossing, folder)
    trips = strongarm_sweep.sweep_pairs(bench, COMPARATOR_CODES)
    null = strongarm_sweep.null_code(trips)
    found = strongarm_sweep.resolution_figures(strongarm_sweep.resolution(bench, null, trips[null]), trips[null])
    case.figures = {f"offset_code{code}_mv": trips[code] * 1e3 for code in sorted(trips)}
    case.figures |= comparator_figures(trips, found["resolution_right"], found["resolution_decisions"], gain,
                                       driver["code_step_mv"])
    case.figures |= {name: value for name, value in found.items() if name not in case.figures}
    case.figures["runs"] = bench.runs
    case.checks = comparator_checks(case.figures)


FRONTEND_NAMES = ("flips_phase0", "flips_phase1", "threshold_error_mv", "threshold_bracket_mv", "straddle_ok",
                  "open_line_above", "averaged_code", "cmp_trim", "gain_phase0", "gain_phase1")


def frontend_checks(figures):
    return [at_least("flips_phase0", figures["flips_phase0"], 1),
            at_least("flips_phase1", figures["flips_phase1"], 1),
            within("threshold_error_mv", figures["threshold_error_mv"], -FRONTEND_AGREEMENT_MV,
                   FRONTEND_AGREEMENT_MV, " mV"),
            at_most("threshold_bracket_mv", figures["threshold_bracket_mv"], FRONTEND_BRACKET_MV, " mV"),
            at_least("straddle_ok", figures["straddle_ok"], 1),
            at_least("open_line_above", figures["open_line_above"], 1)]


def command_bench(crossing, folder, script, jobs, timeout):
    """A signed-off command bench, handed the crossing's header the way signoff hands it a corner's; its folder and
    printed output."""
    folder = prepare(folder, crossing)
    corner = setting(crossing)
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]), SIGNOFF_CORNER=crossing)
    environment.pop("SIGNOFF_NETLIST", None)
    done = subprocess.run([sys.executable, str(BENCHES / script), "--corner", corner["base"], "--jobs", str(jobs)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=timeout)
    (folder / f"{Path(script).stem}.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossedError(f"{script} exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return folder, done.stdout


def frontend(case, folder, context):
    _, output = command_bench(case.crossing, folder, "frontend.py", 1, 4 * 3600)
    found = need(spice.values(output), FRONTEND_NAMES, "frontend.py")
    case.figures = dict(found)
    case.checks = frontend_checks(case.figures)


def zcal_summary(rows):
    """Worst seeds, spread, codes and flags of zcal's per-seed table (rows as csv.DictReader gives them)."""
    slopes = {}
    for row in rows:
        found = [float(value) for key, value in row.items() if key.endswith("_slope_ohm")]
        if len(found) != 8:
            raise CrossedError(f"seed {row.get('seed')} carries {len(found)} impedances, expected 8")
        slopes[int(row["seed"])] = (min(found), max(found))
    if not slopes:
        raise CrossedError("the zcal table holds no seed")
    low_seed = min(slopes, key=lambda seed: (slopes[seed][0], seed))
    high_seed = max(slopes, key=lambda seed: (slopes[seed][1], -seed))
    codes = sorted({int(row["loaded"]) for row in rows})
    done = sum(row["flags"] == "cal_done" for row in rows)
    return {"zout_min_ohm": slopes[low_seed][0], "zout_min_seed": low_seed, "zout_max_ohm": slopes[high_seed][1],
            "zout_max_seed": high_seed, "spread_ohm": slopes[high_seed][1] - slopes[low_seed][0],
            "code_low": codes[0], "code_high": codes[-1], "codes": len(codes), "seeds": len(rows),
            "seeds_cal_done": done}


def zcal_checks(figures):
    return [within("zout_min_ohm", figures["zout_min_ohm"], *ZOUT_OHM, " ohm"),
            within("zout_max_ohm", figures["zout_max_ohm"], *ZOUT_OHM, " ohm"),
            at_least("seeds", figures["seeds"], ZCAL_SEEDS),
            at_least("seeds_cal_done", figures["seeds_cal_done"], ZCAL_SEEDS)]


def zcal(case, folder, context):
    """The signed-off zcal bench over the 16 seeds at the crossing; only `make zcal-crossed` asks for it."""
    folder, output = command_bench(case.crossing, folder, "zcal.py", 3, 8 * 3600)
    table = folder / "zcal_seeds.csv"
    if not table.exists():
        raise CrossedError(f"zcal.py wrote no {table}")
    with open(table) as source:
        rows = list(csv.DictReader(line for line in source if not line.startswith("#")))
    case.figures = zcal_summary(rows)
    printed = need(spice.values(output), ["zout_min_ohm", "zout_max_ohm", "best_k"], "zcal.py")
    if abs(printed["zout_min_ohm"] - case.figures["zout_min_ohm"]) > 2e-3 or \
            abs(printed["zout_max_ohm"] - case.figures["zout_max_ohm"]) > 2e-3:
        raise CrossedError("zcal.py's printed extremes differ from its own table")
    case.figures["best_k"] = printed["best_k"]
    case.checks = zcal_checks(case.figures)


RUNNERS = {"clkbuf": (clkbuf, "clkbuf_tb.sp"), "mux": (mux, "mux4_drive_tb.sp"), "segment": (segment, "segment_dc.sp"),
           "refdiv": (refdiv, "refdiv_tb.sp"), "ppdet": (ppdet, "ppdet_tb.sp"),
           "strongarm": (strongarm, "strongarm_tb.sp"), "frontend": (frontend, "frontend.py"),
           "zcal": (zcal, "zcal.py")}

# figures shown in the table, the rest are printed above it
SHOWN = {"clkbuf": ("delay_ps",),
         "mux": ("window_delay_ps", "window_spread_ps", "rise_minus_fall_ps", "edge_ps", "min_high_share",
                 "max_low_share"),
         "segment": ("leg_ohm_code0", "leg_ohm_code31", "crossing_code_slope", "crossing_code_ratio",
                     "spare_codes_weak", "spare_codes_strong", "largest_step_band_ohm", "crossing_step_ohm",
                     "code_step_mv", "code_step_mean_mv"),
         "refdiv": ("crossing_code", "shift_mv", "shift_codes", "shift_mv_code6", "shift_mv_code16",
                    "shift_mv_code24", "swing_pct"),
         "ppdet": ("gain", "settling_pct", "cm_error_mv", "reset_residue_mv", "droop_mv"),
         "strongarm": ("null_offset_mv", "step_max_mv", "step_at_pad_mv", "two_codes_mv", "cover_mv",
                       "resolution_right"),
         "frontend": ("flips_phase0", "flips_phase1", "threshold_error_mv", "straddle_ok", "open_line_above",
                      "averaged_code"),
         "zcal": ("zout_min_ohm", "zout_min_seed", "zout_max_ohm", "zout_max_seed", "spread_ohm", "code_low",
                  "code_high", "seeds_cal_done", "best_k")}


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_case(block, crossing, context, runs=RUNS):
    function, bench = RUNNERS[block]
    case = Case(block, bench, crossing, shown=SHOWN[block])
    start = cpu_seconds()
    try:
        function(case, Path(runs) / f"{block}_{crossing}", context)
    except (spice.SpiceError, trimtable.TrimError, trimcode.TrimCodeError, strongarm_sweep.SweepError, CrossedError,
            OSError, subprocess.TimeoutExpired, ValueError, KeyError) as error:
        case.failure = f"{type(error).__name__}: {error}"
    case.cpu_seconds = cpu_seconds() - start
    return case


def number(value):
    if isinstance(value, (int, np.integer)) or (isinstance(value, float) and value.is_integer() and abs(value) < 1e6):
        return f"{int(value)}"
    return f"{value:.4g}"


def figure_lines(case):
    prefix = f"{case.block}_{case.crossing.replace('-', '_')}"
    lines = [f"{prefix}_{name} = {number(value)}" for name, value in case.figures.items()]
    lines.append(f"{prefix}_cpu_seconds = {case.cpu_seconds:.0f}")
    return lines


def table(cases):
    head = ("block", "bench", "crossing", "figures", "verdict", "CPU s")
    rows = []
    for case in cases:
        shown = ", ".join(f"{name} {number(case.figures[name])}" for name in case.shown if name in case.figures)
        rows.append((case.block, case.bench, case.crossing, shown or "-", case.verdict(), f"{case.cpu_seconds:.0f}"))
    return "\n".join("| " + " | ".join(row) + " |" for row in [head, tuple("---" for _ in head), *rows])


def crossing_lines():
    lines = []
    for name in CROSSINGS:
        corner = setting(name)
        params = " ".join(f"{key}={value}" for key, value in corner["params"].items())
        lines.append(f"crossing {name}: {corner['process']} models, {corner['temp']} C, vdd {corner['vdd']} V, "
                     f"{params}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="blocks at the crossed corners; exits 2 when a case misses a limit "
                                     "and 1 when a run fails")
    parser.add_argument("blocks", nargs="+", help=f"all ({', '.join(BLOCKS)}), or any of them, or zcal")
    parser.add_argument("--crossing", action="append", help="one crossing (repeatable); every crossing by default")
    parser.add_argument("--frontend", help="comma list of the crossings at which the front end runs (default every)")
    parser.add_argument("--out", default=str(RUNS))
    args = parser.parse_args(argv)
    blocks = list(BLOCKS) if args.blocks == ["all"] else args.blocks
    crossings = args.crossing or list(CROSSINGS)
    front = args.frontend.split(",") if args.frontend else crossings
    unknown = [block for block in blocks if block not in RUNNERS]
    unknown += [name for name in [*crossings, *front] if name not in CROSSINGS]
    if unknown:
        print(f"crossed: unknown block or crossing {', '.join(unknown)}", file=sys.stderr)
        return 1

    for line in crossing_lines():
        print(line, flush=True)
    context, cases = {}, []
    for block in blocks:
        for crossing in crossings:
            if block == "frontend" and crossing not in front:
                continue
            case = run_case(block, crossing, context, args.out)
            cases.append(case)
            for line in figure_lines(case):
                print(line, flush=True)
            if not case.passed():
                print(f"crossed: {block} at {crossing}: {case.verdict()}", file=sys.stderr, flush=True)
    print()
    print(table(cases))
    if any(case.failure or not case.checks for case in cases):
        return 1
    return 0 if all(case.passed() for case in cases) else 2


if __name__ == "__main__":
    sys.exit(main())
