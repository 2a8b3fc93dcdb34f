import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from tutla import logicsim, trimcode
from tutla.offset_table import OFFSETS
from tutla_model import ModelError, blocks

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossed_bench", ROOT / "benches/crossed.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
UP_OHM = 800.0
DOWN_OHM = 960.0
LOAD_OHM = 50.43


def segment(up, down, points=41):
    """A model whose segment pulls up with up(V) and down with down(V) at every finger code."""
    volts = np.linspace(0, VDD, points)
    return SimpleNamespace(pad_volts=volts, pull_up=np.tile(up(volts), (128, 1)),
                           pull_down=np.tile(down(volts), (128, 1)))


def linear():
    return segment(lambda volts: (VDD - volts) / UP_OHM, lambda volts: -volts / DOWN_OHM)


# leg impedance

def test_a_linear_leg_gives_its_resistances_in_every_state():
    found = bench.impedances(linear(), 9, LOAD_OHM)
    assert found["aligned_high"] == pytest.approx(UP_OHM / 16, rel=1e-6)
    assert found["aligned_low"] == pytest.approx(DOWN_OHM / 16, rel=1e-6)
    assert found["deemph_high"] == pytest.approx(1 / (11 / UP_OHM + 5 / DOWN_OHM), rel=1e-6)
    assert found["deemph_low"] == pytest.approx(1 / (5 / UP_OHM + 11 / DOWN_OHM), rel=1e-6)


def test_the_slope_is_taken_at_the_settled_level_into_the_load():
    # the pull-up bends, so its slope depends on where pad P settles against pad N's linear pull-down
    bend = 2e-3

    def up(volts):
        return (VDD - volts) / UP_OHM + bend * (VDD - volts) ** 2

    params = segment(up, lambda volts: -volts / DOWN_OHM)
    # 16 I_up(V_P) = I, V_N = I DOWN_OHM / 16, V_P - V_N = 2 I R
    padp = brentq(lambda volts: volts - 16 * up(volts) * DOWN_OHM / 16 - 2 * 16 * up(volts) * LOAD_OHM, 0, VDD)
    expected = 1 / (16 * (1 / UP_OHM + 2 * bend * (VDD - padp)))
    assert bench.impedances(params, 9, LOAD_OHM)["aligned_high"] == pytest.approx(expected, rel=1e-6)
    assert bench.impedances(params, 9, 2 * LOAD_OHM)["aligned_high"] != pytest.approx(expected, rel=1e-3)


def test_segments_pulling_up_in_each_state():
    assert [bench.pulling_up(state, level) for state, level in bench.STATES] == [16, 0, 11, 5]
    assert bench.pulling_up("deemph", "high", 7) == 9
    with pytest.raises(bench.BenchError):
        bench.pulling_up("idle", "high")


def test_garbled_driver_curves_fail():
    params = linear()
    params.pull_down[40, 7] = np.nan
    with pytest.raises(bench.BenchError):
        bench.impedances(params, 9, LOAD_OHM)


def test_a_leg_that_cannot_reach_the_load_fails():
    with pytest.raises(ModelError):
        bench.impedances(linear(), 9, 0.0)


@pytest.mark.parametrize("values", [[50.2, 48.1, 52.7, 49.0], [49.0, 52.7, 48.1, 50.2]])
def test_lowest_and_highest_in_either_order(values):
    assert bench.extremes(values) == (48.1, 52.7)


@pytest.mark.parametrize("values", [[], [50.2, float("nan")], [float("inf"), 49.0]])
def test_no_or_garbled_impedances_fail(values):
    with pytest.raises(bench.BenchError):
        bench.extremes(values)


# residue of the offset null

def trips():
    """2.5 mV a step from +160 mV down to code 64, 2 mV a step after it."""
    codes = np.arange(128)
    return np.where(codes <= 64, 0.16 - 2.5e-3 * codes, -2e-3 * (codes - 64))


def test_the_step_is_the_one_below_the_null_code():
    assert bench.trim_step(trips(), 64) == pytest.approx(2.5e-3, rel=1e-9)
    assert bench.trim_step(trips(), 65) == pytest.approx(2e-3, rel=1e-9)
    assert bench.trim_step(trips(), 1) == pytest.approx(2.5e-3, rel=1e-9)


@pytest.mark.parametrize("trip, code", [
    (trips()[::-1], 64),
    (trips(), 0),
    (trips(), 128),
    (trips()[:127], 64),
    (np.where(np.arange(128) == 63, np.nan, trips()), 64),
])
def test_a_rising_garbled_or_short_trip_table_fails(trip, code):
    with pytest.raises(bench.BenchError):
        bench.trim_step(trip, code)


