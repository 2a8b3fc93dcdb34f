import math
import re
from pathlib import Path

import pytest

from tutla import calibration
from tutla.calibration import PHASE0, PHASE1, ZERO, Decision, FrontEndError

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "spice/tutla_tx.sp").read_text()
VDD = 0.7

# blocks taken from tutla_tx

def test_front_end_blocks_come_from_the_top():
    lines, segments = calibration.front_end_lines(TOP)
    names = [line.split()[0].lower() for line in lines]
    for block in calibration.FRONT_BLOCKS:
        assert names.count(block) == 1
    assert "cwire_main" in names and "cwire_ref" in names and "cwire_ck2" not in names
    ppdet = next(line for line in lines if line.lower().startswith("xppdet_a")).split()
    assert ppdet[1:6] == ["det_a", "det_reset", "det_track", "det_high", "det_sample"]
    assert segments[0] == "xsegments" and segments[-1] == calibration.SEGMENT_COPY
    assert segments[1:4] == ["main", "post", "post_sel0"] and "padp" in segments


def test_a_top_without_a_block_fails():
    with pytest.raises(FrontEndError):
        calibration.front_end_lines(re.sub(r"(?m)^xstrongarm .*$", "", TOP))
    with pytest.raises(FrontEndError):
        calibration.front_end_lines(TOP.replace(".subckt tutla_tx", ".subckt tutla_rx"))


def test_settled_load_and_open_line():
    loaded = calibration.load_lines(51.2)
    assert "rload_p padp tap 51.2" in loaded and "rload_n padn tap 51.2" in loaded
    assert "cpad_p padp 0 2e-13" in loaded
    assert not any(line.startswith("rload") for line in calibration.load_lines(math.inf))
    with pytest.raises(FrontEndError):
        calibration.load_lines(0.0)


# timing of one decision follows the protocol

def test_timeline_follows_the_protocol():
    times = calibration.timeline(256e-9)
    assert times["low_end"] - times["high_end"] == pytest.approx(256e-9)
    assert times["low_end"] - times["low_start"] == pytest.approx(32e-9)
    assert times["sample"][0] - times["low_end"] == pytest.approx(0.0)
    assert times["sample"][1] - times["low_end"] == pytest.approx(8e-9)
    assert times["strobe"][0] - times["low_end"] == pytest.approx(10e-9)
    assert times["strobe"][1] - times["low_end"] == pytest.approx(14e-9)
    assert times["high_end"] - calibration.RELEASE == pytest.approx(30e-9)
    assert times["high_end"] < times["data"] < times["low_start"]


def test_deck_drives_every_control_and_reads_the_windows():
    deck = calibration.front_end_deck(VDD, 21, PHASE1, 33, 51.2, TOP)
    for name in ("det_track", "det_high", "det_reset", "det_sample", "cmp_clk", "main"):
        assert f"xdrv_{name} 0 vdd {name}_src {name} INVx2_ASAP7_75t_R" in deck
    assert "v_chop0 chop0_src 0 0.7000" in deck and "v_chop1 chop1_src 0 0.0000" in deck
    # cmp_trim 33 = 100001, fingers 21 = 0010101
    assert "v_cmp_trim0 cmp_trim0_src 0 0.7000" in deck and "v_cmp_trim5 cmp_trim5_src 0 0.7000" in deck
    assert "v_cmp_trim1 cmp_trim1_src 0 0.0000" in deck
    assert "v_trim4 trim4_src 0 0.7000" in deck and "v_trim1 trim1_src 0 0.0000" in deck
    assert ".ic v(xstrongarm.hold)=0 v(xstrongarm.holdb)={vdd}" in deck
    assert re.search(r"(?m)^\.tran .* uic$", deck)
    high = calibration.timeline()["high_end"]
    assert f".meas tran pad_high avg v(padp) from={high - 4e-9:.6e} to={high:.6e}" in deck


# the load for a swing excess

def points(loads, excess_at):
    return [(load, excess_at(load)) for load in loads]


def linear(load):
    """pad swing 0.7 R / (R + 25) less a 0.35 V reference, linear in conductance: zero at 50 ohm"""
    return 0.7 * (1 - 25 / load) - 0.35


def test_steer_inverts_a_swing_linear_in_conductance():
    assert calibration.steer(points((48.0, 53.0), linear), 0.0) == pytest.approx(50.0, rel=1e-9)
    assert calibration.steer(points((53.0, 48.0), linear), 5e-3) == pytest.approx(25 / (1 - 0.355 / 0.7), rel=1e-9)


