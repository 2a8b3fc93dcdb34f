import threading

import pytest

from tutla import spice
from tutla import strongarm_sweep as sweep
from tutla.strongarm_sweep import (DECK, PAIRS, TOP, Bench, SweepError, bracket, find_trip, guess_between, largest_step,
                                   null_code, resolution_figures, spacing_figures, step_summary, strobes, supply_between,
                                   sweep_pairs, trim_figures)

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


# cover, steps and null over the seven-bit range

def linear_trips(step=2.5e-3, codes=(0, 1, 31, 32, 63, 64, 126, 127)):
    return {code: (63.5 - code) * step for code in codes}


def test_trim_figures_of_an_even_trim():
    figures = trim_figures(linear_trips())
    assert figures["cover_mv"] == pytest.approx(158.75)
    assert figures["step_max_mv"] == pytest.approx(2.5) and figures["step_min_mv"] == pytest.approx(2.5)
    assert figures["monotonic"] == 1
    assert figures["null_code"] == 63 and figures["null_offset_mv"] == pytest.approx(1.25)


def test_cover_is_the_nearer_end_in_either_order():
    trips = linear_trips()
    assert trim_figures(trips | {0: 0.150})["cover_mv"] == pytest.approx(150.0)
    assert trim_figures(trips | {TOP: -0.150})["cover_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize("changes, where", [({1: 0.1521}, 1), ({126: -0.1521}, 125), ({32: -0.0040}, 31),
                                            ({0: 0.1645}, 0)])
def test_the_largest_step_is_found_wherever_it_is(changes, where):
    trips = linear_trips() | changes
    code, step = largest_step(trips)
    assert step == pytest.approx(max(trips[a] - trips[a + 1] for a in trips if a + 1 in trips))
    assert trim_figures(trips)["step_max_code"] == code
    assert code in (where, where + 1) or code == 0


def test_a_step_the_wrong_way_or_a_crossed_order_is_not_monotonic():
    assert trim_figures(linear_trips() | {1: 0.160})["monotonic"] == 0
    assert trim_figures(linear_trips() | {31: -0.010})["monotonic"] == 0


def test_trim_figures_need_both_ends():
    with pytest.raises(SweepError):
        trim_figures({code: trip for code, trip in linear_trips().items() if code != TOP})
    with pytest.raises(SweepError):
        trim_figures({code: trip for code, trip in linear_trips().items() if code != 0})


def test_guess_between_the_nearest_codes():
    assert guess_between({0: 0.2, 64: 0.0, 127: -0.2}, 32) == pytest.approx(0.1)
    assert guess_between({0: 0.2, 64: 0.0, 127: -0.2}, 96) == pytest.approx(-0.2 * 32 / 63)
    with pytest.raises(SweepError):
        guess_between({0: 0.2, 64: 0.0}, 100)


class LineBench:
    """Decides against a trip that falls 2.7 mV a code from +171 mV, with larger steps at both ends."""

    def __init__(self):
        self.runs = 0

    def true_trip(self, code):
        end = 1.3e-3 if code == 0 else -1.3e-3 if code == TOP else 0.0
        return (63.5 - code) * 2.7e-3 + end

    def trip(self, code, guess, width):
        def decide(diff):
            self.runs += 1
            return diff > self.true_trip(code)

        return find_trip(decide, *bracket(decide, guess, width))


def test_sweep_pairs_finds_every_code_of_every_pair():
    bench = LineBench()
    trips = sweep_pairs(bench, PAIRS["short"])
    assert sorted(trips) == sorted({code for pair in PAIRS["short"] for code in pair})
    for code, trip in trips.items():
        assert trip == pytest.approx(bench.true_trip(code), abs=50e-6)
    assert trim_figures(trips)["step_max_code"] in (0, TOP - 1)
    assert bench.runs < 12 * len(trips)


def test_the_short_set_holds_both_ends_and_the_middle():
    pairs = PAIRS["short"]
    assert (0, 1) in pairs and (TOP - 1, TOP) in pairs and (63, 64) in pairs
    assert all(b == a + 1 for a, b in pairs)
    assert {(15, 16), (111, 112)} <= set(PAIRS["carries"])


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


def test_resolution_figures_from_two_runs():
    table = two_strobes()
    result = strobes(table, VDD)
    found = resolution_figures([([0.1, -0.001], result, table)], 0.0)
    assert found["resolution_decisions"] == 1 and found["resolution_right"] == 1
    assert resolution_figures([([0.1, 0.001], result, table)], 0.0)["resolution_right"] == 0
    assert found["decision_time_1mv_ps"] == pytest.approx(300, abs=3)
    assert found["decision_time_100mv_ps"] == pytest.approx(150, abs=3)
    assert found["supply_clk_low_na"] == pytest.approx(2.0)