def test_the_residue_goes_into_the_phases_only():
    clean = np.zeros(logicsim.TABLE_SHAPE, np.uint8)
    clean[:, :, 40:] = 1
    shifted = np.zeros(logicsim.TABLE_SHAPE, np.uint8)
    shifted[:, :, 39:] = 1
    table = bench.planted(clean, shifted)
    assert np.array_equal(table[:, 2], clean[:, 2])
    assert np.array_equal(table[:, :2], shifted[:, :2])
    with pytest.raises(logicsim.LogicSimError):
        bench.planted(clean, shifted[:, :2])


def protocol_table(code0=19, code1=22, null=32):
    """Phase 0 reads above down to code0 + 1, phase 1 down to code1, and the null turns at cmp_trim null."""
    decode = trimcode.table()
    table = np.zeros(logicsim.TABLE_SHAPE, np.uint8)
    table[decode[31], 2, null:] = 1
    for code in range(32):
        table[decode[code], 0, :] = int(code > code0)
        table[decode[code], 1, :] = int(code < code1)
    return table


def rtl(code0, code1, trim, cmp_trim=32, violations=0):
    result = logicsim.Result(code0=code0, code1=code1, trim=trim, fingers=trimcode.fingers(trim), cmp_trim=cmp_trim,
                             cal_busy=False, cal_done=True, cal_timeout=False, cal_range=False, idle=True,
                             word_clocks=1, strobes=1, violation_count=violations,
                             violations=["word clock 9: strobe without reset"] * violations)
    return trim, result.fingers, result


def test_the_rtl_must_end_where_the_protocol_does(monkeypatch, tmp_path):
    loaded = 20 + OFFSETS[2]
    monkeypatch.setattr(bench.logicsim, "data_code", lambda folder, table: rtl(19, 22, loaded))
    assert bench.calibration(tmp_path, protocol_table())[0] == loaded
    monkeypatch.setattr(bench.logicsim, "data_code", lambda folder, table: rtl(18, 22, loaded))
    with pytest.raises(bench.BenchError):
        bench.calibration(tmp_path, protocol_table())
    monkeypatch.setattr(bench.logicsim, "data_code", lambda folder, table: rtl(19, 22, loaded, violations=2))
    with pytest.raises(bench.BenchError):
        bench.calibration(tmp_path, protocol_table())


# the front end's own rows

def table_model(up_ohm=UP_OHM, down_ohm=DOWN_OHM, table=None, points=41):
    """Linear legs whose conductance grows 2 % a finger code, read through a decode."""
    volts = np.linspace(0, VDD, points)
    grow = 1 + 0.02 * np.arange(128)[:, None]
    return SimpleNamespace(pad_volts=volts, pull_up=grow * (VDD - volts) / up_ohm, pull_down=-grow * volts / down_ohm,
                           trim_table=np.arange(0, 64, 2) if table is None else np.asarray(table))


def test_the_in_band_step_is_the_largest_that_touches_the_band():
    params = table_model(1.3 * UP_OHM, 1.3 * DOWN_OHM)
    legs = 1.3 * (UP_OHM + DOWN_OHM) / 2 / 16 / (1 + 0.02 * params.trim_table)
    steps = legs[:-1] - legs[1:]
    touches = (legs[:-1] >= 45) & (legs[1:] <= 55)
    assert 0 < touches.sum() < len(steps) and steps.max() > steps[touches].max()
    assert bench.band_step(params, LOAD_OHM) == pytest.approx(steps[touches].max(), rel=1e-6)
    uneven = np.arange(0, 64, 2)
    uneven[12] = 23
    params = table_model(1.3 * UP_OHM, 1.3 * DOWN_OHM, uneven)
    legs = 1.3 * (UP_OHM + DOWN_OHM) / 2 / 16 / (1 + 0.02 * uneven)
    assert bench.band_step(params, LOAD_OHM) == pytest.approx(legs[12] - legs[13], rel=1e-6)
    assert legs[12] - legs[13] > legs[11] - legs[12]


@pytest.mark.parametrize("params", [
    table_model(table=np.r_[np.arange(0, 40, 2), 38, np.arange(40, 62, 2)]),
    table_model(up_ohm=4 * UP_OHM, down_ohm=4 * DOWN_OHM),
])
def test_a_decode_that_does_not_fall_or_misses_the_band_fails(params):
    with pytest.raises(bench.BenchError):
        bench.band_step(params, LOAD_OHM)


def swing_model(trip, gain=0.9):
    """Pad swing 4 mV a code of the decode (fingers 2 a code), and the comparator's trip table."""
    return SimpleNamespace(trip=np.asarray(trip, float), detector_gain=np.array([gain, gain]),
                           trim_table=np.arange(0, 64, 2))


