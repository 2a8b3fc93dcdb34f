import re
import types
from pathlib import Path

import numpy as np
import pytest

from tutla import spice, trimcode
from tutla_model import ModelError, blocks
from tutla_model import seed as seeds

OP_FAILED = "Error: The operating point could not be simulated successfully.\n"
DECK = "* a deck\nvone one 0 1\n.control\nop\nprint v(one)\n.endc\n.end\n"


def fake_runs(monkeypatch, outcomes):
    """spice.run as blocks.run calls it: each call takes the next (log, error) and writes the log beside the deck."""
    calls = []

    def run(deck, folder, timeout=3600):
        deck = Path(deck)
        calls.append((deck.name, deck.read_text(), timeout))
        log, error = outcomes[len(calls) - 1]
        if log is not None:
            (Path(folder) / f"{deck.stem}.log").write_text(log)
        if error:
            raise spice.SpiceError(error)
        return log

    monkeypatch.setattr(blocks.spice, "run", run)
    return calls


# operating points by count

def test_a_seed_deck_runs_in_the_counted_order(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [("v(one) = 1\n", None)])
    assert seeds.run_stepped(tmp_path, "deck", DECK) == "v(one) = 1\n"
    assert len(calls) == 1
    name, text, timeout = calls[0]
    lines = text.splitlines()
    assert name == "deck.sp" and lines[0] == "* a deck"
    assert lines[1] == ".options rshunt=1e9 klu"
    assert lines[lines.index(".control") + 1] == "optran 1 0 1 0 0 0"
    assert not any("noopiter" in line or "gminsteps" in line for line in lines)
    assert timeout == 3600


def test_a_failed_operating_point_runs_once_more_in_the_second_order(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [("first\n" + OP_FAILED, "ngspice on deck.sp: Error"), ("v(one) = 1\n", None)])
    log = seeds.run_stepped(tmp_path, "deck", DECK, retry=lambda failed: DECK.replace("op\n", "op\nop\n"))
    assert [call[0] for call in calls] == ["deck.sp", "deck_retry.sp"]
    retry = calls[1][1].splitlines()
    assert retry[1] == ".options rshunt=1e9 sparse"
    assert retry[retry.index(".control") + 1] == "optran 1 0 1 0 0 0"
    assert retry.count("op") == 2
    assert log.index("first") < log.index("v(one) = 1")
    assert (tmp_path / "deck.log").read_text().startswith("first")


def test_the_retry_is_run_once_only(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [(OP_FAILED, "ngspice on deck.sp: Error"),
                                    (OP_FAILED, "ngspice on deck_retry.sp: Error")])
    with pytest.raises(spice.SpiceError):
        seeds.run_stepped(tmp_path, "deck", DECK)
    assert len(calls) == 2


def test_a_hang_fails_and_never_selects_a_method(tmp_path, monkeypatch):
    # a log left by an earlier run that failed must not turn a hang into a retry
    (tmp_path / "deck.log").write_text(OP_FAILED)
    calls = fake_runs(monkeypatch, [(None, "ngspice on deck.sp ran past 3600 s")])
    with pytest.raises(spice.SpiceError, match="ran past"):
        seeds.run_stepped(tmp_path, "deck", DECK)
    assert len(calls) == 1


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [("doAnalyses: TRAN:  Timestep too small\n",
                                     "ngspice on deck.sp: Timestep too small")])
    with pytest.raises(spice.SpiceError):
        seeds.run_stepped(tmp_path, "deck", DECK)
    assert len(calls) == 1


def test_orders_go_where_ngspice_reads_them(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, [("done\n", None)])
    blocks.run_stepped(tmp_path, "deck", DECK, first=blocks.SOURCE_STEPPING)
    lines = calls[0][1].splitlines()
    assert lines[:2] == ["* a deck", blocks.SOURCE_STEPPING]
    assert lines[lines.index(".control") + 1] == "op"
    with pytest.raises(ModelError, match="control block"):
        blocks.run_stepped(tmp_path, "deck", "* no control\n.op\n.end\n", first=seeds.COUNTED)


# the driver deck, point by point

def driver_log(values, numbers):
    return "".join(f"{name}_{number} = {values[number][index]:.9e}\n" for number in numbers
                   for index, name in enumerate((*seeds.CURVES, *seeds.REFERENCE)))


