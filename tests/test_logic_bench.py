import importlib.util
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def fake_measure(monkeypatch):
    asked, running, lock = {}, [0, 0], threading.Lock()

    def measure_blocks(place, header, netlist, corner, jobs, **options):
        with lock:
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        asked[corner] = dict(options, jobs=jobs)
        return corner

    monkeypatch.setattr(bench.tutla_model, "measure_blocks", measure_blocks)
    return asked, running


@pytest.mark.parametrize("jobs, most", [(1, 1), (2, 2), (3, 3), (5, 3)])
def test_only_tt_runs_the_whole_block_set(tmp_path, monkeypatch, jobs, most):
    asked, running = fake_measure(monkeypatch)
    found = bench.measure(tmp_path, tmp_path / "cells.spice", jobs)
    assert found == {"tt": "tt", "ss": "ss", "ff": "ff"}
    assert asked == {"tt": {"calibration_only": False, "jobs": 1}, "ss": {"calibration_only": True, "jobs": 1},
                     "ff": {"calibration_only": True, "jobs": 1}}
    assert 1 <= running[1] <= most


@pytest.mark.parametrize("weight, trial", bench.NULL_TRIALS.items())
def test_each_trial_is_decided_by_its_bit(weight, trial):
    # the null at the trial reads 1 there, the null one code up reads 0
    for null in (trial, trial + 1):
        asked = []
        assert bench.logicsim.offset_null(lambda code: asked.append(code) or code >= null) == null
        assert asked[7 - weight.bit_length()] == trial
    assert sorted(bench.NULL_TRIALS) == [1, 2, 4, 8, 16, 32, 64]


def test_null_target_lies_between_the_trips():
    trip = np.array([0.16, 0.155, 0.15, 0.144, 0.14])
    assert bench.null_target(trip, 3) == pytest.approx(0.147)
    assert bench.null_target(trip, 1) == pytest.approx(0.1575)
    assert bench.null_target(trip, 0) == pytest.approx(0.165)
    assert bench.null_target(trip, 5) == pytest.approx(0.136)


@pytest.mark.parametrize("trip, null", [
    (np.array([0.16, 0.155, 0.155, 0.14]), 2),
    (np.array([0.14, 0.15, 0.16, 0.17]), 2),
    (np.array([0.16, np.nan, 0.15, 0.14]), 2),
    (np.array([0.16, 0.155, 0.15, 0.14]), 6),
    (np.array([0.16, 0.155, 0.15, 0.14]), -1),
])
def test_null_target_refuses_a_bad_trip_or_code(trip, null):
    with pytest.raises(bench.BenchError):
        bench.null_target(trip, null)
