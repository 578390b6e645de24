# ---------------------------------------------------------------------------
# test_sizing.py   known answers of the switch sizing tool
# ---------------------------------------------------------------------------

import math

import pytest

from kaiboost import sizing
from kaiboost.sizing import (CORNERS, DeviceFigures, LossCoefficients,
                             MeasureError)

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------


def test_operating_point_at_200_mv():
    point = sizing.operating_point(0.2, 1.2)

    # tauN^2 = 2 L T / (Rs Vout / (Vout - Vin)) = 1.8333e-12 s^2
    assert point.vin == pytest.approx(0.1)
    assert point.tau_n == pytest.approx(1.35401e-6, rel=1e-4)
    assert point.tau_p == pytest.approx(123.092e-9, rel=1e-4)
    assert point.ipeak == pytest.approx(13.5401e-3, rel=1e-4)


def test_operating_point_matches_source():
    point = sizing.operating_point(0.1, 1.08)
    period = 1 / point.frequency
    r_in = 2 * sizing.INDUCTANCE * period / (point.tau_n * (point.tau_n + point.tau_p))
    assert r_in == pytest.approx(500.0, rel=1e-9)


# ---------------------------------------------------------------------------
# Loss terms and the optimum
# ---------------------------------------------------------------------------

# ipeak 30 mA, 1 mohm m, 1 us, 10 kHz: k1 = 9e-4 / 3 * 1e-3 * 1e-6 * 1e4
# 2 fC/um at 1 V, 1 fF/um at 1 V, 10 kHz: k2 = 2e-5 + 0.5e-5
# 10 pA/um at 0.5 V: k3 = 5e-6
FIGURES = DeviceFigures(r_on=1e-3, q_gate=2e-9, c_drain=1e-9, i_off=1e-5)
POINT = sizing.OperatingPoint(vin=0.1, vout=1.0, tau_n=1e-6, tau_p=0.1e-6,
                              ipeak=0.03, frequency=1e4)


def test_coefficients_by_hand():
    k = sizing.coefficients(FIGURES, 1e-6, 0.5, POINT, vdd=1.0)
    assert k.k1 == pytest.approx(3e-9, rel=1e-9)
    assert k.k2 == pytest.approx(2.5e-5, rel=1e-9)
    assert k.k3 == pytest.approx(5e-6, rel=1e-9)


def test_optimal_width_by_hand():
    k = sizing.coefficients(FIGURES, 1e-6, 0.5, POINT, vdd=1.0)
    assert sizing.optimal_width(k) == pytest.approx(10e-3, rel=1e-9)


def test_leakage_moves_optimum_down():
    without = LossCoefficients(3e-9, 2.5e-5, 0.0)
    with_leak = LossCoefficients(3e-9, 2.5e-5, 5e-6)
    assert sizing.optimal_width(without) == pytest.approx(10.954e-3, rel=1e-4)
    assert sizing.optimal_width(with_leak) < sizing.optimal_width(without)


def test_optimum_is_the_minimum():
    k = LossCoefficients(3e-9, 2.5e-5, 5e-6)
    best = sizing.optimal_width(k)
    assert sizing.total_loss(k, best) == pytest.approx(2 * math.sqrt(3e-9 * 3e-5))
    assert sizing.total_loss(k, best) < sizing.total_loss(k, 0.7 * best)
    assert sizing.total_loss(k, best) < sizing.total_loss(k, 1.4 * best)


def test_conduction_falls_and_gate_rises_with_width():
    narrow, wide = 1e-3, 2e-3
    assert sizing.conduction_loss(0.03, 1e-3, wide, 1e-6, 1e4) == pytest.approx(
        0.5 * sizing.conduction_loss(0.03, 1e-3, narrow, 1e-6, 1e4))
    assert sizing.gate_loss(2e-9, wide, 1.0, 1e4) == pytest.approx(
        2 * sizing.gate_loss(2e-9, narrow, 1.0, 1e4))
    assert sizing.node_loss(1e-9, 1e-3, 1.2, 2e4) == pytest.approx(0.5 * 1e-12 * 1.44 * 2e4)
    assert sizing.leakage_loss(1e-3, 0.5e-3, 1.27) == pytest.approx(0.635e-6)


def test_leakage_width_limit():
    # 1 nA/um at 1.27 V within 0.8 uW: 0.63 mm
    assert sizing.leakage_width_limit(1e-3, 1.27, 0.8e-6) == pytest.approx(0.62992e-3, rel=1e-4)


def test_bounded_width_takes_the_smaller():
    k = LossCoefficients(3e-9, 2.5e-5, 5e-6)
    assert sizing.bounded_width(k, 4e-3) == pytest.approx(4e-3)
    assert sizing.bounded_width(k, 40e-3) == pytest.approx(10e-3)


