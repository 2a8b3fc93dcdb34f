"""Netlist text for the block benches: a leaf cell as m copies in one, and the data path of the analog top."""

import re

from .parameters import ModelError

DATA_PATH_CELLS = ("clkbuf", "mux2", "mux4")
ELEMENT = re.compile(r"^(\S+\s+\S+\s+\S+\s+)(\{[^{}]*\}|[^\s{}]+)(.*)$")


def joined(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, name):
    """The lines of one subcircuit, .subckt to .ends."""
    lines = joined(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        raise ModelError(f"{'no' if not starts else 'more than one'} subcircuit {name} in the netlist")
    for index in range(starts[0], len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return lines[starts[0]:index + 1]
    raise ModelError(f"subcircuit {name} has no .ends")


def scaled(text, name, copies, new_name):
    """Subcircuit `name` as `copies` copies in parallel: m on every device line, resistors divided and capacitors
    multiplied. Exact while the copies share every input, as the segments of one data state do."""
    if not isinstance(copies, int) or copies < 1:
        raise ModelError(f"cannot scale {name} to {copies!r} copies")
    lines = subcircuit(text, name)
    found = [re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new_name}", lines[0], flags=re.I)]
    for line in lines[1:-1]:
        words = line.split()
        if not words or line.startswith("*"):
            found.append(line)
            continue
        kind = words[0][0].lower()
        if kind in "nm":
            if any(word.lower().startswith("m=") for word in words):
                raise ModelError(f"device line already carries m: {line}")
            found.append(f"{line} m={copies}")
        elif kind in "rc":
            match = ELEMENT.match(line)
            if not match:
                raise ModelError(f"element line without a value: {line}")
            head, value, rest = match.groups()
            expression = value[1:-1] if value.startswith("{") else value
            operator = "/" if kind == "r" else "*"
            found.append(f"{head}{{({expression.strip()}){operator}{copies}}}{rest}")
        else:
            raise ModelError(f"{name} holds an element that cannot be scaled: {line}")
    found.append(lines[-1])
    return "\n".join(found) + "\n"


def data_path(top_text, top="tutla_tx"):
    """Clock buffers, 2:1 and 4:1 instances of the analog top and the wire loads on their nets, at top level.

    The instances keep their names with a prefix and their nets as written, so the bench drives the top's own port
    names and reads its internal nets (main, post) directly.
    """
    lines = subcircuit(top_text, top)
    instances = [line for line in lines if line.lower().startswith("x") and line.split()[-1] in DATA_PATH_CELLS]
    if not instances:
        raise ModelError(f"no data path instances in {top}")
    nets = {net for line in instances for net in line.split()[1:-1]}
    loads = [line for line in lines if line.lower().startswith("c") and line.split()[1] in nets]
    return [f"xpath_{line[1:]}" for line in instances] + [f"cpath_{line[1:]}" for line in loads]
