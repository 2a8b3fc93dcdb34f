import numpy as np
import pytest

from tutla import measure
from tutla.measure import (MINIMUM_EVIDENCE, MeasureError, align_bits, eye_opening, find_latency, leg_resistance,
                           opening_by_phase, output_impedance, sample_waveform)

UI = 62.5e-12
RAMP = 0.6
SHIFT = 0.345


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


# Each bit settles at main * b[k] + post * b[k-1] (b = +-1) after a linear ramp of RAMP UI from its start.
# Its eye runs from RAMP * (main + post) / (2 * main) to 1 + RAMP / 2 UI after the start, so it is
# 2 * (main - post) high and 1 - RAMP * post / (2 * main) UI wide. SHIFT puts that eye inside the fold.
def line(bits, main, post, start=0.0):
    symbols = 2 * np.asarray(bits) - 1
    levels = main * symbols + post * np.concatenate([[-1], symbols[:-1]])
    previous = np.concatenate([[-(main + post)], levels[:-1]])
    times, volts = [], []
    for k, (before, after) in enumerate(zip(previous, levels)):
        times += [start + k * UI, start + (k + RAMP) * UI]
        volts += [before, after]
    times.append(start + len(bits) * UI)
    volts.append(levels[-1])
    return np.array(times), np.array(volts)


def eye_case(main=0.1, post=0.03, count=300, start=0.0):
    bits = prbs7(count)
    times, volts = line(bits, main, post, start)
    used = np.arange(2, count - 2)
    starts = start + (used + SHIFT) * UI
    return times, volts, bits[used], starts


def received_line(sent, lag, level=0.1):
    rng = np.random.default_rng(7)
    warmup = rng.choice([-level, level], size=lag)
    return np.concatenate([warmup, level * (2 * sent - 1)])


# bit alignment

def test_alignment_finds_lag_and_counts_planted_errors():
    sent = prbs7(400)
    received = received_line(sent, lag=37)
    skip = 60
    for index in [skip - 1, skip, 200, len(received) - 1]:
        received[index] = -received[index]

    result = align_bits(sent, received, skip, range(0, 100))

    assert result == (37, len(received) - skip, 3)


@pytest.mark.parametrize("lags", [range(37, 60), range(15, 38)])
def test_alignment_finds_lag_at_either_end_of_range(lags):
    sent = prbs7(400)
    received = received_line(sent, lag=37)

    assert align_bits(sent, received, 40, lags).lag == 37


def test_inverted_stream_counts_every_bit_as_error():
    sent = prbs7(400)
    received = -received_line(sent, lag=20)

    lag, bits, errors = align_bits(sent, received, 30, range(0, 60))

    assert (lag, bits, errors) == (20, 390, 390)


def test_alignment_fails_without_clear_lag():
    sent = prbs7(400)
    noise = np.random.default_rng(3).normal(size=420)
    with pytest.raises(MeasureError, match="no lag aligns"):
        align_bits(sent, noise, 20, range(0, 20))


def test_alignment_fails_when_range_spans_pattern_period():
    sent = prbs7(400)
    received = received_line(sent, lag=10)
    with pytest.raises(MeasureError, match="all align"):
        align_bits(sent, received, 10, range(0, 140))


def bad_alignment_inputs():
    sent = prbs7(300)
    received = 0.1 * (2 * sent - 1)
    with_nan = received.copy()
    with_nan[-1] = np.nan
    return [
        ([], received, 0, range(3)),
        (sent, [], 0, range(3)),
        (sent, None, 0, range(3)),
        (sent, with_nan, 0, range(3)),
        (sent, ["high"] * 300, 0, range(3)),
        (np.append(sent[:-1], 2), received, 0, range(3)),
        (sent[:80], received[:80], 0, range(3)),
        (sent, received, 250, range(3)),
        (sent, received, -1, range(3)),
        (sent, received, 0, []),
        (sent, received, 0, None),
        (sent, received, 0.5, range(3)),
    ]


def test_alignment_base_of_bad_inputs_is_good():
    sent = prbs7(300)
    assert align_bits(sent, 0.1 * (2 * sent - 1), 0, range(3)) == (0, 300, 0)


@pytest.mark.parametrize("sent, received, skip, lags", bad_alignment_inputs())
def test_alignment_fails_on_bad_input(sent, received, skip, lags):
    with pytest.raises(MeasureError):
        align_bits(sent, received, skip, lags)


