"""The signed code offsets of CAL_CONFIG, from the driver's V-I at the nominal corners.

Calibration matches the large-signal ratio V/I of a leg to the line's resistance in the track window, while the
data-mode impedance is the slope dV/dI at the settled dc level into the line (its dc resistance plus 50 ohm), the
mean of the aligned state and the de-emphasised state at the corner's best k. At each corner the averaged code
(the model's own calibration, before any offset) and the code whose mean slope lies nearest 50 ohm differ by a
whole number of codes; that number is the entry of the averaged code's quarter of the range. A quarter that no
corner reaches takes the entry of the nearest quarter that one does.

`python3 -m tutla.offsets --write` measures the blocks at tt, ss and ff, prints where each entry comes from, and
writes tutla/offset_table.py and the reset value in rtl/tutla_registers.sv.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GENERATED = ROOT / "tutla/offset_table.py"
REGISTERS = ROOT / "rtl/tutla_registers.sv"
RESET = re.compile(r"^(\s*offset_table\s*<=\s*)16'h[0-9a-fA-F]{4}(;.*)$", re.M)
CORNERS = ("tt", "ss", "ff")
REGIONS = 4
TARGET_OHM = 50.0
SEGMENTS = 16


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


def leg_slopes(params, fingers, ohm, k):
    """dV/dI of pad P's leg at its settled level into ohm a leg, aligned (all 16 up) and with k of 16 pulling down;
    the model's P and N legs are mirror images."""
    from tutla_model import driver

    up, down = driver.curves(params, fingers)
    found = []
    for pulling_up in (SEGMENTS, SEGMENTS - k):
        volts, _ = driver.loop(params, fingers, pulling_up, SEGMENTS - pulling_up, ohm)
        conductance = -(pulling_up * float(up(volts, 1)) + (SEGMENTS - pulling_up) * float(down(volts, 1)))
        if conductance <= 0:
            raise OffsetError(f"no positive output conductance at finger code {fingers}")
        found.append(1 / conductance)
    return found


def corner_entry(params):
    """Where the offset of one corner comes from: the averaged code, its terms, and the whole-code offset."""
    from tutla_model import Line, driver
    from tutla_model.line import resistance

    calibration = params.notes.get("calibration")
    k = params.notes.get("best_k")
    if calibration is None or k is None:
        raise OffsetError(f"the {params.corner} parameters carry no calibration or best k")
    averaged = (calibration["code0"] + calibration["code1"]) // 2
    window_ohm = resistance(params, Line.matched())
    # the far end's dc gain from a source behind 50 ohm a leg gives the cable's dc resistance a leg
    cable_ohm = 100 / params.far_dc - 100
    dc_ohm = TARGET_OHM + cable_ohm
    means = []
    for code in range(len(params.trim_table)):
        aligned, deemph = leg_slopes(params, int(params.trim_table[code]), dc_ohm, k)
        means.append((aligned + deemph) / 2)
    means = np.array(means)
    best = int(np.argmin(np.abs(means - TARGET_OHM)))
    fingers = int(params.trim_table[averaged])
    high, low = driver.loop(params, fingers, SEGMENTS, 0, window_ohm)
    ratio = (params.vdd - high) / ((high - low) / (2 * window_ohm))
    aligned, deemph = leg_slopes(params, fingers, dc_ohm, k)
    return {"corner": params.corner, "averaged": averaged, "region": averaged // (32 // REGIONS), "k": k,
            "window_ohm": window_ohm, "cable_ohm": cable_ohm, "ratio_ohm": ratio,
            "aligned_ohm": aligned, "deemph_ohm": deemph, "mean_ohm": (aligned + deemph) / 2,
            "target_code": best, "target_mean_ohm": float(means[best]), "offset": best - averaged}


def table(entries):
    """Four offsets by region: each corner's own, and the nearest corner's region for the others."""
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


def render(offsets):
    return ("# generated by tutla/offsets.py (make offset-table) from the driver's V-I at tt, ss and ff; do not edit\n"
            f"OFFSETS = {tuple(offsets)!r}\n")


def write(offsets):
    text = REGISTERS.read_text()
    reset_value(text)
    GENERATED.write_text(render(offsets))
    REGISTERS.write_text(RESET.sub(lambda match: f"{match.group(1)}16'h{pack(offsets):04x}{match.group(2)}", text))


def measure(folder, netlist=None):
    from tutla import spice
    import tutla_model

    cells = Path(netlist).read_text() if netlist else spice.leaf_netlist()

    def one(corner):
        place = Path(folder) / corner
        place.mkdir(parents=True, exist_ok=True)
        (place / "header.spice").write_text(spice.header(corner))
        (place / "cells.spice").write_text(cells)
        return tutla_model.measure_blocks(place, header=str(place / "header.spice"),
                                          netlist=str(place / "cells.spice"), corner=corner, jobs=1)

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        return list(pool.map(one, CORNERS))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the CAL_CONFIG offset table from the nominal corners")
    parser.add_argument("--out", default=str(ROOT / "build/runs/offset_table"))
    parser.add_argument("--write", action="store_true", help="write tutla/offset_table.py and the RTL reset value")
    parser.add_argument("--netlist", help="leaf netlist file in place of build/netlist")
    args = parser.parse_args(argv)
    entries = [corner_entry(params) for params in measure(args.out, args.netlist)]
    offsets, sources = table(entries)
    print("corner region averaged k window_ohm cable_ohm ratio_ohm aligned_ohm deemph_ohm mean_ohm target offset")
    for entry in entries:
        print(f"{entry['corner']} {entry['region']} {entry['averaged']} {entry['k']} {entry['window_ohm']:.3f} "
              f"{entry['cable_ohm']:.3f} {entry['ratio_ohm']:.3f} {entry['aligned_ohm']:.3f} "
              f"{entry['deemph_ohm']:.3f} {entry['mean_ohm']:.3f} {entry['target_code']} {entry['offset']:+d}")
    for region, (offset, source) in enumerate(zip(offsets, sources)):
        corners = ", ".join(entry["corner"] for entry in entries if entry["region"] == source)
        print(f"region {region} (codes {8 * region} to {8 * region + 7}): {offset:+d}, from {corners}"
              + ("" if source == region else f" (region {source}, the nearest that a corner reaches)"))
    print(f"cal_config_offsets = 0x{pack(offsets):04x}")
    if args.write:
        write(offsets)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OffsetError as error:
        print(f"offsets: {error}", file=sys.stderr)
        sys.exit(1)
