import importlib.util
from pathlib import Path

import pytest

from tutla import lane, levels, stimulus

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches/driver.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_pattern_covers_every_window_in_both_directions():
    runs = levels.runs(bench.pattern())
    for bit in (0, 1):
        assert sorted(first % 4 for first, _, value in runs if value == bit) == [0, 1, 2, 3]
    assert all(last - first + 1 >= levels.RUN for first, last, _ in runs)


def test_pattern_ends_on_a_constant_half_word():
    bits = bench.pattern()
    assert len(bits) % 8 == 0
    assert len(set(bits[-8:])) == 1
    assert bits[-9] == bits[-8]


def test_post_stream_is_the_main_stream_one_bit_late():
    bits = bench.pattern()
    main, post = bench.half_words(bits)
    unpack = lambda words: [(word >> bit) & 1 for word in words for bit in range(8)]  # noqa: E731
    assert unpack(main) == bits
    assert unpack(post) == [0] + bits[:-1]


def test_stop_time_covers_the_last_settled_bit():
    bits = bench.pattern()
    last = max(last for _, last, _ in levels.runs(bits))
    stop = bench.stop_time(bits)
    assert stop > bench.START + bench.ARRIVAL + bench.LATENCY_ROOM + (last + 1) * stimulus.UI
    assert stop == pytest.approx(bench.START + bench.ARRIVAL + bench.LATENCY_ROOM + (last + 2) * stimulus.UI)


def test_slice_leaves_out_only_the_idle_detectors():
    cells = (ROOT / "build/netlist/segment.spice")
    if not cells.exists():
        pytest.fail("build/netlist/segment.spice is missing: run make netlist")
    text = lane.paired_top(cells.read_text(), lane.TOP.read_text(), 5)
    kept = bench.slice_lines(text)
    cells_kept = [line.split()[-1] for line in kept if line.startswith("x")]
    assert "ppdet" not in cells_kept and "strongarm" not in cells_kept
    assert {"segment_main11", "segment_post5", "replica", "refdiv", "chopper", "mux2", "mux4", "clkbuf"} <= set(cells_kept)
    assert cells_kept.count("mux2") == 8


def test_code_comes_from_the_calibration_only_blocks(tmp_path, monkeypatch):
    from test_model import synthetic

    asked = {}

    def measure_blocks(folder, header, netlist, corner, jobs, **options):
        asked.update(options, jobs=jobs, corner=corner)
        return synthetic(has_launch=False, trip=[0.0105 - 0.021 * code / 127 for code in range(128)])

    def data_code(folder, table):
        asked["table"] = table.shape
        return 13, 52, None

    monkeypatch.setattr(bench.tutla_model, "measure_blocks", measure_blocks)
    monkeypatch.setattr(bench.logicsim, "data_code", data_code)
    assert bench.model_code(tmp_path, "ss") == (13, 52)
    assert asked == {"calibration_only": True, "jobs": 1, "corner": "ss", "table": (128, 3, 128)}
