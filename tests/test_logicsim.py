import math

import numpy as np
import pytest
from test_model import synthetic

import tutla_model
from tutla import logicsim, trimcode
from tutla.logicsim import LogicSimError
from tutla.offset_table import OFFSETS
from tutla_model import Line, frontend

ROOT = logicsim.ROOT
DECODE = trimcode.table()
SHORT = {"half_period": 64, "settle_periods": 1}


def crossing_table(phase0, phase1, null):
    """Pad swing above the reference for codes above each phase's crossing; the zero state reads 1 from trim null up."""
    table = np.zeros(logicsim.TABLE_SHAPE, dtype=np.uint8)
    for code, fingers in enumerate(DECODE):
        table[fingers, 0, :] = code > phase0
        table[fingers, 1, :] = not code > phase1
    table[:, 2, :] = np.arange(logicsim.CMP_CODES) >= null
    return table


def prbs7(count):
    bits = [1] * 7
    while len(bits) < count + 7:
        bits.append(bits[-6] ^ bits[-7])
    return bits[7:]


def mutant(tmp_path, old, new):
    """The product sequencer with one line changed, for the checker to catch."""
    text = (ROOT / "rtl/tutla_sequencer.sv").read_text()
    assert text.count(old) == 1
    path = tmp_path / "tutla_sequencer.sv"
    path.write_text(text.replace(old, new))
    return [path if source.endswith("tutla_sequencer.sv") else source for source in logicsim.SOURCES]


def test_default_timing_finds_both_crossings(tmp_path):
    result = logicsim.calibrate(tmp_path, crossing_table(12.5, 18.5, 20), offset_table=None, trace=True)
    assert (result.code0, result.code1, result.trim, result.cmp_trim) == (12, 19, 15, 20)
    assert result.fingers == DECODE[15]
    assert result.flags == {"cal_done": True, "cal_timeout": False, "cal_range": False}
    assert result.violation_count == 0 and result.violations == []

    # seven null steps, 31 down to 12, 31 down to 18, each 2 * 256 * 4 word clocks after the discarded first
    steps = result.steps
    assert [step.cmp_trim for step in steps if step.phase == "null"] == [63, 31, 15, 23, 19, 21, 20]
    assert [step.cmp_out for step in steps if step.phase == "null"] == [1, 1, 0, 1, 0, 1, 1]
    assert [step.code for step in steps if step.phase == 0] == list(range(31, 11, -1))
    assert [step.code for step in steps if step.phase == 1] == list(range(31, 17, -1))
    assert all(step.cmp_trim == 20 for step in steps if step.phase != "null")
    assert [step.phase for step in steps] == ["null"] * 7 + [0] * 20 + [1] * 14
    assert {b.word_clock - a.word_clock for a, b in zip(steps, steps[1:])} == {2048}
    assert result.strobes == len(steps) == 41
    # the last decision is read at offset 16 of step 41
    assert 41 * 2048 + 16 <= result.word_clocks <= 41 * 2048 + 20


def test_crossings_in_the_other_order(tmp_path):
    result = logicsim.calibrate(tmp_path, crossing_table(18.5, 12.5, 33), offset_table=None, **SHORT)
    assert (result.code0, result.code1, result.trim, result.cmp_trim) == (18, 13, 15, 33)
    assert result.cal_done and result.violation_count == 0


@pytest.mark.parametrize("crossing, loaded", [(15.3, 15), (15.9, 15), (3.5, 3), (27.1, 27)])
def test_mean_is_rounded_down(tmp_path, crossing, loaded):
    result = logicsim.calibrate(tmp_path, crossing_table(crossing, crossing, 5), offset_table=None, **SHORT)
    assert (result.code0, result.code1) == (math.floor(crossing), math.floor(crossing) + 1)
    assert result.trim == loaded
    assert result.fingers == DECODE[loaded]


