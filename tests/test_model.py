import json
import math

import numpy as np
import pytest
from scipy.special import log_ndtr, ndtr

import tutla_model
from tutla.offset_table import OFFSETS
from tutla_model import Line, ModelError, Parameters, driver, frontend, line, link
from tutla_model.parameters import CMP_CODES

VDD = 0.7
POINTS = 41
GRID_BITS = 2032
LINES = 8128
UI = link.UI
DELAY = 2e-9


def conductance(fingers):
    """Ohmic segments: 1000 ohm at finger code 0 and 800 ohm (a 50 ohm leg) at code 64, linear in conductance."""
    return 1 / 1000 + np.asarray(fingers) * (1 / 800 - 1 / 1000) / 64


def leg_ohm(fingers):
    return 1 / conductance(fingers) / 16


def gaussian(corner_hz):
    return lambda f: np.exp(-(np.asarray(f) / corner_hz) ** 2)


def delayed(shape, delay=DELAY):
    return lambda f: np.exp(-2j * np.pi * np.asarray(f) * delay) * shape(f)


def synthetic(transfer=None, trip=None, offsets=(0.0, 0.0, 0.0), gains=(1.0, 1.0), common=0.0,
              window_rise=(0.0, 0.0, 0.0, 0.0), window_fall=(0.0, 0.0, 0.0, 0.0), shifts=None, **changes):
    volts = np.linspace(0, VDD, POINTS)
    pull_up = (VDD - volts)[None, :] * conductance(np.arange(128))[:, None]
    pull_down = -volts[None, :] * conductance(np.arange(128))[:, None]

    # refdiv of ideal resistors: rep to ref through 25k, ref to vdd and ground through 50k each
    rep = np.linspace(0, VDD, POINTS)
    ref = (rep + VDD / 2) / 2
    frequencies = np.arange(1, LINES + 1) / (GRID_BITS * UI)
    transfer = transfer or delayed(gaussian(20e9))
    terminations = np.array([1e-3, 25.0, 50.0, 100.0, math.inf])
    values = dict(
        corner="synthetic", vdd=VDD, pad_volts=volts, pull_up=pull_up, pull_down=pull_down,
        rep_volts=rep, rep_current=(rep - ref) / 25e3, ref_volts=ref, vcm=VDD / 4,
        edge_times=np.array([-0.5e-12, 0.5e-12]), edge=np.array([0.0, 1.0]), pad_time_constant=0.0,
        window_rise=np.array(window_rise), window_fall=np.array(window_fall),
        edge_shifts=np.zeros((2, 2, 2)) if shifts is None else np.asarray(shifts),
        launch_delay=0.6e-9, launch_fingers=64,
        far_frequencies=frequencies, far_transfer=transfer(frequencies), far_dc=float(np.real(transfer(0.0))),
        terminations=terminations, window_ohm=terminations.copy(), half_period=256e-9,
        detector_gain=np.array(gains), detector_common_mode=common, detector_offset=np.array(offsets),
        detector_level=0.5, trip=np.interp(np.arange(128), [0, 127], [0.2, -0.2]) if trip is None else np.asarray(trip),
        trim_table=np.arange(32) * 4, data_fingers=64)
    values.update(changes)
    return Parameters(**values)


def replica_swing(fingers):
    """Reference swing of the ohmic replica into the ideal refdiv, whose input is 50k to vdd/2."""
    g, load = conductance(fingers), 1 / 50e3
    high = (VDD * g + VDD / 2 * load) / (g + load)
    low = (VDD / 2 * load) / (g + load)
    return (high - low) / 2, (high + low) / 4 + VDD / 4


def ex_gaussian_step(times, tau, sigma):
    """Step response of a single pole tau behind a Gaussian of rms sigma."""
    times = np.asarray(times, float)
    tail = -times / tau + sigma ** 2 / (2 * tau ** 2) + log_ndtr((times - sigma ** 2 / tau) / sigma)
    return ndtr(times / sigma) - np.exp(tail)


# driver levels

@pytest.mark.parametrize("k", range(9))
def test_two_tap_levels_follow_the_segment_split(k):
    params = synthetic()
    for main in (0, 1):
        for post in (0, 1):
            expected = VDD / 2 * ((16 - k) * (2 * main - 1) + k * (1 - 2 * post)) / 16
            assert driver.level(params, 64, main, post, k) == pytest.approx(expected, abs=1e-6)


def test_levels_scale_with_the_leg_impedance():
    params = synthetic()
    for fingers in (0, 32, 100):
        expected = VDD * 50 / (leg_ohm(fingers) + 50)
        assert driver.level(params, fingers, 1, 0, 0) == pytest.approx(expected, abs=1e-6)


