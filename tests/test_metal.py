# ---------------------------------------------------------------------------
# test_metal.py   metal resistance of the drawn nFET switch
# ---------------------------------------------------------------------------

import pytest

from kaiboost import metal
from kaiboost.metal import LayoutError


def test_a_line_fed_evenly_into_one_end_reads_a_third():
    assert metal.ladder(10.0, 0.5, (0.0, 10.0), [(0.0, 1e9)]) == pytest.approx(5.0 / 3, rel=0.01)


def test_a_line_fed_at_its_far_end_reads_its_whole_length():
    assert metal.ladder(10.0, 0.5, (9.9, 10.0), [(0.0, 1e9)]) == pytest.approx(5.0, rel=0.01)


def test_sections_weight_by_the_square_of_their_share():
    assert metal.sections(2.0, [1.0, 1.0], [1.0, 0.5]) == pytest.approx(2.5)
    assert metal.sections(2.0, [1.0, 1.0], [0.5, 1.0]) == pytest.approx(2.5)
    assert metal.sections(2.0, [1.0, 3.0], [0.5, 1.0]) == pytest.approx(6.5)


def test_cuts_follow_size_and_space():
    assert metal.cuts(0.19, metal.VIA) == 1
    assert metal.cuts(0.59, metal.VIA) == 1
    assert metal.cuts(0.60, metal.VIA) == 2
    assert metal.cuts(4.86, metal.CONT) == 14


def test_the_switch_reads_its_own_layout_script():
    layout = metal.dimensions(metal.SCRIPT.read_text())
    assert layout["fingers"] == 54
    lx, vss = metal.switch(layout, metal.KIT["typical"])
    assert 0.01 < sum(lx.values()) < 0.1
    assert 0.01 < sum(vss.values()) < 0.1
    high_lx, _ = metal.switch(layout, metal.KIT["high"])
    assert sum(high_lx.values()) > sum(lx.values())


def test_a_script_without_the_dimensions_fails():
    with pytest.raises(LayoutError):
        metal.dimensions("set fingers 54\n")
