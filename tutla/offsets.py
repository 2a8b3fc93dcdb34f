"""The code offset over the seven PVT points: the part that every point shares goes into refdiv's ratio, the rest
into CAL_CONFIG's table of whole codes.

Calibration balances pad P's swing in the track window against the reference, while the data-mode impedance is the
slope dV/dI of a leg at its settled level into the line's dc load, here the mean over both levels of the aligned and
the de-emphasised state at the point's best k. The rounded-down mean of the phase codes is the code nearest that
impedance's 50 ohm point when the calibration's crossing lies half a code above it.

Exits 1 when a point cannot be derived, and 2, after writing, when a residue exceeds half a code.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tutla import crossed
from tutla.cost import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ROOT / "tutla/offset_table.py"
REGISTERS = ROOT / "rtl/tutla_registers.sv"
RESET = re.compile(r"^(\s*offset_table\s*<=\s*)16'h[0-9a-fA-F]{4}(;.*)$", re.M)
REPLICA_RESISTOR = re.compile(r"^Rref_replica\s+\S+\s+\S+\s+\{?\s*([0-9.]+(?:[eE][-+]?\d+)?)", re.M)
CORNERS = ("tt", "ss", "ff")
POINTS = CORNERS + tuple(crossed.CROSSINGS)
REGIONS = 4
CODES = 32
TARGET_OHM = 50.0
SEGMENTS = 16
HALF_CODE = 0.5
# the model's best k at every locked corner, for a point whose launch bench gives none
FALLBACK_K = 5


class OffsetError(Exception):
    pass


def pack(offsets):
    """The 16-bit CAL_CONFIG field: region r in bits [4r+3:4r], signed."""
    offsets = list(offsets)
    if len(offsets) != REGIONS or any(isinstance(value, bool) or not isinstance(value, (int, np.integer))
                                      or not -8 <= value <= 7 for value in offsets):
        raise OffsetError(f"an offset table is four whole numbers from -8 to 7, not {offsets!r}")
    return sum((int(value) & 0xF) << (4 * region) for region, value in enumerate(offsets))


def unpack(word):
    if not 0 <= word <= 0xFFFF:
        raise OffsetError(f"{word!r} is not a 16-bit field")
    return tuple(((word >> (4 * region)) & 0xF) - (16 if (word >> (4 * region)) & 0x8 else 0)
                 for region in range(REGIONS))


def reset_value(text):
    """The offset table's reset value in the register block's source."""
    found = RESET.findall(text)
    if len(found) != 1:
        raise OffsetError(f"the register block holds {len(found)} offset table reset values, expected one")
    match = RESET.search(text)
    return int(match.group(0).split("'h")[1][:4], 16)


# arithmetic on curves over the 32 codes

def fractional_crossing(values, level=0.0):
    """The fractional code at which values cross level, on a straight line between neighbouring codes. A curve that
    does not cross, or crosses more than once, is refused."""
    values = np.asarray(values, float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise OffsetError("a curve over the codes is missing or garbled")
    above = values >= level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    if len(turns) != 1:
        raise OffsetError(f"the curve crosses {level:g} {len(turns)} times between codes 0 and {len(values) - 1}, "
                          "expected once")
    lower = int(turns[0])
    return lower + float((level - values[lower]) / (values[lower + 1] - values[lower]))


def at(values, code):
    """values at a fractional code, on a straight line between neighbouring codes."""
    values = np.asarray(values, float)
    if not 0 <= code <= len(values) - 1:
        raise OffsetError(f"code {code:.3f} lies outside 0 to {len(values) - 1}")
    return float(np.interp(code, np.arange(len(values)), values))


def step_at(values, code):
    """The change of values from one code to the next about a fractional code."""
    lower = min(max(int(math.floor(code)), 0), len(values) - 2)
    return float(values[lower + 1] - values[lower])


def midrange(values):
    """The value that leaves the smallest largest distance to each of values."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise OffsetError(f"no midrange of {values!r}")
    return (max(values) + min(values)) / 2


def replica_for_ratio(resistor, ratio, target):
    """Rref_replica that turns the divider's ratio from ratio into target, with the rail branches kept: the ratio is
    1 / (1 + 2 Rref_replica / R_rail), so Rref_replica scales with 1 / ratio - 1."""
    if not (0 < ratio < 1 and 0 < target < 1 and resistor > 0):
        raise OffsetError(f"no divider turns a ratio of {ratio!r} into {target!r}")
    return resistor * (1 / target - 1) / (1 / ratio - 1)


