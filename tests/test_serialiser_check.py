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
