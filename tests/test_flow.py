import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing(name, corner):
    return flow.parse_timing((CASES / name).read_text(), corner)


def test_corner_report_known_answer():
    found = timing("flow_timing_slow.rpt", "slow")
    assert found["setup_slack"] == 12.5
    assert found["hold_slack"] == 30.125
    assert len(found["arrivals"]) == 16
    assert found["arrivals"]["ser_post[2]"] == (141.25, 187.5)
    assert found["arrivals"]["ser_main[5]"] == (152.5, 199.0)


def test_worst_setup_from_slow_and_hold_from_fast():
    figures = flow.summarise({"slow": timing("flow_timing_slow.rpt", "slow"),
                              "fast": timing("flow_timing_fast.rpt", "fast")}, 0)
    assert figures["setup_slack_ps"] == 12.5
    assert figures["hold_slack_ps"] == 8.5
    assert figures["route_violations"] == 0


def test_worst_setup_from_fast_and_hold_from_slow():
    figures = flow.summarise({"slow": timing("flow_timing_slow_late.rpt", "slow"),
                              "fast": timing("flow_timing_fast_negative.rpt", "fast")}, 3)
    assert figures["setup_slack_ps"] == -7.5
    assert figures["hold_slack_ps"] == 3.25
    assert figures["route_violations"] == 3


def test_arrival_limits_of_each_corner():
    figures = flow.summarise({"slow": timing("flow_timing_slow.rpt", "slow"),
                              "fast": timing("flow_timing_fast.rpt", "fast")}, 0)
    assert figures["ser_arrival_min_ps_slow"] == 141.25
    assert figures["ser_arrival_max_ps_slow"] == 199.0
    assert figures["ser_arrival_min_ps_fast"] == 52.75
    assert figures["ser_arrival_max_ps_fast"] == 96.5


def test_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="names corner"):
        timing("flow_timing_fast.rpt", "slow")


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_hold.rpt", "no hold_slack"),
    ("flow_timing_garbled.rpt", "not a number"),
    ("flow_timing_missing_port.rpt", r"ser_post\[7\]"),
])
def test_broken_report_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        timing(name, "slow")


def test_unknown_line_fails():
    text = (CASES / "flow_timing_slow.rpt").read_text() + "setup_slack\n"
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_timing(text, "slow")


def test_infinite_slack_fails():
    text = (CASES / "flow_timing_slow.rpt").read_text().replace("setup_slack 12.500", "setup_slack inf")
    with pytest.raises(flow.FlowError, match="finite"):
        flow.parse_timing(text, "slow")


def test_route_violations_counted():
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.parse_violations(report, (CASES / "flow_route.log").read_text()) == 2


def test_clean_route():
    assert flow.parse_violations("", (CASES / "flow_route_clean.log").read_text()) == 0


def test_route_report_and_log_disagree():
    report = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError, match="agree|lists"):
        flow.parse_violations(report, (CASES / "flow_route_clean.log").read_text())


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.parse_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read(tmp_path)


def test_failing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "SCRIPT", Path("/bin/false"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main([]) == 1


def test_flow_without_reports_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "SCRIPT", Path("/bin/true"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main([]) == 1


@pytest.mark.parametrize("argv, cores", [([], "1"), (["--cores", "3"], "3")])
def test_openroad_threads(tmp_path, monkeypatch, argv, cores):
    script = tmp_path / "run.sh"
    script.write_text('#!/bin/sh\necho "$NUM_CORES" > "$1/cores"\n')
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main(argv) == 1
    assert (tmp_path / "run/cores").read_text() == f"{cores}\n"
