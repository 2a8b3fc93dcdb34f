import math
from pathlib import Path

import numpy as np
import pytest
from test_model import DELAY, VDD, delayed, gaussian, synthetic

import tutla_model
from tutla import phase_margin
from tutla_model import ModelError, blocks, driver, link

UI = blocks.UI
PAD_ORIGIN = blocks.START + 0.85e-9
MUX_ORIGIN = blocks.START + 0.55e-9
RISE = np.array([1.0, 2.5, -0.5, 4.0]) * 1e-12
FALL = np.array([-2.0, 0.5, 3.0, -1.5]) * 1e-12
MAIN_SHIFTS = np.array([[-1e-12, -12e-12], [1e-12, -5e-12]])
POST_SHIFTS = np.array([[-2e-12, -5e-12], [-4e-12, -7e-12]])


def wave(bits, origin, rise, fall, times, edge=3e-12, level=0.35, shifts=np.zeros((2, 2)), dips=()):
    """tanh edges of a bit stream: a rise into bit i at i UI + rise[i mod 4], a fall at i UI + fall[i - 1 mod 4],
    each moved by shifts[new bit][after a single bit]; dips holds (bit, width) where a run of ones falls for width at
    the start of that bit."""
    found = np.full_like(times, -level if bits[0] == 0 else level)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            single = int(index >= 2 and bits[index - 1] != bits[index - 2])
            at = rise[index % 4] if bits[index] else fall[(index - 1) % 4]
            centre = origin + index * UI + at + shifts[bits[index], single]
            found += (1 if bits[index] else -1) * level * (1 + np.tanh((times - centre) / edge))
    for index, width in dips:
        start = origin + index * UI + fall[(index - 1) % 4]
        found -= level * (np.tanh((times - start) / edge) - np.tanh((times - start - width) / edge))
    return found


def launch_file(folder, rise=RISE, fall=FALL, mux_sign=1, dips=(), columns=None, shifts=(MAIN_SHIFTS, POST_SHIFTS),
                mux_edges=None):
    _, _, main_bits, post_bits = blocks.launch_streams()
    times = np.arange(0, PAD_ORIGIN + len(main_bits) * UI + 1e-9, 0.5e-12)
    main = wave(main_bits, PAD_ORIGIN, rise, fall, times, 8e-12, shifts=shifts[0])
    # the post pads carry the post stream inverted, timed by the post mux4's own edges
    post = -wave(post_bits, PAD_ORIGIN, rise, fall, times, 8e-12, shifts=shifts[1])
    mux = mux_sign * wave(main_bits, MUX_ORIGIN, *(mux_edges or (rise, fall)), times, dips=dips)
    table = np.column_stack([times, main, post, mux])
    np.savetxt(Path(folder) / "model_launch.txt", table if columns is None else table[:, :columns])


# extraction from the launch bench

def test_window_edges_of_a_known_launch(tmp_path):
    launch_file(tmp_path)
    found = blocks.read_launch(tmp_path, 5e-12)
    assert found["window_rise"] == pytest.approx(RISE - RISE.mean(), abs=0.05e-12)
    assert found["window_fall"] == pytest.approx(FALL - FALL.mean(), abs=0.05e-12)

    # the direction means go with the pad's own shifts, about the mean rise and fall after longer runs
    direction = np.array([FALL.mean(), RISE.mean()])[:, None]
    main = MAIN_SHIFTS + direction
    origin = main[:, 0].mean()
    assert found["edge_shifts"][0] == pytest.approx(main - origin, abs=0.05e-12)
    assert found["edge_shifts"][1] == pytest.approx(POST_SHIFTS + direction - origin, abs=0.05e-12)
    assert found["launch_delay"] == pytest.approx(PAD_ORIGIN - blocks.START + origin, abs=0.05e-12)


def test_window_edges_are_those_the_pads_show(tmp_path):
    # the mux4 output's own edges only have to follow the bits
    launch_file(tmp_path, mux_edges=(np.zeros(4), np.array([0.0, 0.0, 5e-12, 0.0])))
    found = blocks.read_launch(tmp_path, 5e-12)
    assert found["window_rise"] == pytest.approx(RISE - RISE.mean(), abs=0.05e-12)
    assert found["window_fall"] == pytest.approx(FALL - FALL.mean(), abs=0.05e-12)