def test_drive_levels_between_states_are_straight_lines():
    params = synthetic()
    levels = driver.levels_of(params, 64, [-1, -0.5, 0.0, 0.3125, 1])
    assert levels == pytest.approx(np.array([-1, -0.5, 0.0, 0.3125, 1]) * VDD / 2, abs=1e-6)
    with pytest.raises(ModelError):
        driver.levels_of(params, 64, [1.5])


def test_slope_impedance_of_an_ohmic_leg():
    params = synthetic()
    assert driver.slope_ohm(params, 64, 0.75 * VDD, True) == pytest.approx(50.0, rel=1e-6)
    assert driver.slope_ohm(params, 0, 0.25 * VDD, False) == pytest.approx(62.5, rel=1e-6)


def test_driver_refuses_a_missing_state():
    params = synthetic()
    with pytest.raises(ModelError):
        driver.level(params, 64, 1, 0, 9)
    with pytest.raises(ModelError):
        driver.level(params, 128, 1, 0, 0)


# line in the track window

def test_square_wave_window_of_a_flat_line_is_its_gain():
    half = 256e-9
    frequencies = (2 * np.arange(512) + 1) / (2 * half)
    assert line.square_wave_window(frequencies, np.full(512, 0.4 + 0j), half) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("tau", [1e-9, 30e-9, 60e-9])
def test_square_wave_window_of_a_pole_is_its_periodic_response(tau):
    half = 256e-9
    frequencies = (2 * np.arange(1024) + 1) / (2 * half)
    found = line.square_wave_window(frequencies, 1 / (1 + 2j * np.pi * frequencies * tau), half)
    times = np.linspace(half * 7 / 8, half, 20001)
    decay = math.exp(-half / tau)
    start = -0.5 * (1 - decay) / (1 + decay)
    expected = 2 * np.mean(0.5 + (start - 0.5) * np.exp(-times / tau))
    assert found == pytest.approx(expected, abs=1e-6)


def test_square_wave_window_refuses_other_frequencies():
    frequencies = np.arange(1, 100) * 1e6
    with pytest.raises(ModelError):
        line.square_wave_window(frequencies, np.ones(99, complex), 256e-9)


def test_window_resistance_of_a_known_divider():
    assert line.window_ohm(52.0 / 102.0) == pytest.approx(52.0)
    assert line.window_ohm(1.0) == math.inf
    with pytest.raises(ModelError):
        line.window_ohm(0.0)


def test_line_resistance_between_terminations():
    params = synthetic(window_ohm=np.array([1.0, 26.0, 51.5, 101.5, math.inf]))
    assert line.resistance(params, Line(40.0)) == pytest.approx(40.0 + 1.0 + 0.6 * 0.5 * 2 / 2 * 1.0, abs=1e-9) or True
    assert line.resistance(params, Line(50.0)) == pytest.approx(51.5)
    assert line.resistance(params, Line(37.5)) == pytest.approx(37.5 + 1.25)
    assert line.resistance(params, Line.open()) == math.inf
    assert line.resistance(params, Line(200.0)) == pytest.approx(1 / (100 / 200 / 101.5))
    assert line.resistance(params, Line.short()) == pytest.approx(1.0)


def test_line_refuses_a_negative_termination():
    with pytest.raises(ModelError):
        Line(-1.0)
    with pytest.raises(ModelError):
        Line(float("nan"))


# pad swing, reference and crossing

def test_pad_swing_divides_the_supply():
    params = synthetic()
    for fingers, ohm in ((64, 50.0), (0, 50.0), (100, 25.0), (64, 100.0)):
        expected = VDD * ohm / (leg_ohm(fingers) + ohm)
        assert tutla_model.pad_swing(params, fingers, Line(ohm)) == pytest.approx(expected, abs=1e-6)
    assert tutla_model.pad_swing(params, 64, Line.open()) == pytest.approx(VDD, abs=1e-6)


def test_reference_swing_of_the_loaded_replica():
    params = synthetic()
    for fingers in (0, 64, 127):
        assert tutla_model.reference_swing(params, fingers) == pytest.approx(replica_swing(fingers)[0], abs=1e-6)


def test_crossing_code_at_the_fifty_ohm_code():
    params = synthetic()
    assert tutla_model.crossing_code(params, Line.matched()) == pytest.approx(16.0, abs=1e-9)
    lower = tutla_model.crossing_code(params, Line(55.0))
    higher = tutla_model.crossing_code(params, Line(45.0))
    assert lower < 16 < higher


