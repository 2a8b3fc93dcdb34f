"""Leg impedance of one segment against finger code, and the 5-bit trim decode chosen from it."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tutla import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/segment_dc.sp"
DECODE = ROOT / "rtl/tutla_trim_decode.sv"
SUMMARY = ROOT / "doc/trim_table.csv"
# the locked corners and the four crossings of the specification's ranges (tutla.crossed)
CORNERS = ("tt", "ss", "ff", "ss-cold", "ff-hot-low", "ss-rc-low", "ff-rc-high")
SEGMENTS = 16
FINGER_CODES = 128
CODES = 32
SPARE = 3
BAND = (45.0, 55.0)
STEP_LIMIT = 1.0
COLUMNS = ("code", "level_high", "level_low", "padp_high", "padn_low", "padp_low", "padn_high", "supply")
LEGS = (("padp_high", "level_high", "high"), ("padn_low", "level_low", "low"),
        ("padp_low", "level_low", "low"), ("padn_high", "level_high", "high"))


class TrimError(Exception):
    pass


def read_sweep(path):
    """The bench's wrdata file: a header of vector names, then two rows a finger code."""
    path = Path(path)
    if not path.exists():
        raise TrimError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TrimError(f"{path} is empty")
    names = lines[0][1:]
    if tuple(names) != COLUMNS:
        raise TrimError(f"{path}: columns {names}, expected {list(COLUMNS)}")
    try:
        rows = np.array([[float(word) for word in line[1:]] for line in lines[1:]])
    except ValueError as error:
        raise TrimError(f"{path} is garbled: {error}") from None
    if rows.ndim != 2 or rows.shape != (2 * FINGER_CODES, len(COLUMNS)) or not np.all(np.isfinite(rows)):
        raise TrimError(f"{path} is garbled: shape {rows.shape}")
    sweep = {name: rows[:, index].reshape(FINGER_CODES, 2) for index, name in enumerate(COLUMNS)}
    if not np.array_equal(sweep["code"], np.repeat(np.arange(FINGER_CODES), 2).reshape(FINGER_CODES, 2)):
        raise TrimError(f"{path}: finger codes are not 0..127, two points each")
    return sweep


def leg_impedance(level, current, supply, state):
    """Slope dV/dI from the two points, and V/I at their middle, for one leg (segment value / 16).

    current is the bench source's current, positive out of the pad in either state.
    """
    level, current, supply = (np.asarray(value, float) for value in (level, current, supply))
    step = level[..., 1] - level[..., 0]
    if np.any(step <= 0):
        raise TrimError("pad levels do not rise from the first point to the second")
    change = current[..., 0] - current[..., 1]
    if np.any(change <= 0):
        raise TrimError("pad current does not fall as the pad rises: no positive output impedance")
    slope = step / change / SEGMENTS
    middle = level.mean(axis=-1)
    flowing = current.mean(axis=-1)
    if state == "high":
        drop = supply.mean(axis=-1) - middle
    elif state == "low":
        drop, flowing = middle, -flowing
    else:
        raise TrimError(f"unknown state {state}")
    if np.any(flowing <= 0):
        raise TrimError(f"the {state} state carries no current of its own sign")
    return slope, drop / flowing / SEGMENTS


def corner_impedance(sweep):
    """The four legs' slope and V/I impedance against finger code, and their mean."""
    slopes, ratios = {}, {}
    for current, level, state in LEGS:
        slopes[current], ratios[current] = leg_impedance(sweep[level], sweep[current], sweep["supply"], state)
    slope = np.mean([slopes[name] for name, _, _ in LEGS], axis=0)
    ratio = np.mean([ratios[name] for name, _, _ in LEGS], axis=0)
    up = (slopes["padp_high"] + slopes["padn_high"]) / 2
    down = (slopes["padp_low"] + slopes["padn_low"]) / 2
    legs = np.array([slopes[name] for name, _, _ in LEGS])
    return dict(slope=slope, ratio=ratio, up=up, down=down, legs=legs)


def in_band(high, low):
    """A step from high to low ohms touches the band when the two ranges overlap."""
    return (high >= BAND[0]) & (low <= BAND[1])


def allowed_steps(impedance, band_limits, full_limit):
    """allowed[a, b]: finger value b may follow a (stronger at every corner, within the limits).
    band_limits holds one limit a corner for steps that touch the band."""
    high = impedance[:, :, None]
    low = impedance[:, None, :]
    change = high - low
    touches = in_band(high, low)
    limits = np.broadcast_to(np.asarray(band_limits, float), (impedance.shape[0],))[:, None, None]
    allowed = (change > 0) & (change <= full_limit) & (~touches | (change <= limits))
    return np.all(allowed, axis=0)


