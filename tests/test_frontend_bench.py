import importlib.util
from pathlib import Path

import pytest

from tutla.calibration import PHASE0, PHASE1, Decision

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches/frontend.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CODE = 14


def decision(state, delta, cmp_out=1):
    """A decision whose pad swing lies delta above a 0.35 V reference swing."""
    swing = 0.35 + delta
    return Decision(state, 31, 51.7, cmp_out, 0.35 + swing / 2, 0.35 - swing / 2, 0.525, 0.175, 0.53, 0.525)


def model(thresholds=(2.5e-3, -2.3e-3), excess=(-2e-3, 1.6e-3), said=None):
    said = said or {(CODE, PHASE0): 1, (CODE, PHASE1): 1, (CODE + 1, PHASE0): 1, (CODE + 1, PHASE1): 0}
    return dict(line_ohm=51.7, code0=13, code1=16, averaged=CODE, cmp_trim=32, test_trim=31,
                thresholds=dict(zip((PHASE0, PHASE1), thresholds)), said=said,
                excess={CODE: excess[0], CODE + 1: excess[1]})


def brackets(low0, high0, low1, high1):
    return {PHASE0: (decision(PHASE0, low0, 0), decision(PHASE0, high0, 1)),
            PHASE1: (decision(PHASE1, low1, 1), decision(PHASE1, high1, 0))}


def straddle(excess=(-1.9e-3, 1.5e-3), outs=(1, 1, 1, 0)):
    keys = [(CODE, PHASE0), (CODE, PHASE1), (CODE + 1, PHASE0), (CODE + 1, PHASE1)]
    return {key: decision(key[1], excess[0] if key[0] == CODE else excess[1], out) for key, out in zip(keys, outs)}


OPEN = [decision(PHASE0, 0.3, 1), decision(PHASE1, 0.3, 0)]
FLIPS = {PHASE0: 1, PHASE1: 1}


