import re
from pathlib import Path

import numpy as np
import pytest

from test_measure import RAMP, UI, prbs7
from tutla import lane, measure, spice, vectors

ROOT = Path(__file__).resolve().parent.parent
MAIN = 0.1
POST = 0.03
COUNT = 420
DELAY = 10e-9


def far_end(bits, delay=DELAY, flips=(), scale=None, idle=True, end=None):
    """The line of test_measure from delay on: bit k settles at MAIN b[k] + POST b[k-1] (b = +-1) after a ramp of
    RAMP UI. Before it the pad rests at the idle level (bit 0 after bit 0), or at 0 V without idle, and the last
    level holds for half a UI. flips invert single bits on the line only, scale multiplies single bits' levels, and
    end cuts the waveform."""
    line = np.array(bits)
    line[list(flips)] ^= 1
    symbols = 2 * line - 1
    levels = MAIN * symbols + POST * np.concatenate([[-1], symbols[:-1]])
    for index, factor in (scale or {}).items():
        levels[index] *= factor
    rest = -(MAIN + POST) if idle else 0.0
    times, volts = [0.0], [rest]
    for index, (before, after) in enumerate(zip(np.concatenate([[rest], levels[:-1]]), levels)):
        times += [delay + index * UI, delay + (index + RAMP) * UI]
        volts += [before, after]
    times += [delay + len(bits) * UI, delay + (len(bits) + 0.5) * UI]
    volts += [levels[-1], levels[-1]]
    times, volts = np.array(times), np.array(volts)
    if end is not None:
        volts = np.append(volts[times < end], np.interp(end, times, volts))
        times = np.append(times[times < end], end)
    return times, volts


# In the flat part of every bit the ones sit at 70 or 130 mV and the zeros at -70 or -130 mV, so the eye is 140 mV
# high; it is 0.91 UI wide, open from 0.39 to 1.30 UI after each bit's start, and sampled in its flat part, 0.6 to
# 1 UI after the start. The waveform ends half a UI after the last bit, so bits 417 to 419 lack the three UI of room
# and 16 to 416 are counted.
FIRST = lane.WARMUP_BITS
LAST = COUNT - lane.ROOM_UI - 1


@pytest.mark.parametrize("delay", [DELAY, DELAY + 1.8e-9, DELAY + 0.3 * UI, DELAY + 0.55 * UI, DELAY + 0.9 * UI, 2e-9])
def test_known_line_at_any_delay(delay):
    bits = prbs7(COUNT)
    found, eye, centre = lane.measure_lane(*far_end(bits, delay), bits)
    assert found == (LAST - FIRST + 1, 0, COUNT, FIRST, COUNT - LAST - 1, pytest.approx(centre - lane.START))
    assert eye.height == pytest.approx(0.14, abs=1e-3)
    assert eye.width == pytest.approx(0.91, abs=0.01)
    assert 0.39 < (centre - delay) / UI < 1.30


def test_latency_is_the_far_end_centre_of_bit_zero():
    bits = prbs7(COUNT)
    found, eye, centre = lane.measure_lane(*far_end(bits, DELAY + 1.8e-9), bits)
    assert found.latency_s == pytest.approx(DELAY + 1.8e-9 + 0.8 * UI - lane.START, abs=0.25 * UI)


@pytest.mark.parametrize("flipped, errors", [(FIRST - 1, 0), (FIRST, 1), (200, 1), (LAST, 1), (LAST + 1, 0)])
def test_single_bit_error_counts_only_inside_the_counted_bits(flipped, errors):
    bits = prbs7(COUNT)
    found, _, _ = lane.measure_lane(*far_end(bits, flips=[flipped]), bits)
    assert found.errors == errors
    assert found.bits == LAST - FIRST + 1


def test_two_errors_early_and_late():
    bits = prbs7(COUNT)
    found, _, _ = lane.measure_lane(*far_end(bits, flips=[FIRST, LAST]), bits)
    assert found.errors == 2


def inner_ones(bits):
    """Ones after a zero, which settle at 70 mV."""
    return [index for index in range(1, len(bits)) if bits[index] and not bits[index - 1]]


@pytest.mark.parametrize("where, height", [("warmup", 0.14), ("first", 0.105), ("last", 0.105), ("in flight", 0.14)])
def test_eye_is_folded_over_exactly_the_counted_bits(where, height):
    # one inner one at half its level closes the eye to 35 + 70 mV wherever it is counted
    bits = prbs7(COUNT)
    ones = inner_ones(bits)
    index = {"warmup": max(index for index in ones if index < FIRST),
             "first": min(index for index in ones if index >= FIRST),
             "last": max(index for index in ones if index <= LAST),
             "in flight": min(index for index in ones if index > LAST)}[where]
    found, eye, _ = lane.measure_lane(*far_end(bits, scale={index: 0.5}), bits)
    assert found.errors == 0
    assert eye.height == pytest.approx(height, abs=1e-3)


