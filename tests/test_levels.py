import math

import numpy as np
import pytest

from tutla import levels
from tutla.levels import Levels, RunLevel
from tutla.measure import MeasureError

UI = 62.5e-12
DELAY = 1.1e-9
RAMP = 0.3
SCALE = 0.02
# a low lead of 8, then runs of 5, 4, 5, 4, 5, 4, 5, 4 from a one, then ones to the end
BITS = [0] * 8 + [1] * 5 + [0] * 4 + [1] * 5 + [0] * 4 + [1] * 5 + [0] * 4 + [1] * 5 + [0] * 4 + [1] * 12
MEASURED = [(8, 12, 1), (13, 16, 0), (17, 21, 1), (22, 25, 0), (26, 30, 1), (31, 34, 0), (35, 39, 1), (40, 43, 0)]


def driver_line(bits, k, delay=DELAY, swap=False, end=None, invert=False):
    """The pad of an ideal driver with k of 16 segments on the post stream: the first bit of a run at 16 and the
    rest at 16 - 2k (times SCALE, signed by the bit), each reached by a linear ramp of RAMP UI from the bit's start.
    swap puts the full level on the last bit of each run instead; end cuts the waveform there."""
    levels_ = []
    for index, bit in enumerate(bits):
        first = index > 0 and bits[index - 1] != bit
        last = index + 1 < len(bits) and bits[index + 1] != bit
        full = (last if swap else first) and index > 0
        levels_.append((1 if bit else -1) * (16 if full else 16 - 2 * k) * SCALE)
    if invert:
        levels_ = [-level for level in levels_]
    times, volts = [0.0], [levels_[0]]
    for index, (before, after) in enumerate(zip(levels_, levels_[1:]), start=1):
        times += [delay + index * UI, delay + (index + RAMP) * UI]
        volts += [before, after]
    times.append(delay + (len(bits) + 0.5) * UI)
    volts.append(levels_[-1])
    times, volts = np.array(times), np.array(volts)
    if end is not None:
        volts = np.append(volts[times < end], np.interp(end, times, volts))
        times = np.append(times[times < end], end)
    return times, volts


def test_measured_runs_skip_the_lead_and_the_last_run():
    assert levels.runs(BITS) == MEASURED


def test_short_runs_and_runs_after_them_do_not_count():
    bits = [0] * 6 + [1] * 3 + [0] * 5 + [1] * 4 + [0] * 4
    assert levels.runs(bits) == [(14, 17, 1)]


@pytest.mark.parametrize("k", range(8))
def test_known_levels_give_the_segment_split(k):
    found = levels.measure_levels(*driver_line(BITS, k), BITS, UI)
    ideal = 20 * math.log10(16 / (16 - 2 * k))
    assert [(run.first, run.last, run.bit) for run in found.runs] == MEASURED
    for run in found.runs:
        sign = 1 if run.bit else -1
        assert run.transition == pytest.approx(sign * 16 * SCALE, abs=1e-9)
        assert run.settled == pytest.approx(sign * (16 - 2 * k) * SCALE, abs=1e-9)
        assert run.db == pytest.approx(ideal, abs=1e-6)
    assert levels.reached_db(found) == pytest.approx(ideal, abs=1e-6)
    assert max(map(abs, levels.errors_db(found, k))) < 1e-6
    # every edge is timed at its midpoint, whatever k does to its zero crossing
    assert found.origin == pytest.approx(DELAY + RAMP / 2 * UI, abs=1e-15)


def test_ideal_step_at_k_seven():
    assert levels.ideal_db(7) == pytest.approx(18.0618, abs=1e-4)
    assert levels.ideal_db(0) == 0.0
    for k in (-1, 8, 2.0):
        with pytest.raises(MeasureError):
            levels.ideal_db(k)


def test_swapped_transition_and_settled_show_a_negative_step():
    found = levels.measure_levels(*driver_line(BITS, 5, swap=True), BITS, UI)
    for run in found.runs:
        assert run.db == pytest.approx(-20 * math.log10(16 / 6), abs=1e-6)
    assert levels.errors_db(found, 5)[0] == pytest.approx(-2 * 20 * math.log10(16 / 6), abs=1e-6)


def test_later_start_moves_the_origin_only():
    found = levels.measure_levels(*driver_line(BITS, 3, delay=DELAY + 0.4 * UI), BITS, UI)
    assert found.origin == pytest.approx(DELAY + (0.4 + RAMP / 2) * UI, abs=1e-15)
    assert levels.reached_db(found) == pytest.approx(levels.ideal_db(3), abs=1e-6)


def synthetic(k, errors, bits=(1, 0)):
    """Levels at k whose runs miss the ideal step by the given errors."""
    ideal = levels.ideal_db(k)
    runs = []
    for index, (error, bit) in enumerate(zip(errors, bits * len(errors))):
        settled = (1 if bit else -1) * 0.3
        runs.append(RunLevel(10 * index, 10 * index + 4, bit, settled * 10 ** ((ideal + error) / 20), settled,
                             ideal + error))
    return Levels(0.0, tuple(runs))