@pytest.mark.parametrize("crossing, offsets, loaded", [
    (20.5, [0, 0, 3, 0], 23),
    (20.5, [3, 3, -2, 3], 18),
    (5.5, [-4, 0, 0, 0], 1),
    (2.5, [-8, 7, 7, 7], 0),
    (29.5, [-8, -8, -8, 7], 31),
    (8.5, [5, -1, 5, 5], 7),
    (7.5, [-1, 5, 5, 5], 6),
])
def test_offset_table_by_region(tmp_path, crossing, offsets, loaded):
    result = logicsim.calibrate(tmp_path, crossing_table(crossing, crossing, 2), offset_table=offsets, **SHORT)
    assert result.trim == loaded == logicsim.loaded_code(result.code0, result.code1, offsets)
    assert result.trim == frontend.loaded_code(result.code0, result.code1, offsets)
    assert result.cal_done


# each null lies one code either side of a trial that one of the seven bits decides; 0 and 128 lie beyond the range
@pytest.mark.parametrize("null, trials, found", [
    (0, [63, 31, 15, 7, 3, 1, 0], 0),
    (1, [63, 31, 15, 7, 3, 1, 0], 1),
    (4, [63, 31, 15, 7, 3, 5, 4], 4),
    (31, [63, 31, 15, 23, 27, 29, 30], 31),
    (61, [63, 31, 47, 55, 59, 61, 60], 61),
    (64, [63, 95, 79, 71, 67, 65, 64], 64),
    (72, [63, 95, 79, 71, 75, 73, 72], 72),
    (80, [63, 95, 79, 87, 83, 81, 80], 80),
    (127, [63, 95, 111, 119, 123, 125, 126], 127),
    (128, [63, 95, 111, 119, 123, 125, 126], 127),
])
def test_null_by_successive_approximation(tmp_path, null, trials, found):
    result = logicsim.calibrate(tmp_path, crossing_table(9.5, 9.5, null), offset_table=None, previous_trim=11,
                                trace=True, **SHORT)
    assert [step.cmp_trim for step in result.steps if step.phase == "null"] == trials
    assert result.cmp_trim == found == logicsim.protocol(crossing_table(9.5, 9.5, null), None).cmp_trim
    # beyond the range the null holds at the end and the chopped phases still load the code
    assert result.flags == {"cal_done": True, "cal_timeout": False, "cal_range": False}
    assert result.trim == 9 and result.violation_count == 0


def test_offset_null_reference_over_every_code():
    for null in range(logicsim.CMP_CODES + 1):
        asked = []
        found = logicsim.offset_null(lambda trim: asked.append(trim) or trim >= null)
        assert found == min(null, logicsim.CMP_CODES - 1) and len(asked) == 7
    # a decision that is not monotonic is followed along the trials, not searched for its first 1
    assert logicsim.offset_null(lambda trim: trim in (63, 20)) == 63


def test_never_above_ends_in_range_with_previous_trim(tmp_path):
    table = crossing_table(40, 40, 7)
    result = logicsim.calibrate(tmp_path, table, previous_trim=22, trace=True, **SHORT)
    assert result.flags == {"cal_done": False, "cal_timeout": False, "cal_range": True}
    assert result.trim == 22 and result.fingers == DECODE[22]
    assert [(step.phase, step.code) for step in result.steps[-1:]] == [(0, 31)]
    assert result.violation_count == 0


def test_phase1_never_above_ends_in_range(tmp_path):
    result = logicsim.calibrate(tmp_path, crossing_table(14.5, 40, 7), previous_trim=3, **SHORT)
    assert result.cal_range and not result.cal_done and result.trim == 3
    assert result.code0 == 14


def test_always_above_runs_out_of_codes(tmp_path):
    result = logicsim.calibrate(tmp_path, crossing_table(-1, 15.5, 7), previous_trim=25, trace=True, **SHORT)
    assert result.flags == {"cal_done": False, "cal_timeout": True, "cal_range": False}
    assert result.trim == 25 and result.fingers == DECODE[25]
    assert [step.code for step in result.steps if step.phase == 0] == list(range(31, -1, -1))


