import numpy as np
import pytest

from tutla.serialiser_check import (COLUMNS, UI, WORD, WORDS, CheckError, analyse, eye, prbs7, read_waves,
                                    source_lines)

VDD = 0.7
ORIGIN = 110e-12
ARRIVE = 240e-12
LATENCY = 790e-12
EDGE = 12e-12
STEP = 0.5e-12


def ramps(time, starts, levels, first):
    """Piecewise-linear levels, each change a ramp of EDGE centred on its start time."""
    value = np.full_like(time, first)
    for start, before, after in zip(starts, [first, *levels[:-1]], levels):
        if before != after:
            value = np.where(time > start - EDGE / 2, np.clip(before + (after - before) * (time - start + EDGE / 2) / EDGE,
                                                              min(before, after), max(before, after)), value)
    return value


def bench(skew=None, flips=(), post_flips=(), latency=LATENCY):
    """Waveforms of an ideal serialiser: main line bit n starts at ORIGIN + latency + n UI; skew moves single line edges."""
    time = np.arange(0, ORIGIN + WORDS * WORD + 1e-9, STEP)
    clock = ORIGIN + WORD * np.arange(WORDS + 2)
    waves = {"ck2_in": VDD * (((time - ORIGIN) % WORD) < WORD / 2) * (time >= ORIGIN)}
    line = np.array(prbs7(8 * WORDS))
    words = line.reshape(WORDS, 8)
    for k in range(8):
        waves[f"ser_main_{k}"] = ramps(time, clock[1:WORDS] + ARRIVE, list(VDD * words[1:, k]), VDD * words[0, k])
    skew = skew or {}
    for name, bits, shift, flipped in (("main", line, 0, flips), ("post", np.concatenate([[0], line[:-1]]), 0, post_flips)):
        bits = bits.copy()
        for n in flipped:
            bits[n] ^= 1
        starts = ORIGIN + latency + (np.arange(len(bits)) + shift) * UI
        starts = np.array([start + skew.get(n, 0.0) if name == "main" else start for n, start in enumerate(starts)])
        waves[name] = ramps(time, starts[1:], list(VDD * bits[1:]), VDD * bits[0])
    return time, waves


def edge_after(line, start):
    """First line bit n >= start with a change before it."""
    return next(n for n in range(start, len(line)) if line[n] != line[n - 1])


def test_prbs7_sequence():
    bits = prbs7(254)
    assert bits[:10] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_clean_line_known_answer():
    result = analyse(*bench(), VDD, ARRIVE)
    assert result["errors"] == 0 and result["post_errors"] == 0
    assert result["bits"] >= 100
    assert result["latency_ps"] == pytest.approx(LATENCY * 1e12, abs=0.5)
    assert result["eye_width_ps"] == pytest.approx(62.5, abs=0.5)
    assert result["arrival_ps"] == pytest.approx(ARRIVE * 1e12, abs=0.5)
    assert result["eye_margin_mv"] == pytest.approx(350, abs=1)


@pytest.mark.parametrize("early, late", [(-3e-12, 5e-12), (5e-12, -3e-12)])
def test_eye_width_takes_both_extremes_in_either_order(early, late):
    line = prbs7(8 * WORDS)
    first = edge_after(line, 40)
    second = edge_after(line, 60)
    result = analyse(*bench(skew={first: early, second: late}), VDD, ARRIVE)
    assert result["eye_width_ps"] == pytest.approx(62.5 - 8, abs=0.6)
    assert result["errors"] == 0


def test_planted_errors_are_counted_on_each_path():
    result = analyse(*bench(flips=(50, 51, 90), post_flips=(70,)), VDD, ARRIVE)
    assert result["errors"] == 3
    assert result["post_errors"] == 1


def test_fixed_latency_one_bit_off_fails():
    result = analyse(*bench(), VDD, ARRIVE, latency=LATENCY + UI)
    assert result["errors"] > 30
    late = analyse(*bench(latency=LATENCY + WORD), VDD, ARRIVE, latency=LATENCY)
    assert late["errors"] > 30


def test_latency_found_for_a_later_line():
    result = analyse(*bench(latency=LATENCY + 3 * UI), VDD, ARRIVE)
    assert result["latency_ps"] == pytest.approx((LATENCY + 3 * UI) * 1e12, abs=0.5)
    assert result["errors"] == 0


