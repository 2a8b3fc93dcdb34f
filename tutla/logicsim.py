"""The logic RTL under Icarus, with a decision table standing in for the calibration front end.

The testbench plays the analog side: it holds trim_fingers and the chopper state at the end of the last low track
window before each strobe, takes cmp_trim at the strobe and answers cmp_out from the table. It also checks the
order of the front-end controls after every change of code, chopper state or cmp_trim (a det_reset pulse, a high
and a low track window, det_sample, then cmp_clk) and counts each breach as a violation.
"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import trimcode
from .offset_table import OFFSETS

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/tutla_prbs7.sv", "rtl/tutla_serialiser.sv", "rtl/tutla_trim_decode.sv", "rtl/tutla_registers.sv",
           "rtl/tutla_sequencer.sv", "rtl/tutla_logic.sv"]
TABLE_SHAPE = (128, 3, 128)
CMP_CODES = TABLE_SHAPE[2]
TABLE_FILE = "decisions.txt"
RESULT_FILE = "harness.txt"
LONGEST_TIMEOUT = 2**20 - 1
SPARE_CLOCKS = 4096
TOOL_SECONDS = 1800
PHASES = {0: 0, 1: 1, 2: "null"}

BENCH = """\
`timescale 1ps / 1ps

module logic_harness;

  localparam logic [2:0] CTRL        = 3'd0;
  localparam logic [2:0] FFE         = 3'd1;
  localparam logic [2:0] TRIM        = 3'd2;
  localparam logic [2:0] CAL_CONFIG  = 3'd3;
  localparam logic [2:0] CAL_TIMEOUT = 3'd4;
  localparam logic [2:0] STATUS      = 3'd5;
  localparam int SHOWN = 20;

  logic        ck2 = 1'b0;
  logic        clk_word = 1'b0;
  logic        reset = 1'b1;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = 3'd0;
  logic [31:0] reg_write_data = 32'd0;
  logic [31:0] reg_read_data;
  logic        cmp_out = 1'b0;
  logic [7:0]  ser_main;
  logic [7:0]  ser_post;
  logic [15:0] post_sel;
  logic [6:0]  trim_fingers;
  logic        cal_en;
  logic [1:0]  chop;
  logic        det_track;
  logic        det_high;
  logic        det_reset;
  logic        det_sample;
  logic        cmp_clk;
  logic [6:0]  cmp_trim;

  logic        decisions [0:49151];
  string       table_file;
  int          half_period, settle_periods, timeout, previous, limit, trace;
  int          wake, half_rate, ffe_k, data_words, idle_words, wake_words;
  logic [15:0] offsets;
  int          out;

  int          word_clock = 0;
  int          start_clock = 0;
  int          stage = 0;
  int          strobes = 0;
  int          violations = 0;
  int          state;
  logic        first_strobe = 1'b0;
  logic        decision;
  logic        dumping = 1'b0;
  logic [6:0]  held_fingers = 7'd0;
  logic [1:0]  held_chop = 2'b00;
  logic        last_en = 1'b0, last_track, last_high, last_reset, last_sample, last_clk;
  logic [6:0]  last_fingers;
  logic [1:0]  last_chop;
  logic [6:0]  last_trim;

  tutla_logic logic_top (
    .clk_word      (clk_word),
    .ck2           (ck2),
    .reset         (reset),
    .reg_write     (reg_write),
    .reg_address   (reg_address),
    .reg_write_data(reg_write_data),
    .reg_read_data (reg_read_data),
    .cmp_out       (cmp_out),
    .ser_main      (ser_main),
    .ser_post      (ser_post),
    .post_sel      (post_sel),
    .trim_fingers  (trim_fingers),
    .cal_en        (cal_en),
    .chop          (chop),
    .det_track     (det_track),
    .det_high      (det_high),
    .det_reset     (det_reset),
    .det_sample    (det_sample),
    .cmp_clk       (cmp_clk),
    .cmp_trim      (cmp_trim)
  );

  always #250 ck2 = ~ck2;
  always @(posedge ck2) clk_word <= ~clk_word;
  always @(posedge clk_word) word_clock++;

  task automatic violation(input string what);
    violations++;
    if (violations <= SHOWN)
      $fdisplay(out, "violation %0d %s", word_clock - start_clock, what);
  endtask

  // outputs are read mid-cycle, half a word clock after the edge that set them
  always @(negedge clk_word) begin
    if (cal_en && !last_en) begin
      first_strobe = 1'b1;
      stage = 0;
    end else if (cal_en) begin
      if (trim_fingers !== last_fingers || chop !== last_chop || cmp_trim !== last_trim) begin
        stage = 0;
        if (det_track || last_track || det_sample || last_sample || cmp_clk || last_clk)
          violation("settings changed inside a track, sample or strobe window");
      end
      if (det_track && last_track && det_high !== last_high)
        violation("det_high changed inside a track window");
      if (last_reset && !det_reset)
        stage = 1;
      if (last_track && !det_track) begin
        if (last_high && stage == 1)
          stage = 2;
        else if (!last_high && stage >= 2)
          stage = 3;
        if (!last_high) begin
          held_fingers = last_fingers;
          held_chop = last_chop;
        end
      end
      if (last_sample && !det_sample && stage == 3)
        stage = 4;
      if (cmp_clk && !last_clk) begin
        state = held_chop == 2'b00 ? 0 : held_chop == 2'b01 ? 1 : held_chop == 2'b10 ? 2 : -1;
        decision = state < 0 ? 1'bx : decisions[held_fingers * 384 + state * 128 + cmp_trim];
        if (decision !== 1'b0 && decision !== 1'b1) begin
          violation($sformatf("no decision for fingers %0d, chop %b, cmp_trim %0d", held_fingers, held_chop, cmp_trim));
          decision = 1'b0;
        end
        cmp_out <= decision;
        if (first_strobe)
          first_strobe = 1'b0;
        else begin
          strobes++;
          if (stage != 4)
            violation($sformatf("strobe without reset, high and low track windows and sample since the last change (stage %0d)", stage));
          if (trace != 0)
            $fdisplay(out, "strobe %0d %0d %0d %0d %0d", word_clock - start_clock, held_fingers, state, cmp_trim, decision);
        end
        stage = 0;
      end
    end
    last_en = cal_en;
    last_track = det_track;
    last_high = det_high;
    last_reset = det_reset;
    last_sample = det_sample;
    last_clk = cmp_clk;
    last_fingers = trim_fingers;
    last_chop = chop;
    last_trim = cmp_trim;
  end

  always @(posedge ck2)
    if (dumping)
      #1 $fdisplay(out, "launch %0d %h %h %h", $time - 1, ser_main, ser_post, post_sel);

  task automatic write_register(input logic [2:0] address, input logic [31:0] data);
    @(negedge clk_word);
    reg_write = 1'b1;
    reg_address = address;
    reg_write_data = data;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [31:0] data);
    @(negedge clk_word);
    reg_address = address;
    @(negedge clk_word);
    data = reg_read_data;
  endtask

  task automatic watch_codes(input int clocks, input logic [6:0] fingers, input logic [6:0] trim, inout int kept);
    repeat (clocks) begin
      @(negedge clk_word);
      if (trim_fingers !== fingers || cmp_trim !== trim)
        kept = 0;
    end
  endtask

  logic [31:0] status;
  logic [31:0] control;
  logic [6:0]  loaded_fingers;
  logic [6:0]  loaded_trim;
  int          kept;
  longint      release_time;

  initial begin
    if (!$value$plusargs("table=%s", table_file)) $fatal(1, "no table");
    if (!$value$plusargs("half_period=%d", half_period)) $fatal(1, "no half period");
    if (!$value$plusargs("settle_periods=%d", settle_periods)) $fatal(1, "no settle periods");
    if (!$value$plusargs("offsets=%h", offsets)) $fatal(1, "no offsets");
    if (!$value$plusargs("timeout=%d", timeout)) $fatal(1, "no time-out");
    if (!$value$plusargs("previous=%d", previous)) $fatal(1, "no previous trim");
    if (!$value$plusargs("limit=%d", limit)) $fatal(1, "no limit");
    if (!$value$plusargs("trace=%d", trace)) $fatal(1, "no trace choice");
    if (!$value$plusargs("wake=%d", wake)) $fatal(1, "no wake choice");
    if (wake != 0) begin
      if (!$value$plusargs("half_rate=%d", half_rate)) $fatal(1, "no rate");
      if (!$value$plusargs("k=%d", ffe_k)) $fatal(1, "no k");
      if (!$value$plusargs("data_words=%d", data_words)) $fatal(1, "no data words");
      if (!$value$plusargs("idle_words=%d", idle_words)) $fatal(1, "no idle words");
      if (!$value$plusargs("wake_words=%d", wake_words)) $fatal(1, "no wake words");
    end else begin
      half_rate = 0;
      ffe_k = 0;
    end
    for (int index = 0; index < 49152; index++)
      decisions[index] = 1'bx;
    $readmemb(table_file, decisions);
    out = $fopen("harness.txt", "w");
    if (out == 0) $fatal(1, "cannot open harness.txt");

    repeat (8) @(posedge clk_word);
    reset <= 1'b0;
    repeat (4) @(posedge clk_word);

    // configuration, and the previous trim through the override
    write_register(CAL_CONFIG, {offsets, settle_periods[3:0], half_period[11:0]});
    write_register(CAL_TIMEOUT, timeout);
    write_register(FFE, ffe_k);
    control = {29'd0, half_rate[0], 1'b1, 1'b0};
    if (previous >= 0) begin
      write_register(TRIM, previous);
      write_register(CTRL, control | 32'h8);
      write_register(CTRL, control);
    end

    // calibration, idle throughout
    write_register(CTRL, control | 32'h1);
    start_clock = word_clock;
    while (!cal_en && word_clock - start_clock < 8)
      @(negedge clk_word);
    if (!cal_en) $fatal(1, "calibration did not start");
    while (cal_en && word_clock - start_clock < limit)
      @(negedge clk_word);
    if (cal_en) $fatal(1, "calibration still running after %0d word clocks", limit);
    $fdisplay(out, "word_clocks %0d", word_clock - start_clock);

    read_register(STATUS, status);
    loaded_fingers = trim_fingers;
    loaded_trim = cmp_trim;
    $fdisplay(out, "status %h", status);
    $fdisplay(out, "fingers %0d", loaded_fingers);
    $fdisplay(out, "cmp_trim %0d", loaded_trim);
    $fdisplay(out, "strobes %0d", strobes);

    // data, idle, then wake; every half word launched is written out
    if (wake != 0) begin
      kept = 1;
      dumping = 1'b1;
      write_register(CTRL, control & ~32'h2);
      watch_codes(data_words, loaded_fingers, loaded_trim, kept);
      write_register(CTRL, control);
      watch_codes(idle_words, loaded_fingers, loaded_trim, kept);
      @(negedge clk_word);
      reg_write = 1'b1;
      reg_address = CTRL;
      reg_write_data = control & ~32'h2;
      @(posedge clk_word);
      release_time = $time;
      @(negedge clk_word);
      reg_write = 1'b0;
      watch_codes(wake_words, loaded_fingers, loaded_trim, kept);
      dumping = 1'b0;
      $fdisplay(out, "release %0d", release_time);
      $fdisplay(out, "codes_kept %0d", kept);
    end
    $fdisplay(out, "violations %0d", violations);
    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
"""

LINES = {
    "strobe": re.compile(r"^strobe (\d+) (\d+) ([0-2]) (\d+) ([01])$"),
    "violation": re.compile(r"^violation (\d+) (\S.*)$"),
    "launch": re.compile(r"^launch (\d+) ([0-9a-f]{2}) ([0-9a-f]{2}) ([0-9a-f]{4})$"),
    "word_clocks": re.compile(r"^word_clocks (\d+)$"),
    "status": re.compile(r"^status ([0-9a-f]{8})$"),
    "fingers": re.compile(r"^fingers (\d+)$"),
    "cmp_trim": re.compile(r"^cmp_trim (\d+)$"),
    "strobes": re.compile(r"^strobes (\d+)$"),
    "release": re.compile(r"^release (\d+)$"),
    "codes_kept": re.compile(r"^codes_kept ([01])$"),
    "violations": re.compile(r"^violations (\d+)$"),
}
SINGLE = ["word_clocks", "status", "fingers", "cmp_trim", "strobes", "violations"]
WAKE_SINGLE = ["release", "codes_kept"]
TOOL_TROUBLE = re.compile(r"^(WARNING|ERROR|FATAL|VCD warning)", re.M)


class LogicSimError(Exception):
    pass


@dataclass
class Step:
    word_clock: int
    phase: object
    code: int
    cmp_trim: int
    cmp_out: int


@dataclass
class Launch:
    time_ps: int
    main: int
    post: int
    post_sel: int


@dataclass
class Result:
    code0: int
    code1: int
    trim: int
    fingers: int
    cmp_trim: int
    cal_busy: bool
    cal_done: bool
    cal_timeout: bool
    cal_range: bool
    idle: bool
    word_clocks: int
    strobes: int
    violation_count: int
    violations: list = field(default_factory=list)
    steps: list = None
    launches: list = None
    release_ps: int = None
    codes_kept: bool = None

    @property
    def flags(self):
        return {"cal_done": self.cal_done, "cal_timeout": self.cal_timeout, "cal_range": self.cal_range}


def check_table(table):
    table = np.asarray(table)
    if table.shape != TABLE_SHAPE:
        raise LogicSimError(f"decision table has shape {table.shape}, expected {TABLE_SHAPE}")
    if not np.all((table == 0) | (table == 1)):
        raise LogicSimError("decision table holds values other than 0 and 1")
    return table.astype(np.uint8)


def write_table(path, table):
    """One decision a line for $readmemb, at fingers*384 + state*128 + cmp_trim."""
    flat = check_table(table).reshape(-1)
    Path(path).write_text("".join("1\n" if value else "0\n" for value in flat))


def pack_offsets(offset_table):
    """Four signed 4-bit offsets, the quarter of the code range of the averaged code picking one. None is a table of
    zeros; the product's table (OFFSETS, also the register's reset value) is the default of every run below."""
    offsets = [0, 0, 0, 0] if offset_table is None else list(offset_table)
    if len(offsets) != 4 or any(not isinstance(value, (int, np.integer)) or not -8 <= value <= 7 for value in offsets):
        raise LogicSimError(f"offset table must be four integers from -8 to 7, got {offset_table!r}")
    return sum((int(value) & 0xF) << (4 * region) for region, value in enumerate(offsets))


def loaded_code(code0, code1, offset_table=OFFSETS):
    """The code that the sequencer loads from the two phase codes."""
    offsets = [0, 0, 0, 0] if offset_table is None else list(offset_table)
    mean = (code0 + code1) // 2
    return min(31, max(0, mean + offsets[mean // 8]))


def offset_null(decide, codes=CMP_CODES):
    """The zero-state null by successive approximation: the lowest cmp_trim at which decide reads 1, found in
    log2(codes) decisions, each trial one code below the bit being decided. An offset beyond the trim range holds
    the result at 0 or codes - 1; no flag is raised."""
    weight = codes // 2
    trial = weight - 1
    while True:
        high = bool(decide(trial))
        if weight == 1:
            return trial if high else trial + 1
        weight //= 2
        trial += -weight if high else weight


@dataclass
class Outcome:
    flag: str
    cmp_trim: int
    code0: int
    code1: int
    trim: int = None


def protocol(table, offset_table=OFFSETS, decode=None):
    """The calibration protocol read straight off a table: what the sequencer must end with (trim None: kept)."""
    table = check_table(table)
    decode = decode or trimcode.table()
    top = decode[31]
    cmp_trim = offset_null(lambda trim: table[top, 2, trim])

    code0 = 31
    for code in range(31, -1, -1):
        code0 = code
        if table[decode[code], 0, cmp_trim] == 0:
            break
    else:
        return Outcome("cal_timeout", cmp_trim, 0, 31)
    if code0 == 31:
        return Outcome("cal_range", cmp_trim, 31, 31)

    code1 = 31
    for code in range(31, -1, -1):
        if table[decode[code], 1, cmp_trim] == 1:
            break
        code1 = code
    else:
        return Outcome("cal_timeout", cmp_trim, code0, 0)
    if code == 31:
        return Outcome("cal_range", cmp_trim, code0, 31)
    return Outcome("cal_done", cmp_trim, code0, code1, loaded_code(code0, code1, offset_table))


def parse(path, trace=False, wake=False):
    path = Path(path)
    if not path.exists():
        raise LogicSimError(f"{path} was not written")
    return parse_text(path.read_text(), trace, wake, path)


def parse_text(text, trace=False, wake=False, path="the harness output"):
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise LogicSimError(f"{path} is cut short (no end line)")
    found = {name: [] for name in LINES}
    for number, line in enumerate(lines[:-1], start=1):
        for name, pattern in LINES.items():
            match = pattern.match(line)
            if match:
                found[name].append(match.groups())
                break
        else:
            raise LogicSimError(f"{path} line {number} is garbled: {line!r}")
    for name in SINGLE + (WAKE_SINGLE if wake else []):
        if len(found[name]) != 1:
            raise LogicSimError(f"{path} holds {len(found[name])} '{name}' lines, expected one")
    if not wake and (found["launch"] or found["release"] or found["codes_kept"]):
        raise LogicSimError(f"{path} holds wake lines from a run without wake")
    if not trace and found["strobe"]:
        raise LogicSimError(f"{path} holds strobe lines from a run without trace")
    return found


def decode_status(word):
    bits = lambda low, width: (word >> low) & ((1 << width) - 1)
    return {"cal_busy": bool(bits(0, 1)), "cal_done": bool(bits(1, 1)), "cal_timeout": bool(bits(2, 1)),
            "cal_range": bool(bits(3, 1)), "idle": bool(bits(4, 1)), "code0": bits(5, 5), "code1": bits(10, 5),
            "trim": bits(15, 5), "cmp_trim": bits(20, 7)}


def result_from(found, decode, trace=False, wake=False):
    one = lambda name: found[name][0][0]
    status = decode_status(int(one("status"), 16))
    fingers = int(one("fingers"))
    cmp_trim = int(one("cmp_trim"))
    violations = [f"word clock {clock}: {text}" for clock, text in found["violation"]]
    count = int(one("violations"))
    if count < len(violations):
        raise LogicSimError(f"{count} violations counted but {len(violations)} listed")

    # the fingers in data mode must be the decode of the code in STATUS
    if fingers != decode[status["trim"]]:
        violations.append(f"fingers {fingers} after calibration are not the decode of STATUS trim {status['trim']}")
        count += 1
    if cmp_trim != status["cmp_trim"]:
        violations.append(f"cmp_trim {cmp_trim} differs from STATUS cmp_trim {status['cmp_trim']}")
        count += 1

    result = Result(code0=status["code0"], code1=status["code1"], trim=status["trim"], fingers=fingers,
                    cmp_trim=cmp_trim, cal_busy=status["cal_busy"], cal_done=status["cal_done"],
                    cal_timeout=status["cal_timeout"], cal_range=status["cal_range"], idle=status["idle"],
                    word_clocks=int(one("word_clocks")), strobes=int(one("strobes")), violation_count=count,
                    violations=violations)
    if trace:
        codes = {value: code for code, value in enumerate(decode)}
        result.steps = []
        for clock, step_fingers, state, step_trim, decision in found["strobe"]:
            if int(step_fingers) not in codes:
                raise LogicSimError(f"strobe at word clock {clock} held fingers {step_fingers}, which no code gives")
            result.steps.append(Step(int(clock), PHASES[int(state)], codes[int(step_fingers)], int(step_trim), int(decision)))
        if len(result.steps) != result.strobes:
            raise LogicSimError(f"{len(result.steps)} strobe lines for {result.strobes} strobes")
    if wake:
        result.launches = [Launch(int(time), int(main, 16), int(post, 16), int(select, 16))
                           for time, main, post, select in found["launch"]]
        if not result.launches:
            raise LogicSimError("no half words were written out")
        result.release_ps = int(one("release"))
        result.codes_kept = one("codes_kept") == "1"
    return result


def run_tool(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicSimError(f"{what} ran past {TOOL_SECONDS} s") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{what}.log").write_text(log)
    if done.returncode != 0:
        raise LogicSimError(f"{what} exited with {done.returncode}: {log.strip()[-400:]}")
    if trouble := TOOL_TROUBLE.search(log):
        line = log[trouble.start():].splitlines()[0]
        raise LogicSimError(f"{what} reported: {line}")
    return log


def simulate(folder, table, half_period=256, settle_periods=4, offset_table=OFFSETS, previous_trim=None, trace=False,
             timeout=None, sources=None, wake=None):
    if not (isinstance(half_period, int) and half_period % 8 == 0 and 64 <= half_period <= 4088):
        raise LogicSimError(f"half period must be a multiple of 8 from 64 to 4088 word clocks, got {half_period!r}")
    if not (isinstance(settle_periods, int) and 1 <= settle_periods <= 15):
        raise LogicSimError(f"settle periods must be 1 to 15, got {settle_periods!r}")
    if previous_trim is not None and not (isinstance(previous_trim, int) and 0 <= previous_trim <= 31):
        raise LogicSimError(f"previous trim must be a code from 0 to 31, got {previous_trim!r}")
    timeout = LONGEST_TIMEOUT if timeout is None else timeout
    if not (isinstance(timeout, int) and 1 <= timeout <= LONGEST_TIMEOUT):
        raise LogicSimError(f"time-out must be 1 to {LONGEST_TIMEOUT} word clocks, got {timeout!r}")
    offsets = pack_offsets(offset_table)
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    if missing := [name for name, path in tools.items() if path is None]:
        raise LogicSimError(f"{', '.join(missing)} not found on PATH")
    try:
        decode = trimcode.table()
    except trimcode.TrimCodeError as error:
        raise LogicSimError(str(error)) from None

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / TABLE_FILE, table)
    (folder / "logic_harness.sv").write_text(BENCH)
    (folder / RESULT_FILE).unlink(missing_ok=True)
    files = [str(Path(source) if Path(source).is_absolute() else ROOT / source) for source in (sources or SOURCES)]
    run_tool([tools["iverilog"], "-g2012", "-s", "logic_harness", "-o", "logic_harness.vvp", *files, "logic_harness.sv"],
             folder, "iverilog")

    arguments = [f"+table={TABLE_FILE}", f"+half_period={half_period}", f"+settle_periods={settle_periods}",
                 f"+offsets={offsets:04x}", f"+timeout={timeout}",
                 f"+previous={-1 if previous_trim is None else previous_trim}", f"+limit={timeout + SPARE_CLOCKS}",
                 f"+trace={int(bool(trace))}", f"+wake={int(wake is not None)}"]
    if wake is not None:
        arguments += [f"+{name}={int(value)}" for name, value in wake.items()]
    run_tool([tools["vvp"], "-n", "logic_harness.vvp", *arguments], folder, "vvp")
    found = parse(folder / RESULT_FILE, trace, wake is not None)
    return result_from(found, decode, trace, wake is not None)


def calibrate(folder, table, half_period=256, settle_periods=4, offset_table=OFFSETS, previous_trim=None, trace=False,
              timeout=None, sources=None):
    """One calibration by the RTL against the table, from reset. timeout is CAL_TIMEOUT in word clocks."""
    return simulate(folder, table, half_period, settle_periods, offset_table, previous_trim, trace, timeout, sources)


def data_code(folder, table, **settings):
    """The trim code that the RTL loads for data after calibrating against the table from reset, the finger code it
    drives and the whole result. A calibration that ends without a code, or fingers other than the decode's, raises."""
    result = calibrate(folder, table, **settings)
    if not result.cal_done or result.cal_timeout or result.cal_range:
        raise LogicSimError(f"the logic's calibration ended without a code: done {result.cal_done}, "
                            f"timeout {result.cal_timeout}, range {result.cal_range}")
    fingers = trimcode.fingers(result.trim)
    if result.fingers != fingers:
        raise LogicSimError(f"the logic drives finger code {result.fingers} at trim code {result.trim}, "
                            f"the decode gives {fingers}")
    return result.trim, fingers, result


def wake(folder, table, k, half_rate=False, data_words=40, idle_words=40, wake_words=200, **settings):
    """Calibration, then data, idle and wake at one rate; every half word launched at ser_* from data onwards."""
    if not (isinstance(k, int) and 0 <= k <= 7):
        raise LogicSimError(f"k must be 0 to 7, got {k!r}")
    if min(data_words, idle_words, wake_words) < 1:
        raise LogicSimError("data, idle and wake each need at least one word")
    plan = {"half_rate": bool(half_rate), "k": k, "data_words": data_words, "idle_words": idle_words,
            "wake_words": wake_words}
    return simulate(folder, table, wake=plan, **settings)


UI_S = 62.5e-12
WORD_S = 1e-9
SEARCH_WORDS = 64


def line_bits(launches, name):
    return [(getattr(launch, name) >> bit) & 1 for launch in launches for bit in range(8)]


def line_drive(launches):
    """Normalised leg level of each line bit, with the k of the post_sel that stood when its half word left."""
    levels = []
    for launch in launches:
        k = bin(launch.post_sel).count("1")
        for bit in range(8):
            main = (launch.main >> bit) & 1
            post = (launch.post >> bit) & 1
            levels.append(((16 - k) * (2 * main - 1) + k * (1 - 2 * post)) / 16)
    return np.array(levels)


def prbs7_bits(count, half_rate=False):
    """PRBS7 from the RTL's seed of seven ones, as line bits."""
    bits = [1] * 7
    needed = (count + 1) // 2 if half_rate else count
    while len(bits) < needed + 7:
        bits.append(bits[-6] ^ bits[-7])
    bits = bits[7:]
    if half_rate:
        bits = [bit for bit in bits for _ in range(2)]
    return bits[:count]


@dataclass
class WakeTime:
    word_clocks: int
    first_word: int
    start_bit: int
    bits: int
    errors_before: int


def wake_time(launches, release_ps, samples, latency_s, half_rate=False, words=128):
    """Word clocks from the release of idle to the end, at the far-end pad, of the first 16-bit word of restarted PRBS7
    after which every compared bit is right.

    The restarted data is found in the sent stream: the first half word after the release from which the main bits are
    PRBS7 from its seed, with only zeros between. The next `words` words are compared, each line bit by the sign of its
    far-end sample at its eye centre. A word ends half a UI after the eye centre of its last bit, which lies latency_s
    plus seven UI after the ck2 edge that launched its second half; the count is rounded up to whole word clocks.
    """
    samples = np.asarray(samples, dtype=float)
    main = line_bits(launches, "main")
    if samples.shape != (len(main),) or not np.all(np.isfinite(samples)):
        raise LogicSimError(f"{samples.shape} far-end samples for {len(main)} line bits, or samples not finite")
    after = [index for index, launch in enumerate(launches) if launch.time_ps > release_ps]
    if not after:
        raise LogicSimError("no half word was launched after the release of idle")
    first = 8 * after[0]
    compared = 16 * words
    expected = prbs7_bits(compared, half_rate)

    start = None
    for candidate in range(first, first + 16 * SEARCH_WORDS + 1, 8):
        if candidate + compared > len(main):
            break
        if main[candidate:candidate + compared] == expected and not any(main[first:candidate]):
            start = candidate
            break
    if start is None:
        raise LogicSimError(f"no PRBS7 from its seed within {SEARCH_WORDS} words of the release, {words} words long")

    received = (samples[start:start + compared] > 0).astype(int)
    wrong = received != np.array(expected)
    errors = int(wrong.sum())
    bad_words = [word for word in range(words) if wrong[16 * word:16 * word + 16].any()]
    first_word = bad_words[-1] + 1 if bad_words else 0
    if first_word >= words:
        raise LogicSimError(f"the last of {words} compared words is still wrong at the far end")

    last_bit = start + 16 * first_word + 15
    launch = launches[last_bit // 8]
    end_s = launch.time_ps * 1e-12 + latency_s + (last_bit % 8) * UI_S + UI_S / 2
    clocks = math.ceil((end_s - release_ps * 1e-12) / WORD_S - 1e-9)
    return WakeTime(clocks, first_word, start, 16 * (words - first_word), errors)