def test_phase1_always_above_runs_out_of_codes(tmp_path):
    result = logicsim.calibrate(tmp_path, crossing_table(14.5, -1, 7), previous_trim=4, **SHORT)
    assert result.cal_timeout and not result.cal_done and result.trim == 4


def test_time_out_counter_keeps_previous_trim(tmp_path):
    result = logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 30), previous_trim=9, timeout=3000, **SHORT)
    assert result.flags == {"cal_done": False, "cal_timeout": True, "cal_range": False}
    assert result.trim == 9
    assert 3000 <= result.word_clocks <= 3004


def test_previous_trim_is_replaced_on_success(tmp_path):
    result = logicsim.calibrate(tmp_path, crossing_table(24.5, 24.5, 3), offset_table=None, previous_trim=2, **SHORT)
    assert result.trim == 24 and result.cal_done


def test_sequence_checker_catches_a_missing_reset(tmp_path):
    sources = mutant(tmp_path, "det_reset   <= calibrating_next && half_next", "det_reset   <= 1'b0 && half_next")
    result = logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 3), sources=sources, **SHORT)
    assert result.violation_count == result.strobes > 0
    assert "strobe without reset" in result.violations[0]


def test_sequence_checker_catches_a_missing_low_window(tmp_path):
    sources = mutant(tmp_path, "det_track   <= calibrating_next && tick_next >= track_start",
                     "det_track   <= calibrating_next && !half_next[0] && tick_next >= track_start")
    result = logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 3), sources=sources, **SHORT)
    assert result.violation_count == result.strobes > 0


def test_sequence_checker_catches_a_late_code_change(tmp_path):
    sources = mutant(tmp_path, "tick_next == 12'd16;", "tick_next == (track_start + 12'd2);")
    result = logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 3), sources=sources, **SHORT)
    assert result.violation_count > 0
    assert any("inside a track" in text for text in result.violations)


@pytest.mark.parametrize("half_rate", [False, True])
def test_wake_restarts_prbs_with_codes_kept(tmp_path, half_rate):
    result = logicsim.wake(tmp_path, crossing_table(17.5, 17.5, 12), k=5, half_rate=half_rate, offset_table=None, **SHORT)
    assert result.trim == 17 and result.codes_kept
    after = [launch for launch in result.launches if launch.time_ps > result.release_ps]
    idle = [launch for launch in result.launches if launch.time_ps <= result.release_ps][-20:]
    assert all(launch.post_sel == 0x00ff and launch.main == launch.post == 0 for launch in idle)
    assert after[-1].post_sel == 0x001f

    main = [(launch.main >> bit) & 1 for launch in after for bit in range(8)]
    post = [(launch.post >> bit) & 1 for launch in after for bit in range(8)]
    expected = prbs7(600)
    if half_rate:
        expected = [bit for bit in prbs7(300) for _ in range(2)]
    starts = [start for start in range(0, 64, 8) if main[start:start + 600] == expected]
    assert len(starts) == 1 and not any(main[:starts[0]])
    delay = 2 if half_rate else 1
    start = starts[0]
    assert post[start:start + 600] == ([0] * delay + expected)[:600]


def test_table_shape_and_values_are_checked(tmp_path):
    with pytest.raises(LogicSimError):
        logicsim.calibrate(tmp_path, np.zeros((128, 3, 64), dtype=np.uint8))
    table = crossing_table(15.5, 15.5, 3)
    table[5, 1, 7] = 2
    with pytest.raises(LogicSimError):
        logicsim.calibrate(tmp_path, table)