# one point

def leg_slopes(params, fingers, ohm, k):
    """dV/dI of pad P's leg at its settled high and low level into ohm a leg, aligned and with k of 16 segments
    against the rest: (high aligned, high de-emphasised, low aligned, low de-emphasised). The model's P and N legs
    are mirror images."""
    from tutla_model import ModelError, driver

    try:
        return [driver.leg_slope(params, fingers, pulling_up, ohm) for pulling_up in (SEGMENTS, SEGMENTS - k, 0, k)]
    except ModelError as error:
        raise OffsetError(str(error)) from None


def mean_slopes(params, k, ohm):
    return np.array([np.mean(leg_slopes(params, int(fingers), ohm, k)) for fingers in params.trim_table])


def chopped_balance(params):
    """What the two chopper phases see together at each code, in volts of pad swing: pad P's swing less the
    reference's, with the detectors' common-mode term and the part of their offsets that chopping leaves. The chopped
    calibration crosses where it is zero, whatever the comparator's trim, and raising the reference's swing lowers it
    one for one."""
    from tutla_model import Line
    from tutla_model.frontend import PHASE0, PHASE1, comparator_input

    line = Line.matched()
    gain = float(np.sum(params.detector_gain))
    return np.array([(comparator_input(params, int(fingers), line, PHASE0)
                      - comparator_input(params, int(fingers), line, PHASE1)) / gain
                     for fingers in params.trim_table])


def replica_curves(params):
    """The replica's swing into refdiv and the divider's ratio of the reference's swing to it, at each code."""
    from tutla_model import driver

    swings, ratios = [], []
    for fingers in params.trim_table:
        rep_high, rep_low, ref_high, ref_low = driver.replica(params, int(fingers))
        swings.append(rep_high - rep_low)
        ratios.append((ref_high - ref_low) / (rep_high - rep_low))
    return np.array(swings), np.array(ratios)


def cable_ohm(params):
    """The cable's dc resistance a leg, from the far end's dc gain behind 50 ohm a leg; None without a far channel."""
    if not params.far_dc > 0:
        return None
    return 100 / params.far_dc - 100


def pad_excess(params):
    """Pad P's swing on the matched line in the track window less half its open-circuit swing, at each code: zero
    where the leg's large-signal ratio V/I equals the line's resistance in the window."""
    from tutla_model import Line, pad_swing

    return np.array([pad_swing(params, int(fingers), Line.matched()) - pad_swing(params, int(fingers), Line.open()) / 2
                     for fingers in params.trim_table])


def correction(name, curves, averaged, k, cable, block_set):
    """One point's code offset, and where the present ratio leaves its crossing.

    curves holds, over the 32 codes, the mean slope (means), the chopped balance (balance), the pad swing less half
    its open-circuit swing (pads), and the replica's swing and the divider's ratio (swings, ratios). The correction
    runs from the code at which V/I matches the line (match) to the 50 ohm point of the mean slope (zero), in codes,
    in ohms of mean slope and in mV of pad swing. What is left at the present ratio runs from its crossing, half a
    code down (the mean of the phase codes is rounded down), to the same point; left_mv is the rise of the
    reference's swing that would close it."""
    if missing := sorted({"means", "balance", "pads", "swings", "ratios"} - set(curves)):
        raise OffsetError(f"{name}: no {', '.join(missing)} curve")
    means, balance = np.asarray(curves["means"], float), np.asarray(curves["balance"], float)
    match = fractional_crossing(curves["pads"])
    crossing = fractional_crossing(balance)
    zero = fractional_crossing(means, TARGET_OHM)
    aim = zero + HALF_CODE
    if aim > len(means) - 1:
        raise OffsetError(f"{name}: the 50 ohm point lies at code {zero:.2f}, with no code above it")
    step_ohm = -step_at(means, zero)
    # the balance against the impedance over the one step about the aim
    volts_per_ohm = -step_at(balance, aim) / step_at(means, aim)
    if step_ohm <= 0 or not volts_per_ohm > 0:
        raise OffsetError(f"{name}: the impedance does not fall or the balance does not rise with the code")
    swing = at(curves["swings"], aim)
    needed_v = at(balance, aim)
    target = int(np.argmin(np.abs(means - TARGET_OHM)))
    return {"point": name, "block_set": block_set, "k": k, "cable_ohm": cable, "averaged": averaged,
            "region": averaged // (CODES // REGIONS), "match": match, "zero": zero, "target_code": target,
            "step_ohm": step_ohm, "correction_codes": zero - match, "correction_ohm": at(means, match) - TARGET_OHM,
            "correction_mv": at(curves["pads"], zero) * 1e3, "crossing": crossing, "left_codes": aim - crossing,
            "left_ohm": at(means, max(crossing - HALF_CODE, 0)) - TARGET_OHM, "left_mv": needed_v * 1e3,
            "ratio": at(curves["ratios"], aim), "ratio_change": needed_v / swing,
            "ratio_per_ohm": volts_per_ohm / swing, "swing": swing, "swings": np.asarray(curves["swings"], float),
            "balance": balance, "means": means, "offset": target - averaged}


