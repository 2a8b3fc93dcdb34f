import math

import numpy as np
import pytest

from tutla import crossed, spice, trimtable
from tutla.crossed import Case, Check, CrossedError

# the crossings typed in from the specification's ranges: process, temperature, supply, rscale, cscale
EXPECTED = {
    "ss-cold": ("SS", 0, 0.665, 1.15, 1.15),
    "ff-hot-low": ("FF", 100, 0.665, 0.85, 0.85),
    "ss-rc-low": ("SS", 100, 0.665, 0.85, 0.85),
    "ff-rc-high": ("FF", 0, 0.735, 1.15, 1.15),
}


def header_fields(text):
    lines = text.splitlines()
    assert lines[1] == ".option seed=1"
    model = lines[0].rsplit("7nm_", 1)[1].removesuffix(".pm")
    params = dict(line.removeprefix(".param ").split("=", 1) for line in lines if line.startswith(".param "))
    temps = [line.split()[1] for line in lines if line.startswith(".temp ")]
    assert len(temps) == 1
    return model, float(temps[0]), float(params["vdd"]), float(params["rscale"]), float(params["cscale"]), params


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_crossing_header_holds_its_process_temperature_supply_and_passives(name):
    model, temp, vdd, rscale, cscale, params = header_fields(crossed.header(name))
    assert (model, temp, vdd, rscale, cscale) == EXPECTED[name]
    assert float(params["cwire"]) == pytest.approx(0.15e-15)


