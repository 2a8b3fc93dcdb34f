"""Differential return loss of the driver's pads from benches/return_loss.sp, beside the ideal 50 ohm and 200 fF."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from tutla import cost, record, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/return_loss.sp"
REFERENCE_OHM = 100.0
START_HZ = 100e6
STOP_HZ = 16e9
REPORT_HZ = 8e9
COLUMNS = ["frequency", "driver", "driver", "ideal", "ideal"]


class ReturnLossError(Exception):
    pass


def reflection(impedance, reference=REFERENCE_OHM):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - reference) / (impedance + reference)


def return_loss_db(impedance, reference=REFERENCE_OHM):
    magnitude = np.abs(reflection(impedance, reference))
    if np.any(magnitude == 0):
        raise ReturnLossError("a perfect match has no finite return loss")
    return -20 * np.log10(magnitude)


def read(path):
    """Frequency and the driver's and the ideal differential impedance from the deck's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise ReturnLossError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise ReturnLossError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise ReturnLossError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or len(rows) < 2 or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        raise ReturnLossError(f"{path} is garbled")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ReturnLossError(f"{path}: frequencies do not rise")
    if frequency[0] > START_HZ * (1 + 1e-9) or frequency[-1] < STOP_HZ * (1 - 1e-9):
        raise ReturnLossError(f"{path} covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not "
                              f"{START_HZ:.4g} to {STOP_HZ:.4g}")
    return frequency, rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]


def at(frequency, values, wanted):
    """A curve read at one frequency, interpolated in log frequency."""
    if not frequency[0] <= wanted <= frequency[-1]:
        raise ReturnLossError(f"{wanted:.4g} Hz lies outside the sweep")
    return float(np.interp(math.log10(wanted), np.log10(frequency), values))


def figures(frequency, driver, ideal):
    driver_db = return_loss_db(driver)
    ideal_db = return_loss_db(ideal)
    return {
        "return_loss_8ghz_db": at(frequency, driver_db, REPORT_HZ),
        "ideal_return_loss_8ghz_db": at(frequency, ideal_db, REPORT_HZ),
        "return_loss_16ghz_db": at(frequency, driver_db, STOP_HZ),
        "zdiff_100mhz_ohm": float(abs(driver[0])),
    }


def plot(frequency, driver, ideal, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency, return_loss_db(driver), label="16 segments, code 16, aligned")
    axes.semilogx(frequency, return_loss_db(ideal), "--", label="ideal 50 ohm and 200 fF a leg")
    axes.axvline(REPORT_HZ, color="grey", linewidth=0.8)
    axes.set_xlim(START_HZ, STOP_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential return loss (dB)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="differential return loss of the pads at the loaded code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--plot", help="PNG of both curves")
    args = parser.parse_args(argv)
    folder = Path(args.out or ROOT / "build/runs" / f"return_loss_{args.corner}")
    try:
        spice.prepare(folder, args.corner, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
        (folder / "return_loss.txt").unlink(missing_ok=True)
        log = spice.run(DECK, folder)
        levels = spice.values(log)
        frequency, driver, ideal = read(folder / "return_loss.txt")
        found = figures(frequency, driver, ideal)
    except (spice.SpiceError, ReturnLossError) as error:
        print(f"return_loss: {error}", file=sys.stderr)
        return 1
    for name in ("padp_v", "padn_v"):
        if name not in levels:
            print(f"return_loss: {name} is missing from the ngspice log", file=sys.stderr)
            return 1
        print(f"{name} = {levels[name]:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    if args.plot:
        plot(frequency, driver, ideal, args.plot,
             f"python3 -m tutla.return_loss --corner {args.corner} at {record.revision()}, schematic")
    cost.show()
    return 0


if __name__ == "__main__":
    sys.exit(main())
