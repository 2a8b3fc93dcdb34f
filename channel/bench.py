import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tutla import channel  # noqa: E402
from tutla.spice import SpiceError, header, run, values  # noqa: E402

DECKS = {name: ROOT / f"benches/channel_{name}.sp" for name in ("ac", "pulse", "step")}
NETLIST = ROOT / "channel/channel.sp"
FOLDER = ROOT / "build/runs/channel/bench"
PLOT = ROOT / "doc/plots/channel_loss.png"
COMMAND = "python3 channel/bench.py --plots"
SPAN = 512e-9
WINDOW = (224e-9, 256e-9)
PULSE_STEP = 1e-12
STEP_STEP = 2e-12
STEP_SAMPLES = 2 ** 20
LOSS_LIMITS_DB = (13.8, 14.2)


def simulate(folder, netlist, corner):
    """The corner's header comes along so that a channel that took rscale or cscale would show it."""
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        shutil.copyfile(os.environ["SIGNOFF_HEADER"], folder / "header.spice")
    else:
        (folder / "header.spice").write_text(header(corner))
    (folder / "parts.spice").write_text(f'.include "{netlist.resolve()}"\n')
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run, DECKS[name], folder) for name in ("step", "ac", "pulse")}
        return {name: job.result() for name, job in jobs.items()}


