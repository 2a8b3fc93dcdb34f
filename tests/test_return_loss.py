import math

import numpy as np
import pytest

from tutla import return_loss

FREQUENCY = np.geomspace(100e6, 16e9, 221)


def leg(ohm, farad, frequency=FREQUENCY):
    return ohm / (1 + 2j * math.pi * frequency * ohm * farad)


def write(path, driver, ideal, frequency=FREQUENCY, header=" ".join(return_loss.COLUMNS)):
    rows = [header]
    for f, d, i in zip(frequency, driver, ideal):
        rows.append(f" {f:.10e} {d.real:.10e} {d.imag:.10e} {i.real:.10e} {i.imag:.10e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def ideal_pair():
    return 2 * leg(50, 200e-15)


def test_ideal_pair_reads_its_known_return_loss(tmp_path):
    path = write(tmp_path / "return_loss.txt", ideal_pair(), ideal_pair())
    found = return_loss.figures(*return_loss.read(path))
    assert found["ideal_return_loss_8ghz_db"] == pytest.approx(12.25, abs=0.05)
    assert found["return_loss_8ghz_db"] == pytest.approx(12.25, abs=0.05)
    assert found["zdiff_100mhz_ohm"] == pytest.approx(100, abs=0.1)


def test_mismatched_load_reads_its_known_value_and_columns_stay_apart(tmp_path):
    # 100 ohm a leg is a reflection of 1/3 against the 100 ohm pair, 9.54 dB at every frequency
    driver = 2 * leg(100, 0) * np.ones(len(FREQUENCY))
    path = write(tmp_path / "return_loss.txt", driver, ideal_pair())
    found = return_loss.figures(*return_loss.read(path))
    assert found["return_loss_8ghz_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert found["return_loss_16ghz_db"] == pytest.approx(20 * math.log10(3), abs=0.01)
    assert found["ideal_return_loss_8ghz_db"] == pytest.approx(12.25, abs=0.05)
    assert found["zdiff_100mhz_ohm"] == pytest.approx(200, abs=0.01)


def test_low_and_high_loads_of_one_reflection_read_alike():
    assert return_loss.return_loss_db(50)[()] == pytest.approx(return_loss.return_loss_db(200)[()])
    assert return_loss.reflection(50) == pytest.approx(-1 / 3)
    assert return_loss.reflection(200) == pytest.approx(1 / 3)


def test_capacitance_lowers_the_return_loss_with_frequency(tmp_path):
    path = write(tmp_path / "return_loss.txt", 2 * leg(50, 400e-15), ideal_pair())
    found = return_loss.figures(*return_loss.read(path))
    assert found["return_loss_16ghz_db"] < found["return_loss_8ghz_db"] < found["ideal_return_loss_8ghz_db"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(return_loss.ReturnLossError):
        return_loss.read(tmp_path / "return_loss.txt")


@pytest.mark.parametrize("garble", ["header", "text", "nan", "short", "order", "empty", "columns"])
def test_garbled_file_fails(tmp_path, garble):
    path = write(tmp_path / "return_loss.txt", ideal_pair(), ideal_pair())
    lines = path.read_text().splitlines()
    if garble == "header":
        lines[0] = "frequency ideal ideal driver driver"
    elif garble == "text":
        lines[5] = lines[5].replace("e", "x", 1)
    elif garble == "nan":
        words = lines[7].split()
        words[1] = "nan"
        lines[7] = " ".join(words)
    elif garble == "short":
        lines = lines[:150]
    elif garble == "order":
        lines[10], lines[11] = lines[11], lines[10]
    elif garble == "empty":
        lines = []
    elif garble == "columns":
        lines[20] = " ".join(lines[20].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(return_loss.ReturnLossError):
        return_loss.read(path)


def test_reading_outside_the_sweep_fails():
    with pytest.raises(return_loss.ReturnLossError):
        return_loss.at(FREQUENCY, np.zeros(len(FREQUENCY)), 20e9)


LOG = "padp_v = 0.5256\npadn_v = 0.1750\n"


@pytest.mark.parametrize("case", ["no output", "garbled output", "no levels", "ngspice error"])
def test_command_fails_without_a_whole_run(tmp_path, monkeypatch, case):
    def run(deck, folder):
        if case == "ngspice error":
            raise return_loss.spice.SpiceError("ngspice on return_loss.sp: Timestep too small")
        if case == "garbled output":
            (folder / "return_loss.txt").write_text("frequency driver driver ideal ideal\n1e8 nan 0 100 0\n")
        elif case == "no levels":
            write(folder / "return_loss.txt", ideal_pair(), ideal_pair())
            return "ngspice-45 done\n"
        return LOG

    monkeypatch.setattr(return_loss.spice, "prepare", lambda folder, *args: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(return_loss.spice, "run", run)
    assert return_loss.main(["--out", str(tmp_path / "run")]) == 1


def test_command_prints_the_figures_of_a_whole_run(tmp_path, monkeypatch, capsys):
    def run(deck, folder):
        write(folder / "return_loss.txt", 2 * leg(100, 0) * np.ones(len(FREQUENCY)), ideal_pair())
        return LOG

    monkeypatch.setattr(return_loss.spice, "prepare", lambda folder, *args: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(return_loss.spice, "run", run)
    assert return_loss.main(["--out", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr().out
    assert "return_loss_8ghz_db = 9.542" in printed
    assert "ideal_return_loss_8ghz_db = 12.26" in printed
    assert "padp_v = 0.5256" in printed