def test_table_file_order(tmp_path):
    table = np.zeros(logicsim.TABLE_SHAPE, dtype=np.uint8)
    table[3, 1, 5] = 1
    logicsim.write_table(tmp_path / "table.txt", table)
    lines = (tmp_path / "table.txt").read_text().splitlines()
    assert len(lines) == 49152
    assert [index for index, line in enumerate(lines) if line == "1"] == [3 * 384 + 128 + 5]


@pytest.mark.parametrize("settings", [
    {"half_period": 60}, {"half_period": 100}, {"settle_periods": 0}, {"settle_periods": 16},
    {"offset_table": [0, 0, 8, 0]}, {"offset_table": [0, 0, 0]}, {"previous_trim": 32}, {"timeout": 0},
])
def test_bad_settings_fail(tmp_path, settings):
    with pytest.raises(LogicSimError):
        logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 3), **settings)


GOOD = "word_clocks 9000\nstatus 0147c1f2\nfingers 19\ncmp_trim 20\nstrobes 55\nviolations 0\nend\n"


def test_good_result_reads():
    found = logicsim.parse_text(GOOD)
    result = logicsim.result_from(found, DECODE)
    assert (result.code0, result.code1, result.trim, result.cmp_trim, result.word_clocks) == (15, 16, 15, 20, 9000)
    assert result.cal_done and result.idle and not result.cal_busy
    # cmp_trim's top bit is STATUS bit 26
    found = logicsim.parse_text(GOOD.replace("0147c1f2", "0647c1f2").replace("cmp_trim 20", "cmp_trim 100"))
    assert logicsim.result_from(found, DECODE).cmp_trim == 100


@pytest.mark.parametrize("text", [
    GOOD.replace("end\n", ""),
    GOOD.replace("fingers 19\n", ""),
    GOOD.replace("status 0147c1f2\n", "status 0147c1f2\nstatus 0147c1f2\n"),
    GOOD.replace("status 0147c1f2", "status 0147c1z2"),
    GOOD.replace("cmp_trim 20", "cmp_trim twenty"),
    GOOD.replace("strobes 55\n", "strobes 55\nstrobe 10 19 2 3 1\n"),
    GOOD.replace("violations 0", "violations -1"),
    GOOD.replace("violations 0\n", "violations 0\nlaunch 100 00 00 00ff\n"),
    GOOD.replace("word_clocks 9000\n", "word_clocks 9000\nsomething else\n"),
    "",
])
def test_garbled_result_fails(tmp_path, text):
    path = tmp_path / "harness.txt"
    path.write_text(text)
    with pytest.raises(LogicSimError):
        logicsim.parse(path)


def test_missing_result_fails(tmp_path):
    with pytest.raises(LogicSimError):
        logicsim.parse(tmp_path / "harness.txt")


def test_fingers_that_disagree_with_status_are_violations():
    found = logicsim.parse_text(GOOD.replace("fingers 19", "fingers 21"))
    result = logicsim.result_from(found, DECODE)
    assert result.violation_count == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(LogicSimError):
        logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 3), **SHORT)


def test_broken_rtl_fails(tmp_path):
    sources = mutant(tmp_path, "module tutla_sequencer (", "module tutla_sequencer ( garbage")
    with pytest.raises(LogicSimError):
        logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 3), sources=sources, **SHORT)


def test_short_table_file_fails(tmp_path, monkeypatch):
    original = logicsim.write_table
    monkeypatch.setattr(logicsim, "write_table", lambda path, table: (original(path, table),
                                                                      path.write_text("0\n" * 100)))
    with pytest.raises(LogicSimError):
        logicsim.calibrate(tmp_path, crossing_table(15.5, 15.5, 3), **SHORT)


