"""Corner headers and ngspice runs for the project's own benches.

A run folder holds header.spice (models, temperature, vdd and the corner's
parameters), cells.spice (the leaf netlists), parts.spice (the hand-written
levels above them and the bench parts) and the deck, which includes all three.
Under signoff the first two are $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/tutla.limits.toml"
NETLISTS = ROOT / "build/netlist"
PARTS = ["spice/tutla_tx.sp", "build/netlist/kitcells.spice", "channel/channel.sp"]
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class SpiceError(Exception):
    pass


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, overrides=None):
    """The same lines that signoff writes into $SIGNOFF_HEADER."""
    corner = corners()[name]
    params = dict(corner.get("params", {})) | dict(overrides or {})
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def corner_overrides(items):
    """name=value pairs that replace one of the corner's own parameters (cwire=0.3e-15 doubles the wire loads). A
    name that no corner carries, or a value that is not a plain number, is refused rather than left unused."""
    known = set().union(*(corner.get("params", {}).keys() for corner in corners().values()))
    found = {}
    for item in items:
        name, sign, value = item.partition("=")
        if not sign or name not in known:
            raise SpiceError(f"{item!r} sets no corner parameter ({', '.join(sorted(known))})")
        try:
            float(value)
        except ValueError:
            raise SpiceError(f"{item!r} gives {name} no plain number") from None
        found[name] = value
    return found


def spiceinit():
    folder = ROOT / "build/spice"
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n"
    path = folder / ".spiceinit"
    if not path.exists() or path.read_text() != text:
        # written aside and renamed, so that runs started together never read half a file; the name is the
        # process's and the thread's own, since block benches start side by side in threads
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(text)
        spare.replace(path)
    return folder


def leaf_netlist():
    files = sorted(NETLISTS.glob("*.spice"))
    leaves = [path for path in files if path.name != "kitcells.spice"]
    if not leaves:
        raise SpiceError("no leaf netlists in build/netlist: run make netlist")
    return "\n".join(path.read_text() for path in leaves)


def parts_text(extra=()):
    lines = []
    for part in [*PARTS, *extra]:
        path = ROOT / part
        if path.exists():
            lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def copy(source, target):
    """signoff may hand over a file that already sits in the run folder."""
    if not (Path(target).exists() and Path(source).resolve() == Path(target).resolve()):
        shutil.copyfile(source, target)


def prepare(folder, corner=None, header_file=None, netlist_file=None, overrides=None):
    """Fill a run folder. Files given by signoff are copied as they are."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header_file:
        copy(header_file, folder / "header.spice")
        if overrides:
            with open(folder / "header.spice", "a") as out:
                out.write("".join(f".param {key}={value}\n" for key, value in overrides.items()))
    else:
        (folder / "header.spice").write_text(header(corner, overrides))
    if netlist_file:
        copy(netlist_file, folder / "cells.spice")
    else:
        (folder / "cells.spice").write_text(leaf_netlist())
    (folder / "parts.spice").write_text(parts_text())
    return folder


def run(deck, folder, timeout=3600):
    """Run one deck in its folder and return the log. Any error, or an analysis that never ends, raises."""
    folder = Path(folder)
    deck = Path(deck)
    if deck.parent.resolve() != folder.resolve():
        shutil.copyfile(deck, folder / deck.name)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit()), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice on {deck.name} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if errors := [match.group(0) for match in ERROR.finditer(log)]:
        raise SpiceError(f"ngspice on {folder / deck.name}: {errors[0]}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice on {folder / deck.name} exited with {done.returncode}")
    if "analysis time" not in log.lower() and "No. of Data Rows" not in log:
        raise SpiceError(f"ngspice on {folder / deck.name} ran no analysis to its end")
    return log


def values(log):
    """name = number lines; a name that fails to parse as a number is an error."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and not line.rstrip().endswith("bytes."):
            found[match[1].lower()] = float(match[2])
    return found


def read_table(path):
    """A wrdata file: columns of numbers, time first."""
    rows = [list(map(float, line.split())) for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise SpiceError(f"{path} is empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows) or any(math.isnan(value) for row in rows for value in row):
        raise SpiceError(f"{path} is garbled")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--set", action="append", default=[], help="name=value to override a corner parameter")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.out or ROOT / "build/runs" / f"{deck.stem}_{args.corner}")
    overrides = dict(item.split("=", 1) for item in args.set)
    prepare(folder, args.corner, overrides=overrides)
    try:
        log = run(deck.resolve(), folder)
    except SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in values(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
