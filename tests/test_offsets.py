import math
from pathlib import Path

import numpy as np
import pytest

import tutla_model
from tutla import offsets, spice
from tutla_model import Parameters

VDD = 0.7
POINTS = 41
TARGET = 50.0


def params_of(up_conductance, down_conductance, detector_offset=(0.0, 0.0, 0.0), code0=14, code1=17,
              far_dc=100 / 100.86):
    """Ohmic segments, an ideal refdiv (rep to ref through 25k, ref to each rail through 50k) and a line that is
    exactly its termination in the track window."""
    volts = np.linspace(0, VDD, POINTS)
    fingers = np.arange(128)
    rep = np.linspace(0, VDD, POINTS)
    ref = (rep + VDD / 2) / 2
    terminations = np.array([1e-3, 25.0, 50.0, 100.0, math.inf])
    params = Parameters(
        corner="synthetic", vdd=VDD, pad_volts=volts,
        pull_up=(VDD - volts)[None, :] * up_conductance(fingers)[:, None],
        pull_down=-volts[None, :] * down_conductance(fingers)[:, None],
        rep_volts=rep, rep_current=(rep - ref) / 25e3, ref_volts=ref, vcm=VDD / 4,
        edge_times=np.array([-0.5e-12, 0.5e-12]), edge=np.array([0.0, 1.0]), pad_time_constant=0.0,
        window_rise=np.zeros(4), window_fall=np.zeros(4), edge_shifts=np.zeros((2, 2, 2)), launch_delay=0.6e-9,
        launch_fingers=64, far_frequencies=np.array([1e6, 2e6]), far_transfer=np.array([0.5, 0.5], complex),
        far_dc=far_dc, terminations=terminations, window_ohm=terminations.copy(), half_period=256e-9,
        detector_gain=np.array([1.0, 1.0]), detector_common_mode=0.0, detector_offset=np.array(detector_offset),
        detector_level=0.5, trip=np.zeros(128), trim_table=np.arange(32) * 4, data_fingers=64)
    params.notes["calibration"] = {"cmp_trim": 32, "code0": code0, "code1": code1, "trim": 15}
    return params


def segment_conductance(fingers):
    """1000 ohm at finger code 0 and 800 ohm (a 50 ohm leg) at code 64, linear in conductance."""
    return 1 / 1000 + np.asarray(fingers) * (1 / 800 - 1 / 1000) / 64


def linear_entry(name, crossing, averaged, step_ohm=1.0, mv_per_code=3.0, match=8.0):
    """A point whose mean slope falls step_ohm a code through 50 ohm at code 10, whose large-signal ratio matches the
    line at match and whose balance rises mv_per_code a code through zero at crossing."""
    codes = np.arange(32)
    curves = {"means": TARGET + step_ohm * (10 - codes), "balance": mv_per_code * 1e-3 * (codes - crossing),
              "pads": mv_per_code * 1e-3 * (codes - match), "swings": np.full(32, 0.69), "ratios": np.full(32, 0.5)}
    return offsets.correction(name, curves, averaged, 5, 0.43, "full")


# curves over the codes

def test_fractional_crossing_rising_and_falling():
    assert offsets.fractional_crossing([-3.0, -1.0, 1.0, 3.0]) == pytest.approx(1.5)
    assert offsets.fractional_crossing([60.0, 55.0, 50.0, 45.0], 52.0) == pytest.approx(1.6)
    assert offsets.fractional_crossing([0.0, 2.0, 4.0], 1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [-1.0, 1.0, -1.0], [], [0.5], [-1.0, math.nan, 1.0],
                                    [[-1.0, 1.0]]])
def test_fractional_crossing_refuses_no_crossing_two_or_garbage(values):
    with pytest.raises(offsets.OffsetError):
        offsets.fractional_crossing(values)