def point_entry(name, params, cable=None):
    calibration = params.notes.get("calibration")
    if calibration is None:
        raise OffsetError(f"the {name} parameters carry no calibration")
    k = params.notes.get("best_k")
    k = FALLBACK_K if k is None else int(k)
    cable = cable_ohm(params) if cable is None else cable
    if cable is None:
        raise OffsetError(f"the {name} parameters carry no far channel and no cable resistance was given")
    swings, ratios = replica_curves(params)
    curves = {"means": mean_slopes(params, k, TARGET_OHM + cable), "balance": chopped_balance(params),
              "pads": pad_excess(params), "swings": swings, "ratios": ratios}
    return correction(name, curves, (calibration["code0"] + calibration["code1"]) // 2, k, cable,
                      params.notes.get("block_set", "full"))


# the seven points together

def table(entries):
    """Four offsets by region: the rounded mean of the whole-code offsets of the points in a region, and the nearest
    region's for a region that no point reaches."""
    by_region = {}
    for entry in entries:
        by_region.setdefault(entry["region"], []).append(entry["offset"])
    if not by_region:
        raise OffsetError("no corner gives an offset")
    offsets, sources = [], []
    for region in range(REGIONS):
        nearest = min(by_region, key=lambda found: (abs(found - region), found))
        values = by_region[nearest]
        offsets.append(int(round(float(np.mean(values)))))
        sources.append(nearest)
    pack(offsets)
    return tuple(offsets), sources


def after_change(entry, change):
    """The mean slope less 50 ohm, half a code below the crossing that a change of the ratio gives."""
    crossing = fractional_crossing(entry["balance"] - change * entry["swings"])
    return at(entry["means"], min(max(crossing - HALF_CODE, 0), len(entry["means"]) - 1)) - TARGET_OHM


def common_part(entries):
    """The change of the ratio that leaves the smallest largest impedance error over the points, and what is left at
    each point."""
    from scipy.optimize import brentq

    def balance(change):
        left = [after_change(entry, change) for entry in entries]
        return max(left) + min(left)

    if not entries:
        raise OffsetError("no point to centre")
    low, high = (min(entry["ratio_change"] for entry in entries) - 0.01,
                 max(entry["ratio_change"] for entry in entries) + 0.01)
    if balance(low) < 0 or balance(high) > 0:
        raise OffsetError("no change of the ratio centres the points' impedance errors")
    change = brentq(balance, low, high, xtol=1e-7)
    return change, {entry["point"]: after_change(entry, change) for entry in entries}


def residues(entries, offsets):
    """Each point after the table: the loaded code, whether it is the code nearest 50 ohm, and what is left of the
    correction in codes and ohms."""
    found = {}
    for entry in entries:
        offset = offsets[entry["region"]]
        loaded = min(max(entry["averaged"] + offset, 0), CODES - 1)
        centre = min(max(entry["crossing"] - HALF_CODE + offset, 0), CODES - 1)
        found[entry["point"]] = {"offset": offset, "loaded": loaded, "loaded_ohm": float(entry["means"][loaded]),
                                 "nearest": loaded == entry["target_code"],
                                 "residue_codes": entry["left_codes"] - offset,
                                 "residue_ohm": at(entry["means"], centre) - TARGET_OHM}
    return found


def derive(entries):
    """The table and its residues over exactly the seven points. A point whose residue exceeds half a code means that
    the averaged code cannot index the table."""
    names = [entry["point"] for entry in entries]
    if sorted(names) != sorted(POINTS):
        missing = sorted(set(POINTS) - set(names))
        raise OffsetError(f"the table needs each of the seven points once; missing {', '.join(missing) or 'none'}, "
                          f"given {', '.join(names)}")
    offsets, sources = table(entries)
    after = residues(entries, offsets)
    misses = [name for name, found in after.items() if abs(found["residue_codes"]) > HALF_CODE]
    return offsets, sources, after, misses


# measurement

