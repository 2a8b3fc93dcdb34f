import numpy as np
import pytest

from tutla import spice, trimtable
from tutla.trimtable import TrimError

SUPPLY = 0.7


def driver_currents(resistance, open_circuit_high=SUPPLY, open_circuit_low=0.0):
    """Bench currents (positive out of the pad) of an ideal Thevenin segment at the two points of each level."""
    high = np.array([0.75 * SUPPLY - 0.005, 0.75 * SUPPLY + 0.005])
    low = np.array([0.25 * SUPPLY - 0.005, 0.25 * SUPPLY + 0.005])
    return high, low, (open_circuit_high - high) / resistance, (open_circuit_low - low) / resistance


def write_sweep(path, up=lambda code: 800.0, down=lambda code: 800.0, columns=trimtable.COLUMNS, rows=None):
    lines = [" ".join([columns[0], *columns])]
    for code in range(trimtable.FINGER_CODES if rows is None else rows):
        high, low, source_high, _ = driver_currents(up(code))
        _, _, _, sink_low = driver_currents(down(code))
        for point in range(2):
            values = [code, high[point], low[point], source_high[point], sink_low[point], sink_low[point],
                      source_high[point], SUPPLY]
            lines.append(" ".join(f"{value:.10e}" for value in [code, *values]))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_slope_of_a_resistive_leg_is_its_sixteenth():
    high, low, source_high, sink_low = driver_currents(800.0)
    slope, ratio = trimtable.leg_impedance(high, source_high, [SUPPLY, SUPPLY], "high")
    assert slope == pytest.approx(50.0, rel=1e-9)
    assert ratio == pytest.approx(50.0, rel=1e-9)
    slope, ratio = trimtable.leg_impedance(low, sink_low, [SUPPLY, SUPPLY], "low")
    assert slope == pytest.approx(50.0, rel=1e-9)
    assert ratio == pytest.approx(50.0, rel=1e-9)


def test_slope_and_ratio_differ_by_the_known_amount():
    high, _, source_high, _ = driver_currents(800.0, open_circuit_high=0.8)
    slope, ratio = trimtable.leg_impedance(high, source_high, [SUPPLY, SUPPLY], "high")
    assert slope == pytest.approx(50.0, rel=1e-9)
    middle = 0.75 * SUPPLY
    assert ratio == pytest.approx((SUPPLY - middle) / ((0.8 - middle) / 800.0) / 16, rel=1e-9)
    assert ratio < slope


def test_swapped_current_sign_or_point_order_fails():
    high, low, source_high, sink_low = driver_currents(800.0)
    with pytest.raises(TrimError):
        trimtable.leg_impedance(high, -source_high, [SUPPLY, SUPPLY], "high")
    with pytest.raises(TrimError):
        trimtable.leg_impedance(low, -sink_low, [SUPPLY, SUPPLY], "low")
    with pytest.raises(TrimError):
        trimtable.leg_impedance(high[::-1], source_high[::-1], [SUPPLY, SUPPLY], "high")
    with pytest.raises(TrimError):
        trimtable.leg_impedance(high, source_high, [SUPPLY, SUPPLY], "middle")