def test_inverted_line_counts_every_bit_as_an_error():
    bits = prbs7(COUNT)
    times, volts = far_end(bits, DELAY + 5.5 * UI)
    found, eye, _ = lane.measure_lane(times, -volts, bits)
    assert found.errors == found.bits == LAST - FIRST + 1
    assert eye.height < 0


def test_waveform_cut_early_counts_fewer_bits():
    bits = prbs7(COUNT)
    end = DELAY + 300.5 * UI
    found, _, _ = lane.measure_lane(*far_end(bits, end=end), bits)
    assert found.bits == 300 - lane.ROOM_UI - FIRST
    assert found.in_flight == COUNT - 300 + lane.ROOM_UI


def test_pattern_start_without_idle_is_ambiguous():
    # with the pad at 0 V before the pattern and more than a PRBS7 period still in flight, the position one period
    # earlier fits as well as the right one; the idle level tells them apart
    bits = prbs7(COUNT)
    end = DELAY + (COUNT - 150) * UI
    with pytest.raises(measure.MeasureError, match="ambiguous"):
        lane.measure_lane(*far_end(bits, idle=False, end=end), bits)
    found, _, _ = lane.measure_lane(*far_end(bits, idle=True, end=end), bits)
    assert found.errors == 0


def test_garbled_or_missing_waveform_fails():
    bits = prbs7(COUNT)
    times, volts = far_end(bits)
    volts[500] = np.nan
    with pytest.raises(measure.MeasureError):
        lane.measure_lane(times, volts, bits)
    with pytest.raises(measure.MeasureError):
        lane.measure_lane(None, volts, bits)
    times, volts = far_end(bits, end=DELAY + 100 * UI)
    with pytest.raises(measure.MeasureError):
        lane.measure_lane(times, volts, bits)
    with pytest.raises(measure.MeasureError):
        lane.measure_lane(*far_end(bits), list(bits[:-1]) + [2])


# written waveform

def write_wave(path, times, volts):
    path.write_text("".join(f" {time:.9e} {value:.9e}\n" for time, value in zip(times, volts)))


def test_waveform_that_reaches_its_stop_is_read(tmp_path):
    times = np.linspace(0, 20e-9, 2001)
    write_wave(tmp_path / "far.txt", times, np.sin(times * 1e9))
    read, volts = lane.read_wave(tmp_path / "far.txt", 20e-9)
    assert read[-1] == pytest.approx(20e-9) and len(volts) == 2001


def test_early_stopped_waveform_fails(tmp_path):
    times = np.linspace(0, 19.9e-9, 1991)
    write_wave(tmp_path / "far.txt", times, np.sin(times * 1e9))
    with pytest.raises(measure.MeasureError, match="ended early"):
        lane.read_wave(tmp_path / "far.txt", 20e-9)


def test_missing_or_garbled_written_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        lane.read_wave(tmp_path / "none.txt", 1e-9)
    (tmp_path / "garbled.txt").write_text(" 0 0.1\n 1e-9 0.2 0.3\n")
    with pytest.raises(measure.MeasureError):
        lane.read_wave(tmp_path / "garbled.txt", 1e-9)
    (tmp_path / "late.txt").write_text(" 1e-10 0.1\n 1e-9 0.2\n")
    with pytest.raises(measure.MeasureError):
        lane.read_wave(tmp_path / "late.txt", 1e-9)


# line delay and stop time

def test_line_delay_of_the_channel_on_disk():
    assert lane.line_delay("channel") == pytest.approx(9e-9, rel=1e-9)
    assert lane.line_delay("channel_open") == pytest.approx(9e-9, rel=1e-9)


def test_longer_line_moves_the_stop(tmp_path):
    text = (ROOT / "channel/channel.sp").read_text()
    longer = re.sub(r"td=([0-9.e+-]+)", lambda match: f"td={float(match[1]) * 1.2:.6e}", text)
    (tmp_path / "channel.sp").write_text(longer)
    delay = lane.line_delay("channel", tmp_path / "channel.sp")
    assert delay == pytest.approx(10.8e-9, rel=1e-6)
    assert lane.stop_time(29, 250e-12, delay) - lane.stop_time(29, 250e-12, 9e-9) == pytest.approx(1.8e-9)
    assert lane.stop_time(29, 250e-12, 9e-9) == pytest.approx(200e-12 + 250e-12 + 29 * 500e-12 + 9e-9 + lane.TAIL)