def header_for(name):
    from tutla import spice

    return spice.header(name) if name in CORNERS else crossed.header(name)


def measure_point(name, folder, cells):
    """The full block set at one point, or the calibration-only set where the full set fails."""
    from tutla import spice
    import tutla_model

    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "header.spice").write_text(header_for(name))
    (place / "cells.spice").write_text(cells)
    files = dict(header=str(place / "header.spice"), netlist=str(place / "cells.spice"), corner=name, jobs=1)
    try:
        params = tutla_model.measure_blocks(place, **files)
        params.notes["block_set"] = "full" if "best_k" in params.notes else "full without launch"
    except (tutla_model.ModelError, spice.SpiceError) as error:
        failure = f"full: {error}"[:300]
        try:
            params = tutla_model.measure_blocks(place / "calibration", calibration_only=True, **files)
        except (tutla_model.ModelError, spice.SpiceError) as second:
            raise OffsetError(f"{name}: no block set ran ({failure}; calibration-only: {second})") from None
        params.notes["block_set"] = "calibration-only"
        params.notes["failures"] = [failure]
    params.save(place / "params.json")
    return params


def measure(folder, cells, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(POINTS, pool.map(lambda name: measure_point(name, folder, cells), POINTS)))
    return found


def load(folder):
    from tutla_model import Parameters

    return {name: Parameters.load(Path(folder) / name / "params.json") for name in POINTS}


def entries_of(measured):
    """Point entries; a point without a far channel takes the cable's resistance of the others, since the channel is
    a bench part that no PVT point changes."""
    cables = [value for value in (cable_ohm(params) for params in measured.values()) if value is not None]
    if not cables:
        raise OffsetError("no point measured the far channel, so the cable's resistance is unknown")
    return [point_entry(name, params, None if cable_ohm(params) is not None else float(np.mean(cables)))
            for name, params in measured.items()]


# output

def render(offsets):
    return ("# generated by tutla/offsets.py (make offset-table) from the driver's V-I at the seven PVT points; "
            "do not edit\n"
            f"OFFSETS = {tuple(offsets)!r}\n")


def write(offsets):
    text = REGISTERS.read_text()
    reset_value(text)
    GENERATED.write_text(render(offsets))
    REGISTERS.write_text(RESET.sub(lambda match: f"{match.group(1)}16'h{pack(offsets):04x}{match.group(2)}", text))


def replica_resistor(cells):
    found = REPLICA_RESISTOR.findall(cells)
    if len(found) != 1:
        raise OffsetError(f"the leaf netlist holds {len(found)} Rref_replica lines, expected one")
    return float(found[0])


