import subprocess
import sys

import pytest

from tutla import cost


def bench_run(folder, bench, corner, text):
    place = folder / bench / corner
    place.mkdir(parents=True)
    (place / "command.log.cmd").write_text(f"python3 benches/{bench}.py\n")
    (place / "command.log").write_text(text)


def whole_run(tmp_path):
    """A signoff run of two benches at two corners and one fault that reran one of them."""
    spec = tmp_path / "spec"
    bench_run(spec, "lane", "tt", "bits = 272\ncpu_seconds = 1200\nwall_seconds = 1300\n")
    bench_run(spec, "lane", "ss", "errors = 0\ncpu_seconds = 1500\nwall_seconds = 1400\n")
    bench_run(spec, "logic", "tt", "failures = 0\nseed1_cpu_seconds = 99\ncpu_seconds = 300\nwall_seconds = 200\n")
    bench_run(tmp_path / "faults/sense/run/spec", "logic", "tt", "failures = 47\ncpu_seconds = 240\nwall_seconds = 90\n")
    return tmp_path


def test_every_run_and_fault_is_read(tmp_path):
    rows = cost.runs(whole_run(tmp_path))
    assert sorted((kind, name, bench, corner, cpu, wall) for kind, name, bench, corner, cpu, wall in rows) == [
        ("fault", "sense", "logic", "tt", 240.0, 90.0), ("spec", "", "lane", "ss", 1500.0, 1400.0),
        ("spec", "", "lane", "tt", 1200.0, 1300.0), ("spec", "", "logic", "tt", 300.0, 200.0)]


def test_total_and_sums_in_cpu_minutes(tmp_path):
    text = cost.table(cost.runs(whole_run(tmp_path)), "abc1234", "here", limit_minutes=54)
    assert "total 54.0 CPU minutes over 4 bench runs" in text
    assert "within the budget of 54 CPU minutes" in text
    tail = text.split("sum by bench or fault")[1].splitlines()[1:4]
    sums = [line.split() for line in tail]
    assert sums == [["lane", "45.0"], ["logic", "5.0"], ["fault", "sense", "4.0"]]
    assert "revision of the signoff run abc1234" in text


def test_over_budget_says_so(tmp_path):
    text = cost.table(cost.runs(whole_run(tmp_path)), "abc1234", "here", limit_minutes=53.9)
    assert "OVER the budget of 53.9 CPU minutes" in text


def test_wall_time_is_not_taken_for_cpu(tmp_path):
    spec = tmp_path / "spec"
    bench_run(spec, "lane", "tt", "wall_seconds = 50\ncpu_seconds = 7\n")
    assert cost.runs(tmp_path) == [("spec", "", "lane", "tt", 7.0, 50.0)]


@pytest.mark.parametrize("text", ["cpu_seconds = 10\n", "wall_seconds = 10\n", "cpu_seconds = ten\nwall_seconds = 1\n",
                                  "cpu_seconds = 1\ncpu_seconds = 2\nwall_seconds = 3\n", ""])
def test_missing_twice_or_garbled_figures_fail(tmp_path, text):
    bench_run(tmp_path / "spec", "lane", "tt", text)
    with pytest.raises(cost.CostError):
        cost.runs(tmp_path)


def test_missing_log_or_folder_fails(tmp_path):
    with pytest.raises(cost.CostError, match="not the folder"):
        cost.runs(tmp_path)
    place = tmp_path / "spec/lane/tt"
    place.mkdir(parents=True)
    (place / "command.log.cmd").write_text("x\n")
    with pytest.raises(cost.CostError, match="missing"):
        cost.runs(tmp_path)


def test_fault_without_a_bench_run_fails(tmp_path):
    whole_run(tmp_path)
    (tmp_path / "faults/silent/run").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="silent"):
        cost.runs(tmp_path)


def test_shown_cpu_counts_a_waited_child():
    before = cost.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.4\n"
                    "while time.process_time() < end: pass"], check=True)
    spent = cost.cpu_seconds() - before
    assert 0.35 < spent < 1.5


def test_show_prints_both_figures_in_the_read_format(tmp_path, capsys):
    cost.show()
    (tmp_path / "command.log").write_text(capsys.readouterr().out)
    cpu, wall = cost.read_log(tmp_path / "command.log")
    assert cpu >= 0 and wall >= 0


def test_whole_run_figures_are_read_and_shown(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("SIGNOFF OPEN\nci_wall_seconds = 5400\nci_cpu_seconds = 18000\n")
    whole = cost.read_ci_log(log)
    assert whole == (5400.0, 18000.0)
    text = cost.table(cost.runs(whole_run(tmp_path)), "abc1234", "here", 240, whole)
    assert "whole .ci/run: 90.0 minutes of wall time and 300.0 CPU minutes, within CI's limit" in text


def test_whole_run_over_the_wall_limit_says_so(tmp_path):
    rows = cost.runs(whole_run(tmp_path))
    text = cost.table(rows, "abc1234", "here", 240, (7260.0, 100.0))
    assert "121.0 minutes of wall time" in text and "OVER CI's limit" in text
    assert "not given" in cost.table(rows, "abc1234", "here", 240)


@pytest.mark.parametrize("text", ["ci_wall_seconds = 10\n", "ci_cpu_seconds = 10\n",
                                  "ci_wall_seconds = ten\nci_cpu_seconds = 1\n",
                                  "ci_wall_seconds = 1\nci_wall_seconds = 2\nci_cpu_seconds = 3\n", ""])
def test_whole_run_missing_twice_or_garbled_fails(tmp_path, text):
    log = tmp_path / "ci.log"
    log.write_text(text)
    with pytest.raises(cost.CostError):
        cost.read_ci_log(log)
    with pytest.raises(cost.CostError, match="missing"):
        cost.read_ci_log(tmp_path / "absent.log")