def test_line_delay_refuses_a_broken_netlist(tmp_path):
    (tmp_path / "none.sp").write_text("* nothing\n.subckt other a b\nr1 a b 50\n.ends\n")
    with pytest.raises(measure.MeasureError):
        lane.line_delay("channel", tmp_path / "none.sp")
    (tmp_path / "bad.sp").write_text("* bad\n.subckt channel a b c d\nt1 a 0 c 0 z0=50 rel=10\n.ends\n")
    with pytest.raises(measure.MeasureError):
        lane.line_delay("channel", tmp_path / "bad.sp")
    (tmp_path / "word.sp").write_text("* word\n.subckt channel a b c d\nt1 a 0 c 0 z0=50 td={delay}\n.ends\n")
    with pytest.raises(measure.MeasureError):
        lane.line_delay("channel", tmp_path / "word.sp")
    with pytest.raises(measure.MeasureError):
        lane.line_delay("channel", tmp_path / "absent.sp")


# the whole run with the simulator replaced by the known line

def fake_streams(words, folder, half_rate=False):
    bits = prbs7(16 * words)
    values = [sum(int(bit) << index for index, bit in enumerate(bits[8 * cycle:8 * cycle + 8]))
              for cycle in range(2 * words)]
    return vectors.LaneStreams(values, values, vectors.line_bits(values), vectors.line_bits(values))


def fake_run(cut, words=29):
    def run(deck, folder):
        stop = float(re.search(r"^\.tran \S+ (\S+)", Path(deck).read_text(), re.M)[1])
        bits = vectors.line_bits(fake_streams(words, folder).ser_main)
        times, volts = far_end(bits, lane.START + 250e-12 + 9.6e-9)
        times, volts = np.append(times, stop), np.append(volts, volts[-1])
        end = stop - cut
        keep = times < end
        write_wave(Path(folder) / "lane_far.txt", np.append(times[keep], end), np.append(volts[keep], volts[keep][-1]))
        return "No. of Data Rows : 1"
    return run


def test_whole_run_counts_every_driven_bit(tmp_path, monkeypatch):
    monkeypatch.setattr(vectors, "lane_streams", fake_streams)
    monkeypatch.setattr(spice, "run", fake_run(0.0))
    result = lane.prbs_run(tmp_path, 0.7, 64, 5, 456, 250e-12)
    found, eye, centre, times, volts = result
    assert result.stop == pytest.approx(lane.stop_time(58, 250e-12, 9e-9))
    assert (found.driven, found.warmup, found.in_flight) == (464, 16, 0)
    assert (found.bits, found.errors) == (448, 0)
    assert eye.height == pytest.approx(0.14, abs=1e-3)


def test_lane_benchs_288_driven_bits_give_272_compared(tmp_path, monkeypatch):
    monkeypatch.setattr(vectors, "lane_streams", fake_streams)
    monkeypatch.setattr(spice, "run", fake_run(0.0, words=18))
    result = lane.prbs_run(tmp_path, 0.7, 64, 5, 288, 250e-12)
    found = result.found
    assert result.stop == pytest.approx(lane.stop_time(36, 250e-12, 9e-9))
    assert (found.driven, found.warmup, found.in_flight) == (288, 16, 0)
    assert (found.bits, found.errors) == (272, 0)


def test_whole_run_that_stops_early_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vectors, "lane_streams", fake_streams)
    monkeypatch.setattr(spice, "run", fake_run(1e-9))
    with pytest.raises(measure.MeasureError, match="ended early"):
        lane.prbs_run(tmp_path, 0.7, 64, 5, 456, 250e-12)


def test_lane_deck_runs_to_the_stop_on_the_named_line():
    streams = fake_streams(2, None)
    deck = lane.lane_deck(streams, 0.7, 64, 5, 12.5e-9, 250e-12, line="channel_open")
    assert re.search(r"^\.tran \S+ 1\.250000e-08 ", deck, re.M)
    assert "xchannel padp padn farp farn channel_open" in deck.splitlines()


def test_eye_plot_of_the_counted_bits(tmp_path):
    bits = prbs7(COUNT)
    times, volts = far_end(bits)
    found, _, centre = lane.measure_lane(times, volts, bits)
    lane.plot_eye(times, volts, centre, tmp_path / "eye.png", "known line", found)
    assert (tmp_path / "eye.png").stat().st_size > 1000


def lane_run(bits, **line):
    times, volts = far_end(bits, **line)
    found, eye, centre = lane.measure_lane(times, volts, bits)
    return lane.LaneRun(found, eye, centre, times, volts, times[-1], np.asarray(bits))


