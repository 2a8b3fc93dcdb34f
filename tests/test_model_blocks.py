import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from test_model import VDD, synthetic

import tutla_model
from tutla_model import ModelError, Parameters, blocks, netlist

CASES = Path(__file__).resolve().parent / "cases"
UI = blocks.UI


# netlists

CELL = """* a cell
.subckt cell a b vdd vss
Nup b a vdd vdd pmos_lvt l=20n nfin=2
Ndown b a vss vss nmos_lvt l=20n nfin=1
+ asej=1e-15
Rseries a x {420 *rscale}
Cwire_x x 0 {cwire*cscale}
.ends
.subckt other a
R1 a 0 1k
.ends
"""


def test_scaled_cell_carries_m_and_scaled_passives():
    text = netlist.scaled(CELL, "cell", 16, "cell_x16")
    lines = text.splitlines()
    assert lines[0] == ".subckt cell_x16 a b vdd vss"
    assert lines[1].endswith("nfin=2 m=16")
    assert lines[2] == "Ndown b a vss vss nmos_lvt l=20n nfin=1 asej=1e-15 m=16"
    assert lines[3] == "Rseries a x {(420 *rscale)/16}"
    assert lines[4] == "Cwire_x x 0 {(cwire*cscale)*16}"
    assert netlist.scaled("* c\n.subckt one a\nR1 a 0 1k tc1=0\n.ends\n", "one", 4, "four").splitlines()[1] == \
        "R1 a 0 {(1k)/4} tc1=0"
    assert lines[-1] == ".ends"


def test_scaling_refuses_what_it_cannot_copy():
    with pytest.raises(ModelError):
        netlist.scaled(CELL.replace("Rseries", "Xsub a x other\nRseries"), "cell", 2, "two")
    with pytest.raises(ModelError):
        netlist.scaled(CELL, "missing", 2, "two")
    with pytest.raises(ModelError):
        netlist.scaled(CELL.replace("nfin=2", "nfin=2 m=2"), "cell", 2, "two")


def test_data_path_takes_clock_buffers_muxes_and_their_wire():
    top = """.subckt tutla_tx a
+ b
xck2 ck2 ck2_buf vdd vss clkbuf
xmux4_main q0 q1 q2 q3 ck0 ck1 ck2_buf ck3 main vdd vss mux4
xseg0 main post sel vdd padp padn vdd vss segment
cwire_ck2 ck2_buf 0 {cwire*cscale}
cwire_main main 0 {96*cwire*cscale}
cwire_rep rep 0 {cwire*cscale}
.ends tutla_tx
"""
    lines = netlist.data_path(top)
    assert lines == ["xpath_ck2 ck2 ck2_buf vdd vss clkbuf",
                     "xpath_mux4_main q0 q1 q2 q3 ck0 ck1 ck2_buf ck3 main vdd vss mux4",
                     "cpath_wire_ck2 ck2_buf 0 {cwire*cscale}", "cpath_wire_main main 0 {96*cwire*cscale}"]


def test_ppdet_ports_are_checked():
    good = ".subckt ppdet in reset track high sample vcm en out vdd vss\n.ends\n"
    blocks.check_ppdet(good)
    with pytest.raises(ModelError):
        blocks.check_ppdet(".subckt ppdet in reset sample vcm en out vdd vss\n.ends\n")


# bench files

def write_dc(path, rows=None):
    fractions = np.linspace(0, 1, blocks.SWEEP_POINTS)
    lines = [" v-sweep code padp_high padn_low supply"]
    for code in range(128 if rows is None else rows):
        for fraction in fractions:
            volts = VDD * fraction
            up, down = (VDD - volts) / (1000 - code), -(VDD - volts) / (900 - code)
            lines.append(f"{fraction:.6e} {code} {up:.6e} {down:.6e} {VDD}")
    path.write_text("\n".join(lines) + "\n")


def test_dc_sweep_reads_both_legs_on_a_rising_grid(tmp_path):
    write_dc(tmp_path / "model_dc.txt")
    vdd, volts, up, down = blocks.read_dc(tmp_path)
    assert vdd == pytest.approx(VDD) and volts[0] == 0 and volts[-1] == pytest.approx(VDD)
    # pad N ran from vdd down: its pull-down current is -V / R on the rising grid
    assert up[10] == pytest.approx((VDD - volts) / 990, rel=1e-5)
    assert down[10] == pytest.approx(-volts / 890, rel=1e-5)


@pytest.mark.parametrize("case, reader", [("model_dc_short.txt", "dc"), ("model_refdiv_garbled.txt", "refdiv")])
def test_short_or_garbled_bench_files_fail(tmp_path, case, reader):
    name = {"dc": "model_dc.txt", "refdiv": "model_refdiv.txt"}[reader]
    (tmp_path / name).write_text((CASES / case).read_text())
    with pytest.raises(ModelError):
        getattr(blocks, f"read_{reader}")(tmp_path)


def test_missing_bench_files_fail(tmp_path):
    for reader in (blocks.read_dc, blocks.read_refdiv):
        with pytest.raises(ModelError):
            reader(tmp_path)
    with pytest.raises(ModelError):
        blocks.read_near(tmp_path, 256e-9)