def test_a_late_phase_moves_the_opening_of_its_window_and_the_closing_of_the_next(tmp_path):
    # small pad shifts, as measured, so that the late edges keep the spacing the bench allows
    shifts = (MAIN_SHIFTS / 5, POST_SHIFTS / 5)
    launch_file(tmp_path, shifts=shifts)
    nominal = blocks.read_launch(tmp_path, 5e-12)
    rise, fall = RISE.copy(), FALL.copy()
    rise[1] += 10e-12
    fall[2] += 10e-12
    launch_file(tmp_path, rise, fall, shifts=shifts)
    late = blocks.read_launch(tmp_path, 5e-12)
    # each direction is known about its own mean, which moves by a quarter of the skew
    assert late["window_rise"] - nominal["window_rise"] == pytest.approx(np.array([0, 10, 0, 0]) * 1e-12 - 2.5e-12,
                                                                         abs=0.05e-12)
    assert late["window_fall"] - nominal["window_fall"] == pytest.approx(np.array([0, 0, 10, 0]) * 1e-12 - 2.5e-12,
                                                                         abs=0.05e-12)


def test_swapped_edges_are_told_apart(tmp_path):
    # rise and fall exchanged, and the closings moved on by one window: neither reads as the known launch
    launch_file(tmp_path, FALL, RISE)
    found = blocks.read_launch(tmp_path, 5e-12)
    assert np.max(np.abs(found["window_rise"] - (RISE - RISE.mean()))) > 1e-12
    launch_file(tmp_path, RISE, np.roll(FALL, 1))
    found = blocks.read_launch(tmp_path, 5e-12)
    assert np.max(np.abs(found["window_fall"] - (FALL - FALL.mean()))) > 1e-12


def test_an_inverted_mux_output_fails(tmp_path):
    launch_file(tmp_path, mux_sign=-1)
    with pytest.raises(ModelError, match="mux4 output"):
        blocks.read_launch(tmp_path, 5e-12)


def test_a_run_of_ones_that_dips_at_the_mux_output_fails(tmp_path):
    _, _, main_bits, _ = blocks.launch_streams()
    # bit 15 lies inside the run of ones from bit 12: a gap of 2.5 ps before it takes the output from its high level
    # to a fifth of it, 0.5 ps to 83 % of it, and 6 ps through zero
    assert main_bits[14] == main_bits[15] == 1
    launch_file(tmp_path, dips=[(15, 2.5e-12)])
    with pytest.raises(ModelError, match="dips to 2[0-4] %"):
        blocks.read_launch(tmp_path, 5e-12)
    launch_file(tmp_path, dips=[(15, 6e-12)])
    with pytest.raises(ModelError):
        blocks.read_launch(tmp_path, 5e-12)
    launch_file(tmp_path, dips=[(15, 0.5e-12)])
    blocks.read_launch(tmp_path, 5e-12)


@pytest.mark.parametrize("columns", [2, 3])
def test_a_launch_without_the_mux_output_fails(tmp_path, columns):
    launch_file(tmp_path, columns=columns)
    with pytest.raises(ModelError, match="columns"):
        blocks.read_launch(tmp_path, 5e-12)


def test_a_missing_or_garbled_launch_fails(tmp_path):
    with pytest.raises(ModelError, match="not written"):
        blocks.read_launch(tmp_path, 5e-12)
    (tmp_path / "model_launch.txt").write_text("0 0.1 0.1 0.1\n1e-12 0.1 x 0.1\n")
    with pytest.raises(ModelError, match="garbled"):
        blocks.read_launch(tmp_path, 5e-12)
    (tmp_path / "model_launch.txt").write_text("0 0.1 0.1 0.1\n1e-12 0.1 0.1\n")
    with pytest.raises(ModelError, match="garbled"):
        blocks.read_launch(tmp_path, 5e-12)


def test_window_edges_need_every_class():
    indices = np.array([4, 5, 6, 7, 9, 10, 11, 12])
    bits_after = np.array([1, 0, 1, 0, 1, 0, 1, 0])
    single = np.array([0, 1, 1, 1, 0, 1, 1, 1], bool)
    with pytest.raises(ModelError, match="after a"):
        blocks.window_edges(indices, np.zeros(len(indices)), bits_after, single)


