# ---------------------------------------------------------------------------
# test_measure.py   known answers of the converter figures
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from kaiboost import measure
from kaiboost.measure import MeasureError


# ---------------------------------------------------------------------------
# Integrals and crossings
# ---------------------------------------------------------------------------

def test_integral_of_a_ramp_between_samples():
    time = np.linspace(0, 1, 11)
    assert measure.integral(time, 2 * time, 0.05, 0.75) == pytest.approx(0.75 ** 2 - 0.05 ** 2)


def test_integral_keeps_its_sign():
    time = np.linspace(0, 1, 5)
    assert measure.integral(time, -3 * np.ones(5), 0, 1) == pytest.approx(-3)


def test_integral_outside_the_run_fails():
    with pytest.raises(MeasureError):
        measure.integral([0, 1], [1, 1], 0.5, 1.5)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.integral([0, 1, 2], [1, float("nan"), 1], 0, 2)
    with pytest.raises(MeasureError):
        measure.integral([0, 2, 1], [1, 1, 1], 0, 1)
    with pytest.raises(MeasureError):
        measure.integral([0, 1, 2], [1, 1], 0, 1)


def test_crossings_by_direction():
    time = np.array([0.0, 1, 2, 3, 4])
    value = np.array([0.0, 1, 0, 1, 0])
    assert measure.crossings(time, value, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, value, 0.5, rising=False) == pytest.approx([1.5, 3.5])


# ---------------------------------------------------------------------------
# Energy accounting
# ---------------------------------------------------------------------------

def test_efficiency_charges_the_logic():
    assert measure.efficiency_pct(80e-12, 0, 100e-12) == pytest.approx(80)
    assert measure.efficiency_pct(80e-12, 5e-12, 100e-12) == pytest.approx(75)


def test_efficiency_without_source_energy_fails():
    with pytest.raises(MeasureError):
        measure.efficiency_pct(1e-12, 0, 0)


def test_net_charge_subtracts_the_logic_charge():
    # 8 cycles, 80 pC stored, 0.3 uW of logic for 400 us at 1.2 V is 100 pC
    assert measure.net_charge_pc(80e-12, 0, 1.2, 8) == pytest.approx(10)
    assert measure.net_charge_pc(80e-12, 0.3e-6 * 400e-6, 1.2, 8) == pytest.approx(-2.5)


# ---------------------------------------------------------------------------
# Residual current
# ---------------------------------------------------------------------------

def _cycles(residual_signs):
    """Triangular inductor pulses of 10 mA peak with the pFET gate around them."""
    time = np.linspace(0, len(residual_signs) * 10, len(residual_signs) * 1000 + 1)
    current = np.zeros_like(time)
    gate = np.ones_like(time) * 1.2
    for cycle, residual in enumerate(residual_signs):
        start = cycle * 10
        rise = (time >= start + 1) & (time < start + 3)
        current[rise] = 5e-3 * (time[rise] - start - 1)
        fall = (time >= start + 3) & (time < start + 5)
        current[fall] = 10e-3 - (10e-3 - residual) * (time[fall] - start - 3) / 2
        current[(time >= start + 5) & (time < start + 6)] = residual
        gate[(time >= start + 3) & (time < start + 5)] = 0.0
    return time, current, gate, [cycle * 10 for cycle in range(len(residual_signs))]


def test_residual_reads_current_at_turn_off():
    time, current, gate, starts = _cycles([1e-3, -0.5e-3])
    shares = measure.residuals_pct(time, current, gate, 1.2, starts)
    assert shares == pytest.approx([10, 5], abs=0.5)


def test_residual_of_a_late_turn_off_counts_as_its_magnitude():
    time, current, gate, starts = _cycles([-2e-3])
    assert measure.residuals_pct(time, current, gate, 1.2, starts)[0] == pytest.approx(20, abs=0.5)


def test_residual_without_pfet_pulse_fails():
    time, current, gate, starts = _cycles([1e-3, 1e-3])
    gate[time > 10] = 1.2
    with pytest.raises(MeasureError):
        measure.residuals_pct(time, current, gate, 1.2, starts)


# ---------------------------------------------------------------------------
# Code search
# ---------------------------------------------------------------------------

def test_codes_are_read_lsb_first():
    time = np.array([0.0, 1.0])
    high, low = np.ones(2) * 1.2, np.zeros(2)
    assert measure.codes(time, [high, low, low, low, high], 1.2, [0.5]) == [17]


def test_settle_and_dither_of_a_search():
    words = [16, 17, 18, 19, 20, 21, 20, 21, 20, 21, 20, 21, 20, 21]
    assert measure.settle_cycles(words, 8) == 4
    assert measure.dither_lsb(words, 8) == 1


def test_a_search_that_never_settles():
    words = [16, 18, 16, 18, 16, 18, 16, 18, 16, 18]
    assert measure.settle_cycles(words, 8) == len(words)
    assert measure.dither_lsb(words, 8) == 2


def test_dither_picks_the_widest_span_in_either_order():
    assert measure.dither_lsb([3, 3, 3, 5, 3, 3, 3, 3], 8) == 2
    assert measure.dither_lsb([5, 5, 5, 3, 5, 5, 5, 5], 8) == 2


def test_too_few_codes_fail():
    with pytest.raises(MeasureError):
        measure.dither_lsb([1, 2], 8)
    with pytest.raises(MeasureError):
        measure.settle_cycles([], 8)


# ---------------------------------------------------------------------------
# Node X stress
# ---------------------------------------------------------------------------

def test_time_above_a_level():
    time = np.array([0.0, 1, 2, 3, 4, 5, 6])
    value = np.array([0.0, 2, 2, 0, 0, 2, 0])
    assert measure.time_above(time, value, 1.0, 0, 6) == pytest.approx(2.0 + 1.0)


def test_time_above_counts_a_window_that_starts_high():
    time = np.array([0.0, 1, 2, 3])
    value = np.array([2.0, 2, 0, 0])
    assert measure.time_above(time, value, 1.0, 0.5, 3) == pytest.approx(1.0)