@pytest.mark.parametrize("phase0, phase1, null, offsets, flag", [
    (12.5, 18.5, 20, None, "cal_done"),
    (18.5, 12.5, 33, [0, 1, -2, 0], "cal_done"),
    (40, 40, 7, None, "cal_range"),
    (14.5, 40, 7, None, "cal_range"),
    (-1, 15.5, 7, None, "cal_timeout"),
    (14.5, -1, 7, None, "cal_timeout"),
    (9.5, 9.5, 0, None, "cal_done"),
    (9.5, 9.5, 64, None, "cal_done"),
    (9.5, 9.5, 128, None, "cal_done"),
])
def test_protocol_reference_agrees_with_rtl(tmp_path, phase0, phase1, null, offsets, flag):
    table = crossing_table(phase0, phase1, null)
    outcome = logicsim.protocol(table, offsets)
    result = logicsim.calibrate(tmp_path, table, offset_table=offsets, previous_trim=6, **SHORT)
    assert outcome.flag == flag and result.flags[flag]
    assert (result.cmp_trim, result.code0, result.code1) == (outcome.cmp_trim, outcome.code0, outcome.code1)
    assert result.trim == (6 if outcome.trim is None else outcome.trim)


def test_protocol_reference_known_answer():
    outcome = logicsim.protocol(crossing_table(12.5, 18.5, 20), None)
    assert (outcome.flag, outcome.cmp_trim, outcome.code0, outcome.code1, outcome.trim) == ("cal_done", 20, 12, 19, 15)
    outcome = logicsim.protocol(crossing_table(22.5, 22.5, 20), [0, 0, -3, 1])
    assert (outcome.code0, outcome.code1, outcome.trim) == (22, 23, 19)


def wake_stream(half_rate=False, idle=40, gap=4, data=300):
    """Half words every 500 ps from time 0: idle, then PRBS7 from its seed with k = 5, released at 10.25 ns."""
    idle_launch = [logicsim.Launch(500 * index, 0, 0, 0x00ff) for index in range(idle + gap)]
    bits = logicsim.prbs7_bits(8 * data, half_rate)
    post = ([0, 0] if half_rate else [0]) + bits
    launches = list(idle_launch)
    for index in range(data):
        main_word = sum(bit << position for position, bit in enumerate(bits[8 * index:8 * index + 8]))
        post_word = sum(bit << position for position, bit in enumerate(post[8 * index:8 * index + 8]))
        launches.append(logicsim.Launch(500 * (idle + gap + index), main_word, post_word, 0x001f))
    return launches


@pytest.mark.parametrize("half_rate", [False, True])
def test_wake_time_known_answer(half_rate):
    launches = wake_stream(half_rate)
    samples = 0.2 * logicsim.line_drive(launches)
    found = logicsim.wake_time(launches, 20 * 500 + 250, samples, 10e-9, half_rate)
    # word 0 ends with bit 7 of half word 45: 22.5 ns + 10 ns + 7.5 UI, against a release at 10.25 ns
    assert (found.start_bit, found.first_word, found.word_clocks) == (44 * 8, 0, 23)
    assert found.bits == 128 * 16 and found.errors_before == 0


def test_wake_time_moves_with_latency_and_release():
    launches = wake_stream()
    samples = 0.2 * logicsim.line_drive(launches)
    assert logicsim.wake_time(launches, 10250, samples, 20e-9).word_clocks == 33
    assert logicsim.wake_time(launches, 5250, samples, 10e-9).word_clocks == 28


def test_wake_time_counts_to_the_first_good_word():
    launches = wake_stream()
    samples = 0.2 * logicsim.line_drive(launches)
    samples[44 * 8 + 16 * 3 + 5] *= -1
    samples[44 * 8 + 1] *= -1
    found = logicsim.wake_time(launches, 10250, samples, 10e-9)
    assert (found.first_word, found.word_clocks, found.errors_before) == (4, 27, 2)


def test_wake_time_late_error_fails():
    launches = wake_stream()
    samples = 0.2 * logicsim.line_drive(launches)
    samples[44 * 8 + 16 * 127 + 15] *= -1
    with pytest.raises(LogicSimError):
        logicsim.wake_time(launches, 10250, samples, 10e-9)