def test_every_crossing_is_tested():
    assert set(crossed.CROSSINGS) == set(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
@pytest.mark.parametrize("swap", ["temp", "vdd"])
def test_a_swapped_temperature_or_supply_is_caught(name, swap, monkeypatch):
    moved = dict(crossed.CROSSINGS[name])
    other = {"temp": {0: 100, 100: 0}, "vdd": {0.665: 0.735, 0.735: 0.665}}[swap]
    moved[swap] = other[crossed.setting(name)[swap]]
    monkeypatch.setitem(crossed.CROSSINGS, name, moved)
    model, temp, vdd, rscale, cscale, _ = header_fields(crossed.header(name))
    assert (model, temp, vdd, rscale, cscale) != EXPECTED[name]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_header_lines_match_the_locked_corners(corner):
    assert crossed.header_text(spice.corners()[corner]) == spice.header(corner)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_crossings_stay_inside_the_ranges_and_leave_one_locked_corner(name):
    corner = crossed.setting(name)
    assert 0.665 <= corner["vdd"] <= 0.735 and 0 <= corner["temp"] <= 100
    assert all(0.85 <= corner["params"][key] <= 1.15 for key in ("rscale", "cscale"))
    assert all(crossed.header(name) != spice.header(locked) for locked in ("tt", "ss", "ff"))


def test_header_overrides_follow_the_corner():
    lines = crossed.header("ss-cold", {"code": 31}).splitlines()
    assert lines[-1] == ".param code=31"


def test_unknown_crossing_fails():
    with pytest.raises(CrossedError):
        crossed.setting("ss-hot")


# crossing of 50 ohm and the code step there

def test_crossing_code_interpolates_between_codes():
    curve = 60.0 - 0.8 * np.arange(32)
    assert crossed.crossing_code(curve) == pytest.approx(12.5)
    assert crossed.crossing_code(curve, 58.0) == pytest.approx(2.5)


@pytest.mark.parametrize("curve", [np.arange(32) * 0.8 + 30, np.full(32, 70.0) - np.arange(32) * 0.1,
                                   np.linspace(45, 20, 32), [60.0, math.nan, 40.0], [55.0]])
def test_crossing_code_refuses_a_curve_that_does_not_cross(curve):
    with pytest.raises(CrossedError):
        crossed.crossing_code(curve)


def test_code_step_is_the_pad_swing_of_one_code():
    ratio = 60.0 - np.arange(32) - 0.5
    step = crossed.code_step_mv(ratio, 0.7)
    assert step == pytest.approx(0.7 * 50 * (1 / 99.5 - 1 / 100.5) * 1e3)
    assert step == pytest.approx(3.5, rel=0.01)
    assert crossed.code_step_mv(60.0 - 2 * np.arange(32) - 0.5, 0.7) == pytest.approx(2 * step, rel=0.01)


def test_mean_step_spans_the_codes_about_the_crossing():
    ratio = 60.0 - np.arange(32) - 0.5
    ratio[10:] -= 2.0
    # the crossing lies in the wide step from code 9 to 10; the mean covers 8 to 11, three steps and four ohms
    assert crossed.crossing_code(ratio) == pytest.approx(9 + 0.5 / 3)
    assert crossed.code_step_mv(ratio, 0.7) == pytest.approx(0.7 * 50 * (1 / 97.5 - 1 / 100.5) * 1e3)
    assert crossed.mean_step_mv(ratio, 0.7) == pytest.approx(0.7 * 50 * (1 / 96.5 - 1 / 101.5) * 1e3 / 3)


def write_sweep(path, leg, supply=0.7):
    """A segment sweep of an ideal resistive segment of 16 * leg(finger) ohm in both directions."""
    lines = [" ".join([trimtable.COLUMNS[0], *trimtable.COLUMNS])]
    for finger in range(trimtable.FINGER_CODES):
        resistance = 16 * leg(finger)
        high = np.array([0.75 * supply - 0.005, 0.75 * supply + 0.005])
        low = np.array([0.25 * supply - 0.005, 0.25 * supply + 0.005])
        source = (supply - high) / resistance
        sink = -low / resistance
        for point in range(2):
            values = [finger, high[point], low[point], source[point], sink[point], sink[point], source[point], supply]
            lines.append(" ".join(f"{value:.12e}" for value in [finger, *values]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_segment_figures_of_a_known_leg(tmp_path):
    path = write_sweep(tmp_path / "segment_dc.txt", lambda finger: max(60.25 - 0.5 * finger, 1.0))
    sweep = trimtable.read_sweep(path)
    figures = crossed.segment_figures(sweep, list(range(0, 64, 2)), 0.7)
    assert figures["leg_ohm_code0"] == pytest.approx(60.25)
    assert figures["leg_ohm_code31"] == pytest.approx(29.25)
    assert figures["crossing_code_slope"] == pytest.approx(10.25)
    assert figures["crossing_code_ratio"] == pytest.approx(10.25)
    assert figures["band_codes"] == 10
    assert (figures["spare_codes_weak"], figures["spare_codes_strong"]) == (6, 16)
    assert figures["largest_step_band_ohm"] == pytest.approx(1.0)
    assert figures["crossing_step_ohm"] == pytest.approx(1.0)
    assert figures["code_step_mv"] == pytest.approx(0.7 * 50 * (1 / 99.25 - 1 / 100.25) * 1e3)
    assert all(check.ok for check in crossed.segment_checks(figures))


def test_segment_misses_spare_codes_and_a_coarse_step(tmp_path):
    path = write_sweep(tmp_path / "segment_dc.txt", lambda finger: max(56.0 - 0.75 * finger, 1.0))
    sweep = trimtable.read_sweep(path)
    figures = crossed.segment_figures(sweep, list(range(0, 64, 2)), 0.7)
    missed = {check.name for check in crossed.segment_checks(figures) if not check.ok}
    assert missed == {"spare_codes_weak", "largest_step_band_ohm"}


def test_segment_sweep_garbled_fails(tmp_path):
    path = write_sweep(tmp_path / "segment_dc.txt", lambda finger: max(60.0 - 0.5 * finger, 1.0))
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(trimtable.TrimError):
        trimtable.read_sweep(path)


# mux4 windows

def mux_found(windows=(56.0, 56.2, 56.1, 56.4), falls=(56.1, 56.0, 56.3, 56.2), vdd=0.665, high=0.664, low=0.001):
    found = {"vdd_set": vdd, "rise_ps": 17.0, "fall_ps": 16.0, "spread_rise_ps": max(windows) - min(windows),
             "spread_fall_ps": max(falls) - min(falls), "rise_minus_fall_ps": 0.05, "min_high": high, "max_low": low}
    found |= {f"window_rise{index}_ps": value for index, value in enumerate(windows)}
    found |= {f"window_fall{index}_ps": value for index, value in enumerate(falls)}
    return found


@pytest.mark.parametrize("windows", [(56.0, 61.0, 56.0, 56.0), (61.0, 56.0, 56.0, 56.0)])
def test_mux_picks_the_latest_window_and_widest_spread_in_either_order(windows):
    figures = crossed.mux_figures(mux_found(windows))
    assert figures["window_delay_ps"] == pytest.approx(61.0)
    assert figures["window_spread_ps"] == pytest.approx(5.0)
    assert {check.name for check in crossed.mux_checks(figures) if not check.ok} == {"window_spread_ps"}


def test_mux_meets_its_checks_and_misses_a_bit_that_stops_short_of_the_rail():
    assert all(check.ok for check in crossed.mux_checks(crossed.mux_figures(mux_found())))
    figures = crossed.mux_figures(mux_found(high=0.55, low=0.12))
    assert {check.name for check in crossed.mux_checks(figures) if not check.ok} == {"min_high_share", "max_low_share"}


# detectors, reference and comparator

def held(droop_a=-0.76, droop_b=-0.72, vcm=0.0):
    """Held levels and vcm whose swings droop by the given mV while vcm moves by its own."""
    return {"held_a_start": 0.5344, "held_a_end": 0.5344 + (droop_a + vcm) * 1e-3,
            "held_b_start": 0.5244, "held_b_end": 0.5244 + (droop_b + vcm) * 1e-3,
            "vcm_start": 0.1749, "vcm_end": 0.1749 + vcm * 1e-3}


def ppdet_found(**changes):
    found = {"gain": 0.986, "settling_pct": 99.4, "cm_error_mv": 0.07, "reset_high_mv": 0.004, "reset_low_mv": 0.004,
             "plus_decision": 0.7, "minus_decision": 1e-6} | held()
    return found | changes


@pytest.mark.parametrize("droops", [(-1.4, -0.2), (-0.2, -1.4)])
def test_ppdet_takes_the_worse_droop_in_either_order(droops):
    figures = crossed.ppdet_figures(ppdet_found(**held(*droops, vcm=-3.5)), 3.6, 0.7)
    assert figures["droop_mv"] == pytest.approx(1.4)
    assert figures["droop_difference_mv"] == pytest.approx(1.2)
    assert figures["droop_vcm_mv"] == pytest.approx(-3.5)
    assert {check.name for check in crossed.ppdet_checks(figures) if not check.ok} == {"droop_mv"}


def test_ppdet_outputs_that_follow_vcm_do_not_droop():
    figures = crossed.ppdet_figures(ppdet_found(**held(0.0, 0.0, vcm=-3.5)), 3.6, 0.7)
    assert figures["droop_mv"] == pytest.approx(0.0, abs=1e-9)
    assert all(check.ok for check in crossed.ppdet_checks(figures))


def test_ppdet_reads_a_real_droop_of_1_mv_with_its_sign():
    figures = crossed.ppdet_figures(ppdet_found(**held(-1.0, -0.3, vcm=2.0)), 3.6, 0.7)
    assert figures["droop_mv"] == pytest.approx(1.0)
    assert figures["droop_difference_mv"] == pytest.approx(0.7)
    figures = crossed.ppdet_figures(ppdet_found(**held(-1.1, -0.3, vcm=2.0)), 3.6, 0.7)
    assert {check.name for check in crossed.ppdet_checks(figures) if not check.ok} == {"droop_mv"}


@pytest.mark.parametrize("name", ["vcm_start", "held_b_end"])
def test_ppdet_without_a_held_level_fails(name):
    found = ppdet_found()
    del found[name]
    with pytest.raises(CrossedError):
        crossed.ppdet_figures(found, 3.6, 0.7)
    with pytest.raises(CrossedError):
        crossed.ppdet_figures(found | {name: math.nan}, 3.6, 0.7)


@pytest.mark.parametrize("changes, missed", [
    ({}, set()),
    ({"settling_pct": 89.0}, {"settling_pct"}),
    ({"cm_error_mv": 1.0}, {"cm_error_mv"}),
    ({"reset_low_mv": -1.0}, {"reset_residue_mv"}),
    ({"plus_decision": 1e-6, "minus_decision": 0.7}, {"decisions_right"}),
])
def test_ppdet_checks(changes, missed):
    figures = crossed.ppdet_figures(ppdet_found(**changes), 3.6, 0.7)
    assert {check.name for check in crossed.ppdet_checks(figures) if not check.ok} == missed


def test_ppdet_quarter_code_follows_the_code_step():
    figures = crossed.ppdet_figures(ppdet_found(cm_error_mv=1.0), 4.4, 0.7)
    assert all(check.ok for check in crossed.ppdet_checks(figures))


def trips(**changes):
    values = {0: 0.180, 31: 0.0035, 32: -0.0035, 33: -0.0090, 63: -0.185}
    return values | {int(key.removeprefix("code")): value for key, value in changes.items()}


@pytest.mark.parametrize("found", [trips(code33=-0.0135), trips(code31=0.0065)])
def test_comparator_takes_the_largest_step_in_either_order(found):
    figures = crossed.comparator_figures(found, 6, 6, 0.98, 3.6)
    assert figures["step_max_mv"] == pytest.approx(10.0)
    assert figures["step_at_pad_mv"] == pytest.approx(10.0 / 0.98)
    assert figures["two_codes_mv"] == pytest.approx(7.2)
    assert {check.name for check in crossed.comparator_checks(figures) if not check.ok} == {"step_at_pad_mv"}


@pytest.mark.parametrize("found", [trips(code0=0.150), trips(code63=-0.150)])
def test_comparator_cover_is_the_nearer_end_in_either_order(found):
    figures = crossed.comparator_figures(found, 6, 6, 0.98, 3.6)
    assert figures["cover_mv"] == pytest.approx(150.0)
    assert {check.name for check in crossed.comparator_checks(figures) if not check.ok} == {"cover_mv"}


def test_comparator_meets_and_misses_on_resolution_and_order():
    figures = crossed.comparator_figures(trips(), 6, 6, 0.98, 3.6)
    assert figures["null_code"] in (31, 32) and figures["step_at_pad_mv"] == pytest.approx(7.0 / 0.98)
    assert all(check.ok for check in crossed.comparator_checks(figures))
    figures = crossed.comparator_figures(trips(code33=0.0050), 5, 6, 0.98, 3.6)
    assert {check.name for check in crossed.comparator_checks(figures) if not check.ok} == {"monotonic",
                                                                                            "resolution_right"}


@pytest.mark.parametrize("error, ok", [(1.6, True), (-1.6, True), (1.8, False), (-1.8, False)])
def test_frontend_threshold_agreement_both_signs(error, ok):
    figures = {"flips_phase0": 1, "flips_phase1": 1, "threshold_error_mv": error, "threshold_bracket_mv": 0.3,
               "straddle_ok": 1, "open_line_above": 1}
    assert all(check.ok for check in crossed.frontend_checks(figures)) == ok


# verdicts and the table

def test_verdicts():
    case = Case("ppdet", "ppdet_tb.sp", "ss-cold", figures={"droop_mv": 1.3}, shown=("droop_mv",),
                checks=[Check("droop_mv", 1.3, "<= 1 mV", False), Check("settling_pct", 99.0, ">= 90 %", True)])
    assert case.verdict() == "misses droop_mv 1.3 (<= 1 mV)" and not case.passed()
    case.checks[0].ok = True
    assert case.verdict() == "meets droop_mv, settling_pct" and case.passed()
    case.failure = "SpiceError: Timestep too small"
    assert case.verdict().startswith("run failed: SpiceError") and not case.passed()
    assert not Case("clkbuf", "clkbuf_tb.sp", "ss-cold").passed()


def test_table_and_figure_lines():
    case = Case("clkbuf", "clkbuf_tb.sp", "ff-hot-low", figures={"delay_ps": 11.2}, shown=("delay_ps",),
                checks=[Check("edge_passes", 11.2, "> 0 ps", True)], cpu_seconds=1.2)
    lines = crossed.table([case]).splitlines()
    assert lines[0] == "| block | bench | crossing | figures | verdict | CPU s |"
    assert lines[2] == "| clkbuf | clkbuf_tb.sp | ff-hot-low | delay_ps 11.2 | meets edge_passes | 1 |"
    assert crossed.figure_lines(case) == ["clkbuf_ff_hot_low_delay_ps = 11.2", "clkbuf_ff_hot_low_cpu_seconds = 1"]
    assert spice.values("\n".join(crossed.figure_lines(case)))["clkbuf_ff_hot_low_delay_ps"] == pytest.approx(11.2)


def test_missing_figure_fails():
    with pytest.raises(CrossedError):
        crossed.need({"gain": 1.0}, ["gain", "settling_pct"], "ppdet_tb.sp")


@pytest.mark.parametrize("arguments", [["nosuch"], ["clkbuf", "--crossing", "tt"], ["all", "--frontend", "ss-hot"]])
def test_unknown_block_or_crossing_fails(arguments):
    assert crossed.main(arguments) == 1


def test_a_run_that_cannot_start_is_a_failed_case(tmp_path, monkeypatch):
    def broken(case, folder, context):
        raise spice.SpiceError("ngspice on clkbuf_tb.sp ran no analysis to its end")

    monkeypatch.setitem(crossed.RUNNERS, "clkbuf", (broken, "clkbuf_tb.sp"))
    case = crossed.run_case("clkbuf", "ss-cold", {}, tmp_path)
    assert case.failure.startswith("SpiceError") and not case.passed()
    assert crossed.main(["clkbuf", "--crossing", "ss-cold", "--out", str(tmp_path)]) == 1


# zcal's per-seed table at a crossing

def zcal_row(seed, low, high, loaded, flags="cal_done"):
    row = {"seed": str(seed), "loaded": str(loaded), "flags": flags}
    values = [low, high] + [(low + high) / 2] * 6
    for index, value in enumerate(values):
        row[f"state{index}_slope_ohm"] = f"{value:.3f}"
        row[f"state{index}_ratio_ohm"] = "99.0"
    return row


@pytest.mark.parametrize("order", [1, -1])
def test_zcal_summary_finds_the_worst_seeds_in_either_order(order):
    rows = [zcal_row(1, 48.0, 50.0, 17), zcal_row(2, 46.5, 51.0, 18), zcal_row(3, 47.0, 53.25, 16)][::order]
    found = crossed.zcal_summary(rows)
    assert found["zout_min_ohm"] == pytest.approx(46.5)
    assert found["zout_min_seed"] == 2
    assert found["zout_max_ohm"] == pytest.approx(53.25)
    assert found["zout_max_seed"] == 3
    assert found["spread_ohm"] == pytest.approx(6.75)
    assert (found["code_low"], found["code_high"], found["codes"]) == (16, 18, 3)
    assert (found["seeds"], found["seeds_cal_done"]) == (3, 3)


def test_zcal_summary_counts_a_flagged_seed_and_misses_the_band():
    rows = [zcal_row(1, 44.0, 50.0, 17), zcal_row(2, 48.0, 56.0, 31, flags="cal_done+cal_range")]
    found = crossed.zcal_summary(rows)
    assert found["seeds_cal_done"] == 1
    checks = {check.name: check.ok for check in crossed.zcal_checks(found)}
    assert checks == {"zout_min_ohm": False, "zout_max_ohm": False, "seeds": False, "seeds_cal_done": False}


def test_zcal_summary_refuses_a_short_or_empty_table():
    row = zcal_row(1, 48.0, 50.0, 17)
    del row["state7_slope_ohm"]
    with pytest.raises(crossed.CrossedError, match="7 impedances"):
        crossed.zcal_summary([row])
    with pytest.raises(crossed.CrossedError, match="no seed"):
        crossed.zcal_summary([])