def test_near_end_of_known_resistances(tmp_path):
    half = 256e-9
    frequencies = (2 * np.arange(256) + 1) / (2 * half)
    columns = {"short": 1e-3, "25": 26.0, "50": 52.0, "open": math.inf}
    header = ["frequency"] + [f"v(n{name}_p)" for name in columns for _ in range(2)]
    rows = [frequencies]
    for ohm in columns.values():
        ratio = 1.0 if math.isinf(ohm) else ohm / (ohm + 50)
        rows += [np.full(256, ratio / 2), np.zeros(256)]
    np.savetxt(tmp_path / "model_channel_near.txt", np.array(rows).T, header=" ".join(header), comments="")
    terminations, window = blocks.read_near(tmp_path, half)
    assert list(terminations) == [1e-3, 25.0, 50.0, math.inf]
    assert window == pytest.approx([1e-3, 26.0, 52.0, math.inf])


def test_near_end_column_without_a_termination_fails(tmp_path):
    (tmp_path / "model_channel_near.txt").write_text((CASES / "model_near_unnamed.txt").read_text())
    with pytest.raises(ModelError):
        blocks.read_near(tmp_path, 256e-9)


# launch

def pad_wave(bits, origin, offsets, rise, times, level=0.35, shifts=np.zeros((2, 2))):
    """Differential pad voltage of a bit stream with tanh edges about each bit's nominal time, shifted by
    shifts[new bit][after a single bit]."""
    wave = np.full_like(times, -level if bits[0] == 0 else level)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            single = int(index >= 2 and bits[index - 1] != bits[index - 2])
            centre = origin + index * UI + offsets[index % 4] + shifts[bits[index], single]
            sign = 1 if bits[index] else -1
            wave += sign * level * (1 + np.tanh((times - centre) / rise))
    return wave


def test_launch_recovers_offsets_classes_delay_and_edge(tmp_path):
    _, _, main_bits, post_bits = blocks.launch_streams()
    offsets = np.array([2e-12, -1e-12, 3e-12, -4e-12])
    main_shifts = np.array([[-1e-12, -12e-12], [1e-12, -5e-12]])
    post_shifts = np.array([[-2e-12, -5e-12], [-4e-12, -7e-12]])
    origin = blocks.START + 0.85e-9
    times = np.arange(0, origin + len(main_bits) * UI + 1e-9, 0.5e-12)
    main = pad_wave(main_bits, origin, offsets, 8e-12, times, shifts=main_shifts)
    # the post pads carry the inverted post stream; its classes go by the post stream's own bits
    inverted = [1 - bit for bit in post_bits]
    post = pad_wave(inverted, origin, offsets, 8e-12, times, shifts=post_shifts[::-1])
    # the mux4 output, 0.3 ns ahead of the pads: window j opens and window j - 1 closes at offsets[j]
    mux = pad_wave(main_bits, origin - 0.3e-9, offsets, 3e-12, times)
    np.savetxt(tmp_path / "model_launch.txt", np.column_stack([times, main, post, mux]))
    found = blocks.read_launch(tmp_path, 5e-12)
    assert found["window_rise"] == pytest.approx(offsets - offsets.mean(), abs=0.05e-12)
    assert found["window_fall"] == pytest.approx(np.roll(offsets, -1) - offsets.mean(), abs=0.05e-12)
    assert found["edge_shifts"][0] == pytest.approx(main_shifts, abs=0.05e-12)
    assert found["edge_shifts"][1] == pytest.approx(post_shifts, abs=0.05e-12)
    assert found["launch_delay"] == pytest.approx(0.85e-9 + offsets.mean(), abs=0.05e-12)
    edge = np.interp([-20e-12, 0.0, 20e-12], found["edge_times"], found["edge"])
    assert edge == pytest.approx([(1 + np.tanh(-2.5)) / 2, 0.5, (1 + np.tanh(2.5)) / 2], abs=2e-3)
    assert found["pad_time_constant"] == 5e-12


def test_launch_that_misses_a_bit_fails(tmp_path):
    _, _, main_bits, post_bits = blocks.launch_streams()
    wrong = list(main_bits)
    wrong[44] = 1 - wrong[44]
    origin = blocks.START + 0.85e-9
    times = np.arange(0, origin + len(main_bits) * UI + 1e-9, 0.5e-12)
    main = pad_wave(wrong, origin, np.zeros(4), 8e-12, times)
    post = pad_wave([1 - bit for bit in post_bits], origin, np.zeros(4), 8e-12, times)
    mux = pad_wave(main_bits, origin - 0.3e-9, np.zeros(4), 3e-12, times)
    np.savetxt(tmp_path / "model_launch.txt", np.column_stack([times, main, post, mux]))
    with pytest.raises(ModelError):
        blocks.read_launch(tmp_path, 5e-12)


# detector pair and comparator