@pytest.fixture
def swings(monkeypatch):
    monkeypatch.setattr(bench.tutla_model, "pad_swing", lambda params, fingers, line: 0.3 + 2e-3 * fingers)


def stepped(first, second, top=0.2, bottom=-0.17):
    """A trip table falling from top to bottom with first and second volts more across the first and last carries
    that the model measures."""
    codes = np.arange(128)
    carries = [code for code in blocks.COMPARATOR_CODES if code - 1 in blocks.COMPARATOR_CODES]
    extra = first * ((codes >= carries[0]) - codes / 127) + second * ((codes >= carries[-1]) - codes / 127)
    return top + (bottom - top) * codes / 127 - extra, carries


def test_comparator_rows_refer_the_largest_step_to_the_pad(swings):
    trip, carries = stepped(6e-3, 0.0)
    mean = (trip[0] - trip[-1] - 6e-3) / 127
    found = bench.comparator_rows(swing_model(trip), 16, None)
    assert found["cmp_step_max_code"] == carries[0]
    assert found["cmp_step_max_mv"] == pytest.approx(6 + mean * 1e3, rel=1e-6)
    assert found["cmp_step_pad_mv"] == pytest.approx(found["cmp_step_max_mv"] / 0.9, rel=1e-9)
    assert found["two_codes_mv"] == pytest.approx(8.0, rel=1e-9)
    assert found["cmp_step_pad_codes"] == pytest.approx(2 * found["cmp_step_pad_mv"] / 8.0, rel=1e-9)
    assert found["cover_mv"] == pytest.approx(170.0, rel=1e-9)
    assert found["cmp_monotonic"] == 1


def test_a_step_the_wrong_way_counts_by_its_size_and_is_not_monotonic(swings):
    trip, carries = stepped(-8e-3, 0.0)
    mean = (trip[0] - trip[-1] + 8e-3) / 127
    found = bench.comparator_rows(swing_model(trip), 16, None)
    assert found["cmp_monotonic"] == 0
    assert found["cmp_step_max_code"] == carries[0]
    assert found["cmp_step_max_mv"] == pytest.approx(8 - mean * 1e3, rel=1e-6)


@pytest.mark.parametrize("first, second", [(6e-3, 2e-3), (2e-3, 6e-3)])
def test_the_largest_step_and_the_cover_in_either_order(swings, first, second):
    trip, carries = stepped(first, second)
    if len(carries) < 2:
        trip, carries = stepped(first + second, 0.0)
    found = bench.comparator_rows(swing_model(trip), 16, None)
    assert found["cmp_step_max_code"] == (carries[0] if first > second else carries[-1])
    mirrored = bench.comparator_rows(swing_model(-trip[::-1]), 16, None)
    assert found["cover_mv"] == mirrored["cover_mv"] == pytest.approx(170.0, rel=1e-9)


@pytest.mark.parametrize("trip, gain, code", [
    (stepped(6e-3, 0.0)[0], 0.9, 0),
    (stepped(6e-3, 0.0)[0], 0.9, 31),
    (stepped(6e-3, 0.0)[0], float("nan"), 16),
    (stepped(6e-3, 0.0)[0], 0.0, 16),
    (stepped(6e-3, 0.0)[0][:127], 0.9, 16),
])
def test_garbled_comparator_rows_fail(swings, trip, gain, code):
    with pytest.raises((bench.BenchError, ModelError)):
        bench.comparator_rows(swing_model(trip, gain), code, None)


def test_a_pad_swing_that_does_not_rise_fails(monkeypatch):
    monkeypatch.setattr(bench.tutla_model, "pad_swing", lambda params, fingers, line: 0.3 - 2e-3 * fingers)
    with pytest.raises(bench.BenchError):
        bench.two_codes(swing_model(stepped(6e-3, 0.0)[0]), 16, None)


@pytest.mark.parametrize("droop", [[-0.62, 0.41], [0.41, -0.62]])
def test_the_larger_droop_in_either_order(droop):
    found = bench.droop(SimpleNamespace(notes={"droop_mv": droop, "droop_vcm_mv": -1.5}))
    assert found == {"droop_mv": pytest.approx(0.62), "droop_a_mv": droop[0], "droop_b_mv": droop[1],
                     "droop_vcm_mv": -1.5}


def droop_log(droop_a, droop_b, vcm):
    levels = {"held_a_start": 0.5344, "held_a_end": 0.5344 + (droop_a + vcm) * 1e-3,
              "held_b_start": 0.5244, "held_b_end": 0.5244 + (droop_b + vcm) * 1e-3,
              "vcm_start": 0.1749, "vcm_end": 0.1749 + vcm * 1e-3}
    return "".join(f"{name} = {value:.9e}\n" for name, value in levels.items())