def test_resolution_without_a_decision_time_fails():
    table = two_strobes(out_first=0.3e-9, out_second=16e-9)
    with pytest.raises(SweepError):
        resolution_figures([([0.1, -0.001], strobes(table, VDD), table)], 0.0)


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

    def simulate(folder, params, deck=DECK):
        assert deck == DECK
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


# strobe spacings

class RestBench:
    """Trips of 10 ns and 2,048 ns spacings set apart from the single strobe's; decisions as the rest deck gives."""

    def __init__(self, shift_short, shift_long, trips=None):
        self.shifts = {"decision3": shift_short, "decision2": shift_long, "decision1": 0.0}
        self.trips = trips or {0: 0.0, TOP: -0.35}
        self.runs = 0

    def rest(self, code, diff):
        self.runs += 1
        return {name: diff > self.trips[code] + shift for name, shift in self.shifts.items()} | {"supply_rest_na": 99.0}


def test_spacings_within_the_band_agree():
    trips = {0: 0.0, TOP: -0.35}
    figures = spacing_figures(RestBench(0.3e-3, -0.2e-3), trips, 2.8e-3)
    assert figures["spacing_band_mv"] == pytest.approx(0.7)
    assert figures["spacing_agrees"] == 1 and figures["spacing_apart_max_mv"] == pytest.approx(1.4)
    assert figures["spacing_code0_10n_within_band"] == figures["spacing_code127_2048n_within_band"] == 1
    assert figures["supply_rest_code0_na"] == pytest.approx(99.0)


@pytest.mark.parametrize("short, long", [(1.1e-3, -0.9e-3), (-0.9e-3, 1.1e-3)])
def test_spacings_apart_by_more_than_half_a_step_fail_in_either_order(short, long):
    figures = spacing_figures(RestBench(short, long), {0: 0.0, TOP: -0.35}, 2.8e-3)
    assert figures["spacing_agrees"] == 0
    assert figures["spacing_code0_apart_mv"] == pytest.approx(2.0, abs=0.1)
    assert figures["trip_code0_10n_mv"] == pytest.approx(short * 1e3, abs=0.1)


def test_spacings_outside_the_band_but_close_still_agree():
    figures = spacing_figures(RestBench(0.9e-3, 0.2e-3), {0: 0.0, TOP: -0.35}, 2.8e-3)
    assert figures["spacing_code0_10n_within_band"] == 0
    assert figures["spacing_code0_apart_mv"] == pytest.approx(0.7, abs=0.1)
    assert figures["spacing_agrees"] == 1


def test_a_rest_deck_without_its_decisions_fails(tmp_path):
    bench = Bench.__new__(Bench)
    bench.vdd, bench.free, bench.lock, bench.runs = VDD, [tmp_path], threading.Lock(), 0
    bench.simulate = lambda folder, params, deck=None: "decision1 = 0.7\ndecision2 = 0.7\n"
    with pytest.raises(SweepError):
        bench.rest(0, 0.1)
    bench.simulate = lambda folder, params, deck=None: "decision1 = 0.7\ndecision2 = 0.0\ndecision3 = 0.7\n"
    assert bench.rest(0, 0.1) == {"decision1": True, "decision2": False, "decision3": True, "supply_rest_na": None}


def test_the_bounds_set_holds_every_carry_and_both_ends():
    pairs = PAIRS["bounds"]
    assert {(0, 1), (TOP - 1, TOP), (7, 8), (TOP - 8, TOP - 7)} <= set(pairs)
    assert {(16 * unit - 1, 16 * unit) for unit in range(1, 8)} <= set(pairs)
    assert all(b == a + 1 for a, b in pairs)


def test_a_crossing_bench_takes_the_crossing_header(tmp_path):
    bench = Bench("tt", tmp_path, 0.5, 1, crossing="ff-hot-low")
    assert bench.vdd == pytest.approx(0.665) and bench.corner == "ff"
    text = bench.header({"code": 3})
    assert ".temp 100" in text and ".param vdd=0.665" in text and ".param code=3" in text
    with pytest.raises(Exception):
        Bench("tt", tmp_path / "other", 0.5, 1, crossing="nowhere")


def test_the_finer_rest_deck_changes_the_guide_and_first_step(tmp_path):
    deck = sweep.finer_rest(tmp_path)
    text = deck.read_text()
    assert deck.parent == tmp_path and "sin(5e11*time)" in text and ".tran 1p {third+1.5n} 0 1n" in text
    assert "sin(2e11*time)" not in text


def test_a_rest_deck_without_its_guide_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "rest_tb.sp"
    garbled.write_text(sweep.REST_DECK.read_text().replace("sin(2e11*time)", "sin(1e11*time)"))
    monkeypatch.setattr(sweep, "REST_DECK", garbled)
    with pytest.raises(SweepError):
        sweep.finer_rest(tmp_path)