def test_detector_figures_from_the_log():
    """Pad and reference levels of each front end, and outputs built from known gain, sensitivity and offsets."""
    gain, common, offsets = 0.98, 0.02, (0.0003, -0.0002, 0.0001)
    ref = (0.524, 0.176)
    pads = {"zero": (0.524, 0.176), "plus0": (0.529, 0.171), "minus0": (0.519, 0.181), "shift0": (0.534, 0.186),
            "plus1": (0.529, 0.171)}
    lines = ["vcm_level = 0.175"] + [f"{case}_out = 0.7" for case in pads]
    for case, (high, low) in pads.items():
        swing = (high - low) - (ref[0] - ref[1])
        shift = (high + low - ref[0] - ref[1]) / 2
        if case == "zero":
            difference = offsets[2]
        elif case.endswith("0"):
            difference = gain * swing + common * shift + offsets[0]
        else:
            difference = -gain * swing - common * shift + offsets[1]
        lines += [f"{case}_a = {0.5 + difference:.12f}", f"{case}_b = 0.5", f"{case}_pad_high = {high}",
                  f"{case}_pad_low = {low}", f"{case}_ref_high = {ref[0]}", f"{case}_ref_low = {ref[1]}"]
    log = "\n".join(lines) + "\n"
    found = blocks.read_detector(log)
    assert found["detector_gain"] == pytest.approx([gain, gain])
    assert found["detector_common_mode"] == pytest.approx(common)
    assert found["detector_offset"] == pytest.approx(offsets, abs=1e-9)
    assert found["window_ref"] == ref
    with pytest.raises(ModelError):
        blocks.read_detector(log.replace("plus1_a", "plus1_x"))


def test_front_end_strobes_against_the_trip():
    strobes = {"plus": (0.010, 0.7), "minus": (-0.010, 0.0), "close": (-0.0031, 0.0)}
    assert blocks.check_strobes(strobes, -0.003, VDD) == 2
    with pytest.raises(ModelError):
        blocks.check_strobes({"plus": (0.010, 0.0)}, -0.003, VDD)
    with pytest.raises(ModelError):
        blocks.check_strobes({"minus": (-0.010, 0.7)}, -0.003, VDD)
    with pytest.raises(ModelError):
        blocks.check_strobes({"plus": (0.010, 0.35)}, -0.003, VDD)


DECK = (blocks.BENCHES / "model_comparator.sp").read_text()


def cell_code(text):
    """The trim code that a one-instance comparator deck ties its instance to."""
    line = next(line for line in text.splitlines() if line.startswith("xcmp0 "))
    return sum(1 << bit for bit, net in enumerate(line.split()[4:11]) if net == "one")


def fake_comparator(trip, vdd=VDD):
    """Runs of the comparator deck on a cell whose trip point at each code is trip(code); the codes run in order."""
    codes = []

    def run(folder, deck, text=None):
        assert "xcmp1" not in text and "decision1" not in text
        params = (Path(folder) / "model_comparator_params.spice").read_text().split()
        diffs = {word.split("=")[0]: float(word.split("=")[1]) for word in params if "=" in word}
        codes.append(cell_code(text))
        return f"decision0 = {vdd if diffs['diff0'] > trip(codes[-1]) else 0.0}\n"
    return run, codes


def linear(code):
    return 0.1913 - 2.9e-3 * code


def test_carry_codes_follow_the_split():
    assert blocks.carry_codes(4) == (0, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 127)
    assert blocks.carry_codes(5) == (0, 31, 32, 63, 64, 95, 96, 127)
    assert blocks.carry_codes(6) == blocks.carry_codes(7) == (0, 63, 64, 127)
    assert blocks.MID_TRIM in blocks.COMPARATOR_CODES
    for bits, codes in ((0, 128), (4, 100)):
        with pytest.raises(ModelError):
            blocks.carry_codes(bits, codes)


def test_the_carry_codes_follow_the_strongarm_cell():
    text = (Path(__file__).resolve().parent.parent / "cells/strongarm.sch").read_text()
    units = len({int(unit) for unit in re.findall(r"lab=therm(\d+)\}", text)})
    assert (units + 1) & units == 0
    assert blocks.COMPARATOR_CODES == blocks.carry_codes(7 - units.bit_length())


def test_one_instance_tied_to_the_code():
    text = blocks.single_comparator(DECK, 77)
    assert cell_code(text) == 77 and format(77, "07b")[::-1] == "1011001"
    for name in ("xheld1", "xcmp2", "xload1", "decision2", "xcmp1.hold"):
        assert name not in text
    for name in ("xheld0", "xload0", "v(xcmp0.hold)=0", "decision0 find v(out0)"):
        assert name in text
    assert cell_code(blocks.single_comparator(DECK, 0)) == 0 and cell_code(blocks.single_comparator(DECK, 127)) == 127
    seed = DECK.replace("out0 vdd 0 strongarm", "out0 vdd 0 strongarm_s3")
    assert blocks.single_comparator(seed, 5).count("strongarm_s3") == 1