def test_array_fingers_even_and_nearest():
    assert sizing.array_fingers(4.257e-3) == 54
    assert sizing.array_fingers(1.811e-3) == 22
    assert sizing.array_fingers(1e-6) == 2


def test_taper_by_hand():
    stages, ratio = sizing.taper(1e-12, 1e-15, 4)
    assert stages == pytest.approx(math.log(1000))
    assert ratio == pytest.approx(1000 ** 0.25)


# ---------------------------------------------------------------------------
# pFET length choice
# ---------------------------------------------------------------------------


def fake_measure(kind, length, corner):
    """Longer pFETs: more resistance and gate charge, far less leakage."""
    scale = length / 0.13e-6
    hot = 100.0 if corner.name == "fast_hot" else 1.0
    if kind == "n":
        return DeviceFigures(650e-6, 2e-9, 0.6e-9, 1e-5 * hot)
    return DeviceFigures(2000e-6 * scale, 2e-9 * scale, 0.5e-9, 3e-5 * hot / scale ** 4)


def test_pfet_choice_respects_leakage_bound():
    corner = CORNERS["typical"]
    point = sizing.operating_point(0.2, corner.vdd)
    candidates, choice = sizing.size_pfet(corner, point, measure=fake_measure)

    assert len(candidates) == len(sizing.PFET_LENGTHS)
    for candidate in candidates:
        assert candidate.width <= candidate.limit * (1 + 1e-12)
    assert choice.loss == min(c.loss for c in candidates)

    # the shortest length is held far below its optimum by the bound
    shortest = candidates[0]
    assert shortest.width == pytest.approx(shortest.limit)
    assert shortest.width < shortest.optimum
    assert choice.length > shortest.length


def test_nfet_width_is_optimum_when_bound_is_loose():
    corner = CORNERS["typical"]
    point = sizing.operating_point(0.2, corner.vdd)
    choice = sizing.size_nfet(corner, point, measure=fake_measure)
    assert choice.width == pytest.approx(choice.optimum)
    assert choice.width < choice.limit


# ---------------------------------------------------------------------------
# ngspice output parsing
# ---------------------------------------------------------------------------

GOOD = """
No. of Data Rows : 612
i_on                =  -3.08e-03
i_on = -3.080000e-03
q_gate = -8.29e-14
q_drain = -2.3e-14
i_off = -4.4e-10
"""


def test_parse_good_output():
    values = sizing.parse_measures(GOOD)
    assert values["i_on"] == pytest.approx(-3.08e-3)
    assert values["i_off"] == pytest.approx(-4.4e-10)


def test_parse_missing_measure_raises():
    text = GOOD.replace("q_drain = -2.3e-14\n", "")
    with pytest.raises(MeasureError, match="q_drain"):
        sizing.parse_measures(text)


def test_parse_failed_measure_raises():
    text = GOOD + " meas tran q_gate integ i(vgq) from=5n to=55n failed!\n"
    with pytest.raises(MeasureError, match="failed"):
        sizing.parse_measures(text)


def test_parse_garbled_measure_raises():
    with pytest.raises(MeasureError, match="garbled"):
        sizing.parse_measures(GOOD.replace("q_gate = -8.29e-14", "q_gate = -8.2.9e-14"))
    with pytest.raises(MeasureError, match="not finite"):
        sizing.parse_measures(GOOD.replace("i_off = -4.4e-10", "i_off = nan"))


def test_figures_from_measures():
    values = {"i_on": -5e-3, "q_gate": -80e-15, "q_drain": -24e-15, "i_off": -4e-10}
    figures = sizing.figures_from_measures(values, 40e-6, 0.05, 1.2)
    assert figures.r_on == pytest.approx(10.0 * 40e-6)
    assert figures.q_gate == pytest.approx(2e-9)
    assert figures.c_drain == pytest.approx(0.5e-9)
    assert figures.i_off == pytest.approx(1e-5)


# ---------------------------------------------------------------------------
# Real device, typical corner
# ---------------------------------------------------------------------------


def test_nfet_and_pfet_measured_at_typical():
    corner = CORNERS["typical"]
    nfet = sizing.measure_device("n", 0.13e-6, corner)
    pfet = sizing.measure_device("p", 0.13e-6, corner)

    # ohm um in the linear region at VGS = 1.2 V, fC/um and fF/um
    assert 300 < nfet.r_on * 1e6 < 1500
    assert 2 < pfet.r_on / nfet.r_on < 5
    assert 1 < nfet.q_gate * 1e9 < 4
    assert 0.2 < nfet.c_drain * 1e9 < 1.5
    assert 0 < nfet.i_off * 1e6 < 1000
