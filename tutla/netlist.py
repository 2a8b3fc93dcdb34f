"""Netlist the leaf schematics with xschem, and pull the kit cells that benches use."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["mux2", "mux4", "clkbuf", "segment", "replica", "refdiv", "chopper", "ppdet", "strongarm"]
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_CDL = KIT_NETLIST.with_suffix(".cdl")


# Junction geometry from the layout rules of "ASAP7: A 7-nm finFET predictive process design kit" (Microelectronics
# Journal, 2016, section on layout rules), also in the kit's rule manual: fins on a 27 nm pitch and gates on a 54 nm
# contacted pitch, so a source or drain region runs 54 nm less the 20 nm gate along the channel. Fingers hold at most
# three fins, as in the kit's own 7.5-track cells (INVx2 is two fingers of three).
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
FINS_PER_FINGER = 3
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")


class NetlistError(Exception):
    pass


def length_of(value):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([a-z]*)", value.strip().lower())
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    if not match or match[2] not in scale:
        raise NetlistError(f"gate length {value!r} is not a plain number")
    return float(match[1]) * scale[match[2]]


def junctions(nfin, length, drain_shared=False, source_shared=False):
    """Source and drain junction areas and perimeters of one device.

    The device is drawn as fingers of at most three fins. Regions alternate source, drain, source along the row, the
    two end regions are bounded by a diffusion break and the inner ones by gates on both sides; the gate edges are not
    part of the perimeter, because BSIM-CMG counts them in its own gate-edge term. A region shared with a device in
    series is split half and half.
    """
    if nfin < 1:
        raise NetlistError(f"nfin {nfin} is below one")
    fingers = math.ceil(nfin / FINS_PER_FINGER)
    width = nfin / fingers * FIN_PITCH
    run = GATE_PITCH - length
    if run <= 0:
        raise NetlistError(f"gate length {length:.3g} leaves no diffusion at a {GATE_PITCH:.3g} pitch")
    drain_regions = (fingers + 1) // 2
    source_regions = fingers + 1 - drain_regions
    drain_ends = 1 if fingers % 2 else 0
    source_ends = 2 - drain_ends
    values = {}
    for side, regions, ends, shared in (("s", source_regions, source_ends, source_shared),
                                        ("d", drain_regions, drain_ends, drain_shared)):
        share = 0.5 if shared else 1.0
        values[f"a{side}ej"] = share * regions * width * run
        values[f"p{side}ej"] = share * (regions * 2 * run + ends * width)
    return values


def device_fields(line):
    """Name, drain, gate, source, bulk and the named parameters of a device line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"device line too short: {line}")
    params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    return words[0], words[1], words[2], words[3], words[4], params


def with_junctions(lines, ports):
    """Device lines with their junction areas appended; a net that joins exactly two device diffusions and nothing
    else (no gate, no port, no other element) is a diffusion shared by two devices in series."""
    diffusions, others = {}, set(ports) | {"0"}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0].upper() in "NM":
            _, drain, gate, source, bulk, _ = device_fields(line)
            diffusions[drain] = diffusions.get(drain, 0) + 1
            diffusions[source] = diffusions.get(source, 0) + 1
            others.update((gate, bulk))
        else:
            others.update(word for word in words[1:] if "=" not in word and not word.startswith("{"))
    shared = {net for net, count in diffusions.items() if count == 2 and net not in others}
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() in "NM" and not words[0].startswith("*"):
            _, drain, _, source, _, params = device_fields(line)
            if any(key in params for key in JUNCTION_KEYS):
                raise NetlistError(f"{words[0]} already carries junction values")
            if "nfin" not in params or "l" not in params:
                raise NetlistError(f"{words[0]} has no nfin or l")
            values = junctions(int(params["nfin"]), length_of(params["l"]), drain in shared, source in shared)
            line = line + " " + " ".join(f"{key}={values[key]:.4e}" for key in JUNCTION_KEYS)
        out.append(line)
    return out