@pytest.mark.parametrize("change", [
    ("strobe zero zero zero zero zero zero zero out0", "strobe zero zero zero zero zero zero out0"),
    ("strobe zero zero zero zero zero zero zero out0", "strobe zero zero zero zero zero zero trim out0"),
    ("xcmp0 inp0", "xcomp0 inp0"),
    (".ic v(xcmp0.hold)=0 v(xcmp0.holdb)={vdd}\n.ic v(xcmp1.hold)=0",
     ".ic v(xcmp0.hold)=0 v(xcmp0.holdb)={vdd} v(xcmp1.hold)=0"),
])
def test_a_garbled_comparator_deck_fails(change):
    assert change[0] in DECK
    with pytest.raises(ModelError):
        blocks.single_comparator(DECK.replace(*change), 64)


def test_trips_at_every_carry_to_the_resolution(tmp_path, monkeypatch):
    # 2.9 mV a step, 4.4 mV across the carry into code 32 and 1.3 mV into 96
    def trip(code):
        return linear(code) - 1.5e-3 * (code >= 32) + 1.6e-3 * (code >= 96)

    run, codes = fake_comparator(trip)
    monkeypatch.setattr(blocks, "run", run)
    found = blocks.comparator_trips(tmp_path, 0.5, VDD, codes=blocks.carry_codes(4))
    measured = blocks.carry_codes(4)
    middle = 0.08 / 2 ** blocks.COMPARATOR_RUNS
    for code in measured:
        assert found[code] == pytest.approx(trip(code), abs=0.32 / 2 ** blocks.COMPARATOR_RUNS / 2
                                            if code in (0, 127) else middle / 2)
    assert 2 * blocks.CARRY_ROOM / 2 ** blocks.CARRY_RUNS == pytest.approx(middle)
    assert 2 * blocks.NEIGHBOUR_ROOM / 2 ** blocks.NEIGHBOUR_RUNS == pytest.approx(middle)
    assert found[8] == pytest.approx((found[0] + found[15]) / 2 + (found[15] - found[0]) * (8 - 7.5) / 15)
    # codes 0, 64 and 127 in 7 runs, 16, 32, 48, 80, 96 and 112 in 4, and the seven beside them in 3
    assert len(codes) == 3 * blocks.COMPARATOR_RUNS + 6 * blocks.CARRY_RUNS + 7 * blocks.NEIGHBOUR_RUNS
    assert codes[:blocks.COMPARATOR_RUNS] == [0] * blocks.COMPARATOR_RUNS
    assert blocks.largest_step(found, measured) == (pytest.approx(4.4e-3, abs=middle), 32)
    assert blocks.largest_step(found, measured)[0] > trip(95) - trip(96) + middle


def test_a_bowed_trim_moves_the_search(tmp_path, monkeypatch):
    # 8 mV off the line through 0 and 64 at code 32, beyond the room either side of the guess
    def bowed(code):
        return linear(code) + 32e-3 * (code / 64) * (1 - code / 64) * (code <= 64)

    run, codes = fake_comparator(bowed)
    monkeypatch.setattr(blocks, "run", run)
    found = blocks.comparator_trips(tmp_path, 0.5, VDD, codes=blocks.carry_codes(5))
    for code in (31, 32, 63, 95, 96):
        assert found[code] == pytest.approx(bowed(code), abs=0.08 / 2 ** blocks.COMPARATOR_RUNS / 2)
    assert len(codes) > 3 * blocks.COMPARATOR_RUNS + 5 * blocks.CARRY_RUNS


@pytest.mark.parametrize("off", [2.4e-3, -2.4e-3, 6e-3, -6e-3, 0.1, -0.1])
def test_a_trip_at_or_beyond_the_edge_of_its_room_is_found(tmp_path, monkeypatch, off):
    def trip(code):
        return linear(code) + off * (code == 63)

    run, codes = fake_comparator(trip)
    monkeypatch.setattr(blocks, "run", run)
    found = blocks.comparator_trips(tmp_path, 0.5, VDD, codes=(0, 63, 64, 127))
    assert found[63] == pytest.approx(trip(63), abs=0.08 / 2 ** blocks.COMPARATOR_RUNS / 2)
    assert len(codes) > 3 * blocks.COMPARATOR_RUNS + blocks.NEIGHBOUR_RUNS


def test_a_trip_far_off_the_line_fails(tmp_path, monkeypatch):
    run, _ = fake_comparator(lambda code: linear(code) + 0.35 * (code == 32))
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(ModelError):
        blocks.comparator_trips(tmp_path, 0.5, VDD, codes=blocks.carry_codes(5))


def test_given_searches_hold_each_code(tmp_path, monkeypatch):
    run, codes = fake_comparator(linear)
    monkeypatch.setattr(blocks, "run", run)
    codes_measured = (0, 64, 127)
    searches = [(linear(code) - 0.12, linear(code) + 0.12) for code in codes_measured]
    found = blocks.comparator_trips(tmp_path, 0.5, VDD, searches=searches, runs=6, codes=codes_measured)
    assert found[64] == pytest.approx(linear(64), abs=0.24 / 2 ** 6 / 2)
    assert len(found) == 128 and np.all(np.diff(found) < 0)
    assert len(codes) == 18
    with pytest.raises(ModelError):
        blocks.comparator_trips(tmp_path, 0.5, VDD, searches=searches[:2], codes=codes_measured)
    with pytest.raises(ModelError):
        blocks.comparator_trips(tmp_path, 0.5, VDD, searches=[(0.3, 0.4)] * 3, codes=codes_measured)


