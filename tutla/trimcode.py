"""The trim decode of the logic, read by running the RTL under Icarus, so that benches load the fingers that the logic would."""

import functools
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODE = ROOT / "rtl/tutla_trim_decode.sv"
CODES = 32
BENCH = """\
`timescale 1ns / 1ps
module trim_table;
  logic [4:0] code;
  logic [6:0] trim_fingers;
  tutla_trim_decode decode (.code(code), .trim_fingers(trim_fingers));
  initial begin
    for (int index = 0; index < 32; index++) begin
      code = index[4:0];
      #1 $display("code %0d fingers %b", index, trim_fingers);
    end
    $finish;
  end
endmodule
"""
LINE = re.compile(r"^code (\d+) fingers ([01]{7})$")


class TrimCodeError(Exception):
    pass


@functools.lru_cache(maxsize=4)
def table(decode=DECODE):
    """fingers for each code 0 to 31, from the RTL."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TrimCodeError(f"{tool} not found on PATH")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "trim_table.sv").write_text(BENCH)
        steps = [["iverilog", "-g2012", "-o", "trim_table.vvp", str(decode), "trim_table.sv"], ["vvp", "-n", "trim_table.vvp"]]
        for command in steps:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            if done.returncode != 0:
                raise TrimCodeError(f"{command[0]} failed on {decode}: {(done.stdout + done.stderr).strip()[-300:]}")
    found = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[int(match[1])] = int(match[2], 2)
        elif line.strip() and not line.startswith(("VCD", "trim_table.sv")):
            raise TrimCodeError(f"unread line from the decode bench: {line!r}")
    if sorted(found) != list(range(CODES)):
        raise TrimCodeError(f"the decode gave {len(found)} codes, expected {CODES}")
    return tuple(found[code] for code in range(CODES))


def fingers(code, decode=DECODE):
    if not 0 <= code < CODES:
        raise TrimCodeError(f"trim code {code} is outside 0 to {CODES - 1}")
    return table(Path(decode))[code]
