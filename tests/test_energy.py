import importlib.util
from pathlib import Path

import numpy as np
import pytest

from test_measure import prbs7
from tutla import energy
from tutla.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("energy_bench", ROOT / "benches/energy.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UI = 62.5e-12
VDD = 0.7
CHARGE = 3e-15
SOURCES = {"serialiser": ("vdd_serialiser", "vsupply_serialiser"), "driver": ("vdd_driver", "vsupply_driver")}


def pulses(every, count, width=0.5):
    """A supply current in ngspice's sign: a triangle of CHARGE in the middle of every `every`-th UI, zero between."""
    times, currents = [0.0], [0.0]
    peak = 2 * CHARGE / (width * UI)
    for index in range(0, count, every):
        middle = (index + 0.5) * UI
        times += [middle - width * UI / 2, middle, middle + width * UI / 2]
        currents += [0.0, -peak, 0.0]
    times.append(count * UI)
    currents.append(0.0)
    return np.array(times), np.array(currents)


def test_constant_current():
    times = np.linspace(0, 200 * UI, 1001)
    power = energy.delivered_power(np.full_like(times, VDD), np.full_like(times, -2e-3))
    assert energy.energy_per_bit(times, power, 10 * UI, 127, UI) == pytest.approx(VDD * 2e-3 * UI, rel=1e-9, abs=0)


def test_pulse_every_bit():
    times, currents = pulses(1, 300)
    power = energy.delivered_power(np.full_like(times, VDD), currents)
    assert energy.energy_per_bit(times, power, 20 * UI, 254, UI) == pytest.approx(VDD * CHARGE, rel=1e-9, abs=0)


def test_clock_pulses_averaged_over_phases():
    times, currents = pulses(8, 300)
    power = energy.delivered_power(np.full_like(times, VDD), currents)
    assert energy.energy_per_bit(times, power, 20 * UI, 127, UI) == pytest.approx(VDD * CHARGE / 8, rel=1e-9, abs=0)
    # one start alone sees 15 or 16 of the pulses in 127 UI
    assert energy.energy_per_bit(times, power, 20 * UI, 127, UI, shifts=1) != pytest.approx(VDD * CHARGE / 8, rel=1e-3, abs=0)


def test_supply_sign():
    times, currents = pulses(1, 300)
    with pytest.raises(MeasureError, match="takes in energy"):
        energy.energy_per_bit(times, energy.delivered_power(np.full_like(times, VDD), -currents), 20 * UI, 127, UI)


@pytest.mark.parametrize("bits", [100, 128, 0, -127, 127.0, True])
def test_window_of_whole_periods(bits):
    times = np.linspace(0, 400 * UI, 801)
    power = np.ones_like(times)
    with pytest.raises(MeasureError):
        energy.energy_per_bit(times, power, 0.0, bits, UI)


def test_window_past_the_waveform():
    times = np.linspace(0, 140 * UI, 801)
    power = np.ones_like(times)
    energy.energy_per_bit(times, power, 5 * UI, 127, UI)
    with pytest.raises(MeasureError, match="does not lie inside"):
        energy.energy_per_bit(times, power, 7 * UI, 127, UI)


def write_supplies(path, rows, names=None):
    names = names or ["time", *energy.supply_vectors(SOURCES)]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def supply_rows(stop=10e-9):
    times = np.linspace(0, stop, 101)
    return [[time, VDD, -1e-3, VDD, -5e-3] for time in times]


def test_read_supplies(tmp_path):
    found = energy.read_supplies(write_supplies(tmp_path / "supplies.txt", supply_rows()), SOURCES, 10e-9)
    assert list(found.volts) == ["serialiser", "driver"]
    assert found.currents["driver"][3] == pytest.approx(-5e-3, rel=1e-6, abs=0)
    power = energy.delivered_power(found.volts["driver"], found.currents["driver"])
    assert energy.window_energy(found.times, power, 1e-9, 9e-9) == pytest.approx(VDD * 5e-3 * 8e-9, rel=1e-9, abs=0)


def test_missing_supplies(tmp_path):
    with pytest.raises(MeasureError, match="not written"):
        energy.read_supplies(tmp_path / "supplies.txt", SOURCES, 10e-9)


def test_supplies_stopped_early(tmp_path):
    path = write_supplies(tmp_path / "supplies.txt", supply_rows(8e-9))
    with pytest.raises(MeasureError, match="ended early"):
        energy.read_supplies(path, SOURCES, 10e-9)


@pytest.mark.parametrize("case", ["names", "nan", "text", "columns", "backwards", "empty"])
def test_garbled_supplies(tmp_path, case):
    rows, names = supply_rows(), None
    if case == "names":
        names = ["time", "v(vdd_driver)", "i(vsupply_driver)", "v(vdd_serialiser)", "i(vsupply_serialiser)"]
    elif case == "nan":
        rows[40][2] = float("nan")
    elif case == "columns":
        rows = [row[:4] for row in rows]
    elif case == "backwards":
        rows[50][0], rows[51][0] = rows[51][0], rows[50][0]
    elif case == "empty":
        rows = []
    path = write_supplies(tmp_path / "supplies.txt", rows, names)
    if case == "text":
        text = path.read_text().splitlines()
        text[30] = text[30].replace("e", "x", 1)
        path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        energy.read_supplies(path, SOURCES, 10e-9)


def test_prbs7_window():
    bits = prbs7(300)
    energy.check_prbs7(bits, 16, 254)
    with pytest.raises(MeasureError, match="64 ones"):
        energy.check_prbs7(np.concatenate([bits[:100], 1 - bits[100:101], bits[101:]]), 16, 127)
    with pytest.raises(MeasureError, match="repeat"):
        energy.check_prbs7(np.concatenate([bits[:145], 1 - bits[145:146], bits[146:]]), 16, 127)
    with pytest.raises(MeasureError, match="fewer"):
        energy.check_prbs7(bits, 200, 127)
    with pytest.raises(MeasureError, match="whole number"):
        energy.check_prbs7(bits, 16, 130)
    with pytest.raises(MeasureError, match="64 ones"):
        energy.check_prbs7(np.tile(np.concatenate([[1 - bits[0]], bits[1:127]]), 3), 0, 254)


PAIRED = """\
.subckt tutla_tx_paired ser_main0 ck2 padp padn cal_en vdd vss
xck2 ck2 ck2_buf vdd vss clkbuf
xmux2_main0 ser_main0 ser_main4 ck2_buf ck2b_buf q_main0 vdd vss mux2
xmux4_main q_main0 q_main1 q_main2 q_main3 ck4_buf0 ck4_buf1 ck4_buf2 ck4_buf3 main vdd vss mux4
xreplica main cal_en trim0 rep vdd vss replica
xrefdiv rep cal_en ref vcm vdd vss refdiv
xchopper padp ref chop0 chop1 det_track cal_en det_a det_b vdd vss chopper
cwire_main main 0 {96*cwire*cscale}
cwire_det_a det_a 0 {cwire*cscale}
xseg_main main post post_sel15 trim0 padp padn vdd vss segment_main11
xseg_post main post post_sel0 trim0 padp padn vdd vss segment_post5
.ends tutla_tx_paired
"""


def test_circuit_groups():
    lines = bench.circuit(PAIRED)
    assert "xck2 ck2 ck2_buf vdd_clock vss clkbuf" in lines
    assert "xmux4_main q_main0 q_main1 q_main2 q_main3 ck4_buf0 ck4_buf1 ck4_buf2 ck4_buf3 main vdd_serialiser vss mux4" in lines
    assert "xreplica main cal_en trim0 rep vdd_replica vss replica" in lines
    assert "xseg_post main post post_sel0 trim0 padp padn vdd_driver vss segment_post5" in lines
    assert "cwire_main main 0 {96*cwire*cscale}" in lines
    assert not any(line.startswith(("xchopper", "cwire_det_a")) for line in lines)
    assert not any(" vdd " in f" {line} " for line in lines)


def test_circuit_unknown_cell():
    with pytest.raises(bench.BenchError, match="does not place"):
        bench.circuit(PAIRED.replace("xrefdiv rep cal_en ref vcm vdd vss refdiv", "xspare rep vdd vss spare"))
    with pytest.raises(bench.BenchError, match="no instance of clock"):
        bench.circuit(PAIRED.replace("xck2 ck2 ck2_buf vdd vss clkbuf\n", ""))