def report(entries, resistor):
    lines = ["point block_set k cable_ohm code0_code1_mean region match zero_50_ohm nearest_code step_ohm "
             "correction_codes correction_ohm correction_mv"]
    for entry in entries:
        lines.append(f"{entry['point']} {entry['block_set'].replace(' ', '_')} {entry['k']} {entry['cable_ohm']:.3f} "
                     f"{entry['averaged']} {entry['region']} {entry['match']:.3f} {entry['zero']:.3f} "
                     f"{entry['target_code']} {entry['step_ohm']:.3f} {entry['correction_codes']:+.3f} "
                     f"{entry['correction_ohm']:+.3f} {entry['correction_mv']:+.3f}")
    common_ohm = midrange(entry["correction_ohm"] for entry in entries)
    common_mv = midrange(entry["correction_mv"] for entry in entries)
    lines.append(f"correction common to the seven points: {common_ohm:+.3f} ohm, {common_mv:+.2f} mV of pad swing; "
                 "each point less the common part: "
                 + ", ".join(f"{entry['point']} {entry['correction_ohm'] - common_ohm:+.3f} ohm "
                             f"({(entry['correction_ohm'] - common_ohm) / entry['step_ohm']:+.2f} codes)"
                             for entry in entries))

    lines.append("point crossing left_codes left_ohm left_mv ratio ratio_needed")
    for entry in entries:
        lines.append(f"{entry['point']} {entry['crossing']:.3f} {entry['left_codes']:+.3f} {entry['left_ohm']:+.3f} "
                     f"{entry['left_mv']:+.3f} {entry['ratio']:.5f} {entry['ratio'] + entry['ratio_change']:.5f}")
    change, left = common_part(entries)
    ratio = float(np.mean([entry["ratio"] for entry in entries]))
    lines.append(f"refdiv ratio {ratio:.5f} with Rref_replica {resistor:.0f} ohm; the smallest largest error asks for "
                 f"{ratio + change:.5f} ({change:+.5f}, "
                 + ", ".join(f"{entry['point']} {entry['left_ohm'] - left[entry['point']]:+.3f} ohm "
                             f"{change * entry['swing'] * 1e3:+.2f} mV" for entry in entries)
                 + f"), Rref_replica {replica_for_ratio(resistor, ratio, ratio + change):.0f} ohm, and leaves "
                 + ", ".join(f"{entry['point']} {left[entry['point']]:+.3f} ohm "
                             f"({left[entry['point']] / entry['step_ohm']:+.2f} codes)" for entry in entries))

    offsets, sources, after, misses = derive(entries)
    for region, (offset, source) in enumerate(zip(offsets, sources)):
        points = [entry["point"] for entry in entries if entry["region"] == source]
        lines.append(f"region {region} (codes {8 * region} to {8 * region + 7}): {offset:+d}, from "
                     f"{', '.join(points)}" + ("" if source == region else f" (region {source}, the nearest reached)")
                     + "; in ohm " + ", ".join(f"{entry['point']} {offset * entry['step_ohm']:+.3f}"
                                               for entry in entries))
    lines.append("point offset loaded_code loaded_ohm nearest residue_codes residue_ohm")
    for entry in entries:
        found = after[entry["point"]]
        lines.append(f"{entry['point']} {found['offset']:+d} {found['loaded']} {found['loaded_ohm']:.3f} "
                     f"{'yes' if found['nearest'] else 'no'} {found['residue_codes']:+.3f} "
                     f"{found['residue_ohm']:+.3f}")
    lines.append(f"largest residue: {max(abs(found['residue_ohm']) for found in after.values()):.3f} ohm, "
                 f"{max(abs(found['residue_codes']) for found in after.values()):.3f} codes")
    for entry in entries:
        found = after[entry["point"]]
        if not found["nearest"]:
            lines.append(f"{entry['point']} loads code {found['loaded']} ({found['loaded_ohm']:.3f} ohm) where code "
                         f"{entry['target_code']} ({entry['means'][entry['target_code']]:.3f} ohm) is nearer 50 ohm: "
                         f"its 50 ohm point lies at {entry['zero']:.3f}, and a residue of "
                         f"{found['residue_codes']:+.3f} codes carries its crossing over a code boundary")
    lines.append(f"cal_config_offsets = 0x{pack(offsets):04x}")
    return lines, offsets, misses, after


def main(argv=None):
    from tutla import spice

    parser = argparse.ArgumentParser(description="the code offset over the seven PVT points: refdiv's share and "
                                     "the CAL_CONFIG table")
    parser.add_argument("--out", default=str(ROOT / "build/runs/offset_table"))
    parser.add_argument("--write", action="store_true", help="write tutla/offset_table.py and the RTL reset value")
    parser.add_argument("--netlist", help="leaf netlist file in place of build/netlist")
    parser.add_argument("--jobs", type=int, default=3, help="points measured side by side")
    parser.add_argument("--reuse", action="store_true", help="read the parameters already in --out")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise OffsetError(f"cannot measure {args.jobs} points at once")
    if args.reuse and args.write:
        raise OffsetError("the table is written only from points measured in the same run")

    cells = Path(args.netlist).read_text() if args.netlist else spice.leaf_netlist()
    measured = load(args.out) if args.reuse else measure(args.out, cells, args.jobs)
    for name, params in measured.items():
        for failure in params.notes.get("failures", ()):
            print(f"{name}: failed, {failure}")
        if "best_k" not in params.notes:
            print(f"{name}: {params.notes['block_set']} set, no best k "
                  f"({params.notes.get('launch_failure', 'no launch')}); k = {FALLBACK_K}")
    resistor = replica_resistor((Path(args.out) / POINTS[0] / "cells.spice").read_text() if args.reuse else cells)
    lines, offsets, misses, after = report(entries_of(measured), resistor)
    print("\n".join(lines))
    print(f"cpu_seconds = {cpu_seconds():.0f}")
    if args.write:
        write(offsets)
    if misses:
        print("offsets: the averaged code cannot index the table: "
              + ", ".join(f"{name} loads code {after[name]['loaded']} with a residue of "
                          f"{after[name]['residue_codes']:+.3f} codes ({after[name]['residue_ohm']:+.3f} ohm)"
                          for name in misses)
              + "; the table needs an index that sees the passives", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OffsetError as error:
        print(f"offsets: {error}", file=sys.stderr)
        sys.exit(1)
