import threading

import pytest

from tutla import spice
from tutla.strongarm_sweep import (Bench, SweepError, bracket, find_trip, null_code, step_summary, strobes,
                                   supply_between)

VDD = 0.7
STEP = 1e-12


def ramp(points, when):
    """Piecewise-linear value at a time, from (time, value) corners."""
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def edge(start, low, high, rise=20e-12):
    return [(start, low), (start + rise, high)]


# Two strobes: the clock rises at 0.5 and 10.5 ns and falls at 2 and 12 ns. The output rises 150 ps after the
# first edge and falls 300 ps after the second. inp dips by 0.8 mV and inn by 0.5 mV during each strobe and
# recovers before the next one.
def two_strobes(out_first=0.65e-9, out_second=10.8e-9):
    clk = [(0, 0)] + edge(0.5e-9, 0, VDD) + edge(2e-9, VDD, 0) + edge(10.5e-9, 0, VDD) + edge(12e-9, VDD, 0)
    out = [(0, 0)] + edge(out_first, 0, VDD) + edge(out_second, VDD, 0)
    dip = lambda depth, start: [(start, 0.5), (start + 0.1e-9, 0.5 - depth), (start + 1.6e-9, 0.5 - depth),
                                (start + 4e-9, 0.5)]
    inp = [(0, 0.5)] + dip(0.8e-3, 0.55e-9) + dip(0.8e-3, 10.55e-9)
    inn = [(0, 0.5)] + dip(0.5e-3, 0.55e-9) + dip(0.5e-3, 10.55e-9)
    rows = []
    for k in range(int(16e-9 / STEP) + 1):
        t = k * STEP
        rows.append([t, ramp(clk, t), ramp(out, t), ramp(inp, t), ramp(inn, t), -2e-9, 0.5, 0.5])
    return rows


# trip search

def test_trip_is_found_to_the_tolerance():
    assert find_trip(lambda diff: diff > 12.3e-3, -0.3, 0.3, 10e-6) == pytest.approx(12.3e-3, abs=10e-6)
    assert find_trip(lambda diff: diff > -47e-3, -0.3, 0.3, 10e-6) == pytest.approx(-47e-3, abs=10e-6)


def test_an_inverted_decision_fails_the_search():
    with pytest.raises(SweepError):
        find_trip(lambda diff: diff < 0.01, -0.3, 0.3)


def test_a_trip_outside_the_window_fails():
    with pytest.raises(SweepError):
        find_trip(lambda diff: diff > 0.5, -0.3, 0.3)
    with pytest.raises(SweepError):
        find_trip(lambda diff: diff > -0.5, -0.3, 0.3)


def test_bracket_grows_towards_the_trip_either_side():
    low, high = bracket(lambda diff: diff > 0.15, 0.0, 0.01)
    assert low < 0.15 < high
    low, high = bracket(lambda diff: diff > -0.15, 0.0, 0.01)
    assert low < -0.15 < high


def test_bracket_rejects_an_inverted_decision_and_a_missing_trip():
    with pytest.raises(SweepError):
        bracket(lambda diff: diff < 0.0, 0.0, 0.01)
    with pytest.raises(SweepError):
        bracket(lambda diff: False, 0.0, 0.01)


# steps between codes

def test_steps_are_taken_between_neighbours_in_both_orders():
    assert step_summary({0: 10e-3, 1: 5e-3, 2: 2e-3}) == pytest.approx((3e-3, 5e-3, True))
    assert step_summary({0: 10e-3, 1: 7e-3, 2: 2e-3}) == pytest.approx((3e-3, 5e-3, True))


def test_steps_skip_codes_that_are_not_neighbours():
    minimum, maximum, monotonic = step_summary({0: 200e-3, 31: 3e-3, 32: -3e-3, 63: -190e-3})
    assert (minimum, maximum, monotonic) == pytest.approx((6e-3, 6e-3, True))


def test_a_rising_trip_is_not_monotonic():
    assert step_summary({0: 1e-3, 1: 2e-3, 2: 0.0})[2] is False
    assert step_summary({0: -5e-3, 1: 0.0, 2: 5e-3})[2] is False


def test_steps_need_two_neighbouring_codes():
    with pytest.raises(SweepError):
        step_summary({0: 0.2, 16: 0.1})


