import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tutla_model import ModelError
from tutla_model import seed as seeds

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("zcal_bench", ROOT / "benches/zcal.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

INJECT = np.array([-bench.INJECT_A, 0.0, bench.INJECT_A])


def ideal_leg(open_volts, ohm, load_ohm, far_volts):
    """Pad voltage and leg current of a Thevenin leg into a load, with the bench's three injections."""
    volts = (open_volts / ohm + far_volts / load_ohm + INJECT) / (1 / ohm + 1 / load_ohm)
    return volts, (open_volts - volts) / ohm


@pytest.mark.parametrize("open_volts, ohm, far_volts", [(0.7, 50.0, 0.35), (0.0, 50.0, 0.35), (0.7, 25.0, 0.1),
                                                        (0.45, 56.0, 0.35)])
def test_leg_impedance_of_a_thevenin_leg(open_volts, ohm, far_volts):
    volts, amps = ideal_leg(open_volts, ohm, 50.0, far_volts)
    found = bench.leg_impedance(volts, amps, open_volts)
    assert found["slope_ohm"] == pytest.approx(ohm, rel=1e-9)
    assert found["ratio_ohm"] == pytest.approx(ohm, rel=1e-9)
    assert found["volts"] == pytest.approx(volts[1]) and found["amps"] == pytest.approx(amps[1])


def test_slope_and_ratio_part_on_a_bent_leg():
    """A leg whose current runs as (vdd - V) / 50 - (vdd - V)^2 / 100: slope and ratio differ by the known amount."""
    vdd = 0.7
    current = lambda volts: (vdd - volts) / 50 - (vdd - volts) ** 2 / 100  # noqa: E731
    slope_at = lambda volts: 1 / (1 / 50 - 2 * (vdd - volts) / 100)  # noqa: E731
    level = 0.5
    volts = level + np.array([-1e-4, 0.0, 1e-4])
    found = bench.leg_impedance(volts, current(volts), vdd)
    assert found["slope_ohm"] == pytest.approx(slope_at(level), rel=1e-5)
    assert found["ratio_ohm"] == pytest.approx((vdd - level) / current(level), rel=1e-9)
    assert found["slope_ohm"] > found["ratio_ohm"] * 1.05


@pytest.mark.parametrize("volts, amps, open_volts", [
    ([0.50, 0.52, 0.54], [0.0032, 0.0036, 0.004], 0.7),
    ([0.52, 0.52, 0.52], [0.004, 0.0036, 0.0032], 0.7),
    ([0.50, 0.52], [0.004, 0.0036], 0.7),
    ([0.50, np.nan, 0.54], [0.004, 0.0036, 0.0032], 0.7),
    ([0.54, 0.52, 0.50], [0.004, 0.0036, 0.0032], 0.3),
])
def test_leg_impedance_refuses_a_wrong_sign_or_a_garbled_leg(volts, amps, open_volts):
    with pytest.raises(bench.BenchError):
        bench.leg_impedance(volts, amps, open_volts)


def zout_file(path, legs, rows=None):
    """A zout file as the deck writes it, from two Thevenin legs (open level, ohm) into 50 ohm."""
    names = ["v-sweep", "v(open)", "volts_p", "amps_p", "volts_n", "amps_n"]
    lines = [" ".join(names)]
    for step in bench.OPEN_STEPS:
        load = 1e-3 * np.exp(step) + 50.0
        columns = []
        for open_volts, ohm in legs:
            columns.append(ideal_leg(open_volts, ohm, load, 0.35))
        for index, inject in enumerate(INJECT):
            values = [inject, step] + [value for volts, amps in columns for value in (volts[index], amps[index])]
            lines.append(" ".join(f"{value:.12e}" for value in values))
    if rows is not None:
        lines = lines[:rows + 1]
    path.write_text("\n".join(lines) + "\n")
    return names


def test_read_zout_gives_each_leg(tmp_path):
    path = Path(tmp_path) / "zout.txt"
    names = zout_file(path, [(0.7, 52.0), (0.0, 48.0)])
    found = bench.read_zout(path, names)
    assert found["p"]["slope_ohm"] == pytest.approx(52.0, rel=1e-6)
    assert found["n"]["slope_ohm"] == pytest.approx(48.0, rel=1e-6)
    assert found["p"]["ratio_ohm"] == pytest.approx(52.0, rel=1e-6)


def test_read_zout_refuses_missing_short_or_garbled_files(tmp_path):
    names = ["v-sweep", "v(open)", "volts_p", "amps_p", "volts_n", "amps_n"]
    with pytest.raises(ModelError):
        bench.read_zout(tmp_path / "none.txt", names)
    path = tmp_path / "short.txt"
    zout_file(path, [(0.7, 52.0), (0.0, 48.0)], rows=11)
    with pytest.raises(bench.BenchError):
        bench.read_zout(path, names)
    path = tmp_path / "garbled.txt"
    zout_file(path, [(0.7, 52.0), (0.0, 48.0)])
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ModelError):
        bench.read_zout(path, names)