# latency over the whole pattern

def idle_line(bits, start, main=0.1, post=0.03, rest=None, tail=0.5):
    """The line from start on, resting from time zero at the idle level (a zero after a zero) or at rest."""
    times, volts = line(bits, main, post, start)
    before = ([0.0], [volts[0]]) if rest is None else ([0.0, start - 0.01 * UI], [rest, rest])
    return (np.concatenate([before[0], times, [times[-1] + tail * UI]]),
            np.concatenate([before[1], volts, [volts[-1]]]))


@pytest.mark.parametrize("start", [3 * UI, 150 * UI, 150.4 * UI, 700 * UI])
def test_latency_of_a_known_line(start):
    # the flat part of each bit runs from 0.6 to 1 UI after its start, where the correlation peaks
    bits = prbs7(400)
    times, volts = idle_line(bits, start)
    found = find_latency(times, volts, bits, UI)
    assert 0.6 * UI - 1e-15 <= found.first - start <= UI + 1e-15
    assert found.polarity == 1
    assert found.score == pytest.approx(1.0)
    assert found.evidence > 100


def test_latency_of_an_inverted_line():
    bits = prbs7(400)
    times, volts = idle_line(bits, 150 * UI)
    found = find_latency(times, -volts, bits, UI)
    assert 0.6 * UI - 1e-15 <= found.first - 150 * UI <= UI + 1e-15
    assert found.polarity == -1


@pytest.mark.parametrize("flat_first", [True, False])
def test_latency_takes_the_stronger_of_two_copies_in_either_order(flat_first):
    # the pattern twice, once at full and once at a third of the level: the full one wins wherever it lies
    bits = prbs7(200)
    early = idle_line(bits, 100 * UI, main=0.033 if flat_first else 0.1, post=0.0)
    late = idle_line(bits, 400 * UI, main=0.1 if flat_first else 0.033, post=0.0)
    times = np.arange(0, 601 * UI, UI / 8)
    volts = np.where(times < 350 * UI, np.interp(times, *early), np.interp(times, *late))
    found = find_latency(times, volts, bits, UI)
    expected = 400 * UI if flat_first else 100 * UI
    assert 0.6 * UI - 1e-15 <= found.first - expected <= UI + 1e-15


def test_latency_without_idle_and_a_period_missing_is_ambiguous():
    bits = prbs7(400)
    end = (150 + 400 - 140) * UI
    times, volts = idle_line(bits, 150 * UI, rest=0.0)
    with pytest.raises(MeasureError, match="ambiguous"):
        find_latency(times[times < end], volts[times < end], bits, UI)
    times, volts = idle_line(bits, 150 * UI)
    found = find_latency(times[times < end], volts[times < end], bits, UI)
    assert found.evidence > MINIMUM_EVIDENCE


def test_latency_of_noise_fails():
    rng = np.random.default_rng(11)
    times = np.arange(900) * UI
    with pytest.raises(MeasureError):
        find_latency(times, rng.normal(size=900), prbs7(400), UI)


@pytest.mark.parametrize("times, volts, bits", [
    (np.arange(50) * UI, np.ones(50), prbs7(400)),
    (np.arange(900) * UI, np.zeros(900), prbs7(400)),
    (np.arange(900) * UI, np.append(np.ones(899), np.nan), prbs7(400)),
    (np.arange(900) * UI, np.ones(900), np.append(prbs7(399), 2)),
    (np.arange(900) * UI, np.ones(900), []),
    (None, np.ones(900), prbs7(400)),
])
def test_latency_fails_on_bad_input(times, volts, bits):
    with pytest.raises(MeasureError):
        find_latency(times, volts, bits, UI)


# sampling

def test_sampling_interpolates_non_uniform_steps():
    times = np.array([0.0, 1.0, 4.0, 5.2]) * UI
    volts = [0.0, 0.1, -0.2, -0.2]

    samples = sample_waveform(times, volts, 1.5 * UI, 0.5 * UI)

    assert samples == pytest.approx([0.05, 0.0, -0.15, -0.2], abs=1e-12)