def test_launch_words_hold_every_class_in_every_window():
    _, _, main_bits, _ = blocks.launch_streams()
    found = set()
    for index in range(blocks.STEP_BITS[0], len(main_bits)):
        if main_bits[index] != main_bits[index - 1]:
            found.add((main_bits[index], index % 4, main_bits[index - 1] != main_bits[index - 2]))
    assert len(found) == 16


# the model's use of the edges

def params_with(rise=(0.0,) * 4, fall=(0.0,) * 4, **changes):
    return synthetic(window_rise=np.array(rise), window_fall=np.array(fall), **changes)


def states_of(params, k=0):
    return {(main, old): driver.level(params, 64, main, old, k) for main in (0, 1) for old in (0, 1)}


BITS = [0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0, 1, 0, 1, 1, 0]


def test_a_late_phase_moves_exactly_its_edges():
    base = params_with()
    late = phase_margin.skewed(base, 1, 10e-12)
    assert late.window_rise == pytest.approx([0, 10e-12, 0, 0])
    assert late.window_fall == pytest.approx([0, 0, 10e-12, 0])
    states = states_of(base)
    before = link.transitions(base, BITS, states, link.launch_times(base, len(BITS)), (0, 0, 0))
    after = link.transitions(late, BITS, states, link.launch_times(late, len(BITS)), (0, 0, 0))
    # at k = 0 only the main stream moves the level: rises into window 1 and falls into window 3 come 10 ps late,
    # and a run of ones into window 1 now dips for the 10 ps between window 0 closing and window 1 opening
    high = states[(1, 0)] - states[(0, 0)]
    expected = []
    for index in range(1, len(BITS)):
        now, one = BITS[index], BITS[index - 1]
        if now != one:
            late_edge = (now == 1 and index % 4 == 1) or (now == 0 and index % 4 == 3)
            expected.append((index * UI + 10e-12 * late_edge, high if now else -high))
        elif now == 1 and index % 4 == 1:
            expected += [(index * UI, -high), (index * UI + 10e-12, high)]
    assert [time for time, _ in before] == pytest.approx([index * UI for index in range(1, len(BITS))
                                                          if BITS[index] != BITS[index - 1]], abs=1e-18)
    assert [time for time, _ in after] == pytest.approx([time for time, _ in expected], abs=1e-18)
    assert [change for _, change in after] == pytest.approx([change for _, change in expected])
    # a rise into window 1, a fall into window 3 and a dip are all there
    assert any(abs(time - 15 * UI - 10e-12) < 1e-18 for time, _ in after)
    assert any(abs(time - 13 * UI - 10e-12) < 1e-18 for time, _ in after)
    assert any(abs(time - 9 * UI) < 1e-18 for time, _ in after)


def test_each_transition_takes_its_own_window_edge():
    rise, fall = [1e-12, 2e-12, 3e-12, 4e-12], [-1e-12, -2e-12, -3e-12, -4e-12]
    params = params_with(rise, fall)
    states = states_of(params)
    bits = [1, 0, 1, 0, 1, 0, 1, 0]
    found = link.transitions(params, bits, states, link.launch_times(params, len(bits)), (0, 0, 0))
    main = [time for time, change in found if abs(change) > 2 * VDD / 32 * 10]
    # k = 0: every change is the main stream's; a rise into bit i at rise[i], a fall at fall[i - 1]
    expected = [index * UI + (rise[index % 4] if bit else fall[(index - 1) % 4]) for index, bit in enumerate(bits)]
    assert main == pytest.approx(expected, abs=1e-18)


def test_a_gap_dips_a_run_of_ones_and_an_overlap_does_not():
    gap = 12e-12
    # window 2 opens gap late: a gap before it, and window 3 open longer by as much
    params = params_with([0, 0, gap, 0], [0, 0, 0, 0])
    assert link.window_gaps(params) == pytest.approx([0, 0, gap, 0])
    states = states_of(params)
    bits = [1, 1, 1, 1, 1, 1, 1, 1]
    found = link.transitions(params, bits, states, link.launch_times(params, len(bits)), (1, 1, 1))
    depth = states[(0, 1)] - states[(1, 1)]
    assert [time for time, _ in found] == pytest.approx([2 * UI, 2 * UI + gap, 6 * UI, 6 * UI + gap])
    assert [change for _, change in found] == pytest.approx([depth, -depth, depth, -depth])
    overlap = params_with([0, 0, -gap, 0], [0, 0, 0, 0])
    assert link.transitions(overlap, bits, states, link.launch_times(overlap, len(bits)), (1, 1, 1)) == []
    zeros = [0] * 8
    assert link.transitions(params, zeros, states, link.launch_times(params, len(zeros)), (0, 0, 0)) == []