def search(impedance, band_limits, full_limit, centre=None):
    """A table of CODES finger values, or None. centre=(code, level) puts the crossing of level by the
    first corner between code and code + 1."""
    count = impedance.shape[1]
    allowed = allowed_steps(impedance, band_limits, full_limit)
    usable = np.ones((CODES, count), bool)
    usable[SPARE - 1] &= np.all(impedance > BAND[1], axis=0)
    usable[CODES - SPARE] &= np.all(impedance < BAND[0], axis=0)
    if centre is not None:
        code, level = centre
        usable[code] &= impedance[0] >= level
        usable[code + 1] &= impedance[0] <= level
    reach = np.zeros((CODES, count), bool)
    previous = np.full((CODES, count), -1)
    reach[0] = usable[0]
    for code in range(1, CODES):
        for finger in np.nonzero(usable[code])[0]:
            sources = np.nonzero(reach[code - 1] & allowed[:, finger])[0]
            if len(sources):
                reach[code, finger] = True
                previous[code, finger] = sources[-1]
    ends = np.nonzero(reach[-1])[0]
    if not len(ends):
        return None
    table = [int(ends[-1])]
    for code in range(CODES - 1, 0, -1):
        table.append(int(previous[code, table[-1]]))
    return table[::-1]


def smallest(candidates, feasible):
    """Smallest candidate limit for which feasible(limit) holds (feasibility grows with the limit)."""
    values = np.unique(candidates)
    if not len(values) or not feasible(values[-1]):
        return None
    low, high = 0, len(values) - 1
    while low < high:
        middle = (low + high) // 2
        if feasible(values[middle]):
            high = middle
        else:
            low = middle + 1
    return float(values[low])


def choose_table(impedance, centre_level=50.0):
    """Finger values for codes 0..31, from impedance[corner, finger] with tt first. In order of priority:
    the smallest largest step touching the band at any corner, the smallest largest step anywhere, the
    smallest in-band step of each corner in turn, and the tt crossing of centre_level nearest mid-code."""
    impedance = np.asarray(impedance, float)
    if impedance.ndim != 2 or impedance.shape[1] < CODES or not np.all(np.isfinite(impedance)):
        raise TrimError(f"impedance table of shape {impedance.shape} cannot hold {CODES} codes")
    change = impedance[:, :, None] - impedance[:, None, :]
    positive = change[change > 0]
    widest = float(positive.max()) if len(positive) else 0.0
    band_limit = smallest(positive, lambda limit: search(impedance, limit, widest) is not None)
    if band_limit is None:
        raise TrimError("no monotonic table keeps three spare codes at each end of the band at every corner")
    full_limit = smallest(positive[positive >= band_limit],
                          lambda limit: search(impedance, band_limit, limit) is not None)
    limits = np.full(impedance.shape[0], band_limit)
    for corner in range(impedance.shape[0]):
        def feasible(limit):
            trial = limits.copy()
            trial[corner] = limit
            return search(impedance, trial, full_limit) is not None
        limits[corner] = smallest(positive[positive <= band_limit], feasible)
    middle = CODES // 2 - 1
    for offset in sorted(range(-middle, middle), key=abs):
        table = search(impedance, limits, full_limit, (middle + offset, centre_level))
        if table is not None:
            return table
    return search(impedance, limits, full_limit)


def table_figures(curve, table):
    """Largest steps in and out of the band, spare codes at each end, and monotonicity for one corner."""
    values = np.asarray(curve, float)[list(table)]
    change = values[:-1] - values[1:]
    touches = in_band(values[:-1], values[1:])
    return dict(
        monotonic=bool(np.all(change > 0)),
        step_band=float(change[touches].max()) if np.any(touches) else math.nan,
        step_all=float(change.max()),
        spare_weak=int(np.argmax(values <= BAND[1])) if np.any(values <= BAND[1]) else len(values),
        spare_strong=int(np.argmax(values[::-1] >= BAND[0])) if np.any(values >= BAND[0]) else len(values),
    )