def test_missing_or_garbled_waves_fail():
    time, waves = bench()
    del waves["post"]
    with pytest.raises(CheckError):
        analyse(time, waves, VDD, ARRIVE)
    time, waves = bench()
    waves["main"][500] = np.nan
    with pytest.raises(CheckError):
        analyse(time, waves, VDD, ARRIVE)
    time, waves = bench()
    waves["main"][:] = 0
    with pytest.raises(CheckError):
        analyse(time, waves, VDD, ARRIVE)


def test_input_that_is_not_prbs7_fails():
    time, waves = bench()
    waves["ser_main_3"] = VDD - waves["ser_main_3"]
    with pytest.raises(CheckError):
        analyse(time, waves, VDD, ARRIVE)


def test_eye_of_two_edges_in_wrapped_phase():
    phase, width = eye(np.array([0.5e-12, UI - 1.5e-12, 2 * UI + 0.5e-12]), 0.0)
    assert width == pytest.approx(UI - 2e-12)


def test_read_waves_rejects_wrong_and_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    rows = [" ".join(f"{t} {v}" for v in range(len(COLUMNS))) for t in range(3)]
    good.write_text("\n".join(rows) + "\n")
    time, waves = read_waves(good)
    assert len(time) == 3 and set(waves) == set(COLUMNS)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(CheckError):
        read_waves(short)
    with pytest.raises(Exception):
        read_waves(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(rows[0] + "\n0 1 2\n")
    with pytest.raises(Exception):
        read_waves(garbled)


def test_deck_carries_the_generated_sources():
    from tutla.serialiser_check import DECK
    text = DECK.read_text().splitlines()
    for line in source_lines():
        assert line in text


@pytest.mark.parametrize("main_scale, post_scale", [(0.8, 0.9), (0.9, 0.8)])
def test_margin_is_the_smaller_of_both_paths(main_scale, post_scale):
    time, waves = bench()
    waves["main"] = waves["main"] * main_scale
    waves["post"] = waves["post"] * post_scale
    result = analyse(time, waves, VDD, ARRIVE)
    assert result["eye_margin_mv"] == pytest.approx((0.8 * VDD - VDD / 2) * 1e3, abs=1)


def test_power_up_edges_before_the_first_clock_are_not_arrivals():
    time, waves = bench()
    for k in range(8):
        waves[f"ser_main_{k}"] = np.where(time < 5e-12, 0.0, waves[f"ser_main_{k}"])
    result = analyse(time, waves, VDD, ARRIVE)
    assert result["arrival_ps"] == pytest.approx(ARRIVE * 1e12, abs=0.5)
    assert result["arrival_spread_ps"] < 1


# arrival window search

def fake_window(low, high, calls):
    from tutla.serialiser_check import Window

    window = Window("tt", "/nonexistent")

    def passes(arrive):
        calls.append(arrive)
        return low <= arrive <= high

    window.passes = passes
    return window


@pytest.mark.parametrize("low, high, guess_low, guess_high", [
    (2.1e-12, 493.3e-12, 2e-12, 493e-12),
    (-20.6e-12, 470.2e-12, 2e-12, 493e-12),
    (31.4e-12, 520.9e-12, 2e-12, 493e-12),
])
def test_window_edges_found_inside_or_outside_the_guess(low, high, guess_low, guess_high):
    calls = []
    window = fake_window(low, high, calls)
    early, early_fail = window.edge(250e-12, guess_low, 4e-12, 1e-12, 12)
    late, late_fail = window.edge(250e-12, guess_high, 4e-12, 1e-12, 12)
    assert early_fail < low <= early <= early_fail + 1e-12
    assert late_fail - 1e-12 <= late <= high < late_fail
    assert len(calls) < 30


def test_window_without_a_failing_arrival_fails():
    window = fake_window(-1.0, 1.0, [])
    with pytest.raises(CheckError):
        window.edge(250e-12, 2e-12, 4e-12, 1e-12, 6)


def test_deck_carries_the_segment_load():
    from tutla.serialiser_check import DECK, load_lines
    text = DECK.read_text().splitlines()
    lines = load_lines()
    for line in lines:
        assert line in text
    segments = [line for line in lines if line.split()[-1] in ("segment", "replica")]
    assert len(segments) == 17
    assert sum(line.split()[-1] == "replica" for line in segments) == 1
    assert all(line.split()[1] == "main" for line in segments)
    assert sum(line.split()[2] == "post" for line in segments) == 16
    assert "cmain main 0 6.8f" not in text
