import math

import numpy as np
import pytest

from tutla import crossed
from tutla.crossed import CrossedError

FINGERS = tuple(range(3, 35))
STEP = 3e-3
OPEN = 0.7


def table(offset_codes=0.0, leak=0.0, **columns):
    """Pad P's swing rising 3 mV a code from 0.30 V, a 0.7 V open-line swing, and a reference placed offset_codes
    above the design's crossing; leak lowers every high level and raises every low level by the same amount."""
    codes = np.arange(len(FINGERS), dtype=float)
    design_swing = OPEN / 2 + crossed.REFDIV_COMMON_MV * 1e-3 + crossed.REFDIV_HALF_CODE * STEP
    pad = 0.30 + STEP * codes
    found = {"code": codes, "finger_word": np.array(FINGERS, float),
             "pad_high": 0.35 + pad / 2 - leak, "pad_low": 0.35 - pad / 2 + leak,
             "open_high": np.full_like(codes, 0.7 - 2 * leak), "open_low": np.full_like(codes, 2 * leak),
             "rep_high": np.full_like(codes, 0.69), "rep_low": np.full_like(codes, 0.01)}
    reference = design_swing + offset_codes * STEP - 2 * leak
    found |= {"ref_high": 0.35 + reference / 2 + 0 * codes, "ref_low": 0.35 - reference / 2 + 0 * codes,
              "supply": np.full_like(codes, 0.7), "divider_high": np.full_like(codes, 12e-6),
              "divider_low": np.full_like(codes, 12e-6), "segments_off_high": np.full_like(codes, 2e-6),
              "segments_off_low": np.full_like(codes, -1e-6), "replica_off_high": np.full_like(codes, 2.1e-6),
              "replica_off_low": np.full_like(codes, -1.1e-6)}
    return found | columns


def write(path, found, names=crossed.REFDIV_COLUMNS):
    rows = [" ".join(["vdd", *names])]
    for index in range(len(found["code"])):
        rows.append(" ".join(f"{value:.12e}" for value in [0.7, *(found[name][index] for name in names)]))
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("offset", [0.2, -0.2, 0.0, 0.6])
def test_error_is_the_reference_crossing_less_the_design_crossing(offset):
    figures = crossed.refdiv_figures(table(offset))
    design = (OPEN / 2 + crossed.REFDIV_COMMON_MV * 1e-3 - 0.30) / STEP + 0.5
    assert figures["design_code"] == pytest.approx(design)
    assert figures["crossing_code"] == pytest.approx(design + offset)
    assert figures["error_codes"] == pytest.approx(offset)
    assert figures["error_mv"] == pytest.approx(offset * 3.0)
    assert figures["code_step_mv"] == pytest.approx(3.0)
    assert figures["loaded_code"] == math.floor(design + offset)


def test_half_code_and_common_offset_sit_in_the_design_crossing():
    figures = crossed.refdiv_figures(table(0.0), common_mv=crossed.REFDIV_COMMON_MV + 3.0)
    assert figures["error_codes"] == pytest.approx(-1.0)


def test_leakage_that_lowers_pad_and_replica_alike_leaves_the_error():
    clean = crossed.refdiv_figures(table(0.1))
    leaky = crossed.refdiv_figures(table(0.1, leak=0.4e-3))
    assert leaky["error_codes"] == pytest.approx(clean["error_codes"])
    assert leaky["crossing_code"] == pytest.approx(clean["crossing_code"])
    assert leaky["design_code"] == pytest.approx(clean["design_code"])


def test_leakage_of_the_reference_alone_moves_the_error():
    found = table(0.0)
    found["ref_high"] = found["ref_high"] - 0.3e-3
    found["ref_low"] = found["ref_low"] + 0.3e-3
    assert crossed.refdiv_figures(found)["error_codes"] == pytest.approx(-0.2)