def test_the_post_stream_dips_a_bit_later():
    gap = 12e-12
    params = params_with([0, 0, gap, 0], [0, 0, 0, 0])
    states = states_of(params, 4)
    # main 1 1 then 0 at window 2: the main stream falls there, the post stream still holds two ones and dips
    bits = [1, 1, 0, 0]
    found = link.transitions(params, bits, states, link.launch_times(params, len(bits)), (0, 0, 0))
    at_two = sorted((time, change) for time, change in found if 1.5 * UI < time < 2.5 * UI)
    dip = states[(0, 0)] - states[(0, 1)]
    assert [time for time, _ in at_two] == pytest.approx([2 * UI, 2 * UI, 2 * UI + gap])
    assert sorted(change for _, change in at_two)[1:] == pytest.approx(sorted([dip, -dip]))


def test_a_gap_closes_the_eye_and_its_worst_case():
    lossy = delayed(gaussian(12e9))
    nominal = tutla_model.eye(params_with(transfer=lossy), 0)
    gapped = tutla_model.eye(params_with([0, 0, 15e-12, 0], [0, 0, 0, 0], transfer=lossy), 0)
    assert gapped.height_v < nominal.height_v - 0.05
    assert gapped.pd_height_v < nominal.pd_height_v - 0.05 and gapped.pd_height_v <= gapped.height_v


@pytest.mark.parametrize("k", [0, 4])
def test_peak_distortion_matches_superposition_on_a_short_channel_with_a_gap(k):
    # a channel with no memory past three bits: PRBS7 holds every four-bit history in every window, and at k = 4 the
    # post stream dips as well
    transfer = delayed(gaussian(20e9))
    nominal = tutla_model.eye(params_with(transfer=transfer), k)
    found = tutla_model.eye(params_with([0, 0, 10e-12, 0], [0, 0, 0, 0], transfer=transfer), k)
    assert found.height_v < nominal.height_v - 0.01
    assert found.pd_height_v == pytest.approx(found.height_v, abs=0.5e-3)


def test_far_end_samples_take_the_dip_through_the_channel():
    params = params_with([0, 0, 20e-12, 0], [0, 0, 0, 0], transfer=delayed(gaussian(20e9)))
    params.centre_s = DELAY
    drive = np.ones(16)
    plain = params_with(transfer=delayed(gaussian(20e9)))
    plain.centre_s = params.centre_s
    dipped, flat = link.far_end_samples(params, drive), link.far_end_samples(plain, drive)
    high, low = driver.levels_of(params, 64, [1.0, -1.0])
    # the first bit of window 2 after a one: the whole level falls to the low level for the gap
    expected = (low - high) * (link.step_at(params, params.centre_s) - link.step_at(params, params.centre_s - 20e-12))
    for bit in (2, 6, 10, 14):
        assert dipped[bit] - flat[bit] == pytest.approx(expected, abs=1e-6)
    for bit in (1, 3, 4, 5):
        assert dipped[bit] == pytest.approx(flat[bit], abs=2e-3)
    assert expected < -0.01


# phase errors and the margin scan

def test_duty_error_moves_every_window_edge_by_half():
    params = phase_margin.duty(params_with(), -0.02)
    assert params.window_rise == pytest.approx([2.5e-12] * 4)
    assert params.window_fall == pytest.approx([-2.5e-12] * 4)
    assert link.window_gaps(params) == pytest.approx([5e-12] * 4)
    assert UI + params.window_fall - params.window_rise == pytest.approx([UI - 5e-12] * 4)


