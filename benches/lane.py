#!/usr/bin/env python3
"""The model and lane command benches.

`model` runs the block benches at the corner and prints the model's eye at its best de-emphasis code and at the code
its own reading of the calibration loads, which must be the code that the sequencer RTL loads on the same decisions.
`lane` does the same, has the sequencer RTL calibrate against the model's comparator on a matched line, runs PRBS7
through the transistor lane at the code the logic loaded and the model's best k, and prints the model's disagreement
with the transistor eye. The two share nothing.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import tutla_model  # noqa: E402
from tutla import logicsim, measure, spice, trimcode, vectors  # noqa: E402
from tutla import cost, record  # noqa: E402
from tutla.lane import UI, corner_vdd, opening_about_centre, plot_bathtub, plot_eye, prbs_run  # noqa: E402
from tutla_model import driver  # noqa: E402


class BenchError(Exception):
    pass


def front_figures(params):
    """What the model says of the calibration front end, which needs no launch bench."""
    calibration = params.notes["calibration"]
    figures = {
        "model_trim_code": calibration["trim"],
        "model_code0": calibration["code0"],
        "model_code1": calibration["code1"],
        "model_cmp_trim": calibration["cmp_trim"],
        "crossing_code": tutla_model.crossing_code(params, tutla_model.Line.matched()),
        "detector_gain": params.detector_gain[0],
        "detector_common_mode": params.detector_common_mode,
        "cmp_trim_step_mv": (params.trip[0] - params.trip[-1]) / (len(params.trip) - 1) * 1e3,
    }
    return figures | {name: value for name, value in params.notes["check"].items()}


def eye_figures(params):
    """The model's eye and error rate at its best k and the code of its own calibration, and the launch timing."""
    k = tutla_model.best_k(params)
    eye = tutla_model.eye(params, k)
    shifts = params.edge_shifts
    launch = tutla_model.link.window_launches(params)
    return k, {
        "eye_height_mv": eye.height_v * 1e3,
        "eye_width_ui": eye.width_ui,
        "pd_eye_height_mv": eye.pd_height_v * 1e3,
        "pd_eye_width_ui": eye.pd_width_ui,
        "ber_log10": eye.ber_log10,
        "best_k": k,
        "trim_code": params.notes["calibration"]["trim"],
        "latency_ns": params.latency_s * 1e9,
        "post_skew_ps": (shifts[1].mean() - shifts[0].mean()) * 1e12,
        "rise_minus_fall_ps": (shifts[0, 1].mean() - shifts[0, 0].mean()) * 1e12,
        "single_bit_shift_ps": (shifts[:, :, 1].mean() - shifts[:, :, 0].mean()) * 1e12,
        "window_spread_ps": (launch.max() - launch.min()) * 1e12,
    }


def model_figures(params):
    k, figures = eye_figures(params)
    return k, figures | front_figures(params)


def same_code(params, code, fingers, result):
    """The RTL's loaded code, which must be the one the model's rows were taken at."""
    model = params.notes["calibration"]
    if (code, fingers) != (model["trim"], params.data_fingers):
        raise BenchError(f"the RTL loads code {code} (fingers {fingers}) from phase codes {result.code0} and "
                         f"{result.code1}, but the model's rows were taken at code {model['trim']} (fingers "
                         f"{params.data_fingers}) from {model['code0']} and {model['code1']}")
    return code


