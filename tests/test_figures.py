import pytest

from tutla import figures

VALUES = ("row,where,value,unit,netlist\n"
          "eye_height,ss,121.32,mV,schematic\n"
          "prbs,tt,0,bits,schematic\n"
          "prbs,ff,0,bits,schematic\n")


def signoff_run(tmp_path, values=VALUES):
    (tmp_path / "spec/lane/ss").mkdir(parents=True)
    (tmp_path / "spec/values.csv").write_text(values)
    (tmp_path / "spec/lane/ss/command.log").write_text("bits = 272\nnoise line\ntrim_code = 26\nerrors = 0\n")
    return tmp_path


def test_rows_in_order_with_corner_and_source(tmp_path):
    rows = figures.read_values(signoff_run(tmp_path) / "spec/values.csv")
    assert rows == [("eye_height", "ss", 121.32, "mV", "schematic"), ("prbs", "tt", 0.0, "bits", "schematic"),
                    ("prbs", "ff", 0.0, "bits", "schematic")]


def test_record_holds_rows_printed_figures_and_revision(tmp_path):
    written = figures.text(signoff_run(tmp_path), "abc1234")
    assert "revision of the signoff run abc1234" in written
    assert [line.split() for line in written.splitlines() if line.startswith("eye_height")] == [
        ["eye_height", "ss", "121.32", "mV", "schematic"]]
    assert "lane at ss\n  bits = 272\n  trim_code = 26\n  errors = 0\n" in written
    assert "noise line" not in written


@pytest.mark.parametrize("values", ["", "row,where,value\n", "row,where,value,unit,netlist\n",
                                    "row,where,value,unit,netlist\neye_height,ss,high,mV,schematic\n",
                                    "row,where,value,unit,netlist\neye_height,ss,1\n",
                                    "row,where,value,unit,netlist\n,ss,1,mV,schematic\n"])
def test_garbled_or_empty_values_fail(tmp_path, values):
    with pytest.raises(figures.FiguresError):
        figures.text(signoff_run(tmp_path, values), "abc1234")


def test_missing_values_or_logs_fail(tmp_path):
    with pytest.raises(figures.FiguresError, match="missing"):
        figures.text(tmp_path, "abc1234")
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(VALUES)
    with pytest.raises(figures.FiguresError, match="no bench log"):
        figures.text(tmp_path, "abc1234")