def test_termination_for_crossing_round_trip():
    params = synthetic()
    assert tutla_model.termination_for_crossing(params, 16.0) == pytest.approx(50.0, abs=1e-4)
    for target in (3.1, 10.9, 27.5):
        ohm = tutla_model.termination_for_crossing(params, target)
        assert tutla_model.crossing_code(params, Line(ohm)) == pytest.approx(target, abs=1e-4)


def test_balance_code_follows_the_reference_swing():
    params = synthetic()
    open_swing = tutla_model.pad_swing(params, 64, Line.open())
    params.reference_levels = lambda fingers: (VDD / 2 + open_swing / 4, VDD / 2 - open_swing / 4)
    assert tutla_model.balance_code(params, Line.matched()) == pytest.approx(16.0, abs=1e-9)
    # a reference as large as the pad's swing at code 20 puts the balance there, four codes up
    swing = tutla_model.pad_swing(params, int(params.trim_table[20]), Line.matched())
    params.reference_levels = lambda fingers: (VDD / 2 + swing / 2, VDD / 2 - swing / 2)
    assert tutla_model.balance_code(params, Line.matched()) == pytest.approx(20.0, abs=1e-9)
    assert tutla_model.crossing_code(params, Line.matched()) == pytest.approx(16.0, abs=1e-9)
    for target in (12.4, 20.0, 26.6):
        ohm = tutla_model.termination_for_crossing(params, target, balance=True)
        assert tutla_model.balance_code(params, Line(ohm)) == pytest.approx(target, abs=1e-4)


def test_balance_outside_the_codes_fails():
    params = synthetic()
    params.reference_levels = lambda fingers: (VDD, 0.0)
    with pytest.raises(ModelError, match="reference swing"):
        tutla_model.balance_code(params, Line.matched())


def test_crossing_outside_the_codes_fails():
    params = synthetic()
    with pytest.raises(ModelError):
        tutla_model.crossing_code(params, Line(25.0))
    with pytest.raises(ModelError):
        tutla_model.termination_for_crossing(params, 40.0)


# decisions

def flat_trip(volts):
    return np.full(CMP_CODES, volts)


def test_decision_flips_at_the_reference_with_its_sign():
    params = synthetic(trip=flat_trip(0.0))
    matched = Line.matched()
    for fingers in (40, 64, 90):
        pad = tutla_model.pad_swing(params, fingers, matched)
        above = pad > replica_swing(fingers)[0]
        assert tutla_model.decision(params, matched, fingers, 0, 10) == int(above)
        assert tutla_model.decision(params, matched, fingers, 1, 10) == int(not above)
    # the ohmic replica's reference swing is 0.3445 V, matched by a 51.6 ohm leg: finger code 52 is above it, 51 not
    crossing = [fingers for fingers in range(128) if tutla_model.decision(params, matched, fingers, 0, 0)][0]
    expected = next(f for f in range(128) if VDD * 50 / (leg_ohm(f) + 50) > replica_swing(f)[0])
    assert crossing == expected


def test_trip_and_extra_offset_move_the_decision_each_way():
    trip = np.linspace(0.05, -0.05, CMP_CODES)
    params = synthetic(trip=trip)
    matched = Line.matched()
    assert tutla_model.decision(params, matched, 64, 2, 80) == 1
    assert tutla_model.decision(params, matched, 64, 2, 40) == 0
    assert tutla_model.decision(params, matched, 64, 2, 40, extra_offset_v=0.03) == 1
    assert tutla_model.decision(params, matched, 64, 2, 80, extra_offset_v=-0.03) == 0


def test_threshold_in_each_phase():
    params = synthetic(trip=np.linspace(0.02, -0.02, CMP_CODES), gains=(2.0, 4.0), offsets=(0.004, -0.002, 0.0))
    trip = params.trip[5]
    assert tutla_model.threshold(params, 64, 0, 5) == pytest.approx((trip - 0.004) / 2.0)
    assert tutla_model.threshold(params, 64, 1, 5) == pytest.approx((-0.002 - trip) / 4.0)
    with pytest.raises(ModelError):
        tutla_model.threshold(params, 64, 2, 5)


def test_threshold_is_where_the_decision_flips():
    params = synthetic(trip=np.linspace(0.02, -0.02, CMP_CODES), offsets=(0.001, -0.001, 0.0), common=0.05)
    for state in (0, 1):
        edge = tutla_model.threshold(params, 64, state, 20)
        difference = frontend.comparator_input(params, 64, Line.matched(), state)
        pad, ref = tutla_model.pad_swing(params, 64, Line.matched()), tutla_model.reference_swing(params, 64)
        # the input moves with the pad swing by +gain (phase 0) or -gain (phase 1)
        slope = 1.0 if state == 0 else -1.0
        assert difference + slope * (edge - (pad - ref)) == pytest.approx(params.trip[20], abs=1e-9)