def test_points_whose_operating_point_failed_run_again_alone(tmp_path, monkeypatch):
    values = np.arange(27, dtype=float).reshape(3, 9) * 1e-3 + 0.1
    calls = fake_runs(monkeypatch, [(driver_log(values, [0, 2]) + OP_FAILED, "ngspice on seed_driver1.sp: Error"),
                                    (driver_log(values, [1]), None)])
    levels = [(0.5, 0.2, 0.2, 0.5), (0.51, 0.19, 0.19, 0.51), (0.52, 0.18, 0.18, 0.52)]
    currents, reference = seeds.run_driver(tmp_path, "seed_driver1", 4, 0.7, [10, 12, 14], levels)
    assert np.allclose(currents, values[:, :4]) and np.allclose(reference, values[:, 4:])
    retry = calls[1][1]
    assert retry.count("\nop\n") == 1 and "let p_high_1 = " in retry and "p_high_0" not in retry
    assert "alter vforce_p_high dc = 0.510000" in retry
    assert "alter vtrim2 dc = 0.700000" in retry and "alter vtrim3 dc = 0.700000" in retry


def test_missing_points_and_a_garbled_driver_log():
    values = np.ones((2, 9))
    assert seeds.missing_points(driver_log(values, [0, 1]), 2) == []
    assert seeds.missing_points(driver_log(values, [1]), 2) == [0]
    assert seeds.missing_points(driver_log(values, [0, 1]).replace("vcm_high_1 =", "vcm_high_1 :"), 2) == [1]
    with pytest.raises(ModelError):
        seeds.read_driver(driver_log(values, [0]), 2)


def test_driver_points_keep_their_numbers():
    text = seeds.driver_deck(3, 0.7, [5, 9], [(0.5, 0.2, 0.2, 0.5)] * 2, [4, 7])
    assert "let p_high_4 = i(vforce_p_high)" in text and "let vcm_high_7 = v(vcm_high)" in text
    assert "p_high_0" not in text and text.count("\nop\n") == 2
    with pytest.raises(ValueError):
        seeds.driver_deck(3, 0.7, [5, 9], [(0.5, 0.2, 0.2, 0.5)] * 2, [4])


# codes simulated on a seed

def table_turning_at(cmp_trim, code0, code1):
    """A decision table whose offset null ends at cmp_trim, phase 0 turns 0 at code0 and phase 1 turns 0 at code1."""
    decode = trimcode.table()
    table = np.zeros((128, 3, 128), np.uint8)
    table[decode[31], 2, cmp_trim:] = 1
    for code, fingers in enumerate(decode):
        table[fingers, 0, :] = code > code0
        table[fingers, 1, :] = code < code1
    return table


@pytest.mark.parametrize("code0, code1, expected", [(13, 17, [13, 14, 16, 17]), (14, 15, [14, 15]),
                                                    (3, 6, [3, 4, 5, 6]), (0, 31, [0, 1, 30, 31])])
def test_deciding_codes_are_both_turns(monkeypatch, code0, code1, expected):
    monkeypatch.setattr(seeds.frontend, "decision_table", lambda params, line: table_turning_at(30, code0, code1))
    assert seeds.deciding_codes(None) == expected


def measured(codes):
    return types.SimpleNamespace(seed=7, measured=np.isin(np.arange(32), codes))


def test_the_rtl_codes_must_turn_between_simulated_codes():
    seeds.check_measured(measured([13, 14, 15, 16]), 13, 16)
    seeds.check_measured(measured([12, 13, 16, 17]), 12, 17)
    with pytest.raises(ModelError, match="code 17"):
        seeds.check_measured(measured([12, 13, 15, 16]), 12, 17)
    with pytest.raises(ModelError, match="code 12"):
        seeds.check_measured(measured([13, 14, 15, 16]), 12, 16)
    with pytest.raises(ModelError, match="code 14"):
        seeds.check_measured(measured([13, 15, 16]), 13, 16)


def test_rounds_add_the_deciding_codes_until_none_is_missing(monkeypatch):
    turns = {(14,): [13, 14, 15, 16], (13, 14, 15, 16): [12, 13, 15, 16], (12, 13, 14, 15, 16): [12, 13, 15, 16]}
    monkeypatch.setattr(seeds, "deciding_codes", lambda found: turns[tuple(found)])
    rounds = []

    def measure(round_number, codes):
        rounds.append((round_number, codes))
        points.update(dict.fromkeys(codes))

    points = {14: None}
    assert seeds.settle(points, lambda points: sorted(points), measure) == [12, 13, 14, 15, 16]
    assert rounds == [(1, [13, 15, 16]), (2, [12])]


def test_rounds_are_counted(monkeypatch):
    monkeypatch.setattr(seeds, "deciding_codes", lambda found: [max(found) + 1])
    points = {14: None}
    with pytest.raises(ModelError, match="rounds"):
        seeds.settle(points, lambda points: sorted(points), lambda number, codes: points.update(dict.fromkeys(codes)))
    assert sorted(points) == list(range(14, 15 + seeds.ROUNDS))


# the detector bench of a seed

GAIN, COMMON, OFFSETS = 0.97, 0.021, (1.2e-4, -0.8e-4, 0.3e-4)


