import inspect
import subprocess

import pytest

from tutla import logicsim, offsets
from tutla.offset_table import OFFSETS

READ_RESET = """\
`timescale 1ps / 1ps
module read_reset;
  logic clk_word = 1'b0, reset = 1'b1;
  logic [31:0] data;
  logic cal_start, idle, half_rate, trim_override;
  logic [2:0] ffe_k;
  logic [4:0] trim_code;
  logic [11:0] half_period;
  logic [3:0] settle_periods;
  logic [15:0] offset_table;
  logic [19:0] timeout;
  tutla_registers registers (
    .clk_word(clk_word), .reset(reset), .reg_write(1'b0), .reg_address(3'd3), .reg_write_data(32'd0),
    .reg_read_data(data), .cal_start(cal_start), .idle(idle), .half_rate(half_rate), .trim_override(trim_override),
    .ffe_k(ffe_k), .trim_code(trim_code), .half_period(half_period), .settle_periods(settle_periods),
    .offset_table(offset_table), .timeout(timeout), .cal_busy(1'b0), .cal_done(1'b0), .cal_timeout(1'b0),
    .cal_range(1'b0), .idle_state(1'b0), .code0(5'd0), .code1(5'd0), .trim(5'd0), .cmp_trim(7'd0));
  always #500 clk_word = ~clk_word;
  initial begin
    repeat (3) @(posedge clk_word);
    reset <= 1'b0;
    repeat (3) @(posedge clk_word);
    #1 $display("cal_config %h", data);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("table, word", [((0, 0, 0, 0), 0x0000), ((4, 3, 2, 1), 0x1234), ((-1, 0, 0, 0), 0x000F),
                                         ((0, 0, 0, -8), 0x8000), ((7, -8, 1, -2), 0xE187)])
def test_pack_and_unpack_known_words(table, word):
    assert offsets.pack(table) == word
    assert offsets.unpack(word) == table


@pytest.mark.parametrize("table", [(0, 0, 0), (8, 0, 0, 0), (0, 0, 0, -9), (0.5, 0, 0, 0), (True, 0, 0, 0)])
def test_pack_refuses_a_bad_table(table):
    with pytest.raises(offsets.OffsetError):
        offsets.pack(table)


def test_regions_without_a_corner_take_the_nearest_corner():
    entries = [{"region": 2, "offset": 3}, {"region": 1, "offset": 4}, {"region": 0, "offset": 5}]
    assert offsets.table(entries) == ((5, 4, 3, 3), [0, 1, 2, 2])
    assert offsets.table(entries[::-1]) == ((5, 4, 3, 3), [0, 1, 2, 2])
    assert offsets.table([{"region": 3, "offset": -2}, {"region": 0, "offset": 1}]) == ((1, 1, -2, -2), [0, 0, 3, 3])
    with pytest.raises(offsets.OffsetError):
        offsets.table([])


def test_reset_value_is_found_once_or_fails():
    text = "      offset_table   <= 16'h1234;\n"
    assert offsets.reset_value(text) == 0x1234
    with pytest.raises(offsets.OffsetError):
        offsets.reset_value(text * 2)
    with pytest.raises(offsets.OffsetError):
        offsets.reset_value("offset_table <= 16'd0;\n")


def test_rtl_reset_and_harness_default_follow_the_generated_table(tmp_path):
    assert offsets.reset_value(offsets.REGISTERS.read_text()) == offsets.pack(OFFSETS)
    for function in (logicsim.calibrate, logicsim.simulate, logicsim.protocol, logicsim.loaded_code):
        assert inspect.signature(function).parameters["offset_table"].default == OFFSETS
    assert logicsim.loaded_code(15, 16) == min(31, max(0, 15 + OFFSETS[1]))
    assert logicsim.loaded_code(15, 16, None) == 15

    # the register block read after reset under Icarus
    (tmp_path / "read_reset.sv").write_text(READ_RESET)
    subprocess.run(["iverilog", "-g2012", "-o", "read_reset.vvp", str(offsets.REGISTERS), "read_reset.sv"],
                   cwd=tmp_path, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", "read_reset.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith("cal_config ")]
    assert len(lines) == 1
    word = int(lines[0].split()[1], 16)
    assert word >> 16 == offsets.pack(OFFSETS)
    assert word & 0xFFF == 256 and (word >> 12) & 0xF == 4