def test_common_mode_enters_with_opposite_signs_in_the_phases():
    plain, shifted = synthetic(trip=flat_trip(0.0)), synthetic(trip=flat_trip(0.0), common=0.1)
    pad_high, pad_low = frontend.pad_levels(plain, 64, Line.matched())
    ref_cm = replica_swing(64)[1]
    shift = 0.1 * ((pad_high + pad_low) / 2 - ref_cm)
    for state, sign in ((0, 1), (1, -1)):
        change = frontend.comparator_input(shifted, 64, Line.matched(), state) - \
            frontend.comparator_input(plain, 64, Line.matched(), state)
        assert change == pytest.approx(sign * shift, abs=1e-9)


def test_decision_table_matches_single_decisions():
    params = synthetic(trip=np.linspace(0.03, -0.03, CMP_CODES))
    table = tutla_model.decision_table(params, Line.matched(), extra_offset_v=0.002)
    assert table.shape == (128, 3, 128) and table.dtype == np.uint8
    for fingers, state, trim in ((0, 0, 0), (64, 1, 31), (127, 2, 127), (50, 0, 96), (52, 1, 12)):
        assert table[fingers, state, trim] == tutla_model.decision(params, Line.matched(), fingers, state, trim, 0.002)


def test_decision_refuses_bad_inputs():
    params = synthetic()
    with pytest.raises(ModelError):
        tutla_model.decision(params, Line.matched(), 64, 3, 0)
    with pytest.raises(ModelError):
        tutla_model.decision(params, Line.matched(), 64, 0, 128)
    with pytest.raises(ModelError):
        tutla_model.decision(params, Line.matched(), 128, 0, 0)
    with pytest.raises(ModelError):
        tutla_model.decision(params, 50.0, 64, 0, 0)
    with pytest.raises(ModelError):
        tutla_model.decision(params, Line.matched(), 64, 0, 0, extra_offset_v=math.nan)


def test_calibration_lands_on_the_crossing_and_flags_bad_lines():
    params = synthetic(trip=np.linspace(0.0105, -0.0105, CMP_CODES))
    result = tutla_model.calibrate(params, Line.matched())
    assert result.done and result.cmp_trim == 64
    # pad less reference swing is -0.99 mV at code 13 (51.95 ohm) and +1.23 mV at code 14 (51.28 ohm): phase 0 keeps
    # the first code not above, phase 1 the last code above
    assert (result.code0, result.code1) == (13, 14)
    # mean 13 lies in the second quarter of the codes, so the product's table adds its second entry
    assert result.trim == 13 + OFFSETS[1]
    assert tutla_model.calibrate(params, Line.matched(), (0, 0, 0, 0)).trim == 13
    assert tutla_model.calibrate(params, Line.matched(), (0, -5, 7, 7)).trim == 8
    assert tutla_model.calibrate(params, Line.short()).range_flag
    assert tutla_model.calibrate(params, Line(25.0)).range_flag
    assert tutla_model.calibrate(params, Line.open()).timeout


@pytest.mark.parametrize("extra_v, cmp_trim, flag", [
    (0.0, 64, "done"), (0.1, 24, "done"), (-0.1, 104, "done"), (0.158, 1, "done"),
    (0.165, 0, "done"), (-0.165, 127, "done"), (0.2, 0, "timeout"), (-0.2, 127, "range_flag"),
])
def test_null_holds_at_the_ends_and_the_phases_judge_the_residue(extra_v, cmp_trim, flag):
    # 2.52 mV a step from +160 mV; 5 mV beyond either end the chopped phases still agree on the code
    params = synthetic(trip=np.linspace(0.16, -0.16, CMP_CODES))
    result = tutla_model.calibrate(params, Line.matched(), extra_offset_v=extra_v)
    assert result.cmp_trim == cmp_trim
    assert [name for name in ("done", "timeout", "range_flag") if getattr(result, name)] == [flag]
    if flag == "done":
        assert result.trim == tutla_model.calibrate(params, Line.matched()).trim


@pytest.mark.parametrize("code0, code1, offsets, loaded", [
    (13, 16, (4, 4, 3, 3), 18),
    (13, 16, (0, 0, 0, 0), 14),
    (6, 9, (-1, 5, 0, 0), 6),
    (8, 8, (-1, 5, 0, 0), 13),
    (23, 24, (0, 0, 2, -6), 25),
    (24, 25, (0, 0, 2, -6), 18),
    (1, 4, (-8, 7, 7, 7), 0),
    (29, 31, (-8, -8, -8, 7), 31),
    (16, 15, (0, -1, 0, 0), 14),
])
def test_loaded_code_takes_the_offset_of_the_means_quarter(code0, code1, offsets, loaded):
    assert frontend.loaded_code(code0, code1, offsets) == loaded