def test_skew_shortens_its_window_and_lengthens_the_next():
    params = phase_margin.skewed(params_with(), 3, -10e-12)
    # window 3 opens early and window 0 closes early, so window 0 leaves a gap before window 1
    assert UI + params.window_fall - params.window_rise == pytest.approx([UI - 10e-12, UI, UI, UI + 10e-12])
    assert link.window_gaps(params) == pytest.approx([0, 10e-12, 0, -10e-12], abs=1e-18)
    with pytest.raises(phase_margin.MarginError):
        phase_margin.skewed(params, 4, 1e-12)


VALUES = np.arange(-20, 21, 2.0)


@pytest.mark.parametrize("flip", [1, -1])
def test_crossings_either_side_with_unequal_slopes(flip):
    values = VALUES * flip
    figures = np.where(values > 0, 1 - 0.1 * values, 1 + 0.05 * values)
    order = np.argsort(values)
    values, figures = values[order], figures[order]
    assert phase_margin.crossing(values, figures, 0.45, 1) == pytest.approx(5.5)
    assert phase_margin.crossing(values, figures, 0.45, -1) == pytest.approx(-11.0)
    # the same figure mirrored: the steep side is now the negative one
    mirrored = figures[::-1]
    assert phase_margin.crossing(values, mirrored, 0.45, -1) == pytest.approx(-5.5)
    assert phase_margin.crossing(values, mirrored, 0.45, 1) == pytest.approx(11.0)


def test_a_crossing_on_a_point_and_between_points():
    figures = np.array([0.2, 0.6, 1.0, 0.8, 0.4])
    values = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert phase_margin.crossing(values, figures, 0.6, -1) == pytest.approx(-1.0)
    assert phase_margin.crossing(values, figures, 0.45, -1) == pytest.approx(-1.375)
    assert phase_margin.crossing(values, figures, 0.45, 1) == pytest.approx(1.875)


def test_no_crossing_fails_and_never_gives_zero():
    figures = 1 - 0.01 * np.abs(VALUES)
    for direction in (1, -1):
        with pytest.raises(phase_margin.MarginError, match="stays above"):
            phase_margin.crossing(VALUES, figures, 0.45, direction)
    with pytest.raises(phase_margin.MarginError, match="at zero"):
        phase_margin.crossing(VALUES, figures, 1.5, 1)


@pytest.mark.parametrize("values, figures, direction", [
    ([0.0, 1.0, 2.0], [1.0, 0.5], 1),
    ([0.0, 2.0, 1.0], [1.0, 0.5, 0.2], 1),
    ([1.0, 2.0, 3.0], [1.0, 0.5, 0.2], 1),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 0.2], 1),
    ([0.0, 1.0, 2.0], [1.0, 0.5, 0.2], 0),
])
def test_a_garbled_scan_fails(values, figures, direction):
    with pytest.raises(phase_margin.MarginError):
        phase_margin.crossing(values, figures, 0.45, direction)


def test_margins_read_both_figures_both_ways():
    rows = np.column_stack([VALUES * 1e-12, 0.1 - 0.004 * np.abs(VALUES), 0.8 - np.abs(VALUES) * 0.025,
                            np.zeros(len(VALUES)), np.zeros(len(VALUES))])
    found = phase_margin.margins(rows, (0.04, 0.45))
    assert found[("height", 1)] == pytest.approx(15e-12) and found[("height", -1)] == pytest.approx(-15e-12)
    assert found[("width", 1)] == pytest.approx(14e-12) and found[("width", -1)] == pytest.approx(-14e-12)


def test_eye_limits_come_from_the_specification(tmp_path):
    assert phase_margin.eye_limits() == (pytest.approx(0.040), pytest.approx(0.45))
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "eye_height"\nmin = 40\nunit = "mV"\n')
    with pytest.raises(phase_margin.MarginError):
        phase_margin.eye_limits(tmp_path / "limits.toml")


# transistor check

DECK = """* deck
v_ck4_0 ck4_0_src 0 pwl(0 0)
v_ck4_1 ck4_1_src 0 pwl(0 0)
xdrv_ck4_1 0 vdd ck4_1_src ck4_1 INVx2_ASAP7_75t_R
"""