@pytest.mark.parametrize("order", [(2, 6), (6, 2)])
def test_worst_error_over_k_in_both_orders(order):
    by_k = {2: synthetic(2, [0.1, -0.2]), 6: synthetic(6, [0.35, -0.05])}
    assert levels.worst_error({k: by_k[k] for k in order}) == (6, pytest.approx(0.35))
    by_k = {2: synthetic(2, [0.1, -0.45]), 6: synthetic(6, [0.35, -0.05])}
    assert levels.worst_error({k: by_k[k] for k in order}) == (2, pytest.approx(-0.45))


@pytest.mark.parametrize("errors", [[0.3, -0.1, 0.0], [0.0, -0.1, 0.3]])
def test_reached_step_is_the_smallest_run(errors):
    assert levels.reached_db(synthetic(7, errors)) == pytest.approx(levels.ideal_db(7) - 0.1)


@pytest.mark.parametrize("highs, lows", [((0.31, 0.33), (-0.32, -0.30)), ((0.33, 0.31), (-0.30, -0.32))])
def test_swing_is_the_lowest_one_less_the_highest_zero(highs, lows):
    runs = [RunLevel(index, index + 4, bit, level, level, 0.0)
            for index, (bit, level) in enumerate([(1, highs[0]), (0, lows[0]), (1, highs[1]), (0, lows[1])])]
    assert levels.launch_swing(Levels(0.0, tuple(runs))) == pytest.approx(0.61)


def test_swing_needs_both_polarities():
    with pytest.raises(MeasureError):
        levels.launch_swing(Levels(0.0, (RunLevel(8, 12, 1, 0.3, 0.3, 0.0),)))


def test_inverted_line_fails():
    with pytest.raises(MeasureError):
        levels.measure_levels(*driver_line(BITS, 4, invert=True), BITS, UI)


def test_missing_edge_fails():
    bits = list(BITS)
    bits[22:26] = [1] * 4
    with pytest.raises(MeasureError):
        levels.measure_levels(*driver_line(bits, 4), BITS, UI)


def test_extra_edges_after_the_pattern_fail():
    longer = BITS + [0] * 4 + [1] * 4
    with pytest.raises(MeasureError):
        levels.measure_levels(*driver_line(longer, 4), BITS, UI)


def test_wrong_sign_level_fails():
    times, volts = driver_line(BITS, 7)
    fine = np.linspace(0, times[-1], 8000)
    times, volts = fine, np.interp(fine, times, volts)
    centre = DELAY + (MEASURED[2][1] + 0.65) * UI
    volts = np.where(np.abs(times - centre) < 0.3 * UI, -volts, volts)
    with pytest.raises(MeasureError):
        levels.measure_levels(times, volts, BITS, UI)


def test_run_cut_before_its_settled_bit_fails():
    cut = DELAY + (MEASURED[-1][1] + 0.5) * UI
    with pytest.raises(MeasureError):
        levels.measure_levels(*driver_line(BITS, 2, end=cut), BITS, UI)


def test_garbled_waveform_fails():
    times, volts = driver_line(BITS, 2)
    volts[40] = np.nan
    with pytest.raises(MeasureError):
        levels.measure_levels(times, volts, BITS, UI)
    with pytest.raises(MeasureError):
        levels.measure_levels(times[::-1], volts[::-1], BITS, UI)
    with pytest.raises(MeasureError):
        levels.measure_levels(times, volts[:-1], BITS, UI)


def write(path, times, volts):
    path.write_text("".join(f" {time:.9e}  {volt:.9e}\n" for time, volt in zip(times, volts)))


def test_waveform_file_is_measured(tmp_path):
    times, volts = driver_line(BITS, 6)
    write(tmp_path / "near.txt", times, volts)
    found = levels.measure_file(tmp_path / "near.txt", times[-1], BITS, UI)
    assert levels.reached_db(found) == pytest.approx(levels.ideal_db(6), abs=1e-5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        levels.measure_file(tmp_path / "near.txt", 4e-9, BITS, UI)


@pytest.mark.parametrize("text", ["", " 0.0 0.1\n 1e-12 garbled\n", " 0.0 0.1 0.2\n 1e-12 0.1 0.2\n",
                                  " 0.0 nan\n 1e-12 0.1\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "near.txt").write_text(text)
    with pytest.raises(MeasureError):
        levels.measure_file(tmp_path / "near.txt", 1e-12, BITS, UI)


def test_run_that_stopped_early_fails(tmp_path):
    times, volts = driver_line(BITS, 6, end=3.5e-9)
    write(tmp_path / "near.txt", times, volts)
    with pytest.raises(MeasureError):
        levels.measure_file(tmp_path / "near.txt", 4.5e-9, BITS, UI)