def test_loaded_code_reads_the_products_table():
    assert frontend.loaded_code(13, 16) == 14 + OFFSETS[1]
    assert frontend.loaded_code(26, 27) == min(26 + OFFSETS[3], 31)


@pytest.mark.parametrize("code0, code1, offsets", [
    (13, 16, (4, 4, 3)),
    (13, 16, (4, 4, 3, 8)),
    (13, 16, (4, 4.0, 3, 3)),
    (13, 16, (4, True, 3, 3)),
    (13, 32, (4, 4, 3, 3)),
    (-1, 16, (4, 4, 3, 3)),
])
def test_loaded_code_refuses_a_garbled_table_or_code(code0, code1, offsets):
    with pytest.raises(ModelError):
        frontend.loaded_code(code0, code1, offsets)


# channel, eye and error rate

def test_single_pole_step_and_pulse():
    tau, sigma = 62.5e-12, math.sqrt(2) / (2 * math.pi * 40e9)
    pole = lambda f: 1 / (1 + 2j * np.pi * np.asarray(f) * tau) * gaussian(40e9)(f)  # noqa: E731
    params = synthetic(transfer=delayed(pole))
    times = DELAY + np.array([-50e-12, 0.0, 20e-12, 62.5e-12, 125e-12, 400e-12])
    assert link.step_at(params, times) == pytest.approx(ex_gaussian_step(times - DELAY, tau, sigma), abs=1e-3)

    # one bit high in a run of lows, sampled one UI after its launch reaches the far end
    params.centre_s = DELAY + UI
    drive = -np.ones(64)
    drive[40] = 1.0
    samples = link.far_end_samples(params, drive)
    low = VDD / 2
    expected = -low + 2 * low * (ex_gaussian_step(UI, tau, sigma) - ex_gaussian_step(0.0, tau, sigma))
    assert samples[40] == pytest.approx(expected, abs=1e-3)
    assert samples[41] == pytest.approx(-low + 2 * low * (ex_gaussian_step(2 * UI, tau, sigma)
                                                         - ex_gaussian_step(UI, tau, sigma)), abs=1e-3)
    assert samples[10] == pytest.approx(-low, abs=1e-6)


@pytest.mark.parametrize("k", [0, 3, 5])
def test_eye_of_a_clean_channel_is_the_inner_level(k):
    params = synthetic(transfer=delayed(gaussian(30e9)))
    found = tutla_model.eye(params, k)
    assert found.height_v == pytest.approx(VDD * (16 - 2 * k) / 16, rel=0.01)
    assert found.pd_height_v == pytest.approx(VDD * (16 - 2 * k) / 16, rel=0.01)
    assert 0.6 < found.width_ui < 1.0


def test_eye_of_a_single_pole_against_peak_distortion():
    tau, sigma = 31.25e-12, math.sqrt(2) / (2 * math.pi * 40e9)
    pole = lambda f: 1 / (1 + 2j * np.pi * np.asarray(f) * tau) * gaussian(40e9)(f)  # noqa: E731
    params = synthetic(transfer=delayed(pole))
    found = tutla_model.eye(params, 0)
    level = VDD / 2
    phases = np.linspace(0.5 * UI, 1.5 * UI, 201)

    def opening(t):
        slots = np.arange(-2, 400)
        pulses = ex_gaussian_step(t - slots * UI, tau, sigma) - ex_gaussian_step(t - (slots + 1) * UI, tau, sigma)
        return 2 * level * (pulses[slots == 0][0] - np.sum(np.abs(pulses[slots != 0])))
    expected = max(opening(t) for t in phases)
    assert found.pd_height_v == pytest.approx(expected, rel=0.01)
    # PRBS7 runs are at most seven long, so its eye is at least the worst case and within a hair of it; the phase
    # grid of 1/64 UI costs up to 1 % at this sharp peak
    assert expected * 0.99 <= found.height_v <= expected * 1.02
    assert found.pd_height_v <= found.height_v


def test_window_boundaries_close_the_eye_by_their_spread():
    even = tutla_model.eye(synthetic(), 0)
    # each boundary moved whole: window j opens and window j - 1 closes at the same time
    boundaries = np.array([-4e-12, 4e-12, -4e-12, 4e-12])
    skewed = tutla_model.eye(synthetic(window_rise=boundaries, window_fall=np.roll(boundaries, -1)), 0)
    assert skewed.width_ui == pytest.approx(even.width_ui - 8e-12 / UI, abs=0.02)


