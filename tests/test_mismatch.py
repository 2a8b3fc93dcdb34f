import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tutla import mismatch, spice
from tutla.mismatch import MismatchError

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


def test_draw_is_the_same_for_a_seed_and_differs_between_seeds_and_copies():
    first = mismatch.draw(3, "segment_s3_7", 50)
    assert np.array_equal(first, mismatch.draw(3, "segment_s3_7", 50))
    assert not np.allclose(first, mismatch.draw(4, "segment_s3_7", 50))
    assert not np.allclose(first, mismatch.draw(3, "segment_s3_8", 50))


def test_draw_has_the_stated_sigma():
    values = np.concatenate([mismatch.draw(seed, f"copy{index}", 100) for seed in mismatch.SEEDS for index in range(16)])
    assert len(values) == 25600
    assert abs(values.std() / mismatch.SIGMA_V - 1) < 0.02
    assert abs(values.mean()) < 3 * mismatch.SIGMA_V / np.sqrt(len(values))
    assert mismatch.SIGMA_V == 0.015 and mismatch.SEEDS == tuple(range(1, 17))


def test_copy_is_renamed_with_delvtrand_on_every_finfet_only():
    text, values = mismatch.copy(CELL, "cell", "cell_s2_0", 2)
    lines = text.splitlines()
    assert lines[0] == ".subckt cell_s2_0 a b vdd vss"
    assert set(values) == {"Nup", "Ndown"}
    assert lines[1] == f"Nup b a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={values['Nup']:.6e}"
    assert lines[2] == f"Ndown b a vss vss nmos_lvt l=20n nfin=1 asej=1e-15 delvtrand={values['Ndown']:.6e}"
    assert lines[3:6] == ["Rseries a x {420 *rscale}", "Cwire_x x 0 {cwire*cscale}", ".ends"]
    assert list(values.values()) == list(mismatch.draw(2, "cell_s2_0", 2))


def test_netlist_holds_every_copy_of_the_slice():
    plan = mismatch.slice_plan(5)
    names = [name for _, name in plan]
    assert names[:2] == ["segment_s5_0", "segment_s5_1"] and len(names) == 22
    assert {"replica_s5", "refdiv_s5", "chopper_s5", "ppdet_s5_a", "ppdet_s5_b", "strongarm_s5"} < set(names)
    text, values = mismatch.netlist(CELL, [("cell", "one"), ("cell", "two")], 5)
    assert text.count(".subckt one ") == 1 and text.count(".subckt two ") == 1
    assert values["one"]["Nup"] != values["two"]["Nup"]


@pytest.mark.parametrize("change", [
    ("Rseries", "Xsub a x other\nRseries"),
    ("Nup b a vdd vdd pmos_lvt", "Nup b a vdd pmos_lvt"),
    ("nfin=2", "nfin=2 delvtrand=0.01"),
    ("Rseries a x", "Rseries a"),
    ("Cwire_x x 0", "Vbias x 0"),
])
def test_a_line_it_cannot_copy_fails(change):
    with pytest.raises(MismatchError):
        mismatch.copy(CELL.replace(*change), "cell", "cell_s1_0", 1)


def test_bad_plans_and_inputs_fail():
    with pytest.raises(MismatchError):
        mismatch.copy(CELL, "missing", "missing_s1", 1)
    with pytest.raises(MismatchError):
        mismatch.copy(CELL, "cell", "bad name", 1)
    with pytest.raises(MismatchError):
        mismatch.netlist(CELL, [("cell", "one"), ("cell", "one")], 1)
    with pytest.raises(MismatchError):
        mismatch.draw(-1, "copy", 3)
    with pytest.raises(MismatchError):
        mismatch.draw(1, "copy", 3, sigma=15)
    with pytest.raises(MismatchError):
        mismatch.copy(CELL.replace(".ends\n.subckt other", ".subckt other"), "cell", "cell_s1", 1)


def test_every_leaf_of_the_slice_copies():
    netlist = Path(spice.NETLISTS)
    if not (netlist / "segment.spice").exists():
        pytest.fail("no leaf netlists in build/netlist: run make netlist")
    text, values = mismatch.netlist(spice.leaf_netlist(), mismatch.slice_plan(1), 1)
    assert len(values) == 22
    assert all(len(drawn) > 0 for drawn in values.values())
    assert sum(len(drawn) for drawn in values.values()) == sum(
        1 for line in text.splitlines() if line.startswith("N") and " delvtrand=" in line)


def test_delvtrand_lowers_the_threshold_by_its_value(tmp_path):
    """A copy's delvtrand of +30 mV gives the current of the plain device with 30 mV more gate drive."""
    text, values = mismatch.copy(".subckt one d g s\nN1 d g s s nmos_lvt l=20n nfin=4\n.ends\n", "one", "one_s1", 1)
    shifted = text.replace(f"delvtrand={values['N1']:.6e}", "delvtrand=3.000000e-02")
    deck = (spice.header("tt") + shifted + ".subckt plain d g s\nN1 d g s s nmos_lvt l=20n nfin=4\n.ends\n"
            "vd d 0 0.7\nvg g 0 0.35\nvg2 g2 0 0.38\nvs1 d s1 0\nvs2 d s2 0\nvs3 d s3 0\n"
            "x1 s1 g 0 one_s1\nx2 s2 g2 0 plain\nx3 s3 g 0 plain\n"
            ".control\nop\nlet shifted = i(vs1)\nlet driven = i(vs2)\nlet plain = i(vs3)\n"
            "print shifted driven plain\n.endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice.spiceinit()))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=environment, timeout=120)
    found = spice.values(done.stdout)
    shifted_current, driven, plain = found["shifted"], found["driven"], found["plain"]
    assert shifted_current > 1.25 * plain
    assert abs(shifted_current / driven - 1) < 0.03