def corner_figures(impedance, table):
    """Figures of one corner for the chosen table; imbalance, spread and slope minus V/I over the codes in band."""
    figures = table_figures(impedance["slope"], table)
    values = impedance["slope"][list(table)]
    band = (values >= BAND[0]) & (values <= BAND[1])
    if not np.any(band):
        raise TrimError("no code puts the leg in the band")
    fingers = np.array(table)[band]
    legs = impedance["legs"][:, fingers]
    imbalance = (impedance["up"][fingers] - impedance["down"][fingers]) / impedance["slope"][fingers] * 100
    difference = impedance["slope"][fingers] - impedance["ratio"][fingers]
    return {
        "largest_step_band_ohm": figures["step_band"],
        "largest_step_all_ohm": figures["step_all"],
        "spare_codes_weak": figures["spare_weak"],
        "spare_codes_strong": figures["spare_strong"],
        "monotonic": int(figures["monotonic"]),
        "band_codes": int(band.sum()),
        "leg_ohm_code16": float(values[CODES // 2]),
        "up_minus_down_pct_worst": float(imbalance[np.argmax(np.abs(imbalance))]),
        "leg_spread_ohm_max": float((legs.max(axis=0) - legs.min(axis=0)).max()),
        "slope_minus_ratio_ohm_worst": float(difference[np.argmax(np.abs(difference))]),
    }


def misses(figures):
    found = []
    if not figures["monotonic"]:
        found.append("monotonic order")
    if not figures["largest_step_band_ohm"] <= STEP_LIMIT:
        found.append(f"the {STEP_LIMIT:g} ohm step in band ({figures['largest_step_band_ohm']:.2f} ohm)")
    if min(figures["spare_codes_weak"], figures["spare_codes_strong"]) < SPARE:
        found.append(f"{SPARE} spare codes at each end")
    return found


def render_decode(table):
    lines = ["// generated by tutla/trimtable.py from the segment dc sweep at the seven PVT points; do not edit",
             "module tutla_trim_decode (", "  input  logic [4:0] code,", "  output logic [6:0] trim_fingers", ");",
             "", "  always_comb begin", "    case (code)"]
    lines += [f"      5'd{code}: trim_fingers = 7'd{fingers};" for code, fingers in enumerate(table)]
    lines += ["    endcase", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def render_summary(table, results):
    head = ["code", "trim_fingers"]
    for corner in results:
        name = label(corner)
        head += [f"{name}_slope_ohm", f"{name}_ratio_ohm", f"{name}_up_minus_down_ohm", f"{name}_leg_spread_ohm"]
    lines = ["# generated by tutla/trimtable.py from the segment dc sweep; do not edit", ",".join(head)]
    for code, fingers in enumerate(table):
        row = [str(code), str(fingers)]
        for impedance in results.values():
            legs = impedance["legs"][:, fingers]
            row += [f"{impedance['slope'][fingers]:.2f}", f"{impedance['ratio'][fingers]:.2f}",
                    f"{impedance['up'][fingers] - impedance['down'][fingers]:.2f}", f"{legs.max() - legs.min():.2f}"]
        lines.append(",".join(row))
    return "\n".join(lines) + "\n"


def label(corner):
    return corner.replace("-", "_")


def simulate(corner, folder, netlist=None, timeout=1800):
    from tutla import crossed

    folder = Path(folder)
    if corner in crossed.CROSSINGS:
        crossed.prepare(folder, corner, netlist)
    else:
        spice.prepare(folder, corner, netlist_file=netlist)
    spice.run(BENCH, folder, timeout=timeout)
    return folder / "segment_dc.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(description="segment dc sweep at the seven PVT points, and the trim decode; "
                                     "exits 1 when a sweep fails and 2 when the table misses a limit")
    parser.add_argument("--out", default=str(ROOT / "build/runs/driver"))
    parser.add_argument("--netlist", help="leaf netlist file instead of build/netlist/*.spice")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read the sweeps already in --out instead of simulating")
    parser.add_argument("--no-write", action="store_true")
    args = parser.parse_args(argv)

    folders = {corner: Path(args.out) / f"segment_dc_{corner}" for corner in CORNERS}
    try:
        if args.reuse:
            files = {corner: folder / "segment_dc.txt" for corner, folder in folders.items()}
        else:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = {corner: pool.submit(simulate, corner, folder, args.netlist) for corner, folder in folders.items()}
                files = {corner: future.result() for corner, future in futures.items()}
        results = {corner: corner_impedance(read_sweep(files[corner])) for corner in CORNERS}
        table = choose_table(np.array([results[corner]["slope"] for corner in CORNERS]))
        figures = {corner: corner_figures(results[corner], table) for corner in CORNERS}
    except (spice.SpiceError, TrimError, OSError) as error:
        print(f"trimtable: {error}", file=sys.stderr)
        return 1

    print("code fingers " + " ".join(f"{label(corner)}_slope {label(corner)}_ratio {label(corner)}_diff"
                                     for corner in CORNERS))
    for code, fingers in enumerate(table):
        cells = []
        for corner in CORNERS:
            slope, ratio = results[corner]["slope"][fingers], results[corner]["ratio"][fingers]
            cells.append(f"{slope:7.2f} {ratio:7.2f} {ratio - slope:6.2f}")
        print(f"{code:4d} {fingers:7d} " + " ".join(cells))

    missed = []
    for corner in CORNERS:
        for name, value in figures[corner].items():
            print(f"{name}_{label(corner)} = {value:.4g}")
        missed += [f"{message} at {corner}" for message in misses(figures[corner])]
    print(f"step_limit_ohm = {STEP_LIMIT}")
    for message in missed:
        print(f"trimtable: misses {message}", file=sys.stderr)

    if not args.no_write:
        DECODE.parent.mkdir(parents=True, exist_ok=True)
        DECODE.write_text(render_decode(table))
        SUMMARY.parent.mkdir(parents=True, exist_ok=True)
        SUMMARY.write_text(render_summary(table, results))
    return 2 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