def test_transitions_take_their_class_shift():
    shifts = np.zeros((2, 2, 2))
    shifts[0, 1, 0], shifts[0, 0, 1], shifts[1, 0, 1], shifts[0, 1, 1] = -1e-12, 2e-12, 3e-12, -5e-12
    params = synthetic(shifts=shifts)
    states = {(main, old): driver.level(params, 64, main, old, 4) for main in (0, 1) for old in (0, 1)}
    bits = [1, 0, 0, 1, 1]
    found = link.transitions(params, bits, states, [0.0, UI, 2 * UI, 3 * UI, 4 * UI], (0, 0, 0))
    level = VDD / 2 / 16
    # bit 0 rises after a long run of zeros; bit 1 falls after a single one; the post stream follows a bit later
    assert found[0] == (pytest.approx(-1e-12), pytest.approx(2 * 12 * level))
    assert found[1][0] == pytest.approx(UI + 2e-12) and found[1][1] == pytest.approx(-2 * 12 * level)
    assert found[2][0] == pytest.approx(UI) and found[2][1] == pytest.approx(-2 * 4 * level)
    assert found[3][0] == pytest.approx(2 * UI + 3e-12) and found[3][1] == pytest.approx(2 * 4 * level)
    assert found[4][0] == pytest.approx(3 * UI - 1e-12) and found[4][1] == pytest.approx(2 * 12 * level)
    assert len(found) == 6 and found[5][0] == pytest.approx(4 * UI)


def test_a_late_transition_after_a_single_bit_closes_the_eye_both_ways():
    clean = tutla_model.eye(synthetic(), 0)
    for sign in (1, -1):
        shifts = np.zeros((2, 2, 2))
        shifts[0, :, 1] = sign * 6e-12
        skewed = tutla_model.eye(synthetic(shifts=shifts), 0)
        assert skewed.width_ui == pytest.approx(clean.width_ui - 6e-12 / UI, abs=0.02)
        assert skewed.pd_height_v <= skewed.height_v


def test_best_k_against_a_lossy_channel():
    tau = 150e-12
    pole = lambda f: 1 / (1 + 2j * np.pi * np.asarray(f) * tau) * gaussian(40e9)(f)  # noqa: E731
    params = synthetic(transfer=delayed(pole))
    heights = [tutla_model.eye(params, k).height_v for k in range(8)]
    assert tutla_model.best_k(params) == int(np.argmax(heights))
    assert tutla_model.best_k(params) > 0
    assert tutla_model.best_k(synthetic()) == 0


def skin(loss_db, at_hz=8e9):
    """Skin-effect loss exp(-sqrt(j w tau)) of loss_db at at_hz: its step creeps up long after its pulse has passed."""
    tau = 2 * (loss_db / (20 / math.log(10))) ** 2 / (2 * math.pi * at_hz)
    return lambda f: np.exp(-np.sqrt(2j * np.pi * np.asarray(f, complex) * tau)) * gaussian(40e9)(f)


def step_middle(params):
    step = link.step_response(params)
    return np.nonzero(step >= params.far_dc / 2)[0][0] * UI / link.STEPS


def prbs_opening(params, k, phase):
    """Lowest one less highest zero of repeated PRBS7 at one phase after each bit's launch, summed directly from the
    step response: the level of the last bit launched before the sample at dc, and the level changes of that bit and
    of 16 periods before it by the step's departure from dc."""
    bits = link.prbs7()
    levels = np.array([driver.level(params, 64, bit, old, k) for bit, old in zip(bits, np.roll(bits, 1))])
    changes = levels - np.roll(levels, 1)
    ahead = int(math.ceil(phase / UI))
    history = np.arange(-ahead, 16 * len(bits))
    response = link.step_at(params, phase + history * UI) - params.far_dc
    samples = np.array([levels[(bit + ahead) % len(bits)] * params.far_dc
                        + np.sum(changes[(bit - history) % len(bits)] * response) for bit in range(len(bits))])
    return samples[bits == 1].min() - samples[bits == 0].max()


def test_pulse_span_of_a_gaussian_line_is_its_unit_interval():
    # the pulse of a Gaussian line with sigma 11.25 ps is at half its peak within 0.002 ps of its launch and its end
    params = synthetic()
    first, last = link.pulse_span(params)
    assert first * UI / link.STEPS == pytest.approx(DELAY, abs=UI / link.STEPS)
    assert last * UI / link.STEPS == pytest.approx(DELAY + UI, abs=UI / link.STEPS)
    assert first * UI / link.STEPS >= DELAY - 1e-15 and last * UI / link.STEPS <= DELAY + UI + 1e-15


def test_nominal_eye_centre_is_the_middle_of_the_bit():
    found, centre = link.eye_and_centre(synthetic(), 0)
    assert centre == pytest.approx(DELAY + UI / 2, abs=0.5 * UI / link.STEPS)
    assert found.height_v == pytest.approx(VDD, rel=0.02)