def test_a_late_clock_replaces_only_its_own_source():
    text = phase_margin.late_clock(DECK, 1, 10e-12, VDD, 1e-9, 200e-12)
    lines = text.splitlines()
    assert lines[1] == "v_ck4_0 ck4_0_src 0 pwl(0 0)" and lines[3].startswith("xdrv_ck4_1 ")
    # the source carries the complement: its first fall is the clock's first rise, 200 + 62.5 + 10 ps
    words = lines[2].split("pwl(")[1].rstrip(")").split()
    points = [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])]
    assert points[0] == (0.0, pytest.approx(VDD))
    assert points[1][0] == pytest.approx(272.5e-12) and points[2][1] == 0.0
    with pytest.raises(phase_margin.MarginError):
        phase_margin.late_clock(DECK, 2, 10e-12, VDD, 1e-9, 200e-12)
    with pytest.raises(phase_margin.MarginError):
        phase_margin.late_clock(DECK + DECK.splitlines()[2] + "\n", 1, 10e-12, VDD, 1e-9, 200e-12)


def test_transition_moves_of_a_late_phase(tmp_path):
    nominal, late = tmp_path / "nominal", tmp_path / "late"
    nominal.mkdir()
    late.mkdir()
    launch_file(nominal)
    rise, fall = RISE.copy(), FALL.copy()
    rise[1] += 10e-12
    fall[2] += 10e-12
    # the late run's runs of ones dip into window 1, where the gap now lies
    _, _, bits, _ = blocks.launch_streams()
    dips = [(bit, 10e-12) for bit in range(13, len(bits)) if bits[bit] == bits[bit - 1] == 1 and bit % 4 == 1]
    assert dips
    launch_file(late, rise, fall, dips=dips)
    indices, after, launched, moves = phase_margin.transition_moves(nominal, late, 1)
    assert np.any(launched & (after == 1)) and np.any(launched & (after == 0)) and np.any(~launched)
    assert np.all((indices % 4 == 1)[launched & (after == 1)]) and np.all((indices % 4 == 3)[launched & (after == 0)])
    for name in ("mux", "pad"):
        assert moves[name] == pytest.approx(np.where(launched, 10e-12, 0.0), abs=0.1e-12)


def test_transition_moves_refuse_a_lost_transition(tmp_path):
    nominal, late = tmp_path / "nominal", tmp_path / "late"
    nominal.mkdir()
    late.mkdir()
    launch_file(nominal)
    rise = RISE.copy()
    rise[2] += 30e-12
    launch_file(late, rise, FALL)
    with pytest.raises(phase_margin.MarginError, match="within a third"):
        phase_margin.transition_moves(nominal, late, 2)
    (late / "model_launch.txt").unlink()
    with pytest.raises(phase_margin.MarginError, match="not written"):
        phase_margin.transition_moves(nominal, late, 2)


def test_model_pad_crossings_follow_the_window_edges():
    _, _, bits, _ = blocks.launch_streams()
    indices = np.array([index for index in range(12, len(bits)) if bits[index] != bits[index - 1]])
    base = params_with()
    found = phase_margin.model_pad_crossings(base, indices)
    # the synthetic edge is a 1 ps ramp centred on its time, so each crossing is its transition's time
    assert found == pytest.approx(indices * UI, abs=0.05e-12)
    moves = phase_margin.model_pad_crossings(phase_margin.skewed(base, 1, 10e-12), indices) - found
    after = np.array(bits)[indices]
    launched = ((after == 1) & (indices % 4 == 1)) | ((after == 0) & (indices % 4 == 3))
    assert moves == pytest.approx(np.where(launched, 10e-12, 0.0), abs=0.05e-12)


def test_margin_lines_keep_the_sign_and_name_a_missing_crossing():
    rows = np.column_stack([VALUES * 1e-12, 0.1 - 0.004 * np.abs(VALUES), np.full(len(VALUES), 0.8),
                            np.zeros(len(VALUES)), np.zeros(len(VALUES))])
    found = phase_margin.margins(rows, (0.04, 0.45))
    assert found[("width", 1)] is None and found[("width", -1)] is None
    lines = phase_margin.margin_lines(found, "skew", ("early", "late"), 1e12, "ps", 20e-12)
    assert lines == ["skew_at_height_limit_early_ps = -15.00", "skew_at_height_limit_late_ps = +15.00",
                     "skew_at_width_limit_early_ps = none, above the limit out to -20.00",
                     "skew_at_width_limit_late_ps = none, above the limit out to +20.00"]