def test_an_end_code_beyond_its_window_moves_once(tmp_path, monkeypatch):
    run, codes = fake_comparator(lambda code: {0: 0.4011, 127: -0.2011}.get(code, linear(code) - 0.19))
    monkeypatch.setattr(blocks, "run", run)
    found = blocks.comparator_trips(tmp_path, 0.5, VDD, codes=(0, 64, 127))
    assert found[0] == pytest.approx(0.4011, abs=0.32 / 2 ** blocks.COMPARATOR_RUNS / 2)
    assert codes.count(0) == 2 * blocks.COMPARATOR_RUNS + 1


def test_comparator_trip_beyond_every_move_fails(tmp_path, monkeypatch):
    run, _ = fake_comparator(lambda code: {0: 50.0, 127: -0.2}.get(code, 0.0))
    monkeypatch.setattr(blocks, "run", run)
    with pytest.raises(ModelError):
        blocks.comparator_trips(tmp_path, 0.5, VDD)


@pytest.mark.parametrize("codes", [(0, 64), (5, 64, 127), (0, 64, 64, 127), (0, 100, 64, 127)])
def test_comparator_codes_must_span_the_trim(tmp_path, codes):
    with pytest.raises(ModelError):
        blocks.comparator_trips(tmp_path, 0.5, VDD, codes=codes)


def test_largest_step_between_measured_neighbours():
    trip = np.interp(np.arange(128), [0, 31, 32, 95, 96, 127], [0.2, 0.12, 0.114, -0.06, -0.064, -0.15])
    codes = (0, 31, 32, 95, 96, 127)
    assert blocks.measured_steps(trip, codes) == {32: pytest.approx(6e-3), 96: pytest.approx(4e-3)}
    assert blocks.largest_step(trip, codes) == (pytest.approx(6e-3), 32)
    assert blocks.largest_step(-trip[::-1], codes) == (pytest.approx(6e-3), 96)
    # a step the wrong way counts by its size
    wrong = np.interp(np.arange(128), [0, 31, 32, 95, 96, 127], [0.2, 0.12, 0.127, -0.06, -0.064, -0.15])
    assert blocks.measured_steps(wrong, codes)[32] == pytest.approx(-7e-3)
    assert blocks.largest_step(wrong, codes) == (pytest.approx(7e-3), 32)
    for garbled in (trip[:127], np.where(np.arange(128) == 32, np.nan, trip)):
        with pytest.raises(ModelError):
            blocks.largest_step(garbled, codes)
    # an interpolated step between codes not measured is never taken
    with pytest.raises(ModelError):
        blocks.largest_step(trip, (0, 32, 64, 127))


def held_log(a=(0.5344, 0.5344), b=(0.5244, 0.5244), vcm=(0.1749, 0.1749)):
    levels = {"held_a_start": a[0], "held_a_end": a[1], "held_b_start": b[0], "held_b_end": b[1],
              "vcm_start": vcm[0], "vcm_end": vcm[1]}
    return "".join(f"{name} = {value:.9e}\n" for name, value in levels.items())


