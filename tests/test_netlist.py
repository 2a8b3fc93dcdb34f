import re
import shutil
from pathlib import Path

import pytest

from tutla import netlist, stimulus
from tutla.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
KEYS = ("asej", "adej", "psej", "pdej")


# junction geometry: 27 nm fins, 54 nm gates, 20 nm gate, three fins a finger

def test_one_fin_gives_one_fin_by_one_gap():
    found = netlist.junctions(1, 20e-9)
    assert found["asej"] == pytest.approx(27e-9 * 34e-9)
    assert found["adej"] == pytest.approx(27e-9 * 34e-9)
    assert found["psej"] == pytest.approx(2 * 34e-9 + 27e-9)
    assert found["pdej"] == pytest.approx(2 * 34e-9 + 27e-9)


def test_two_fingers_put_the_drain_inside():
    found = netlist.junctions(6, 20e-9)
    assert found["asej"] == pytest.approx(2 * 81e-9 * 34e-9)
    assert found["adej"] == pytest.approx(81e-9 * 34e-9)
    assert found["psej"] == pytest.approx(2 * 2 * 34e-9 + 2 * 81e-9)
    assert found["pdej"] == pytest.approx(2 * 34e-9)


def test_a_wide_device_grows_with_its_fins():
    small, large = netlist.junctions(96, 20e-9), netlist.junctions(192, 20e-9)
    assert large["asej"] + large["adej"] == pytest.approx(2 * (small["asej"] + small["adej"]), rel=0.02)


def test_shared_diffusion_is_halved_on_its_own_side():
    alone = netlist.junctions(1, 20e-9)
    found = netlist.junctions(1, 20e-9, drain_shared=True)
    assert found["adej"] == pytest.approx(alone["adej"] / 2)
    assert found["pdej"] == pytest.approx(alone["pdej"] / 2)
    assert found["asej"] == pytest.approx(alone["asej"])


@pytest.mark.parametrize("nfin, length", [(0, 20e-9), (1, 60e-9)])
def test_impossible_geometry_fails(nfin, length):
    with pytest.raises(NetlistError):
        netlist.junctions(nfin, length)


def values(line):
    return {key: float(value) for key, value in re.findall(r"\b(asej|adej|psej|pdej)=(\S+)", line)}


STACK = [".subckt stack a b y vdd vss",
         "Ntop y a mid vss nmos_rvt l=20n nfin=1",
         "Nbottom mid b vss vss nmos_rvt l=20n nfin=1",
         ".ends stack"]


def test_series_stack_shares_its_middle_net():
    top, bottom = (values(line) for line in netlist.with_junctions(STACK, ["a", "b", "y", "vdd", "vss"])[1:3])
    assert top["asej"] == pytest.approx(bottom["adej"]) == pytest.approx(27e-9 * 34e-9 / 2)
    assert top["adej"] == pytest.approx(27e-9 * 34e-9)
    assert bottom["asej"] == pytest.approx(27e-9 * 34e-9)


@pytest.mark.parametrize("change", ["gate", "port", "element"])
def test_a_middle_net_with_anything_else_is_not_shared(change):
    lines, ports = list(STACK), ["a", "b", "y", "vdd", "vss"]
    if change == "gate":
        lines.insert(3, "Nother y mid vss vss nmos_rvt l=20n nfin=1")
    elif change == "port":
        ports.append("mid")
    else:
        lines.insert(3, "Cload mid vss {1f *cscale}")
    top = values(netlist.with_junctions(lines, ports)[1])
    assert top["asej"] == pytest.approx(27e-9 * 34e-9)


@pytest.mark.parametrize("line", ["Nbad y a vss vss nmos_rvt l=20n",
                                  "Nbad y a vss vss nmos_rvt l=20n nfin=1 asej=1e-15",
                                  "Nbad y a vss nmos_rvt"])
def test_garbled_device_lines_fail(line):
    with pytest.raises(NetlistError):
        netlist.with_junctions([".subckt bad a y vss", line, ".ends bad"], ["a", "y", "vss"])


# every device of every netlist

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("netlist")
    assert netlist.main(["--out", str(folder)]) == 0
    return {path.stem: path.read_text() for path in folder.glob("*.spice")}


def test_every_device_line_carries_its_junctions(netlists):
    assert sorted(netlists) == sorted(netlist.CELLS + ["kitcells"])
    devices = 0
    for name, text in netlists.items():
        for line in text.splitlines():
            if line.startswith(("N", "M")):
                found = values(line)
                assert sorted(found) == sorted(KEYS), f"{name}: {line}"
                assert all(value > 0 for value in found.values()), f"{name}: {line}"
                devices += 1
    assert devices > 400


def test_a_known_segment_device_has_the_known_area(netlists):
    line = next(line for line in netlists["segment"].splitlines() if line.startswith("Ntrim_n_p2 "))
    assert "nfin=4" in line
    found = values(line)
    # two fingers of two fins: both ends are source, the drain is the inner region
    assert found["asej"] == pytest.approx(2 * 54e-9 * 34e-9, rel=1e-3)
    assert found["adej"] == pytest.approx(54e-9 * 34e-9, rel=1e-3)


# wire load of the long nets of tutla_tx

def wire_load(name, cwire):
    text = (ROOT / "spice/tutla_tx.sp").read_text()
    match = re.search(rf"(?im)^cwire_{name}\s+{name}\s+0\s+\{{(?:(\d+(?:\.\d+)?)\*)?cwire\*cscale\}}\s*$", text)
    assert match, f"no scaled wire load on {name}"
    return float(match[1] or 1) * cwire


@pytest.mark.parametrize("name", ["main", "post"])
def test_main_and_post_carry_their_run_and_scale_with_cwire(name):
    assert wire_load(name, 0.15e-15) == pytest.approx(14.4e-15)
    assert wire_load(name, 0.3e-15) == pytest.approx(2 * wire_load(name, 0.15e-15))


def test_a_local_net_keeps_one_wire_load():
    assert wire_load("ref", 0.15e-15) == pytest.approx(0.15e-15)


# the control pins of tutla_tx

def test_stimulus_ports_follow_the_subcircuit():
    text = (ROOT / "spice/tutla_tx.sp").read_text()
    head = re.search(r"(?ims)^\.subckt\s+tutla_tx\s*\n((?:\+[^\n]*\n)+)", text)
    ports = " ".join(line.lstrip("+") for line in head[1].splitlines()).split()
    assert ports == stimulus.TX_PORTS
    assert stimulus.CONTROLS.index("det_high") == stimulus.CONTROLS.index("det_track") + 1
