import importlib.util
import threading
import time
from pathlib import Path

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