def test_null_code_is_the_smallest_offset():
    assert null_code({31: 3.3e-3, 32: -2.0e-3}) == 32
    assert null_code({31: -2.0e-3, 32: 3.3e-3}) == 31


# waveform measurements

def test_strobes_give_decision_delay_and_kick():
    first, second = strobes(two_strobes(), VDD)
    assert (first["decision"], second["decision"]) == (1, 0)
    assert first["delay"] == pytest.approx(150e-12, abs=3e-12)
    assert second["delay"] == pytest.approx(300e-12, abs=3e-12)
    assert first["kick"] == pytest.approx(0.8e-3, rel=0.01)
    assert first["kick_differential"] == pytest.approx(0.3e-3, rel=0.02)
    assert first["residue"] == pytest.approx(0.0, abs=1e-6)
    assert second["residue"] is None


def test_an_output_that_moved_before_the_edge_has_no_delay():
    first, _ = strobes(two_strobes(out_first=0.3e-9), VDD)
    assert first["delay"] is None
    assert first["decision"] == 1


def test_a_garbled_table_fails():
    rows = two_strobes()
    with pytest.raises(SweepError):
        strobes([row[:5] for row in rows], VDD)
    with pytest.raises(SweepError):
        strobes([[row[0], 0.0] + row[2:] for row in rows], VDD)


def test_a_garbled_wrdata_file_fails(tmp_path):
    path = tmp_path / "strongarm_tb.txt"
    path.write_text("0 1 2\n1e-12 1 nan\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)
    path.write_text("")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)


def test_supply_is_positive_when_drawn_and_needs_samples():
    rows = two_strobes()
    assert supply_between(rows, 5e-9, 9e-9) == pytest.approx(2e-9)
    with pytest.raises(SweepError):
        supply_between(rows, 20e-9, 21e-9)


def test_supply_is_a_time_average_over_uneven_steps():
    rows = [[t, 0, 0, 0, 0, current, 0, 0] for t, current in
            [(0.0, -1e-6), (1e-9, -1e-6), (1.001e-9, -3e-6), (1.002e-9, -3e-6), (1.003e-9, -1e-6), (4e-9, -1e-6)]]
    assert supply_between(rows, 0.0, 4e-9) == pytest.approx(1.001e-6, rel=1e-4)


# reading the deck's decision

def bench_returning(found):
    bench = Bench.__new__(Bench)
    bench.vdd = VDD
    bench.run = lambda **params: (found, None)
    return bench


def test_decision_is_taken_at_half_the_supply():
    assert bench_returning({"decision1": 0.69}).decide(32, 0.0) is True
    assert bench_returning({"decision1": 0.01}).decide(32, 0.0) is False


def test_a_missing_decision_fails():
    with pytest.raises(SweepError):
        bench_returning({"supply_low_na": 8.0}).decide(32, 0.0)


# retrying a stalled run

def bench_in(folder, outcomes, calls):
    bench = Bench.__new__(Bench)
    bench.corner, bench.vcm, bench.vdd = "tt", 0.5, VDD
    bench.free, bench.lock = [folder], threading.Lock()
    bench.runs = bench.retries = 0

    def simulate(folder, params):
        calls.append(params)
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    bench.simulate = simulate
    (folder / "strongarm_tb.txt").write_text("0 0 0 0 0 0 0 0\n1e-12 0 0 0 0 0 0 0\n")
    return bench


def test_a_stalled_run_is_retried_once_at_1ps(tmp_path):
    calls = []
    bench = bench_in(tmp_path, [spice.SpiceError("ngspice on x: Timestep too small"), "decision1 = 0.7\n"], calls)
    found, _ = bench.run(code=32, diff1=0.0)
    assert found["decision1"] == pytest.approx(0.7)
    assert bench.retries == 1 and calls[1]["step"] == "1p" and "step" not in calls[0]


def test_other_errors_and_a_second_stall_are_not_hidden(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench_in(tmp_path, [spice.SpiceError("ngspice on x: Error: unknown subckt")], []).run(code=32)
    stall = spice.SpiceError("ngspice on x: Timestep too small")
    with pytest.raises(spice.SpiceError):
        bench_in(tmp_path, [stall, stall], []).run(code=32)