def test_outputs_that_follow_vcm_do_not_droop():
    found = blocks.read_droop(held_log(a=(0.5344, 0.5309), b=(0.5244, 0.5209), vcm=(0.1749, 0.1714)))
    assert found["droop_mv"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert found["droop_vcm_mv"] == pytest.approx(-3.5)


@pytest.mark.parametrize("a, b, want", [
    ((0.5344, 0.5299), (0.5244, 0.5206), [-1.0, -0.3]),
    ((0.5344, 0.5302), (0.5244, 0.5199), [-0.7, -1.0]),
    ((0.5344, 0.5314), (0.5244, 0.5202), [+0.5, -0.7]),
])
def test_a_real_droop_reads_against_vcm_with_its_sign(a, b, want):
    found = blocks.read_droop(held_log(a=a, b=b, vcm=(0.1749, 0.1714)))
    assert found["droop_mv"] == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("log", [
    "",
    held_log().replace("vcm_end", "vcm_stop"),
    held_log().replace("held_b_start", "held_b"),
    held_log().replace("5.344000000e-01", "nan", 1),
    "droop_a_mv = -0.62\ndroop_b_mv = 0.41\n",
])
def test_a_missing_or_garbled_held_level_fails(log):
    with pytest.raises(ModelError):
        blocks.read_droop(log)


@pytest.mark.parametrize("deck, vcm", [("model_droop.sp", "vcm"), ("ppdet_tb.sp", "xplus.vcm")])
def test_each_held_level_and_vcm_are_read_at_the_same_instant(deck, vcm):
    found = dict(re.findall(r"^\.meas tran (\w+) find (v\([\w.]+\) at=\S+)$", (blocks.BENCHES / deck).read_text(), re.M))
    for end in ("start", "end"):
        instant = found[f"vcm_{end}"].removeprefix(f"v({vcm}) ")
        assert found[f"held_a_{end}"].endswith(f" {instant}") and found[f"held_b_{end}"].endswith(f" {instant}")
    assert found["vcm_start"] != found["vcm_end"]


def test_droop_from_levels_refuses_a_level_that_is_not_finite():
    levels = dict.fromkeys(blocks.HELD, 0.5) | {"vcm_start": math.nan}
    with pytest.raises(ModelError):
        blocks.swing_droop(levels)


# the direct check of the driver

def test_driver_check_passes_within_a_millivolt_and_fails_beyond(tmp_path, monkeypatch):
    params = synthetic()
    fight = VDD / 2 * (16 - 2 * blocks.CHECK_K) / 16
    low_p, low_n = VDD / 4, 3 * VDD / 4
    cells = CELL.replace("cell", "segment")
    for error, fails in ((0.0004, False), (-0.0004, False), (0.002, True), (-0.002, True)):
        log = f"fight = {fight + error}\nlow_padp = {low_p}\nlow_padn = {low_n}\n"
        monkeypatch.setattr(blocks, "run", lambda folder, deck, text=None, log=log: log)
        if fails:
            with pytest.raises(ModelError):
                blocks.check_driver(tmp_path, cells, params, 64)
        else:
            found = blocks.check_driver(tmp_path, cells, params, 64)
            assert found["check_deemphasis_error_mv"] == pytest.approx(-error * 1e3, abs=1e-3)


# the command bench

def load_bench():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches/lane.py"
    spec = importlib.util.spec_from_file_location("lane_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Stop(Exception):
    pass


def test_lane_bench_drives_288_bits_and_runs_one_block_bench_at_a_time(tmp_path, monkeypatch):
    bench = load_bench()
    seen = {}

    def prbs_run(folder, vdd, fingers, k, bits, arrival, **options):
        seen["bits"] = bits
        raise Stop

    def measure_blocks(folder, jobs, **options):
        seen["jobs"] = jobs
        raise Stop

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.spice, "prepare", lambda *args: None)
    monkeypatch.setattr(bench, "corner_vdd", lambda name: VDD)
    monkeypatch.setattr(bench, "prbs_run", prbs_run)
    monkeypatch.setattr(bench.tutla_model, "measure_blocks", measure_blocks)
    with pytest.raises(Stop):
        bench.main(["lane", "--corner", "tt", "--behavioural"])
    with pytest.raises(Stop):
        bench.main(["lane", "--corner", "tt"])
    assert seen == {"bits": 288, "jobs": 1}


def test_bench_prints_the_model_rows_and_the_leg_impedance():
    bench = load_bench()
    params = synthetic()
    params.latency_s = 2.6e-9
    params.notes.update(calibration={"cmp_trim": 32, "code0": 15, "code1": 16, "trim": 15},
                        check={"check_deemphasis_error_mv": 0.02})
    k, figures = bench.model_figures(params)
    assert k == 0
    for name in ("eye_height_mv", "eye_width_ui", "pd_eye_height_mv", "pd_eye_width_ui", "ber_log10", "best_k"):
        assert name in figures
    assert figures["eye_height_mv"] == pytest.approx(VDD * 1e3, rel=0.02)
    assert figures["cmp_trim_step_mv"] == pytest.approx(400 / 127)
    assert figures["post_skew_ps"] == 0.0
    impedance = bench.leg_impedance(params, 64)
    assert impedance == {"zout_padp_high_ohm": pytest.approx(50.0), "zout_padn_low_ohm": pytest.approx(50.0)}
    assert bench.leg_impedance(params, 0)["zout_padp_high_ohm"] == pytest.approx(62.5)


# the whole set and the calibration-only set, with the runs replaced by known parameters

PPDET = ".subckt ppdet in reset track high sample vcm en out vdd vss\n.ends\n"
LAUNCH_FIELDS = {"edge_times", "edge", "pad_time_constant", "window_rise", "window_fall", "edge_shifts", "launch_delay"}


def fake_blocks(monkeypatch, params):
    """measure_blocks on known parameters: every deck run is recorded and every reader answers from params; the
    detector's reference levels are the ones measure_blocks placed, so the reference shift is zero."""
    ran = []

    def prepare(folder, corner=None, header=None, netlist=None):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "cells.spice").write_text(PPDET + CELL.replace("cell", "segment"))

    def detector(log):
        words = (ran[-1][1] / "model_detector_params.spice").read_text().split()
        placed = {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}
        return dict(detector_gain=params.detector_gain, detector_offset=params.detector_offset,
                    detector_common_mode=params.detector_common_mode, detector_level=params.detector_level,
                    window_ref=(placed["ref_hi"], placed["ref_lo"]), strobes={})

    def comparator(folder, level, vdd, codes):
        ran.append(("model_comparator", Path(folder)))
        assert tuple(codes) == blocks.COMPARATOR_CODES
        return params.trip

    launch = {item.name: getattr(params, item.name) for item in dataclasses.fields(params)
              if item.name in LAUNCH_FIELDS}
    monkeypatch.setattr(blocks.spice, "prepare", prepare)
    monkeypatch.setattr(blocks.trimcode, "table", lambda: list(params.trim_table))
    monkeypatch.setattr(blocks, "run",
                        lambda folder, deck, text=None, timeout=3600: ran.append((deck, Path(folder))) or "")
    monkeypatch.setattr(blocks, "read_dc",
                        lambda folder: (params.vdd, params.pad_volts, params.pull_up, params.pull_down))
    monkeypatch.setattr(blocks, "read_refdiv",
                        lambda folder: (params.rep_volts, params.rep_current, params.ref_volts, params.vcm))
    monkeypatch.setattr(blocks, "read_far",
                        lambda folder, log: (params.far_frequencies, params.far_transfer, params.far_dc))
    monkeypatch.setattr(blocks, "read_near", lambda folder, half: (params.terminations, params.window_ohm))
    monkeypatch.setattr(blocks, "read_detector", detector)
    monkeypatch.setattr(blocks, "comparator_trips", comparator)
    monkeypatch.setattr(blocks, "read_launch", lambda folder, tau: launch)
    monkeypatch.setattr(blocks, "check_driver",
                        lambda folder, cells, found, fingers: {"check_deemphasis_error_mv": 0.0})
    # one eye instead of the eight of the search
    monkeypatch.setattr(blocks.link, "best_k", lambda found: 5)
    return ran