def test_opening_about_the_centre_of_a_known_line():
    bits = prbs7(COUNT)
    phases, opening = lane.opening_about_centre(lane_run(bits))
    assert phases[0] == pytest.approx(-0.75) and 0.74 < phases[-1] < 0.75
    centre = int(np.argmin(np.abs(phases)))
    # the centre is the first phase of the flat top after the ramp, which lasts 1 - RAMP UI: ones at least
    # MAIN - POST, zeros at most -(MAIN - POST)
    assert opening[centre] == pytest.approx(2 * (MAIN - POST), abs=1e-9)
    assert opening.max() == pytest.approx(2 * (MAIN - POST), abs=1e-9)
    flat = phases[opening > 2 * (MAIN - POST) - 1e-9]
    assert flat.min() == pytest.approx(0, abs=1e-9)
    assert flat.max() == pytest.approx(1 - RAMP, abs=1 / 128 + 1e-9)
    # half a UI before the centre lies inside the ramp, where the eye is closed
    assert opening[np.argmin(np.abs(phases + 0.5))] < 0


def test_opening_about_the_centre_sees_a_weak_bit():
    bits = prbs7(COUNT)
    index = inner_ones(bits)[len(inner_ones(bits)) // 2]
    _, opening = lane.opening_about_centre(lane_run(bits, scale={index: 0.5}))
    weak = MAIN * 0.5 + POST * 0.5 * (2 * bits[index - 1] - 1)
    assert opening.max() == pytest.approx(weak + (MAIN - POST), abs=1e-9)


def test_opening_about_the_centre_needs_the_sent_bits():
    bits = prbs7(COUNT)
    run = lane_run(bits)
    run.sent = run.sent[:10]
    with pytest.raises(measure.MeasureError):
        lane.opening_about_centre(run)
    run.sent = None
    with pytest.raises(measure.MeasureError):
        lane.opening_about_centre(run)


def narrow_line(bits, delay=DELAY, level=0.1, ramp=0.3, late=0.6):
    """A line whose edges after a single bit start `late` UI after the bit's start and every other edge on time,
    each a ramp of `ramp` UI crossing zero at its middle: the eye is open from late + ramp / 2 to 1 + ramp / 2 UI
    after each bit's start, 0.4 UI wide about 0.95 UI."""
    bits = np.asarray(bits)
    levels = level * (2 * bits - 1)
    rest = -level
    times, volts = [0.0], [rest]
    for index, (before, after) in enumerate(zip(np.concatenate([[rest], levels[:-1]]), levels)):
        single = index >= 2 and bits[index - 1] != bits[index - 2]
        start = delay + (index + (late if single else 0.0)) * UI
        times += [start, start + ramp * UI]
        volts += [before, after]
    times += [delay + len(bits) * UI, delay + (len(bits) + 0.5) * UI]
    volts += [levels[-1], levels[-1]]
    return np.array(times), np.array(volts)


def test_errors_are_counted_in_the_middle_of_a_narrow_eye():
    bits = prbs7(COUNT)
    times, volts = narrow_line(bits)
    symbols = 2 * np.array(bits) - 1
    counted = np.arange(FIRST, LAST + 1)

    # the eye's open phases straight from the waveform, a thousandth of a UI apart
    phases = np.arange(0.0, 2.0, 0.001)
    worst = np.array([np.min(np.interp(DELAY + (counted + phase) * UI, times, volts) * symbols[counted])
                      for phase in phases])
    open_phases = phases[worst > 0]
    assert 0.38 < open_phases[-1] - open_phases[0] < 0.42
    middle = DELAY + (open_phases[0] + open_phases[-1]) / 2 * UI
    assert middle == pytest.approx(DELAY + 0.95 * UI, abs=0.005 * UI)

    found, eye, centre = lane.measure_lane(times, volts, bits)
    assert found.errors == 0 and found.bits == LAST - FIRST + 1
    assert eye.width == pytest.approx(0.4, abs=0.03)
    assert abs(centre - middle) < 0.05 * UI


def test_a_narrow_eye_sampled_off_its_middle_shows_errors():
    bits = prbs7(COUNT)
    times, volts = narrow_line(bits)
    _, _, centre = lane.measure_lane(times, volts, bits)
    counted = np.arange(FIRST, LAST + 1)
    off = measure.sample_waveform(times, volts, UI, centre + UI / 2 + counted[0] * UI, len(counted))
    assert np.count_nonzero((off > 0) != (np.array(bits)[counted] == 1)) > 10
