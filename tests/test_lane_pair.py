from pathlib import Path

import numpy as np
import pytest

from tutla import lane, lane_pair, spice

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "spice/tutla_tx.sp").read_text()
CELLS = """.subckt segment main post sel en trim0 trim1 trim2 trim3 trim4 trim5 trim6 padp padn vdd vss
Nup out main vdd vdd pmos_slvt l=20n nfin=128
Rpad out padp {420 *rscale}
Cwire_out out 0 {cwire*cscale}
.ends segment
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("xseg")]


@pytest.mark.parametrize("k", [1, 5, 8])
def test_the_sixteen_segments_become_two_scaled_instances(k):
    text = lane.paired_top(CELLS, TOP, k)
    found = instances(text)
    assert [words[0] for words in found] == ["xseg_main", "xseg_post"]
    assert found[0][3] == "post_sel15" and found[0][-1] == f"segment_main{16 - k}"
    assert found[1][3] == "post_sel0" and found[1][-1] == f"segment_post{k}"
    assert f".subckt segment_main{16 - k} " in text and f"Nup out main vdd vdd pmos_slvt l=20n nfin=128 m={16 - k}" in text
    assert f"{{(420 *rscale)/{k}}}" in text
    assert ".subckt tutla_tx_paired " in text and "xrefdiv" in text and "xreplica" in text


def test_no_post_instance_without_de_emphasis():
    found = instances(lane.paired_top(CELLS, TOP, 0))
    assert [words[-1] for words in found] == ["segment_main16"]


@pytest.mark.parametrize("top", [TOP.replace("xseg15 ", "* xseg15 "), TOP.replace("padp padn vdd vss segment\nxseg1 ", "padp padn vdd vss other\nxseg1 ")])
def test_a_top_without_its_sixteen_segments_fails(top):
    with pytest.raises(spice.SpiceError):
        lane.paired_top(CELLS, top, 5)


def test_a_code_outside_the_register_fails():
    with pytest.raises(spice.SpiceError):
        lane.paired_top(CELLS, TOP, 9)


def test_the_paired_select_pins_take_ties_of_their_copies():
    streams = type("Streams", (), {"ser_main": [0], "ser_post": [0], "main_bits": [], "post_bits": []})
    deck = lane.lane_deck(streams, 0.7, 0, 5, 1e-9, 250e-12, paired=True)
    assert "r_post_sel0 post_sel0_src post_sel0 400" in deck
    assert "r_post_sel15 post_sel15_src post_sel15 181.818" in deck
    assert "r_post_sel7 post_sel7_src post_sel7 2000" in deck
    assert ".include paired.spice" in deck and "tutla_tx_paired" in deck


def test_difference_is_the_largest_gap_on_the_first_time_points():
    times = np.linspace(0, 1e-9, 11)
    first = (times, np.zeros(11))
    second = (times[::2], np.where(times[::2] > 0.45e-9, 2e-3, 0.0))
    assert lane_pair.difference(first, second) == pytest.approx(2e-3)
    assert lane_pair.difference(second, first) == pytest.approx(2e-3)
    shifted = (times + 0.05e-9, times * 1e6)
    assert lane_pair.difference((times, times * 1e6), shifted) == pytest.approx(0.05e-3)