def test_sweep_reads_back_with_pull_up_and_pull_down_apart(tmp_path):
    sweep = trimtable.read_sweep(write_sweep(tmp_path / "sweep.txt", up=lambda code: 832.0, down=lambda code: 768.0))
    impedance = trimtable.corner_impedance(sweep)
    assert impedance["slope"] == pytest.approx(np.full(128, 50.0))
    assert impedance["up"] - impedance["down"] == pytest.approx(np.full(128, 4.0))
    assert impedance["legs"].shape == (4, 128)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(TrimError):
        trimtable.read_sweep(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(TrimError):
        trimtable.read_sweep(empty)
    with pytest.raises(TrimError):
        trimtable.read_sweep(write_sweep(tmp_path / "short.txt", rows=100))
    renamed = list(trimtable.COLUMNS)
    renamed[3], renamed[4] = renamed[4], renamed[3]
    with pytest.raises(TrimError):
        trimtable.read_sweep(write_sweep(tmp_path / "swapped.txt", columns=renamed))
    garbled = write_sweep(tmp_path / "garbled.txt")
    text = garbled.read_text().splitlines()
    text[5] = text[5].replace("e-", "x-", 1)
    garbled.write_text("\n".join(text))
    with pytest.raises(TrimError):
        trimtable.read_sweep(garbled)
    nan = write_sweep(tmp_path / "nan.txt")
    text = nan.read_text().splitlines()
    words = text[7].split()
    words[4] = "nan"
    text[7] = " ".join(words)
    nan.write_text("\n".join(text))
    with pytest.raises(TrimError):
        trimtable.read_sweep(nan)


def test_a_step_across_the_whole_band_counts_as_in_band():
    assert trimtable.in_band(np.array(57.0), np.array(43.0))
    assert trimtable.in_band(np.array(55.5), np.array(54.5))
    assert not trimtable.in_band(np.array(58.0), np.array(56.0))
    assert not trimtable.in_band(np.array(44.0), np.array(42.0))


def test_linear_curve_gets_unit_steps_in_band_and_three_spare_codes():
    curve = 80.0 - 0.5 * np.arange(128)
    table = trimtable.choose_table(curve[None, :])
    figures = trimtable.table_figures(curve, table)
    assert figures["monotonic"]
    assert figures["step_band"] == pytest.approx(0.5)
    assert figures["spare_weak"] >= 3 and figures["spare_strong"] >= 3
    values = curve[table]
    assert values[2] > 55 and values[29] < 45


def test_worst_corner_sets_the_band_step_in_either_order():
    fingers = np.arange(1, 129)
    fine = 28.0 + 2000.0 / (fingers + 20)
    coarse = 30.0 + 1600.0 / fingers
    worst = []
    for order in ((fine, coarse), (coarse, fine)):
        impedance = np.array(order)
        table = trimtable.choose_table(impedance)
        worst.append(max(trimtable.table_figures(curve, table)["step_band"] for curve in impedance))
        for curve in impedance:
            figures = trimtable.table_figures(curve, table)
            assert figures["monotonic"]
            assert figures["spare_weak"] >= 3 and figures["spare_strong"] >= 3
    assert worst[0] == pytest.approx(worst[1])
    assert 0.3 < worst[0] < 3.0


def test_largest_step_is_found_first_or_last():
    rising = np.array([70.0, 56.0, 55.5, 55.0, 54.0, 53.8, 44.0])
    table = list(range(len(rising)))
    assert trimtable.table_figures(rising, table)["step_band"] == pytest.approx(9.8)
    falling = np.array([70.0, 56.0, 46.0, 45.8, 45.5, 45.2, 44.0])
    assert trimtable.table_figures(falling, table)["step_band"] == pytest.approx(10.0)
    assert trimtable.table_figures(falling, table)["step_all"] == pytest.approx(14.0)


def test_imbalance_picks_the_worst_sign_in_either_order():
    curve = np.linspace(90.0, 30.0, 128)
    table = [int(index) for index in np.linspace(0, 127, 32)]
    values = curve[table]
    inside = np.nonzero((values >= 45) & (values <= 55))[0]
    for sign in (1.0, -1.0):
        up = curve.copy()
        up[table[inside[0]]] += sign * 2.0
        up[table[inside[-1]]] -= sign * 1.0
        impedance = dict(slope=curve, ratio=curve - 0.5, up=up, down=curve.copy(),
                         legs=np.array([up, curve, curve, up]))
        figures = trimtable.corner_figures(impedance, table)
        expected = sign * 2.0 / curve[table[inside[0]]] * 100
        assert figures["up_minus_down_pct_worst"] == pytest.approx(expected)
        assert figures["slope_minus_ratio_ohm_worst"] == pytest.approx(0.5)
        assert figures["leg_spread_ohm_max"] == pytest.approx(2.0)


def test_impossible_spare_codes_fail():
    curve = np.linspace(52.0, 48.0, 128)
    with pytest.raises(TrimError):
        trimtable.choose_table(curve[None, :])
    with pytest.raises(TrimError):
        trimtable.choose_table(np.full((3, 10), 50.0))


def test_decode_lists_every_code_once():
    table = list(range(10, 42))
    text = trimtable.render_decode(table)
    assert text.splitlines()[0].startswith("// generated by tutla/trimtable.py")
    assert "do not edit" in text.splitlines()[0]
    assert "module tutla_trim_decode" in text
    assert "input  logic [4:0] code" in text and "output logic [6:0] trim_fingers" in text
    for code, fingers in enumerate(table):
        assert text.count(f"5'd{code}: trim_fingers = 7'd{fingers};") == 1


def test_main_writes_nothing_and_fails_when_a_sweep_is_missing(tmp_path, capsys):
    for corner in ("tt", "ss"):
        folder = tmp_path / f"segment_dc_{corner}"
        folder.mkdir()
        write_sweep(folder / "segment_dc.txt", up=lambda code: 400.0 + 40000.0 / (code + 1))
    assert trimtable.main(["--out", str(tmp_path), "--reuse", "--no-write"]) == 1
    assert "segment_dc_ff" in capsys.readouterr().err


def test_main_fails_when_the_simulation_cannot_run(tmp_path, monkeypatch):
    def broken(corner, folder, netlist=None, timeout=0):
        raise spice.SpiceError("ngspice missing")

    monkeypatch.setattr(trimtable, "simulate", broken)
    assert trimtable.main(["--out", str(tmp_path), "--no-write"]) == 1


def test_main_reports_every_corner(tmp_path, capsys):
    scale = {"tt": 1.0, "ss": 1.1, "ff": 0.9, "ss-cold": 1.08, "ff-hot-low": 0.92, "ss-rc-low": 0.98, "ff-rc-high": 1.02}
    for corner, factor in scale.items():
        folder = tmp_path / f"segment_dc_{corner}"
        folder.mkdir()
        write_sweep(folder / "segment_dc.txt", up=lambda code, f=factor: 16 * (30.0 * f + 1400.0 * f / (code + 30)),
                    down=lambda code, f=factor: 16 * (30.0 * f + 1400.0 * f / (code + 30)))
    status = trimtable.main(["--out", str(tmp_path), "--reuse", "--no-write"])
    found = spice.values(capsys.readouterr().out)
    assert status in (0, 2)
    for corner in scale:
        name = corner.replace("-", "_")
        assert found[f"largest_step_band_ohm_{name}"] > 0
        assert found[f"spare_codes_weak_{name}"] >= 3
        assert found[f"monotonic_{name}"] == 1
