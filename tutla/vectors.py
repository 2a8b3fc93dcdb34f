"""Serialiser output vectors for the transistor lane, taken from the RTL under Icarus."""

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/tutla_prbs7.sv", "rtl/tutla_serialiser.sv", "rtl/tutla_lane.sv"]
DUMP = "lane_vectors.txt"
CYCLE = re.compile(r"^([0-9a-f]{2}) ([0-9a-f]{2})$")
TIMEOUT = 600

# Reset falls at a clk_word edge and the first half word leaves four ck2 cycles
# later, after the retimed reset, the word register and the serialiser.
BENCH = """\
`timescale 1ps / 1ps

module lane_vectors;

  localparam int LEAD_CYCLES = 4;

  logic       ck2 = 1'b0;
  logic       clk_word = 1'b0;
  logic       reset = 1'b1;
  logic       half_rate = 1'b0;
  logic [7:0] ser_main;
  logic [7:0] ser_post;
  int         words;
  int         dump;

  tutla_lane lane (
    .clk_word (clk_word),
    .ck2      (ck2),
    .reset    (reset),
    .half_rate(half_rate),
    .ser_main (ser_main),
    .ser_post (ser_post)
  );

  always #250 ck2 = ~ck2;
  always @(posedge ck2) clk_word <= ~clk_word;

  initial begin
    if (!$value$plusargs("words=%d", words) || words < 1)
      $fatal(1, "no word count");
    if (!$value$plusargs("half_rate=%b", half_rate))
      $fatal(1, "no rate");
    dump = $fopen("lane_vectors.txt", "w");
    if (dump == 0)
      $fatal(1, "cannot open lane_vectors.txt");

    repeat (4) @(posedge clk_word);
    reset <= 1'b0;
    repeat (LEAD_CYCLES) @(posedge ck2);

    $fdisplay(dump, "words %0d", words);
    repeat (2 * words) begin
      @(posedge ck2);
      @(negedge ck2);
      $fdisplay(dump, "%h %h", ser_main, ser_post);
    end
    $fdisplay(dump, "end");
    $fclose(dump);
    $finish;
  end

endmodule
"""


class VectorError(Exception):
    pass


@dataclass
class LaneStreams:
    ser_main: list
    ser_post: list
    main_bits: list
    post_bits: list


def line_bits(values):
    """Each ck2 value goes on the line as h0, h1, ..., h7."""
    return [(value >> index) & 1 for value in values for index in range(8)]


def read_dump(path, words):
    path = Path(path)
    if not path.exists():
        raise VectorError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != f"words {words}":
        raise VectorError(f"{path} does not start with 'words {words}'")
    if lines[-1] != "end":
        raise VectorError(f"{path} is cut short (no end line)")
    cycles = lines[1:-1]
    if len(cycles) != 2 * words:
        raise VectorError(f"{path} holds {len(cycles)} ck2 cycles, expected {2 * words}")
    main, post = [], []
    for number, line in enumerate(cycles, start=2):
        match = CYCLE.match(line)
        if not match:
            raise VectorError(f"{path} line {number} is garbled: {line!r}")
        main.append(int(match[1], 16))
        post.append(int(match[2], 16))
    return main, post


def run_tool(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VectorError(f"{what} ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if done.returncode != 0:
        raise VectorError(f"{what} exited with {done.returncode}: {log.strip()[-400:]}")
    return log


def lane_streams(words, folder, half_rate=False):
    """ser_main and ser_post for each ck2 cycle, starting with bits 0 to 7 of the first word after reset."""
    if not isinstance(words, int) or words < 1:
        raise VectorError(f"word count must be a positive integer, got {words!r}")
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    if missing := [name for name, path in tools.items() if path is None]:
        raise VectorError(f"{', '.join(missing)} not found on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lane_vectors.sv").write_text(BENCH)
    (folder / DUMP).unlink(missing_ok=True)

    sources = [str(ROOT / source) for source in SOURCES]
    run_tool([tools["iverilog"], "-g2012", "-s", "lane_vectors", "-o", "lane_vectors.vvp", *sources, "lane_vectors.sv"], folder, "iverilog")
    run_tool([tools["vvp"], "-n", "lane_vectors.vvp", f"+words={words}", f"+half_rate={int(bool(half_rate))}"], folder, "vvp")

    main, post = read_dump(folder / DUMP, words)
    return LaneStreams(main, post, line_bits(main), line_bits(post))