def test_steer_uses_the_two_nearest_points():
    # far points on a curve that is not linear would miss; the nearest two bracket the target
    curved = lambda load: linear(load) + 2e-5 * (load - 50) ** 2
    found = calibration.steer(points((30.0, 49.0, 51.0, 80.0), curved), 0.0)
    assert curved(found) == pytest.approx(0.0, abs=2e-5)


def test_steer_from_one_point_follows_the_given_slope():
    slope = -0.7 * 25
    assert calibration.steer([(50.0, 0.0)], 5e-3, slope) == pytest.approx(1 / (1 / 50 + 5e-3 / slope), rel=1e-9)


@pytest.mark.parametrize("found, slope", [([], -10.0), ([(50.0, 0.0)], None), ([(50.0, 0.0), (math.inf, 0.35)], None),
                                          ([(50.0, 0.0), (55.0, -0.01)], None), ([(50.0, 0.0)], 3.0)])
def test_steer_without_a_usable_point_or_slope_fails(found, slope):
    with pytest.raises(FrontEndError):
        calibration.steer(found, 1e-3, slope)


# a decision

VALUES = dict(pad_high=0.528, pad_low=0.170, ref_high=0.526, ref_low=0.174, swing_a=0.53, swing_b=0.525)


def test_decision_reads_the_excess_and_the_sense_of_each_phase():
    found = calibration.read_decision(VALUES | {"cmp_level": 0.69}, VDD, PHASE0, 32, 51.0)
    assert found.delta == pytest.approx(0.358 - 0.352)
    assert found.cmp_out == 1 and found.above
    assert not calibration.read_decision(VALUES | {"cmp_level": 0.69}, VDD, PHASE1, 32, 51.0).above
    assert calibration.read_decision(VALUES | {"cmp_level": 0.01}, VDD, PHASE1, 32, 51.0).above
    with pytest.raises(FrontEndError):
        calibration.read_decision(VALUES | {"cmp_level": 0.01}, VDD, ZERO, 32, 51.0).above


@pytest.mark.parametrize("values", [VALUES | {"cmp_level": 0.35}, VALUES, {"cmp_level": 0.69},
                                    VALUES | {"cmp_level": 0.9}])
def test_a_decision_between_the_rails_or_half_measured_fails(values):
    with pytest.raises(FrontEndError):
        calibration.read_decision(values, VDD, PHASE0, 32, 51.0)


# bisection of a threshold

def deciding(threshold, state=PHASE0, log=None):
    def decide(delta):
        if log is not None:
            log.append(delta)
        above = delta > threshold
        out = int(above) if state == PHASE0 else int(not above)
        swing = 0.35 + delta
        return Decision(state, 32, 50.0, out, 0.35 + swing / 2, 0.35 - swing / 2, 0.525, 0.175, 0.5, 0.5)
    return decide


@pytest.mark.parametrize("threshold, state", [(1.234e-3, PHASE0), (-3.21e-3, PHASE1), (4.9e-3, PHASE0)])
def test_bisection_brackets_the_threshold_in_a_fixed_count(threshold, state):
    log = []
    below, over = calibration.bisect(deciding(threshold, state, log), -5e-3, 5e-3, 5)
    assert len(log) == 7
    assert below.delta <= threshold < over.delta
    assert over.delta - below.delta == pytest.approx(10e-3 / 32, rel=1e-6)


def test_bisection_reuses_given_ends():
    log, decide = [], deciding(2e-3)
    below, over = decide(-5e-3), decide(5e-3)
    log.clear()
    calibration.bisect(lambda delta: log.append(delta) or decide(delta), -5e-3, 5e-3, 5, below, over)
    assert len(log) == 5


@pytest.mark.parametrize("threshold", [6e-3, -6e-3])
def test_no_flip_inside_the_window_fails(threshold):
    with pytest.raises(FrontEndError):
        calibration.bisect(deciding(threshold), -5e-3, 5e-3, 5)


def test_an_inverted_comparator_fails_the_bisection():
    inverted = deciding(1e-3, PHASE0)

    def decide(delta):
        found = inverted(delta)
        found.cmp_out = 1 - found.cmp_out
        return found
    with pytest.raises(FrontEndError):
        calibration.bisect(decide, -5e-3, 5e-3, 5)
