import importlib.util
from pathlib import Path

import pytest

from tutla import spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("segment_paths_bench", ROOT / "benches/segment_paths.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

START = {"rise": 300e-12, "fall": 800e-12}


def times(pair=None, legs=None):
    """Crossing times: nets 30 ps after each edge, pairs 80 ps after it plus pair[(segment, edge)], pad P at the
    pair's time plus legs[(segment, edge)] / 2 and pad N at minus half of it."""
    pair, legs = pair or {}, legs or {}
    values = {}
    for edge, start in START.items():
        for path in bench.PATHS:
            values[f"{path}_{edge}"] = start + 30e-12
            for code in bench.CODES:
                segment = f"{path}_{code}"
                middle = start + 80e-12 + pair.get((segment, edge), 0.0)
                split = legs.get((segment, edge), 0.0)
                values[f"{segment}_pair_{edge}"] = middle
                values[f"{segment}_p_{edge}"] = middle + split / 2
                values[f"{segment}_n_{edge}"] = middle - split / 2
    return values


@pytest.mark.parametrize("weak, strong, expected", [(2e-12, -5e-12, -5.0), (-5e-12, 2e-12, -5.0),
                                                     (4e-12, 1e-12, 4.0), (1e-12, 4e-12, 4.0)])
def test_post_minus_main_is_the_signed_worst_over_the_codes(weak, strong, expected):
    found = bench.figures(times(pair={("post_weak", "rise"): weak, ("post_strong", "rise"): strong}))
    assert found["post_minus_main_rise_ps"] == pytest.approx(expected)
    assert found["post_minus_main_fall_ps"] == pytest.approx(0.0)


def test_a_late_main_path_reads_negative():
    found = bench.figures(times(pair={("main_weak", "fall"): 3e-12, ("main_strong", "fall"): 1e-12}))
    assert found["post_minus_main_fall_ps"] == pytest.approx(-3.0)
    assert found["main_delay_fall_ps"] == pytest.approx(53.0)
    assert found["post_delay_fall_ps"] == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(-2.5e-12, 1.5e-12), (1.5e-12, -2.5e-12)])
def test_p_minus_n_is_the_signed_worst_over_the_segments(first, second):
    found = bench.figures(times(legs={("main_weak", "fall"): first, ("post_strong", "fall"): second}))
    assert found["p_minus_n_fall_ps"] == pytest.approx(-2.5)
    assert found["p_minus_n_rise_ps"] == pytest.approx(0.0)


def test_figures_read_from_an_ngspice_log():
    values = times(pair={("post_strong", "rise"): 1.25e-12}, legs={("main_weak", "rise"): 0.5e-12})
    log = "\n".join(f"{name:<20s}=  {value:.6e}" for name, value in values.items())
    found = bench.figures(spice.values(log))
    assert found["post_minus_main_rise_ps"] == pytest.approx(1.25)
    assert found["p_minus_n_rise_ps"] == pytest.approx(0.5)


def test_missing_crossing_fails():
    values = times()
    del values["post_weak_n_fall"]
    with pytest.raises(bench.BenchError, match="post_weak_n_fall"):
        bench.figures(values)


def test_crossing_of_the_other_edge_fails():
    values = times()
    values["main_strong_pair_rise"] = values["main_strong_pair_fall"]
    with pytest.raises(bench.BenchError, match="window"):
        bench.figures(values)


def test_worst_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst([])