def known():
    return synthetic(trip=np.linspace(0.0105, -0.0105, 128))


def test_calibration_only_set_runs_no_launch_far_channel_or_check(tmp_path, monkeypatch):
    ran = fake_blocks(monkeypatch, known())
    params = blocks.measure_blocks(tmp_path, corner="tt", calibration_only=True)
    assert [deck for deck, _ in ran] == ["model_dc", "model_channel_near", "model_detector", "model_comparator"]
    assert "droop_mv" not in params.notes
    assert params.has_launch is False and params.launch_fingers == -1
    assert math.isnan(params.latency_s) and math.isnan(params.centre_s) and "best_k" not in params.notes
    assert params.notes["calibration"]["code0"] == 13 and params.notes["calibration"]["code1"] == 14


def test_the_droop_runs_after_the_detector_bench_only_when_asked(tmp_path, monkeypatch):
    ran = fake_blocks(monkeypatch, known())
    logs = {"model_droop": held_log(a=(0.5344, 0.5302), b=(0.5244, 0.5217), vcm=(0.1749, 0.1714))}
    monkeypatch.setattr(blocks, "run", lambda folder, deck, text=None, timeout=3600:
                        ran.append((deck, Path(folder))) or logs.get(deck, ""))
    for calibration_only in (True, False):
        ran.clear()
        params = blocks.measure_blocks(tmp_path, corner="tt", calibration_only=calibration_only, droop=True)
        decks = [deck for deck, _ in ran]
        assert decks.index("model_droop") == decks.index("model_detector") + 1
        assert params.notes["droop_mv"] == pytest.approx([-0.7, 0.8], abs=1e-6)
        assert params.notes["droop_vcm_mv"] == pytest.approx(-3.5)
    logs["model_droop"] = held_log().replace("vcm_end", "vcm_stop")
    with pytest.raises(ModelError):
        blocks.measure_blocks(tmp_path, corner="tt", calibration_only=True, droop=True)


def test_whole_set_runs_every_bench(tmp_path, monkeypatch):
    ran = fake_blocks(monkeypatch, known())
    params = blocks.measure_blocks(tmp_path, corner="tt")
    assert sorted(deck for deck, _ in ran) == ["model_channel_far", "model_channel_near", "model_comparator",
                                               "model_dc", "model_detector", "model_launch"]
    assert params.has_launch is True and "launch_failure" not in params.notes
    assert params.notes["best_k"] == 5 and math.isfinite(params.latency_s)


def test_calibration_only_set_gives_the_whole_sets_decisions(tmp_path, monkeypatch):
    fake_blocks(monkeypatch, known())
    whole = blocks.measure_blocks(tmp_path / "whole", corner="tt")
    short = blocks.measure_blocks(tmp_path / "short", corner="tt", calibration_only=True)
    assert short.notes["calibration"] == whole.notes["calibration"]
    assert short.data_fingers == whole.data_fingers
    line = tutla_model.Line.matched()
    assert np.array_equal(tutla_model.decision_table(short, line), tutla_model.decision_table(whole, line))
    assert tutla_model.crossing_code(short, line) == tutla_model.crossing_code(whole, line)


def test_calibration_only_set_refuses_the_eye(tmp_path, monkeypatch):
    fake_blocks(monkeypatch, known())
    params = blocks.measure_blocks(tmp_path, corner="tt", calibration_only=True)
    for params in (params, Parameters.from_json(params.to_json())):
        assert params.has_launch is False
        with pytest.raises(ModelError, match="calibration-only"):
            tutla_model.eye(params, 5)
        with pytest.raises(ModelError, match="calibration-only"):
            tutla_model.best_k(params)
        with pytest.raises(ModelError, match="calibration-only"):
            tutla_model.bathtub(params, 5)
        with pytest.raises(ModelError, match="calibration-only"):
            tutla_model.far_end_samples(params, [1.0, -1.0])


