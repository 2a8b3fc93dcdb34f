import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from tutla import logicsim, trimcode
from tutla.offset_table import OFFSETS
from tutla_model import ModelError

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
    """5 mV a step from +160 mV down to code 32, 4 mV a step after it."""
    codes = np.arange(64)
    return np.where(codes <= 32, 0.16 - 5e-3 * codes, -4e-3 * (codes - 32))


def test_the_step_is_the_one_below_the_null_code():
    assert bench.trim_step(trips(), 32) == pytest.approx(5e-3, rel=1e-9)
    assert bench.trim_step(trips(), 33) == pytest.approx(4e-3, rel=1e-9)
    assert bench.trim_step(trips(), 1) == pytest.approx(5e-3, rel=1e-9)


@pytest.mark.parametrize("trip, code", [
    (trips()[::-1], 32),
    (trips(), 0),
    (trips(), 64),
    (trips()[:63], 32),
    (np.where(np.arange(64) == 31, np.nan, trips()), 32),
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
         "zout_deemph_high_ohm": 52.7, "zout_deemph_low_ohm": 51.0, "cmp_trim": 32}


def test_figures_are_named_by_crossing():
    shown = bench.lines("ss-cold", FOUND)
    assert shown[0] == "ss_cold_zout_min_ohm = 48.123"
    assert "ss_cold_code_residue_up = 24" in shown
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