def leg_impedance(params, fingers):
    """Slope dV/dI of the pulling-up leg at 3/4 vdd and the pulling-down leg at 1/4 vdd, as the segment dc bench
    takes them; pad P's curves pull up and pad N's pull down."""
    return {"zout_padp_high_ohm": driver.slope_ohm(params, fingers, 0.75 * params.vdd, True),
            "zout_padn_low_ohm": driver.slope_ohm(params, fingers, 0.25 * params.vdd, False)}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def bathtub(args, params, k, code, fingers, run):
    """The model's estimated error rate against sampling phase at this k and code, with the noise and jitter it
    assumes, beside the transistor eye's opening against phase over the bits the run counted."""
    tub = tutla_model.bathtub(params, k, fingers)
    phases = (tub.phases_s - tub.phases_s[tub.centre]) / UI
    width = tutla_model.width_at(phases, tub.ber_log10, -12)
    lane_phases, lane_opening = opening_about_centre(run)
    print(f"model_bathtub_width_1e12_ui = {width:.3f}")
    print(f"model_bathtub_centre_ber_log10 = {tub.ber_log10[tub.centre]:.1f}")
    command = " ".join(["benches/lane.py", *sys.argv[1:]])
    plot_bathtub(args.bathtub, (phases, tub.ber_log10, tub.opening_v, tutla_model.link.NOISE_V,
                                tutla_model.link.JITTER_S, width),
                 (lane_phases, lane_opening, run.found.bits, run.eye.width),
                 f"far-end pad, PRBS7 16 Gb/s, {args.corner}, k={k}, trim code {code} (logic on the model); "
                 f"model estimate and schematic, {command}, revision {record.revision()}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("command", nargs="?", default="lane", choices=["model", "lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bits", type=int, default=288)
    parser.add_argument("--jobs", type=int, default=1, help="block benches side by side (1 or 2)")
    parser.add_argument("--arrival", type=float, default=250e-12, help="ser_* change after the ck2 source edge")
    parser.add_argument("--behavioural", action="store_true", help="ideal 50 ohm driver in place of the IP (debugging)")
    parser.add_argument("--k", type=int, help="FFE code in place of the model's best k (a scan about it)")
    parser.add_argument("--plots", action="store_true")
    parser.add_argument("--bathtub", help="PNG: the model's error rate and the transistor eye against sampling phase")
    parser.add_argument("--set", action="append", default=[], help="name=value corner parameter override")
    args = parser.parse_args(argv)

    if args.k is not None and not 0 <= args.k <= 7:
        raise BenchError(f"k = {args.k} is not an FFE code (0 to 7)")
    name = f"{args.command}_{args.corner}" + "_behavioural" * args.behavioural + f"_k{args.k}" * (args.k is not None)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs" / f"model_{name}")
    overrides = spice.corner_overrides(args.set)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    spice.prepare(folder, args.corner, header, netlist, overrides)
    vdd = corner_vdd(args.corner)

    # debugging stand-in: the line bits from an ideal 50 ohm driver with the same FFE, no IP blocks
    if args.behavioural:
        found, eye, *_ = prbs_run(folder, vdd, 0, 5 if args.k is None else args.k, args.bits, args.arrival,
                                  behavioural=True)
        print(f"behavioural_bits = {found.bits}")
        print(f"behavioural_errors = {found.errors}")
        print(f"behavioural_eye_height_mv = {eye.height * 1e3:.2f}")
        print(f"behavioural_eye_width_ui = {eye.width:.3f}")
        return 0

    # block benches and the model, in a folder of their own (the corner file carries any override)
    blocks = folder / "blocks"
    params = tutla_model.measure_blocks(blocks, header=str(folder / "header.spice"),
                                        netlist=str(folder / "cells.spice"), corner=args.corner, jobs=args.jobs)
    params.save(folder / "model_parameters.json")
    table = tutla_model.decision_table(params, tutla_model.Line.matched())
    if args.command == "model":
        logic_code = same_code(params, *logicsim.data_code(folder / "logic", table))
        show(front_figures(params))
        show(eye_figures(params)[1])
        print(f"logic_trim_code = {logic_code}")
        cost.show()
        return 0
    best, figures = model_figures(params)
    k = best if args.k is None else args.k

    # the sequencer RTL calibrates against the model's comparator on a matched line
    code, fingers, result = logicsim.data_code(folder / "logic", table)
    same_code(params, code, fingers, result)
    model_eye = tutla_model.eye(params, k, fingers)
    show({f"model_{name}": value for name, value in figures.items() if not name.startswith("model_")})
    print(f"model_eye_height_at_code_mv = {model_eye.height_v * 1e3:.3f}")

    # the transistor lane at that code and the model's best k (or the k asked for), its driver as two m-scaled
    # segment instances
    run = prbs_run(folder, vdd, fingers, k, args.bits, args.arrival, paired=True)
    found, eye, centre, times, volts = run
    if eye.height <= 0:
        raise BenchError(f"the transistor eye is closed ({eye.height * 1e3:.2f} mV), so no disagreement is defined")
    print(f"bits = {found.bits}")
    print(f"errors = {found.errors}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_width_ui = {eye.width:.3f}")
    print(f"model_eye_error_pct = {measure.model_error_pct(model_eye.height_v, eye.height):.2f}")
    print(f"model_minus_lane_eye_mv = {(model_eye.height_v - eye.height) * 1e3:.2f}")
    if getattr(found, "latency_s", None) is not None:
        print(f"latency_ns = {found.latency_s * 1e9:.4f}")
    print(f"code0 = {result.code0}")
    print(f"code1 = {result.code1}")
    print(f"cmp_trim = {result.cmp_trim}")
    print(f"trim_code = {code}")
    print(f"ffe_k = {k}")
    show({name: round(value, 2) for name, value in leg_impedance(params, fingers).items()})
    if args.bathtub:
        bathtub(args, params, k, code, fingers, run)
    if args.plots:
        plot_eye(times, volts, centre, ROOT / "doc/plots" / f"eye_{args.corner}.png",
                 f"far-end pad, PRBS7 16 Gb/s, k={k}, trim code {code} (logic on the model), {args.corner}, schematic "
                 f"({' '.join(['benches/lane.py', *sys.argv[1:]])})")
    cost.show()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, measure.MeasureError, vectors.VectorError, trimcode.TrimCodeError,
            tutla_model.ModelError, logicsim.LogicSimError, BenchError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