def test_wake_time_inverted_samples_fail():
    launches = wake_stream()
    with pytest.raises(LogicSimError):
        logicsim.wake_time(launches, 10250, -0.2 * logicsim.line_drive(launches), 10e-9)


def test_wake_time_needs_prbs_from_its_seed():
    launches = wake_stream()
    shifted = launches[:44] + launches[45:]
    with pytest.raises(LogicSimError):
        logicsim.wake_time(shifted, 10250, 0.2 * logicsim.line_drive(shifted)[::-1], 10e-9)
    late = wake_stream(gap=4 + 2 * logicsim.SEARCH_WORDS + 2)
    with pytest.raises(LogicSimError):
        logicsim.wake_time(late, 10250, 0.2 * logicsim.line_drive(late), 10e-9)


def test_wake_time_sample_count_is_checked():
    launches = wake_stream()
    with pytest.raises(LogicSimError):
        logicsim.wake_time(launches, 10250, 0.2 * logicsim.line_drive(launches)[:-1], 10e-9)


def test_line_drive_levels():
    launches = [logicsim.Launch(0, 0b00000011, 0b00000101, 0x001f), logicsim.Launch(500, 0, 0, 0x00ff)]
    drive = logicsim.line_drive(launches)
    assert drive[:4].tolist() == [6 / 16, 1, -1, -6 / 16]
    assert drive[8:].tolist() == [0.0] * 8


def test_data_code_is_the_offset_loaded_mean(tmp_path):
    code, fingers, result = logicsim.data_code(tmp_path, crossing_table(20.5, 20.5, 2), offset_table=[0, 0, 3, 0],
                                               **SHORT)
    assert (code, fingers) == (23, DECODE[23])
    assert (result.code0, result.code1) == (20, 21)


@pytest.mark.parametrize("ohm, offsets, mean", [
    (58.8, None, 2),
    (56.0, None, 9),
    (53.2, None, 15),
    (50.7, None, 20),
    (47.6, None, 25),
    (44.4, None, 29),
    (58.8, (-8, 7, 7, 7), 2),
    (50.7, (0, 0, -6, 0), 20),
])
def test_model_calibration_loads_the_rtl_code(tmp_path, ohm, offsets, mean):
    # the synthetic model's decisions put the averaged code in each quarter of the range, and past both ends with the
    # offset added
    params = synthetic(trip=np.linspace(0.0105, -0.0105, logicsim.CMP_CODES), trim_table=np.array(DECODE))
    table = offsets or OFFSETS
    model = tutla_model.calibrate(params, Line(ohm), table)
    code, fingers, result = logicsim.data_code(tmp_path, tutla_model.decision_table(params, Line(ohm)),
                                               offset_table=table, **SHORT)
    assert model.done and (model.code0 + model.code1) // 2 == mean
    assert (model.cmp_trim, model.code0, model.code1) == (result.cmp_trim, result.code0, result.code1)
    assert model.trim == code == min(max(mean + table[mean // 8], 0), 31)
    assert fingers == DECODE[model.trim]


def test_model_calibration_follows_the_table_it_is_given(tmp_path):
    params = synthetic(trip=np.linspace(0.0105, -0.0105, logicsim.CMP_CODES), trim_table=np.array(DECODE))
    table = tutla_model.decision_table(params, Line(56.0))
    code, _, _ = logicsim.data_code(tmp_path, table, **SHORT)
    shifted = [value - 1 for value in OFFSETS]
    assert tutla_model.calibrate(params, Line(56.0), shifted).trim == code - 1
    assert tutla_model.calibrate(params, Line(56.0)).trim == code


def test_data_code_without_a_code_fails(tmp_path):
    with pytest.raises(LogicSimError, match="without a code"):
        logicsim.data_code(tmp_path, crossing_table(-1, 15.5, 7), previous_trim=25, **SHORT)
