import os
import subprocess
from pathlib import Path

import pytest

from tutla import vectors
from tutla.vectors import VectorError, lane_streams, line_bits, read_dump

ROOT = Path(__file__).resolve().parent.parent


def prbs7(count, seed=(1,) * 7):
    """x^7 + x^6 + 1 with x as one bit of delay: b[n] = b[n-6] ^ b[n-7], after seven ones."""
    bits = list(seed)
    while len(bits) < count + 7:
        bits.append(bits[-6] ^ bits[-7])
    return bits[7:]


def test_reference_is_maximal():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_line_order_is_h0_first():
    assert line_bits([0x01, 0x80]) == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
    assert line_bits([0x0e]) == [0, 1, 1, 1, 0, 0, 0, 0]


def test_main_is_prbs7(tmp_path):
    streams = lane_streams(40, tmp_path)
    assert len(streams.ser_main) == len(streams.ser_post) == 80
    assert all(0 <= value < 256 for value in streams.ser_main + streams.ser_post)
    assert streams.main_bits == line_bits(streams.ser_main)
    assert streams.main_bits == prbs7(640)


def test_post_is_main_one_bit_late(tmp_path):
    streams = lane_streams(40, tmp_path)
    assert streams.post_bits == [0] + streams.main_bits[:-1]


def test_half_rate_repeats_each_bit(tmp_path):
    streams = lane_streams(40, tmp_path, half_rate=True)
    assert streams.main_bits[0::2] == streams.main_bits[1::2] == prbs7(320)
    assert streams.post_bits == [0, 0] + streams.main_bits[:-2]


@pytest.mark.parametrize("text", [
    "words 2\n40 80\n30 60\n14 28\n4f 9e\n",
    "words 2\n40 80\n30 60\n14 28\nend\n",
    "words 2\n40 80\n30 60\n14 28\n4f 9e\n4f 9e\nend\n",
    "words 3\n40 80\n30 60\n14 28\n4f 9e\nend\n",
    "40 80\n30 60\n14 28\n4f 9e\nend\n",
    "words 2\n40 80\n30 xx\n14 28\n4f 9e\nend\n",
    "words 2\n40 80\n30 6\n14 28\n4f 9e\nend\n",
    "words 2\n40 80\n30,60\n14 28\n4f 9e\nend\n",
    "",
])
def test_garbled_dump_fails(tmp_path, text):
    path = tmp_path / "lane_vectors.txt"
    path.write_text(text)
    with pytest.raises(VectorError):
        read_dump(path, 2)


def test_good_dump_reads(tmp_path):
    path = tmp_path / "lane_vectors.txt"
    path.write_text("words 2\n40 80\n30 60\n14 28\n4f 9e\nend\n")
    assert read_dump(path, 2) == ([0x40, 0x30, 0x14, 0x4f], [0x80, 0x60, 0x28, 0x9e])


def test_missing_dump_fails(tmp_path):
    with pytest.raises(VectorError):
        read_dump(tmp_path / "lane_vectors.txt", 2)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VectorError, match="iverilog"):
        lane_streams(4, tmp_path / "run")


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tutla_lane (input logic clk_word;\nendmodule\n")
    monkeypatch.setattr(vectors, "SOURCES", [str(broken)])
    with pytest.raises(VectorError, match="iverilog"):
        lane_streams(4, tmp_path / "run")


def test_simulation_crash_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(vectors, "BENCH", 'module lane_vectors;\n  initial $fatal(1, "stopped");\nendmodule\n')
    with pytest.raises(VectorError, match="vvp"):
        lane_streams(4, tmp_path / "run")


def test_bad_word_count_fails(tmp_path):
    with pytest.raises(VectorError):
        lane_streams(0, tmp_path)


def test_bit_order_bench_passes(tmp_path):
    sources = [str(ROOT / source) for source in vectors.SOURCES] + [str(ROOT / "tests/rtl/tb_bit_order.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_bit_order", "-o", str(tmp_path / "tb.vvp"), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "PASS: 19328 line bits checked" in done.stdout


def test_lane_synthesises(tmp_path):
    sources = " ".join(str(ROOT / source) for source in vectors.SOURCES)
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-p", f"read_slang {sources}; synth -top tutla_lane; check -assert"],
                          capture_output=True, text=True, cwd=tmp_path, env=environment)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    assert "Latch inferred" not in done.stdout