def detector_log(strobes=False):
    """Front-end outputs of a detector pair with known gain, common-mode sensitivity and offsets."""
    ref_high, ref_low, level = 0.55, 0.18, 0.54
    pads = {"zero": (0.0, 0.0), "plus0": (5e-3, -5e-3), "minus0": (-5e-3, 5e-3), "shift0": (10e-3, 10e-3),
            "plus1": (5e-3, -5e-3)}
    lines = ["vcm_level = 1.8e-01"]
    for case, (high, low) in pads.items():
        swing, common = high - low, (high + low) / 2
        if case == "zero":
            difference = OFFSETS[2]
        elif case.endswith("1"):
            difference = -GAIN * swing - COMMON * common + OFFSETS[1]
        else:
            difference = GAIN * swing + COMMON * common + OFFSETS[0]
        values = {"a": level + difference / 2, "b": level - difference / 2, "pad_high": ref_high + high,
                  "pad_low": ref_low + low, "ref_high": ref_high, "ref_low": ref_low}
        lines += [f"{case}_{name} = {value:.12e}" for name, value in values.items()]
        if strobes:
            lines.append(f"{case}_out = 7.0e-01")
    return "\n".join(lines) + "\n"


def test_seed_detector_reads_gain_common_mode_and_offsets():
    found = seeds.read_detector(detector_log())
    assert found["detector_gain"] == pytest.approx([GAIN, GAIN], rel=1e-9)
    assert found["detector_common_mode"] == pytest.approx(COMMON, rel=1e-6)
    assert found["detector_offset"] == pytest.approx(OFFSETS, abs=1e-12)
    assert found["detector_level"] == pytest.approx(0.54, abs=1e-12)
    assert found["window_ref"] == pytest.approx((0.55, 0.18))
    whole = blocks.read_detector(detector_log(strobes=True))
    for name in ("detector_gain", "detector_offset", "detector_common_mode", "detector_level", "window_ref"):
        assert np.allclose(found[name], whole[name], rtol=0, atol=1e-15)


def test_seed_detector_refuses_a_missing_or_garbled_value():
    with pytest.raises(ModelError):
        seeds.read_detector(detector_log().replace("plus1_b =", "plus1_b :"))
    with pytest.raises(ModelError):
        seeds.read_detector(re.sub(r"^shift0_pad_high = .*$", "", detector_log(), flags=re.M))


def test_seed_detector_bench_ends_before_the_strobe():
    text = seeds.detector_text(3)
    assert [line for line in text.splitlines() if line.startswith(".tran")] == [".tran 10p {read+50p} 0 0.5n"]
    assert ".options klu" in text.splitlines()
    assert not re.search(r"^\.meas tran \w+_out ", text, re.M)
    assert re.search(r"^\.meas tran plus1_b find v\(plus1_b\) at=\{read\}", text, re.M)


def nominal_with_carries():
    codes = np.arange(128)
    return 0.19 - 3.0e-3 * codes - 1.2e-3 * (codes // 16)


def test_a_seed_takes_the_nominal_carries_moved_by_its_own_departure():
    nominal = nominal_with_carries()
    asked = []

    def measure(searches):
        asked.append(searches)
        found = np.full(128, np.nan)
        for code, (low, high) in zip(seeds.TRIP_CODES, searches):
            found[code] = (low + high) / 2 + {0: 5e-3, 63: 1e-3, 64: -1e-3, 127: -5e-3}[code]
        return found

    trip = seeds.seed_trips(nominal, measure)
    assert [round((low + high) / 2, 9) for low, high in asked[0]] == [round(nominal[code], 9) for code in seeds.TRIP_CODES]
    assert trip[0] == pytest.approx(nominal[0] + 5e-3) and trip[127] == pytest.approx(nominal[127] - 5e-3)
    assert trip[63] == pytest.approx(nominal[63] + 1e-3) and trip[64] == pytest.approx(nominal[64] - 1e-3)
    assert trip[32] == pytest.approx(nominal[32] + 5e-3 - 4e-3 * 32 / 63)
    # the carry from 47 to 48 keeps the nominal cell's 4.2 mV
    assert trip[47] - trip[48] == pytest.approx(nominal[47] - nominal[48] + 4e-3 / 63)


def test_a_constant_departure_moves_every_code_alike():
    nominal = nominal_with_carries()
    trip = seeds.seed_trips(nominal, lambda searches: nominal + 7e-3)
    assert np.allclose(trip - nominal, 7e-3)


@pytest.mark.parametrize("found", [np.full(128, np.nan), np.zeros(64), None])
def test_missing_or_garbled_seed_trips_fail(found):
    with pytest.raises(ModelError):
        seeds.seed_trips(nominal_with_carries(), lambda searches: found)
    with pytest.raises(ModelError):
        seeds.seed_trips(nominal_with_carries()[:100], lambda searches: nominal_with_carries())