def logged(log, names):
    found = values(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise channel.ChannelError(f"{', '.join(missing)} missing from the ngspice log")
    return {name: found[name] for name in names}


def at(frequencies, vector, hertz):
    index = int(np.argmin(np.abs(frequencies - hertz)))
    if abs(frequencies[index] - hertz) > 1e-6 * hertz:
        raise channel.ChannelError(f"{hertz:.4g} Hz is not on the ac grid")
    return vector[index]


def loss_db(transmission):
    return float(-20 * np.log10(np.abs(transmission)))


def figures(folder, logs, line):
    dc = logged(logs["ac"], ["far_p_ohm", "far_n_ohm", "far_pads_ohm", "near_pads_ohm", "whole_dc"])
    frequencies, (cable, whole) = channel.read_ac(folder / "channel_ac.txt", 2)
    result = {"loss_db_8g": loss_db(2 * at(frequencies, cable, 8e9)),
              "channel_loss_db_8g": loss_db(2 * at(frequencies, whole, 8e9)),
              "target_loss_db_8g": float(channel.insertion_loss_db(line.abcd(2j * math.pi * 8e9))),
              "far_term_ohm": dc["far_pads_ohm"], "far_term_p_ohm": dc["far_p_ohm"], "far_term_n_ohm": dc["far_n_ohm"],
              "near_dc_ohm": dc["near_pads_ohm"]}

    # pulse against the fft of the netlist's own ac, and against the target line
    pulse = channel.deck_params(DECKS["pulse"])
    source = lambda s: channel.trapezoid(s, 2 * pulse["swing"], pulse["start"], pulse["rise"], pulse["width"])  # noqa: E731
    samples = int(round(1 / frequencies[0] / PULSE_STEP))
    times, own = channel.fourier_response(frequencies, whole, dc["whole_dc"], source, samples)
    s = 2j * math.pi * frequencies
    target_far = channel.far_transfer(channel.with_pads(s, line.abcd(s)))
    target_dc = channel.LEG_OHM / (2 * channel.LEG_OHM + line.dc_ohm)
    _, target = channel.fourier_response(frequencies, target_far, target_dc, source, samples)
    table = channel.read_columns(folder / "channel_pulse.txt", 2)
    stop = channel.deck_stop(DECKS["pulse"])
    peak = float(np.max(np.abs(own)))
    error, when = channel.worst_deviation(table[:, 0], table[:, 1], times, own, 0.0, stop, peak)
    result |= {"pulse_error_pct": 100 * error, "pulse_error_ns": when * 1e9, "pulse_peak_v": peak}
    error, when = channel.worst_deviation(table[:, 0], table[:, 1], times, target, 0.0, stop, peak)
    result |= {"pulse_target_error_pct": 100 * error, "pulse_target_error_ns": when * 1e9}

    # near-end step against the telegrapher's equations
    step = channel.deck_params(DECKS["step"])
    swing = 2 * step["swing"]
    near = lambda s: channel.near_transfer(channel.with_pads(s, line.abcd(s))) * channel.trapezoid(  # noqa: E731
        s, swing, step["start"], step["rise"])
    target_times, target_near = channel.laplace_response(near, STEP_SAMPLES * STEP_STEP, STEP_SAMPLES)
    table = channel.read_columns(folder / "channel_step.txt", 2)
    stop = step["start"] + SPAN
    error, when = channel.worst_deviation(table[:, 0], table[:, 1], target_times, target_near, 0.0, stop, swing)
    final = logged(logs["step"], ["near_final"])["near_final"]
    target_final = swing * (channel.LEG_OHM + line.dc_ohm) / (2 * channel.LEG_OHM + line.dc_ohm)
    start, end = (step["start"] + edge for edge in WINDOW)
    result |= {"step_error_pct": 100 * error, "step_error_ns": when * 1e9,
               "near_window_pct": 100 * (channel.window_mean(table[:, 0], table[:, 1], start, end) / final - 1),
               "target_window_pct": 100 * (channel.window_mean(target_times, target_near, start, end) / target_final - 1)}
    return result, (frequencies, cable, whole)


def loss_fault(result):
    """The cable alone must lose 14.0 +- 0.2 dB differentially at 8 GHz."""
    low, high = LOSS_LIMITS_DB
    loss = result["loss_db_8g"]
    if not low <= loss <= high:
        return f"cable loss {loss:.3f} dB at 8 GHz lies outside {low} to {high} dB"
    return None


def plot(path, line, spectra, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies, cable, whole = spectra
    shown = frequencies <= 20e9
    gigahertz = frequencies[shown] / 1e9
    target = channel.insertion_loss_db(line.abcd(2j * math.pi * frequencies[shown]))
    fitted = -20 * np.log10(np.abs(2 * cable[shown]))
    figure, (axes, below) = plt.subplots(2, 1, figsize=(8, 6.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes.plot(gigahertz, target, color="black", linewidth=2.5, label="target line (telegrapher's equations)")
    axes.plot(gigahertz, fitted, color="tab:orange", linewidth=1.2, label="fitted netlist, cable alone (ngspice ac)")
    axes.plot(gigahertz, -20 * np.log10(np.abs(2 * whole[shown])), color="tab:blue", linewidth=1.0, linestyle="--",
              label="fitted netlist with pads and termination (ngspice ac)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_ylim(0, None)
    axes.legend(loc="upper left")
    axes.set_title(f"2 m twinax channel: {COMMAND}")
    below.plot(gigahertz, fitted - target, color="tab:orange", linewidth=1.0)
    below.set_ylabel("netlist - target (dB)")
    below.set_xlabel("frequency (GHz)")
    below.set_xlim(0, 20)
    for panel in (axes, below):
        panel.axvline(8, color="grey", linewidth=0.6)
        panel.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"model (channel/channel.sp), 100 ohm differential; at 8 GHz cable {result['loss_db_8g']:.2f} dB, "
                f"target {result['target_loss_db_8g']:.2f} dB, with pads {result['channel_loss_db_8g']:.2f} dB", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ac, pulse and step checks of the channel netlist")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--corner", default="tt", help="header for the decks, unless $SIGNOFF_HEADER gives one")
    parser.add_argument("--plots", action="store_true", help=f"write {PLOT.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    try:
        if not args.netlist.exists():
            raise channel.ChannelError(f"{args.netlist} is missing")
        line, _ = channel.design()
        logs = simulate(args.out, args.netlist, args.corner)
        result, spectra = figures(args.out, logs, line)
        if not all(math.isfinite(value) for value in result.values()):
            raise channel.ChannelError("a figure is not finite")
        if args.plots:
            plot(PLOT, line, spectra, result)
    except (SpiceError, channel.ChannelError, OSError, KeyError, ValueError) as error:
        print(f"channel bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if fault := loss_fault(result):
        print(f"channel bench: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