def row(seed, slopes, **flags):
    keys = [(*pair, leg) for pair in bench.STATES for leg in bench.LEGS]
    zout = {key: {"volts": 0.5, "amps": 0.003, "slope_ohm": slope, "ratio_ohm": slope - 1} for key, slope in
            zip(keys, slopes)}
    found = dict(seed=seed, cmp_trim=30, code0=12, code1=15, loaded=17, fingers=24, cal_done=True, cal_timeout=False,
                 cal_range=False, violations=0, window=(9, 19), zout=zout, cpu_s=100.0)
    return found | flags


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_lowest_and_highest_in_either_order(order):
    rows = [row(1, [50, 51, 49, 52, 50, 50, 50, 50]), row(2, [50, 50, 50, 50, 47.5, 50, 50, 54.5])][::order]
    (low, low_seed, low_key), (high, high_seed, high_key) = bench.extremes(rows)
    assert (low, low_seed, low_key) == (47.5, 2, ("deemph", "high", "p"))
    assert (high, high_seed, high_key) == (54.5, 2, ("deemph", "low", "n"))
    with pytest.raises(bench.BenchError):
        bench.extremes([])


def test_flagged_seeds_count_as_failed():
    rows = [row(1, [50] * 8), row(2, [50] * 8, cal_timeout=True), row(3, [50] * 8, cal_done=False, cal_range=True),
            row(4, [50] * 8, violations=2), row(5, [50] * 8)]
    assert bench.good_seeds(rows) == [1, 5]


def test_table_holds_every_impedance_with_its_ratio(tmp_path):
    path = tmp_path / "zcal_seeds.csv"
    bench.write_table(path, [row(1, [50, 51, 49, 52, 50, 50, 50, 50], cal_range=True)])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/zcal.py")
    head, values = lines[1].split(","), lines[2].split(",")
    assert len(head) == len(values) == 9 + 8 * 3
    assert values[head.index("flags")] == "cal_done+cal_range"
    assert values[head.index("aligned_low_p_slope_ohm")] == "49.000"
    assert values[head.index("aligned_low_p_ratio_ohm")] == "48.000"


def test_zout_deck_puts_k_segments_on_post_in_the_deemphasised_state():
    text, names = bench.zout_deck(7, 0.7, 21, 5, "deemph", "high")
    segments = [line.split() for line in text.splitlines() if line.startswith("x") and "segment_s7_" in line]
    assert len(segments) == 16
    assert [words[3] for words in segments] == ["one"] * 5 + ["zero"] * 11
    assert all(words[1] == words[2] == "one" for words in segments)
    assert [line for line in text.splitlines() if line.startswith("vtrim0")] == ["vtrim0 trim0 0 0.700000"]
    aligned, _ = bench.zout_deck(7, 0.7, 21, 5, "aligned", "low")
    words = [line.split() for line in aligned.splitlines() if line.startswith("x") and "segment_s7_" in line]
    assert all(word[1] == word[2] == "zero" and word[3] == "zero" for word in words)


# the seed's model

def test_linear_loop_of_two_ohmic_legs():
    """A leg of 48 ohm pulling up from 0.7 V and one of 52 ohm pulling down, through 51 ohm a leg."""
    vdd, up, down, ohm = 0.7, 48.0, 52.0, 51.0
    current = vdd / (up + down + 2 * ohm)
    expected_out, expected_back = vdd - up * current, down * current
    out = (0.5, (vdd - 0.5) / up, -1 / up)
    back = (0.2, -0.2 / down, -1 / down)
    volts_out, volts_back, found = seeds.linear_loop(out, back, ohm)
    assert found == pytest.approx(current, rel=1e-12)
    assert volts_out == pytest.approx(expected_out, rel=1e-12)
    assert volts_back == pytest.approx(expected_back, rel=1e-12)
    with pytest.raises(ModelError):
        seeds.linear_loop((0.5, 0.004, 1 / up), back, ohm)


def test_cells_are_replaced_once_each_or_the_deck_fails():
    text = ".subckt front a b\nxone a b cell\nxtwo b a other\n.ends front\nxone a b cell\n"
    found = seeds.with_cells(text, {"xone": ("cell", "cell_s1")}, scope="front")
    assert found.splitlines()[1] == "xone a b cell_s1" and found.splitlines()[4] == "xone a b cell"
    with pytest.raises(ModelError):
        seeds.with_cells(text, {"xone": ("other", "other_s1")}, scope="front")
    with pytest.raises(ModelError):
        seeds.with_cells(text, {"xthree": ("cell", "cell_s1")}, scope="front")
    with pytest.raises(ModelError):
        seeds.with_cells(text, {"xone": ("cell", "cell_s1")})
    assert "strongarm_s3" in seeds.comparator_text(3) and " strongarm\n" not in seeds.comparator_text(3)
    detector = seeds.detector_text(3)
    for name in ("refdiv_s3", "chopper_s3", "ppdet_s3_a", "ppdet_s3_b", "strongarm_s3"):
        assert detector.count(f" {name}\n") == 1


def test_cpu_counts_a_child_that_ended():
    burn = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end:\n    pass\n"
    before = bench.cpu_now()
    subprocess.run([sys.executable, "-c", burn], check=True)
    assert 0.25 <= bench.cpu_now() - before <= 0.55