def test_sampling_at_eye_centre_then_alignment_recovers_levels_and_lag():
    sent = prbs7(400)
    lag = 25
    delayed = np.concatenate([prbs7(lag) ^ 1, sent])
    times, volts = line(delayed, 0.1, 0.03, start=3 * UI)
    delayed_levels = 0.1 * (2 * delayed - 1) + 0.03 * np.concatenate([[-1], 2 * delayed[:-1] - 1])

    samples = sample_waveform(times, volts, UI, 3 * UI + 0.8 * UI, count=len(delayed))

    assert samples == pytest.approx(delayed_levels, abs=1e-12)
    assert align_bits(sent, samples, 40, range(0, 60)) == (lag, len(delayed) - 40, 0)


@pytest.mark.parametrize("times, volts, phase, count", [
    ([0.0, 2 * UI, 1 * UI, 3 * UI], [0.0, 0.1, 0.2, 0.3], 0.0, None),
    ([0.0, 1 * UI, 1 * UI, 3 * UI], [0.0, 0.1, 0.2, 0.3], 0.0, None),
    ([0.0, 1 * UI, 2 * UI, 3 * UI], [0.0, float("nan"), 0.2, 0.3], 0.0, None),
    ([0.0, 1 * UI, 2 * UI, 3 * UI], [0.0, 0.1, 0.2], 0.0, None),
    ([0.0, 1 * UI, 2 * UI, 3 * UI], [0.0, 0.1, 0.2, 0.3], -0.1 * UI, None),
    ([0.0, 1 * UI, 2 * UI, 3 * UI], [0.0, 0.1, 0.2, 0.3], 0.5 * UI, 4),
    ([0.0, 1 * UI, 2 * UI, 3 * UI], [0.0, 0.1, 0.2, 0.3], 3.5 * UI, None),
    ([], [], 0.0, None),
    (None, [0.0, 0.1], 0.0, None),
])
def test_sampling_fails_on_bad_waveform(times, volts, phase, count):
    with pytest.raises(MeasureError):
        sample_waveform(times, volts, UI, phase, count)


# eye

def test_eye_of_known_prbs_line():
    times, volts, bits, starts = eye_case(main=0.1, post=0.03)

    for bit_starts in [starts, float(starts[0])]:
        eye = eye_opening(times, volts, UI, bits, bit_starts)
        assert eye.height == pytest.approx(0.14, abs=1e-6)
        assert eye.width == pytest.approx(0.91, abs=2e-3)
        assert RAMP - SHIFT <= eye.centre <= 1 - SHIFT

    ramp_end = RAMP - SHIFT
    narrow = eye_opening(times, volts, UI, bits, starts, phases=64)
    assert narrow.width == pytest.approx(0.91, abs=2e-3)
    assert narrow.centre == pytest.approx(np.ceil(ramp_end * 64) / 64)


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_eye_ignores_offset(offset):
    times, volts, bits, starts = eye_case()

    eye = eye_opening(times, volts + offset, UI, bits, starts)

    assert eye.height == pytest.approx(0.14, abs=1e-6)
    assert eye.width == pytest.approx(0.91, abs=2e-3)


@pytest.mark.parametrize("worse_first", [True, False])
def test_eye_takes_worse_half(worse_first):
    # the worse half is 80 mV high and 0.90 UI wide, the better 140 mV and 0.91 UI
    halves = [dict(main=0.06, post=0.02), dict(main=0.1, post=0.03)]
    if not worse_first:
        halves.reverse()
    first = eye_case(**halves[0], count=200)
    second = eye_case(**halves[1], count=200, start=210 * UI)

    times = np.concatenate([first[0], second[0]])
    volts = np.concatenate([first[1], second[1]])
    bits = np.concatenate([first[2], second[2]])
    starts = np.concatenate([first[3], second[3]])
    eye = eye_opening(times, volts, UI, bits, starts)

    assert eye.height == pytest.approx(0.08, abs=1e-6)
    assert eye.width == pytest.approx(0.90, abs=2e-3)


def test_inverted_labels_give_closed_eye():
    times, volts, bits, starts = eye_case(main=0.1, post=0.03)

    eye = eye_opening(times, volts, UI, 1 - bits, starts)

    assert eye.height == pytest.approx(-0.26, abs=1e-6)
    assert eye.width == 0


def test_eye_across_fold_edge_fails():
    times, volts, bits, starts = eye_case()
    with pytest.raises(MeasureError, match="edge of the fold"):
        eye_opening(times, volts, UI, bits, starts - SHIFT * UI)