@pytest.mark.parametrize("droops, want", [((0.0, 0.0), 0.0), ((-1.0, -0.4), 1.0), ((-0.4, -1.0), 1.0),
                                          ((0.3, -1.0), 1.0)])
def test_the_droop_row_reads_the_held_swing_not_vcm(droops, want):
    found = bench.droop(SimpleNamespace(notes=blocks.read_droop(droop_log(*droops, vcm=-3.5))))
    assert found["droop_mv"] == pytest.approx(want, abs=1e-6)
    assert [found["droop_a_mv"], found["droop_b_mv"]] == pytest.approx(droops, abs=1e-6)
    assert found["droop_vcm_mv"] == pytest.approx(-3.5)


@pytest.mark.parametrize("notes", [{}, {"droop_mv": [0.4]}, {"droop_mv": [0.4, float("nan")], "droop_vcm_mv": -1.5},
                                   {"droop_mv": [0.4, 0.3]}, {"droop_mv": [0.4, 0.3], "droop_vcm_mv": float("nan")}])
def test_a_missing_or_garbled_droop_fails(notes):
    with pytest.raises(bench.BenchError):
        bench.droop(SimpleNamespace(notes=notes))


# the line at dc

def test_line_resistance_from_the_near_end_voltage():
    near = 2 * LOAD_OHM / (LOAD_OHM + 50)
    assert bench.line_dc_ohm(f"near_dc = {near:.9e}\n") == pytest.approx(LOAD_OHM, rel=1e-8)


@pytest.mark.parametrize("log", ["", "far_dc = 0.99\n", "near_dc = nan\n", "near_dc = 2.5\n", "near_dc = 0\n"])
def test_a_missing_or_garbled_line_result_fails(log):
    with pytest.raises(bench.BenchError):
        bench.line_dc_ohm(log)


# figures and failures

FOUND = {"zout_min_ohm": 48.1234, "zout_max_ohm": 52.7, "code_no_residue": 23, "code_residue_up": 24,
         "code_residue_down": 23, "cmp_step_mv": 5.1, "zout_aligned_high_ohm": 48.1234, "zout_aligned_low_ohm": 48.5,
         "zout_deemph_high_ohm": 52.7, "zout_deemph_low_ohm": 51.0, "cmp_step_pad_codes": 1.312, "cover_mv": 171.25,
         "droop_mv": 0.62, "trim_step_band_ohm": 1.153, "cmp_step_max_mv": 3.1, "cmp_step_max_code": 64,
         "cmp_step_pad_mv": 3.18, "two_codes_mv": 4.85, "cmp_monotonic": 1, "cmp_trim": 32}


def test_figures_are_named_by_crossing():
    shown = bench.lines("ss-cold", FOUND)
    assert shown[0] == "ss_cold_zout_min_ohm = 48.123"
    assert "ss_cold_code_residue_up = 24" in shown
    assert shown[2:7] == ["ss_cold_cmp_step_pad_codes = 1.312", "ss_cold_cmp_monotonic = 1",
                          "ss_cold_cover_mv = 171.250", "ss_cold_droop_mv = 0.620", "ss_cold_trim_step_band_ohm = 1.153"]
    assert "ss_cold_cmp_step_max_code = 64" in shown
    assert shown[-1] == "ss_cold_cmp_trim = 32"


def test_a_failed_crossing_prints_no_figure_and_fails_the_bench(monkeypatch, tmp_path, capsys):
    def run(name, folder, netlist):
        if name == "ss-cold":
            raise ModelError("model_dc.txt is garbled")
        return FOUND

    monkeypatch.setattr(bench, "run_crossing", run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main(["--crossing", "ss-cold", "--crossing", "ff-rc-high"]) == 1
    out, err = capsys.readouterr()
    assert "ss_cold" not in out
    assert "ff_rc_high_zout_max_ohm = 52.700" in out
    assert "ss-cold: ModelError: model_dc.txt is garbled" in err


def test_every_crossing_runs_by_default(monkeypatch, tmp_path, capsys):
    seen = []
    monkeypatch.setattr(bench, "run_crossing", lambda name, folder, netlist: seen.append(name) or FOUND)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main(["--jobs", "2"]) == 0
    assert sorted(seen) == sorted(bench.crossed.CROSSINGS)
    out, _ = capsys.readouterr()
    for name in ("ss_cold", "ff_hot_low", "ss_rc_low", "ff_rc_high"):
        assert f"{name}_zout_min_ohm = 48.123" in out
    assert out.rstrip().splitlines()[-2].startswith("cpu_seconds = ")