def test_at_and_step_at():
    assert offsets.at([0.0, 10.0, 20.0], 1.25) == pytest.approx(12.5)
    assert offsets.step_at([0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    assert offsets.step_at([0.0, 10.0, 30.0], 2.0) == pytest.approx(20.0)
    with pytest.raises(offsets.OffsetError):
        offsets.at([0.0, 10.0], 1.5)


def test_midrange_is_the_middle_of_the_extremes_in_any_order():
    assert offsets.midrange([1.0, 5.0, 2.0]) == pytest.approx(3.0)
    assert offsets.midrange([2.0, 5.0, 1.0]) == pytest.approx(3.0)
    with pytest.raises(offsets.OffsetError):
        offsets.midrange([])
    with pytest.raises(offsets.OffsetError):
        offsets.midrange([1.0, math.nan])


def test_replica_resistor_for_a_ratio():
    # 23.9k against 50k rails: 1 / (1 + 2 * 23900 / 50000)
    ratio = 1 / (1 + 2 * 23900 / 50000)
    assert offsets.replica_for_ratio(23900, ratio, 0.52) == pytest.approx(25000 * (1 / 0.52 - 1), rel=1e-9)
    assert offsets.replica_for_ratio(23900, ratio, ratio) == pytest.approx(23900)
    for ratio, target in ((0.0, 0.5), (0.5, 1.0), (0.5, -0.1)):
        with pytest.raises(offsets.OffsetError):
            offsets.replica_for_ratio(23900, ratio, target)


def test_replica_resistor_read_once_from_the_netlist():
    assert offsets.replica_resistor("Rref_top ref_top ref {49750 *rscale}\nRref_replica rep ref {23900 *rscale}\n") \
        == 23900
    with pytest.raises(offsets.OffsetError):
        offsets.replica_resistor("Rref_top ref_top ref {49750 *rscale}\n")
    with pytest.raises(offsets.OffsetError):
        offsets.replica_resistor("Rref_replica rep ref 23900\n" * 2)


# one point

def test_leg_slopes_of_ohmic_legs_in_each_state():
    up, down = 1 / 800, 1 / 1200
    params = params_of(lambda fingers: np.full(len(fingers), up), lambda fingers: np.full(len(fingers), down))
    found = offsets.leg_slopes(params, 64, 50.0, 5)
    expected = [1 / (16 * up), 1 / (11 * up + 5 * down), 1 / (16 * down), 1 / (5 * up + 11 * down)]
    assert found == pytest.approx(expected, rel=1e-4)


def test_correction_of_linear_curves():
    entry = linear_entry("tt", crossing=8.25, averaged=8)
    assert entry["zero"] == pytest.approx(10.0)
    assert entry["target_code"] == 10
    assert entry["step_ohm"] == pytest.approx(1.0)

    # from the code whose V/I matches the line (8) to the 50 ohm point (10)
    assert entry["match"] == pytest.approx(8.0)
    assert entry["correction_codes"] == pytest.approx(2.0)
    assert entry["correction_ohm"] == pytest.approx(2.0)
    assert entry["correction_mv"] == pytest.approx(6.0)

    # from the crossing, half a code down, to the 50 ohm point
    assert entry["crossing"] == pytest.approx(8.25)
    assert entry["left_codes"] == pytest.approx(2.25)
    assert entry["left_ohm"] == pytest.approx(2.25)
    assert entry["left_mv"] == pytest.approx(6.75)
    assert entry["ratio_change"] == pytest.approx(6.75e-3 / 0.69)
    assert entry["ratio_per_ohm"] == pytest.approx(3e-3 / 0.69)
    assert entry["offset"] == 2
    assert entry["region"] == 1

    # a crossing above the aim asks for the reference to fall
    entry = linear_entry("tt", crossing=11.0, averaged=10, step_ohm=0.5, match=10.5)
    assert entry["correction_ohm"] == pytest.approx(-0.25)
    assert entry["correction_mv"] == pytest.approx(-1.5)
    assert entry["left_codes"] == pytest.approx(-0.5)
    assert entry["left_ohm"] == pytest.approx(-0.25)
    assert entry["left_mv"] == pytest.approx(-1.5)


def test_correction_refuses_a_curve_that_does_not_cross():
    codes = np.arange(32)
    curves = {"means": 60.0 - codes, "balance": 1e-3 * (codes - 8), "pads": 1e-3 * (codes - 8),
              "swings": np.full(32, 0.69), "ratios": np.full(32, 0.5)}
    for name, curve in (("balance", np.full(32, 1e-3)), ("pads", np.full(32, -1e-3)), ("means", 100.0 - codes)):
        with pytest.raises(offsets.OffsetError):
            offsets.correction("tt", curves | {name: curve}, 8, 5, 0.43, "full")
    with pytest.raises(offsets.OffsetError):
        offsets.correction("tt", {key: value for key, value in curves.items() if key != "pads"}, 8, 5, 0.43, "full")


def test_point_entry_of_ohmic_legs_and_an_ideal_divider():
    params = params_of(segment_conductance, segment_conductance, detector_offset=(0.004, -0.002, 0.0))
    entry = offsets.point_entry("tt", params, cable=0.0)

    # the 50 ohm point is finger code 64, decoded code 16
    assert entry["zero"] == pytest.approx(16.0, abs=1e-3)
    assert entry["target_code"] == 16
    assert entry["averaged"] == 15 and entry["k"] == offsets.FALLBACK_K

    # pad swing vdd 50 / (Z + 50) against the ideal divider's half of the replica's swing into 50k, with the
    # chopped-off part of the offsets, (0.004 - (-0.002)) / 2, on the pad's side
    codes = np.arange(32)
    segment = 1 / segment_conductance(codes * 4)
    balance = VDD * 50 / (segment / 16 + 50) - VDD * 50e3 / (50e3 + segment) / 2 + 0.003
    crossing = offsets.fractional_crossing(balance)
    assert entry["crossing"] == pytest.approx(crossing, abs=1e-3)
    assert entry["left_mv"] == pytest.approx(1e3 * offsets.at(balance, 16.5), abs=0.01)

    # ohmic legs need no correction: V/I is the slope in every state, and the line is its termination
    assert entry["match"] == pytest.approx(16.0, abs=1e-3)
    assert entry["correction_ohm"] == pytest.approx(0.0, abs=1e-3)
    assert entry["correction_mv"] == pytest.approx(0.0, abs=1e-3)
    assert entry["ratio"] == pytest.approx(0.5, abs=1e-4)
    assert entry["swing"] == pytest.approx(VDD * 50e3 / (50e3 + (segment[16] + segment[17]) / 2), rel=1e-3)


def test_chopped_balance_takes_half_the_offsets_difference_with_its_sign():
    plain = offsets.chopped_balance(params_of(segment_conductance, segment_conductance))
    shifted = offsets.chopped_balance(params_of(segment_conductance, segment_conductance,
                                                detector_offset=(0.004, -0.002, 0.0)))
    assert shifted - plain == pytest.approx(np.full(32, 0.003), abs=1e-9)


def test_point_entry_needs_the_calibration():
    params = params_of(segment_conductance, segment_conductance)
    params.notes.pop("calibration")
    with pytest.raises(offsets.OffsetError):
        offsets.point_entry("tt", params, cable=0.0)


# the seven points

def seven(crossings=None, averaged=None):
    crossings = crossings or {name: 10.5 for name in offsets.POINTS}
    averaged = averaged or {name: 10 for name in offsets.POINTS}
    return [linear_entry(name, crossings[name], averaged[name]) for name in offsets.POINTS]


def test_derive_keeps_a_zero_table_where_every_point_is_at_its_aim():
    found, sources, after, misses = offsets.derive(seven())
    assert found == (0, 0, 0, 0)
    assert misses == []
    for result in after.values():
        assert result["loaded"] == 10 and result["nearest"]
        assert result["residue_codes"] == pytest.approx(0.0)
        assert result["residue_ohm"] == pytest.approx(0.0)


def test_derive_gives_each_region_its_offset_and_the_residue_in_ohms():
    crossings = {name: 10.5 for name in offsets.POINTS} | {"ss": 17.8, "ss-rc-low": 17.6}
    averaged = {name: 10 for name in offsets.POINTS} | {"ss": 17, "ss-rc-low": 17}
    entries = seven(crossings, averaged)
    found, sources, after, misses = offsets.derive(entries)
    # ss and ss-rc-low want code 10 from averaged code 17: -7 in region 2, and region 3 takes region 2's
    assert found == (0, 0, -7, -7)
    assert sources == [1, 1, 2, 2]
    assert misses == []
    assert after["ss"]["loaded"] == 10
    assert after["ss"]["residue_codes"] == pytest.approx(10.5 - 17.8 + 7)
    assert after["ss"]["residue_codes"] == pytest.approx(entries[1]["left_codes"] + 7)
    assert after["ss"]["residue_ohm"] == pytest.approx(10 - (17.8 - 0.5 - 7))
    assert after["ss-rc-low"]["residue_ohm"] == pytest.approx(10 - (17.6 - 0.5 - 7))


@pytest.mark.parametrize("order", [1, -1])
def test_derive_reports_points_that_one_region_cannot_serve(order):
    # tt needs no offset and ff-hot-low a whole code more, from the same averaged code
    crossings = {name: 10.5 for name in offsets.POINTS} | {"ff-hot-low": 9.4}
    averaged = {name: 10 for name in offsets.POINTS} | {"ff-hot-low": 9}
    found, _, after, misses = offsets.derive(seven(crossings, averaged)[::order])
    assert found[1] == 0
    assert misses == ["ff-hot-low"]
    assert after["ff-hot-low"]["residue_codes"] == pytest.approx(1.1)
    assert not after["ff-hot-low"]["nearest"]


def test_derive_fails_without_each_of_the_seven_points():
    entries = seven()
    with pytest.raises(offsets.OffsetError, match="ff-rc-high"):
        offsets.derive([entry for entry in entries if entry["point"] != "ff-rc-high"])
    with pytest.raises(offsets.OffsetError):
        offsets.derive(entries + entries[:1])
    with pytest.raises(offsets.OffsetError):
        offsets.derive([])


def test_common_part_of_the_ratio_leaves_the_smallest_largest_error():
    entries = seven({name: 10.5 - 0.1 * index for index, name in enumerate(offsets.POINTS)})
    change, left = offsets.common_part(entries)
    needed = [entry["ratio_change"] for entry in entries]
    assert change == pytest.approx((max(needed) + min(needed)) / 2)
    assert change == pytest.approx(0.3 * 3e-3 / 0.69)
    assert offsets.common_part(entries[::-1])[0] == pytest.approx(change)

    # tt sits at its aim and ff-rc-high 0.6 of a code below it, so each is left 0.3 ohm off, one each way
    assert left["tt"] == pytest.approx(-0.3)
    assert left["ff-rc-high"] == pytest.approx(0.3)
    assert max(abs(value) for value in left.values()) == pytest.approx(0.3)


def test_a_change_of_the_ratio_moves_the_crossing_by_the_reference_swing():
    entry = linear_entry("tt", crossing=8.25, averaged=8)
    assert offsets.after_change(entry, 0.0) == pytest.approx(entry["left_ohm"])
    assert offsets.after_change(entry, entry["ratio_change"]) == pytest.approx(0.0)
    # 0.69 V of replica swing times 3e-3 / 0.69 is one code, 3 mV, of the balance
    assert offsets.after_change(entry, 3e-3 / 0.69) == pytest.approx(entry["left_ohm"] - 1.0)
    with pytest.raises(offsets.OffsetError):
        offsets.common_part([])


def test_a_point_without_a_far_channel_takes_the_cable_of_the_others():
    measured = {"tt": params_of(segment_conductance, segment_conductance),
                "ss": params_of(segment_conductance, segment_conductance, far_dc=0.0)}
    entries = offsets.entries_of(measured)
    assert [entry["cable_ohm"] for entry in entries] == pytest.approx([0.86, 0.86])
    with pytest.raises(offsets.OffsetError):
        offsets.entries_of({"ss": measured["ss"]})


def fake_blocks(failures, calls):
    def measure_blocks(folder, header, netlist, corner, jobs, calibration_only=False):
        calls.append((Path(folder).name, calibration_only))
        if len(calls) <= len(failures):
            raise failures[len(calls) - 1]
        return params_of(segment_conductance, segment_conductance)
    return measure_blocks


def test_a_point_falls_back_to_the_calibration_set(tmp_path, monkeypatch):
    calls = []
    stalled = spice.SpiceError("ngspice on model_launch.sp: Timestep too small")
    monkeypatch.setattr(tutla_model, "measure_blocks", fake_blocks([stalled], calls))
    params = offsets.measure_point("ss-cold", tmp_path, "* cells\n")
    assert calls == [("ss-cold", False), ("calibration", True)]
    assert params.notes["block_set"] == "calibration-only"
    assert "Timestep too small" in params.notes["failures"][0]
    assert (tmp_path / "ss-cold" / "params.json").exists()


def test_a_point_where_both_sets_fail_fails(tmp_path, monkeypatch):
    calls = []
    broken = tutla_model.ModelError("model_dc.txt is garbled")
    monkeypatch.setattr(tutla_model, "measure_blocks", fake_blocks([broken, broken], calls))
    with pytest.raises(offsets.OffsetError, match="garbled"):
        offsets.measure_point("ff", tmp_path, "* cells\n")
    assert len(calls) == 2
    assert not (tmp_path / "ff" / "params.json").exists()


def test_seven_points_are_the_locked_corners_and_the_four_crossings():
    assert offsets.POINTS == ("tt", "ss", "ff", "ss-cold", "ff-hot-low", "ss-rc-low", "ff-rc-high")


def test_render_gives_the_tuple():
    namespace = {}
    exec(offsets.render((1, 0, -1, -8)), namespace)
    assert namespace["OFFSETS"] == (1, 0, -1, -8)