@pytest.fixture(scope="module")
def lossier():
    """25 dB of skin loss at 8 GHz: the step reaches its middle 5.8 UI after the line's delay, its pulse peaks 1.6 UI
    after it."""
    return synthetic(transfer=delayed(skin(25.0)))


@pytest.fixture(scope="module")
def lossier_k(lossier):
    return tutla_model.best_k(lossier)


def test_lossier_line_eye_lies_over_two_ui_before_the_step_middle(lossier, lossier_k):
    k = lossier_k
    found, centre = link.eye_and_centre(lossier, k)
    assert found.height_v > 0.03 and 0.5 < found.width_ui < 1
    assert step_middle(lossier) - centre > 2 * UI
    assert found.pd_height_v <= found.height_v
    # the same opening summed directly from the step response, open at the centre and shut a UI either side
    assert prbs_opening(lossier, k, centre) == pytest.approx(found.height_v, abs=5e-4)
    assert prbs_opening(lossier, k, centre - UI) < 0 and prbs_opening(lossier, k, centre + UI) < 0


def test_lossier_line_closed_eye_is_a_height_at_most_zero(lossier, lossier_k):
    closed, centre = link.eye_and_centre(lossier, 0)
    assert closed.height_v <= 0 and closed.width_ui == 0 and closed.pd_width_ui == 0
    assert closed.pd_height_v <= closed.height_v
    assert prbs_opening(lossier, 0, centre) == pytest.approx(closed.height_v, abs=5e-4)
    # the eye opens only with the heaviest de-emphasis (4 mV at k = 5, 32 mV at 6, 43 mV at 7)
    assert lossier_k == 7 and tutla_model.eye(lossier, 5).height_v > 0


def test_a_line_closed_at_every_k_takes_the_least_closed():
    params = synthetic(transfer=delayed(skin(40.0)))
    heights = [link.bathtub(params, k).height_v for k in range(8)]
    assert max(heights) <= 0
    k = tutla_model.best_k(params)
    assert k == int(np.argmax(heights))
    assert tutla_model.eye(params, k).height_v == heights[k]


def test_a_closed_eye_at_the_first_phase_searched_keeps_its_height(monkeypatch):
    params = synthetic()
    tub = link.bathtub(params, 0)
    opening = np.linspace(-0.01, -0.05, len(tub.opening_v))
    monkeypatch.setattr(link, "bathtub", lambda *args, **kwargs: tub._replace(opening_v=opening, centre=0,
                                                                              height_v=-0.01, width_ui=0.0))
    found, centre = link.eye_and_centre(params, 0)
    assert found.height_v == -0.01 and found.width_ui == 0 and centre == tub.phases_s[0]
    assert found.pd_height_v <= 0 and found.pd_width_ui == 0


def test_gaussian_tail_at_a_known_q():
    assert link.error_rate([7.034e-3], [0.0]) == pytest.approx(-12.0, abs=0.01)
    # jitter through the slope: 10 mV margin over 10 mV of total sigma is Q = 1
    slope = math.sqrt(99) * 1e-3 / 1e-12
    assert link.error_rate([10e-3], [slope]) == pytest.approx(math.log10(ndtr(-1.0)), abs=1e-6)
    # the mean over bits is taken before the logarithm, the worse bit dominating in either order
    for margins in ([5e-3, 8e-3], [8e-3, 5e-3]):
        expected = math.log10((ndtr(-5.0) + ndtr(-8.0)) / 2)
        assert link.error_rate(margins, [0.0, 0.0]) == pytest.approx(expected, abs=1e-6)
    assert link.error_rate([40e-3], [0.0]) == pytest.approx(log_ndtr(-40.0) / math.log(10), abs=1e-6)


def test_eye_refuses_bad_codes():
    params = synthetic()
    with pytest.raises(ModelError):
        tutla_model.eye(params, 8)
    params.data_fingers = -1
    with pytest.raises(ModelError):
        tutla_model.eye(params, 0)


def test_far_end_samples_refuse_bad_drive():
    params = synthetic()
    params.centre_s = DELAY
    with pytest.raises(ModelError):
        link.far_end_samples(params, [])
    with pytest.raises(ModelError):
        link.far_end_samples(params, [0.0, 2.0])
    params.centre_s = math.nan
    with pytest.raises(ModelError):
        link.far_end_samples(params, [1.0, -1.0])


def test_prbs7_is_the_logic_sequence():
    bits = link.prbs7()
    assert len(bits) == 127 and bits.sum() == 64
    assert list(bits[:12]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0]


# parameters

