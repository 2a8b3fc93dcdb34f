import copy
import importlib.util
from pathlib import Path

import numpy as np
import pytest
from test_model import synthetic
from test_model_blocks import load_bench

from tutla import trimcode
from tutla.offset_table import OFFSETS
from tutla_model import blocks

DECODE = trimcode.table()


def calibrated():
    """Synthetic parameters on the product's decode, through the model's own calibration, best k and eye centre."""
    params = synthetic(trip=np.linspace(0.0105, -0.0105, 128), trim_table=np.array(DECODE))
    params.notes["check"] = {"check_deemphasis_error_mv": 0.02}
    return blocks.finish(params)


@pytest.fixture(scope="module")
def params():
    return calibrated()


def model_bench(monkeypatch, tmp_path, found):
    """The model command with its block benches replaced by found; the RTL runs under Icarus."""
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.spice, "prepare", lambda *args, **kwargs: None)
    monkeypatch.setattr(bench, "corner_vdd", lambda corner: 0.7)
    monkeypatch.setattr(bench.tutla_model, "measure_blocks", lambda *args, **kwargs: found)
    return bench


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_model_rows_are_taken_at_the_code_the_rtl_loads(params, monkeypatch, tmp_path, capsys):
    calibration = params.notes["calibration"]
    mean = (calibration["code0"] + calibration["code1"]) // 2
    assert calibration["trim"] == min(max(mean + OFFSETS[mean // 8], 0), 31)
    assert params.data_fingers == DECODE[calibration["trim"]]

    assert model_bench(monkeypatch, tmp_path, params).main(["model", "--corner", "tt"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["trim_code"] == found["logic_trim_code"] == found["model_trim_code"] == str(calibration["trim"])
    assert float(found["eye_height_mv"]) > 0


@pytest.mark.parametrize("change", ["code", "fingers"])
def test_model_bench_fails_where_its_code_is_not_the_rtls(params, monkeypatch, tmp_path, capsys, change):
    wrong = copy.deepcopy(params)
    if change == "code":
        wrong.notes["calibration"] = dict(params.notes["calibration"], trim=params.notes["calibration"]["trim"] - 1)
    else:
        wrong.data_fingers = DECODE[params.notes["calibration"]["trim"] - 1]
    bench = model_bench(monkeypatch, tmp_path, wrong)
    with pytest.raises(bench.BenchError, match="RTL loads code"):
        bench.main(["model", "--corner", "tt"])
    assert "eye_height_mv" not in capsys.readouterr().out


def load_logic_bench():
    path = Path(__file__).resolve().parent.parent / "benches/logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench_code", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("shift", [0, -1])
def test_wake_case_samples_at_the_code_the_rtl_drives(params, tmp_path, capsys, shift):
    logic = load_logic_bench()
    checks = logic.Checks()
    found = copy.deepcopy(params)
    found.data_fingers = DECODE[params.notes["calibration"]["trim"] + shift]
    logic.wake_case(checks, tmp_path, found, False)
    assert ("wake_16g_model_code" in checks.failed) == bool(shift)
    assert "wake_word_clocks_16g" in capsys.readouterr().out