def bad_eye_inputs():
    times, volts, bits, starts = eye_case()
    few = np.arange(10, 20)
    volts_with_nan = volts.copy()
    volts_with_nan[50] = np.nan
    garbled_bits = bits.copy()
    garbled_bits[3] = 2
    return [
        (times, volts, bits[few], starts[few], 128),
        (times, volts, bits, starts[:-1], 128),
        (times, volts, garbled_bits, starts, 128),
        (times, volts_with_nan, bits, starts, 128),
        (times[::-1], volts, bits, starts, 128),
        (times, volts, bits, starts + 2 * UI, 128),
        (times, volts, bits, starts, 32),
        (times, volts, bits, None, 128),
        (times, volts, [], [], 128),
        (times, volts[:-1], bits, starts, 128),
    ]


@pytest.mark.parametrize("times, volts, bits, starts, phases", bad_eye_inputs())
def test_eye_fails_on_bad_input(times, volts, bits, starts, phases):
    with pytest.raises(MeasureError):
        eye_opening(times, volts, UI, bits, starts, phases)


# impedance

def source(current, resistance=50.0, offset=0.35):
    return offset + resistance * current, current


def test_impedance_of_50_ohm_source_with_offset():
    first, second = source(2e-3), source(-3e-3)

    assert output_impedance(first, second) == pytest.approx(50.0, rel=1e-9)
    assert output_impedance(second, first) == pytest.approx(50.0, rel=1e-9)


def test_current_out_of_pad_reads_negative():
    (first_voltage, first_current), (second_voltage, second_current) = source(2e-3), source(-3e-3)

    assert output_impedance((first_voltage, -first_current), (second_voltage, -second_current)) == pytest.approx(-50.0)


def test_leg_resistance_in_both_states():
    pulling_up = (0.45, -(0.7 - 0.45) / 50)
    pulling_down = (0.25, 0.25 / 50)

    assert leg_resistance(pulling_up, "high", vdd=0.7) == pytest.approx(50.0, rel=1e-9)
    assert leg_resistance(pulling_down, "low") == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("point, level, vdd", [
    ((0.45, (0.7 - 0.45) / 50), "high", 0.7),
    ((0.25, -0.25 / 50), "low", None),
    ((0.45, -0.005), "high", None),
    ((0.45, 0.0), "low", None),
    ((0.45, -0.005), "middle", 0.7),
    ((None, -0.005), "high", 0.7),
    ((0.45,), "high", 0.7),
    (None, "low", None),
])
def test_leg_resistance_fails_on_bad_input(point, level, vdd):
    with pytest.raises(MeasureError):
        leg_resistance(point, level, vdd)


@pytest.mark.parametrize("first, second", [
    ((0.45, 2e-3), (0.40, 2e-3)),
    ((0.45, 2e-3), None),
    ((0.45, None), (0.40, 1e-3)),
    ((float("nan"), 2e-3), (0.40, 1e-3)),
    (("0.45", 2e-3), (0.40, 1e-3)),
])
def test_impedance_fails_on_bad_input(first, second):
    with pytest.raises(MeasureError):
        output_impedance(first, second)


def test_fold_span_must_be_sane():
    times = np.linspace(0, 100 * UI, 1001)
    volts = np.sin(times)
    bits = np.array(prbs7(40))
    for span in (0, -1, 5, float("nan")):
        with pytest.raises(MeasureError):
            opening_by_phase(times, volts, UI, bits, 2 * UI, 64, span)
    grid, _ = opening_by_phase(times, volts, UI, bits, 2 * UI, 64, 1.5)
    assert len(grid) == 96 and grid[-1] == pytest.approx(95 / 64)


@pytest.mark.parametrize("model, lane_eye", [(0.110, 0.100), (0.090, 0.100)])
def test_model_error_is_a_share_of_the_lane_eye(model, lane_eye):
    assert measure.model_error_pct(model, lane_eye) == pytest.approx(10.0, abs=1e-9)


def test_model_error_of_unequal_eyes_depends_on_which_is_the_lane():
    assert measure.model_error_pct(0.100, 0.080) == pytest.approx(25.0)
    assert measure.model_error_pct(0.080, 0.100) == pytest.approx(20.0)


@pytest.mark.parametrize("model, lane_eye", [(0.1, 0.0), (0.1, -0.01), (0.1, float("nan")), (None, 0.1), ("0.1", 0.1)])
def test_model_error_refuses_a_closed_lane_eye_or_garbage(model, lane_eye):
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(model, lane_eye)