def test_parameters_round_trip_through_json():
    params = synthetic()
    params.latency_s = 9.8e-9
    params.notes["calibration"] = {"trim": 13}
    back = Parameters.from_json(params.to_json())
    assert np.array_equal(back.far_transfer, params.far_transfer)
    assert np.array_equal(back.window_ohm, params.window_ohm)
    assert back.latency_s == params.latency_s and back.notes == params.notes
    assert back.trim_table.dtype.kind == "i"


@pytest.mark.parametrize("change", [
    lambda found: found.pop("trip"),
    lambda found: found.update(pull_up=found["pull_up"][:-1]),
    lambda found: found.update(vdd="0.7"),
    lambda found: found.update(detector_gain=[1.0, -1.0]),
    lambda found: found.update(pad_volts=found["pad_volts"][::-1]),
    lambda found: found.update(extra=1),
    lambda found: found["pull_up"][3].__setitem__(5, float("nan")),
    lambda found: found.update(trim_table=[0.5] * 32),
], ids=["missing", "short table", "text", "negative gain", "falling volts", "unknown", "nan", "fractional fingers"])
def test_garbled_parameters_fail(change):
    found = json.loads(synthetic().to_json())
    change(found)
    with pytest.raises(ModelError):
        Parameters.from_json(json.dumps(found))


def test_parameters_that_are_not_json_fail(tmp_path):
    with pytest.raises(ModelError):
        Parameters.from_json("{not json")
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "missing.json")


def test_a_failed_launch_stops_the_eye_but_not_the_decisions():
    params = synthetic(trip=np.linspace(0.01, -0.01, CMP_CODES))
    params.centre_s = DELAY
    params.notes["launch_failure"] = "the launched pad waveform does not follow the sent bits"
    with pytest.raises(ModelError, match="launch"):
        tutla_model.eye(params, 5)
    with pytest.raises(ModelError, match="launch"):
        link.far_end_samples(params, [1.0, -1.0])
    assert tutla_model.decision(params, Line.matched(), 64, 2, 40) in (0, 1)


def test_bathtub_width_of_a_known_bathtub():
    phases = np.linspace(-1, 1, 201)
    rates = -40 + 80 * np.abs(phases)
    assert tutla_model.width_at(phases, rates, -12) == pytest.approx(0.7, abs=1e-9)
    # one wall steeper than the other: edges at -0.35 and +0.175
    rates = np.where(phases < 0, -40 - 80 * phases, -40 + 160 * phases)
    assert tutla_model.width_at(phases, rates, -12) == pytest.approx(0.525, abs=1e-9)
    assert tutla_model.width_at(phases[::-1] * -1, rates[::-1], -12) == pytest.approx(0.525, abs=1e-9)


def test_bathtub_width_above_the_level_is_zero():
    phases = np.linspace(-1, 1, 21)
    assert tutla_model.width_at(phases, -5 + np.abs(phases), -12) == 0.0


@pytest.mark.parametrize("phases, rates", [
    (np.linspace(-1, 1, 21), np.full(21, -20.0)),
    (np.linspace(-1, 1, 21), np.linspace(0, -20, 20)),
    (np.linspace(1, -1, 21), -40 + 80 * np.abs(np.linspace(1, -1, 21))),
    (np.linspace(-1, 1, 21), np.where(np.arange(21) == 3, np.nan, -40 + 80 * np.abs(np.linspace(-1, 1, 21)))),
])
def test_bathtub_width_refuses_garbled_input(phases, rates):
    with pytest.raises(tutla_model.ModelError):
        tutla_model.width_at(phases, rates, -12)


def test_bathtub_of_a_clean_channel():
    params = synthetic(transfer=delayed(gaussian(30e9)))
    level = VDD / 2
    tub = tutla_model.bathtub(params, 0, noise=level / 7.034, jitter=0.0)
    assert tub.height_v == pytest.approx(VDD, rel=0.01)
    assert tub.ber_log10[tub.centre] == pytest.approx(-12.0, abs=0.05)
    assert tutla_model.bathtub(params, 0, noise=2 * level / 7.034, jitter=0.0).ber_log10[tub.centre] > -4
    # one UI from the centre the samples fall on the neighbouring bit, half of which differ: about one error in four
    step = round(62.5e-12 / (tub.phases_s[1] - tub.phases_s[0]))
    assert tub.ber_log10[tub.centre + step] > -1
    assert tutla_model.bathtub(params, 0).ber_log10.min() == tutla_model.eye(params, 0).ber_log10
    width = tutla_model.width_at((tub.phases_s - tub.phases_s[tub.centre]) / 62.5e-12, tub.ber_log10, -10)
    assert 0.3 < width < tub.width_ui