def test_chopped_mean_is_compared_with_the_models():
    found = bench.summary(model(), FLIPS, brackets(3.7e-3, 4.0e-3, -3.8e-3, -3.5e-3), straddle(), OPEN)
    assert found["threshold_phase0_mv"] == pytest.approx(3.85, abs=1e-6)
    assert found["threshold_phase1_mv"] == pytest.approx(-3.65, abs=1e-6)
    assert found["threshold_mean_mv"] == pytest.approx(0.1, abs=1e-6)
    assert found["model_threshold_mean_mv"] == pytest.approx(0.1, abs=1e-6)
    assert found["threshold_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["threshold_ok"] == 1


@pytest.mark.parametrize("shift, ok", [(1.6e-3, 1), (1.8e-3, 0), (-1.6e-3, 1), (-1.8e-3, 0)])
def test_a_mean_beyond_1_7_mv_fails_in_either_direction(shift, ok):
    # shifting both phases by the same amount moves the chopped mean by it
    found = bench.summary(model(), FLIPS, brackets(3.7e-3 + shift, 4.0e-3 + shift, -3.8e-3 + shift, -3.5e-3 + shift),
                          straddle(), OPEN)
    assert found["threshold_error_mv"] == pytest.approx(shift * 1e3, abs=1e-6)
    assert found["threshold_ok"] == ok


def test_opposite_phase_errors_cancel_in_the_chopped_mean():
    found = bench.summary(model(), FLIPS, brackets(5.7e-3, 6.0e-3, -5.8e-3, -5.5e-3), straddle(), OPEN)
    assert found["threshold_error_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("widths", [(0.3e-3, 0.6e-3), (0.6e-3, 0.3e-3)])
def test_the_wider_bracket_is_reported_in_both_orders(widths):
    found = bench.summary(model(), FLIPS, brackets(1e-3, 1e-3 + widths[0], -1e-3, -1e-3 + widths[1]), straddle(), OPEN)
    assert found["threshold_bracket_mv"] == pytest.approx(0.6, abs=1e-6)


def test_a_phase_that_never_flipped_leaves_no_threshold():
    found = bench.summary(model(), {PHASE0: 1, PHASE1: 0}, {PHASE0: brackets(1e-3, 1.3e-3, 0, 0)[PHASE0], PHASE1: None},
                          straddle(), OPEN)
    assert found["flips_phase1"] == 0
    assert not any(name.startswith(("threshold_", "model_threshold_mean")) for name in found)


def test_straddle_needs_the_models_decisions_and_a_crossing_between_the_codes():
    assert bench.summary(model(), FLIPS, brackets(1e-3, 1.3e-3, -1e-3, -0.7e-3), straddle(), OPEN)["straddle_ok"] == 1
    # one decision off the model's
    assert bench.summary(model(), FLIPS, brackets(1e-3, 1.3e-3, -1e-3, -0.7e-3), straddle(outs=(1, 1, 1, 1)),
                         OPEN)["straddle_ok"] == 0
    # the transistors' crossing lies above both codes, or below both
    for excess in ((-1.9e-3, -0.2e-3), (0.2e-3, 1.5e-3)):
        assert bench.summary(model(), FLIPS, brackets(1e-3, 1.3e-3, -1e-3, -0.7e-3), straddle(excess),
                             OPEN)["straddle_ok"] == 0
    # the model's crossing does not lie between them
    assert bench.summary(model(excess=(0.5e-3, 1.6e-3)), FLIPS, brackets(1e-3, 1.3e-3, -1e-3, -0.7e-3), straddle(),
                         OPEN)["straddle_ok"] == 0


def test_straddle_reports_the_excess_of_each_code():
    found = bench.summary(model(), FLIPS, brackets(1e-3, 1.3e-3, -1e-3, -0.7e-3), straddle(), OPEN)
    assert found["excess_code_mv"] == pytest.approx(-1.9, abs=1e-6)
    assert found["excess_upper_mv"] == pytest.approx(1.5, abs=1e-6)
    assert found["model_excess_code_mv"] == pytest.approx(-2.0, abs=1e-6)


@pytest.mark.parametrize("open_line, expected", [(OPEN, 1), ([OPEN[0], decision(PHASE1, 0.3, 1)], 0),
                                                 ([decision(PHASE0, 0.3, 0), OPEN[1]], 0), (OPEN[:1], 0)])
def test_open_line_must_read_above_in_both_phases(open_line, expected):
    found = bench.summary(model(), FLIPS, brackets(1e-3, 1.3e-3, -1e-3, -0.7e-3), straddle(), open_line)
    assert found["open_line_above"] == expected


def comparing(state, delta, gain, offset=0.4e-3):
    """A decision whose comparator input follows the pad's excess with the given gain (sign by phase)."""
    found = decision(state, delta)
    difference = (gain if state == PHASE0 else -gain) * delta + offset
    found.swing_a, found.swing_b = 0.5 + difference / 2, 0.5 - difference / 2
    return found


def test_gain_of_each_phase_is_the_slope_against_the_excess():
    decisions = [comparing(PHASE0, delta, 0.97) for delta in (-5e-3, 5e-3, 1e-3)]
    decisions += [comparing(PHASE1, delta, 0.95) for delta in (-5e-3, 5e-3, -2e-3)]
    found = bench.gains(decisions)
    assert found["gain_phase0"] == pytest.approx(0.97, rel=1e-6)
    assert found["gain_phase1"] == pytest.approx(0.95, rel=1e-6)


def test_a_swapped_pair_reads_a_negative_gain():
    decisions = [comparing(PHASE0, delta, -0.97) for delta in (-5e-3, 5e-3)]
    assert bench.gains(decisions)["gain_phase0"] == pytest.approx(-0.97, rel=1e-6)


def test_one_point_gives_no_gain():
    assert bench.gains([comparing(PHASE0, 1e-3, 0.97)]) == {}


class Stop(Exception):
    pass


def test_the_model_comes_from_the_calibration_only_blocks(tmp_path, monkeypatch):
    asked = {}

    def measure_blocks(folder, header, netlist, corner, jobs, **options):
        asked.update(options, jobs=jobs, corner=corner)
        raise Stop

    monkeypatch.setattr("tutla_model.measure_blocks", measure_blocks)
    with pytest.raises(Stop):
        bench.run_model(tmp_path, None, None, "ff", 3)
    assert asked == {"calibration_only": True, "jobs": 2, "corner": "ff"}