def run_xschem(schematic, folder):
    """xschem exits non-zero on a floating pin or an unknown symbol, so its code is checked."""
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "--rcfile", str(ROOT / "xschem/xschemrc"), "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=120)
    spice = folder / (schematic.stem + ".spice")
    if done.returncode != 0 or not spice.exists():
        raise NetlistError(f"xschem failed on {schematic} (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    return spice.read_text()


def subcircuit(text, name):
    """xschem comments out its top .subckt; restore it and add the wire load."""
    lines = [line for line in text.splitlines() if line.strip() and line.strip().lower() != ".end"]
    head = next((line for line in lines if line.startswith("**.subckt ")), None)
    if head is None:
        raise NetlistError(f"{name}: no top subcircuit in the xschem netlist")
    ports = head.split()[2:]
    if any("," in port for port in ports):
        raise NetlistError(f"{name}: bus ports {ports} are not allowed; give each bit its own pin")
    if head.split()[1] != name:
        raise NetlistError(f"{name}: the schematic's top is {head.split()[1]}")
    body, nets = [], set()
    for line in lines:
        if line.startswith("**.subckt "):
            body.append(line[2:])
        elif line.startswith("**.ends"):
            continue
        elif line.startswith("*"):
            body.append(line)
        else:
            body.append(line)
            words = line.split()
            letter = words[0][0].upper()
            count = {"N": 4, "M": 4, "R": 2, "C": 2}.get(letter)
            if count is None and letter == "X":
                count = len([word for word in words[1:-1] if "=" not in word])
            if count is None:
                raise NetlistError(f"{name}: element {words[0]} is not a device, resistor, capacitor or subcircuit")
            nets.update(words[1:1 + count])
    local = sorted(net for net in nets if net not in ports and net != "0")
    loads = [f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} 0 {{cwire*cscale}}" for net in local]
    body = with_junctions(body, ports)
    return "\n".join(["* generated by tutla/netlist.py from cells/" + name + ".sch", *body, "* wire load", *loads, ".ends " + name, ""])


def kit_cells(names):
    """Kit cells for bench drivers: devices from the kit's CDL, named N for the OSDI model, ports in the order of its SPICE.

    The kit's SPICE view carries extracted resistors of a few ohms on attofarads, which stall a transient that starts
    from zero, so the drivers are taken without them. They get junction areas by the same rule as the IP, because they
    stand in for the logic's cells at the pins, whose edges include their own drain capacitance.
    """
    order = {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", KIT_NETLIST.read_text(errors="replace"))}
    text = KIT_CDL.read_text(errors="replace")
    out = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
        if not match or name not in order:
            raise NetlistError(f"the kit has no subcircuit {name}")
        ports = order[name]
        if sorted(port.upper() for port in ports) != sorted(port.upper() for port in match[1].split()):
            raise NetlistError(f"{name}: the kit's SPICE and CDL ports differ")
        lines = [f".subckt {name} {' '.join(ports)}"]
        for line in match[2].replace("\n+", " ").splitlines():
            if re.match(r"(?i)^m\w*\s", line):
                lines.append("N" + re.sub(r"(?i)\s+w=\S+", "", line.strip()))
            elif line.strip() and not line.startswith("*"):
                raise NetlistError(f"{name}: unexpected line in the kit's CDL: {line.strip()}")
        out.append("\n".join([lines[0], *with_junctions(lines[1:], ports), ".ends"]))
    return "* generated by tutla/netlist.py from the kit's cell netlists\n" + "\n\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/netlist"))
    parser.add_argument("--kit-only", action="store_true", help="write only the kit cells for bench drivers")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in [] if args.kit_only else args.cells:
        schematic = ROOT / "cells" / f"{name}.sch"
        try:
            with tempfile.TemporaryDirectory() as folder:
                text = run_xschem(schematic, Path(folder))
            (out / f"{name}.spice").write_text(subcircuit(text, name))
        except (NetlistError, OSError, subprocess.TimeoutExpired) as error:
            failed.append(str(error))
    (out / "kitcells.spice").write_text(kit_cells(KIT_CELLS))
    for message in failed:
        print("netlist:", message, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