def test_a_set_without_a_launch_refuses_a_latency_or_a_garbled_flag():
    params = synthetic(has_launch=False)
    assert "calibration-only" in params.notes["launch_failure"]
    with pytest.raises(ModelError):
        synthetic(has_launch=False, latency_s=2.6e-9)
    with pytest.raises(ModelError):
        synthetic(has_launch=False, centre_s=1e-9)
    with pytest.raises(ModelError):
        synthetic(has_launch="no")
    assert synthetic().has_launch is True and "launch_failure" not in synthetic().notes


# the dc sweeps' options

def fake_spice(monkeypatch, failures=0):
    """spice.run that keeps every deck it was given and finds no operating point in the first `failures` runs."""
    decks = []

    def run(deck, folder, timeout=3600):
        decks.append(Path(deck).read_text().splitlines())
        if len(decks) <= failures:
            (Path(folder) / f"{Path(deck).stem}.log").write_text(
                "Error: The operating point could not be simulated successfully.\n")
            raise blocks.spice.SpiceError("ngspice on model_dc.sp: Error")
        return ""

    monkeypatch.setattr(blocks.spice, "run", run)
    return decks


@pytest.mark.parametrize("corner, stepped", [("tt", True), ("ff", True), ("ss", False), (None, False)])
def test_dc_sweeps_start_by_source_stepping_at_tt_and_ff(tmp_path, monkeypatch, corner, stepped):
    decks = fake_spice(monkeypatch)
    blocks.sweep_dc(tmp_path, corner)
    assert len(decks) == 1
    deck = decks[0]
    control = deck.index(".control")
    assert (blocks.SOURCE_STEPPING in deck[:control]) == stepped
    assert ".options rshunt=1e9" in deck[:control]
    assert deck[0].startswith("* model dc")


def test_dc_sweeps_fall_back_to_gmin_stepping_once(tmp_path, monkeypatch):
    decks = fake_spice(monkeypatch, failures=1)
    blocks.sweep_dc(tmp_path, "tt")
    assert [blocks.SOURCE_STEPPING in deck for deck in decks] == [True, False]
    decks = fake_spice(monkeypatch, failures=2)
    with pytest.raises(blocks.spice.SpiceError):
        blocks.sweep_dc(tmp_path, "tt")
    assert len(decks) == 2
    decks = fake_spice(monkeypatch, failures=1)
    with pytest.raises(blocks.spice.SpiceError):
        blocks.sweep_dc(tmp_path, "ss")
    assert len(decks) == 1


def test_the_model_holds_each_thermometer_carry_at_its_boundary(tmp_path, monkeypatch):
    # every carry into a unit 2 mV larger than the binary steps, as a droop of the unit's select line would make it
    def trip(code):
        return linear(code) - 2e-3 * (code // 16)

    run, _ = fake_comparator(trip)
    monkeypatch.setattr(blocks, "run", run)
    codes = blocks.carry_codes(4)
    found = blocks.comparator_trips(tmp_path, 0.5, VDD, codes=codes)
    middle = 0.08 / 2 ** blocks.COMPARATOR_RUNS
    for unit in range(1, 8):
        carry = 16 * unit
        assert found[carry - 1] - found[carry] == pytest.approx(4.9e-3, abs=middle)
        assert found[carry + 7] - found[carry + 8] == pytest.approx(2.9e-3, abs=middle / 15)
    assert blocks.largest_step(found, codes)[0] == pytest.approx(4.9e-3, abs=middle)
    assert blocks.largest_step(found, codes)[1] % 16 == 0


def test_a_stalled_decision_runs_again_on_the_finer_step(tmp_path, monkeypatch):
    run, codes = fake_comparator(linear)
    decks = []

    def stalling(folder, deck, text=None):
        decks.append(deck)
        if deck == "model_comparator" and cell_code(text) == 64:
            raise blocks.spice.SpiceError("model_comparator.sp: Timestep too small")
        assert deck == "model_comparator" or blocks.COMPARATOR_STEP[1] in text
        return run(folder, deck, text)

    monkeypatch.setattr(blocks, "run", stalling)
    found = blocks.comparator_trips(tmp_path, 0.5, VDD, codes=(0, 64, 127))
    assert found[64] == pytest.approx(linear(64), abs=0.08 / 2 ** blocks.COMPARATOR_RUNS / 2)
    assert decks.count("model_comparator_finer") == codes.count(64) == blocks.COMPARATOR_RUNS


def test_any_other_failure_of_a_decision_is_not_retried(tmp_path, monkeypatch):
    def failing(folder, deck, text=None):
        assert deck == "model_comparator"
        raise blocks.spice.SpiceError("model_comparator.sp: singular matrix")

    monkeypatch.setattr(blocks, "run", failing)
    with pytest.raises(blocks.spice.SpiceError, match="singular"):
        blocks.comparator_trips(tmp_path, 0.5, VDD, codes=(0, 64, 127))


def test_the_finer_step_needs_the_bench_step_once():
    assert blocks.COMPARATOR_STEP[1] in blocks.finer_comparator(DECK)
    assert blocks.COMPARATOR_STEP[0] not in blocks.finer_comparator(DECK)
    with pytest.raises(ModelError):
        blocks.finer_comparator(DECK.replace(blocks.COMPARATOR_STEP[0], ".tran 2p {stop}"))