def test_loaded_figures_and_off_currents():
    figures = crossed.refdiv_figures(table(0.0))
    assert figures["ratio"] == pytest.approx((OPEN / 2 + crossed.REFDIV_COMMON_MV * 1e-3 + 0.5 * STEP) / 0.68)
    assert figures["replica_loading_pct"] == pytest.approx(100 * (1 - 0.68 / 0.7))
    assert figures["divider_current_ua"] == pytest.approx(12.0)
    assert (figures["segment_off_high_na"], figures["segment_off_low_na"]) == pytest.approx((2000.0, 1000.0))
    assert (figures["replica_off_high_na"], figures["replica_off_low_na"]) == pytest.approx((2100.0, 1100.0))


@pytest.mark.parametrize("error, ok", [(0.24, True), (-0.24, True), (0.26, False), (-0.26, False)])
def test_quarter_code_either_side(error, ok):
    checks = crossed.refdiv_checks({"error_codes": error})
    assert [check.ok for check in checks] == [ok]


def test_table_is_read_back(tmp_path):
    found = crossed.refdiv_table(write(tmp_path / "refdiv_pad.txt", table(0.2)), FINGERS)
    assert crossed.refdiv_figures(found)["error_codes"] == pytest.approx(0.2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CrossedError, match="wrote no"):
        crossed.refdiv_table(tmp_path / "refdiv_pad.txt", FINGERS)


def test_missing_column_fails(tmp_path):
    names = [name for name in crossed.REFDIV_COLUMNS if name != "open_low"]
    path = write(tmp_path / "refdiv_pad.txt", table(0.0), names)
    with pytest.raises(CrossedError, match="open_low"):
        crossed.refdiv_table(path, FINGERS)


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path / "refdiv_pad.txt", table(0.0))
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    with pytest.raises(CrossedError, match="not numbers"):
        crossed.refdiv_table(path, FINGERS)


def test_short_row_fails(tmp_path):
    path = write(tmp_path / "refdiv_pad.txt", table(0.0))
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CrossedError):
        crossed.refdiv_table(path, FINGERS)


def test_finger_words_other_than_the_decode_fail(tmp_path):
    path = write(tmp_path / "refdiv_pad.txt", table(0.0))
    with pytest.raises(CrossedError, match="decode"):
        crossed.refdiv_table(path, tuple(word + 1 for word in FINGERS))


def test_repeated_rows_fail(tmp_path):
    path = write(tmp_path / "refdiv_pad.txt", table(0.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")
    with pytest.raises(CrossedError, match="once each"):
        crossed.refdiv_table(path, FINGERS)


def test_reference_the_pad_never_reaches_fails():
    with pytest.raises(CrossedError, match="reference"):
        crossed.refdiv_figures(table(20.0))


def test_pad_swing_that_crosses_twice_fails():
    found = table(0.0)
    found["pad_high"] = found["pad_high"].copy()
    found["pad_high"][3] += 0.1
    with pytest.raises(CrossedError, match="exactly once"):
        crossed.refdiv_figures(found)


def test_nan_fails():
    found = table(0.0)
    found["ref_low"] = found["ref_low"].copy()
    found["ref_low"][17] = np.nan
    with pytest.raises(CrossedError):
        crossed.refdiv_figures(found)


def test_pad_bench_run_reads_only_its_own_table(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".subckt segment a b vdd vss\nrseries a b {800*rscale}\n.ends segment\n")
    (tmp_path / crossed.REFDIV_TABLE).write_text("stale rows from an earlier run\n")

    def run(deck, folder):
        assert "segment_x16" in (folder / "segments.spice").read_text()
        with open(folder / crossed.REFDIV_TABLE, "a") as out:
            out.write((write(tmp_path / "fresh.txt", table(-0.1))).read_text())
        return ""

    monkeypatch.setattr(crossed.spice, "run", run)
    monkeypatch.setattr(crossed.trimcode, "table", lambda: FINGERS)
    assert crossed.refdiv_pad(tmp_path)["error_codes"] == pytest.approx(-0.1)
