# ---------------------------------------------------------------------------
# test_boost.py   accounting of the whole-converter bench
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from kaiboost import boost
from kaiboost.measure import MeasureError

CYCLES = 16
VDD = 1.2


def _run():
    return boost.Run(voc=0.2, cycles=CYCLES, vdd=VDD, folder=Path("."), header=Path("h"), netlist=Path("n"))


def _waves(residual=0.4e-3, store_current=10e-6, stop=None):
    stop = stop or boost.FIRST_EDGE + CYCLES * boost.PERIOD + 2e-6
    time = np.arange(0, stop, 10e-9)
    phase = (time - boost.FIRST_EDGE) % boost.PERIOD
    active = time >= boost.FIRST_EDGE
    current = np.where(active & (phase < 1e-6), 10e-3 * phase / 1e-6, 0.0)
    falling = active & (phase >= 1e-6) & (phase < 1.2e-6)
    current[falling] = 10e-3 - (10e-3 - residual) * (phase[falling] - 1e-6) / 0.2e-6
    current[active & (phase >= 1.2e-6) & (phase < 1.3e-6)] = residual
    gate = np.where(falling, 0.0, VDD)
    high, low = np.full_like(time, VDD), np.zeros_like(time)
    return {
        "time": time,
        "v(store)": np.full_like(time, VDD),
        "i(vstore)": np.full_like(time, store_current),
        "v(gen)": np.full_like(time, 0.1),
        "i(vsource)": np.full_like(time, 0.3e-3),
        "i(vctrl)": np.full_like(time, 0.5e-6),
        "i(vind)": current,
        "v(xdut.gp)": gate,
        "v(lx)": np.where(falling, 1.3, 0.1),
        "v(code0)": low, "v(code1)": low, "v(code2)": low, "v(code3)": low, "v(code4)": high,
    }


def test_energy_accounting_charges_the_logic():
    words, result = boost.figures(_run(), _waves(), 120e3, logic_uw=1.2)
    assert result["p_source_uw"] == pytest.approx(30, rel=1e-3)
    assert result["p_store_uw"] == pytest.approx(24 - 1.2, rel=1e-3)
    assert result["efficiency_pct"] == pytest.approx(76, rel=1e-3)
    assert result["control_uw"] == pytest.approx(0.6 + 1.2, rel=1e-3)
    # 20 uA for 50 us is 1000 pC a cycle, less 1.2 uW for 50 us at 1.2 V
    assert result["net_charge_pc"] == pytest.approx(1000 - 50, rel=1e-3)
    assert words == [16] * CYCLES


def test_discharging_storage_gives_negative_charge():
    _, result = boost.figures(_run(), _waves(store_current=-30e-6), 120e3, logic_uw=0)
    assert result["net_charge_pc"] == pytest.approx(-1000, rel=1e-3)
    assert result["efficiency_pct"] < 0


def test_residual_and_stress_figures():
    _, result = boost.figures(_run(), _waves(residual=-0.4e-3), 120e3, logic_uw=0)
    assert result["residual_pct"] == pytest.approx(4, abs=0.1)
    assert result["residual_before_pct"] == pytest.approx(4, abs=0.1)
    assert result["lx_max_v"] == pytest.approx(1.3)
    assert result["lx_above_ns"] == pytest.approx(0, abs=1e-6)
    assert result["settle_cycles"] == 0
    assert result["dither_lsb"] == 0


def test_a_run_cut_short_fails():
    with pytest.raises(MeasureError):
        boost.figures(_run(), _waves(stop=boost.FIRST_EDGE + 10 * boost.PERIOD), 120e3, logic_uw=0)


def test_load_by_input():
    assert boost.load_ohm(0.2, 1.2) == pytest.approx(1.44 / (0.7 * 20e-6))
    assert boost.load_ohm(0.1, 1.2) == pytest.approx(4 * boost.load_ohm(0.2, 1.2))
    assert boost.load_ohm(0.06, 1.2) is None


def test_run_ends_where_its_last_window_ends():
    text, _ = boost.deck(_run())
    tran = next(line for line in text.splitlines() if line.startswith(".tran"))
    stop = float(tran.split()[2])
    assert stop == pytest.approx(boost.FIRST_EDGE + CYCLES * boost.PERIOD, rel=1e-9)
    grid = text[text.index("Vgrid"):text.index("Rgrid")].replace("\n+", " ")
    instants = [float(word) for word in grid.split("PWL(")[1].rstrip(") \n").split()[::2]]
    assert max(instants) < stop


def test_load_by_corner_holds_the_stored_power():
    stored = 0.81 * 20e-6
    assert boost.load_ohm(0.2, 1.32, "fast_hot") == pytest.approx(1.32 ** 2 / stored)
    assert boost.load_ohm(0.2, 1.2, "typical") < boost.load_ohm(0.2, 1.2)
    assert boost.load_ohm(0.1, 1.2, "typical") == pytest.approx(boost.load_ohm(0.1, 1.2))


def _fake_spice(outcomes, decks):
    def run(folder, name, text):
        decks.append(text)
        outcome = outcomes.pop(0)
        if outcome is None:
            raise boost.LostStep("lost", 2.0)
        return outcome, 3.0
    return run


def test_logic_run_moves_to_the_next_settings_after_a_lost_step(monkeypatch):
    decks = []
    monkeypatch.setattr(boost, "_spice", _fake_spice([None, "logic_uw = 0.25\n"], decks))
    assert boost.logic_power_uw(_run()) == (0.25, 5.0)
    assert boost.LOGIC_OPTIONS[1] in decks[1].splitlines()[2]


def test_logic_run_fails_when_every_setting_loses_the_step(monkeypatch):
    monkeypatch.setattr(boost, "_spice", _fake_spice([None] * len(boost.LOGIC_OPTIONS), []))
    with pytest.raises(RuntimeError):
        boost.logic_power_uw(_run())


def test_logic_run_without_a_figure_fails(monkeypatch):
    monkeypatch.setattr(boost, "_spice", _fake_spice(["logic_uw = garbled\n"], []))
    with pytest.raises(RuntimeError):
        boost.logic_power_uw(_run())


def test_second_converter_attempt_adds_its_settings():
    plain, _ = boost.deck(_run())
    second, _ = boost.deck(_run(), boost.CONVERTER_OPTIONS[1])
    assert boost.CONVERTER_OPTIONS[1] not in plain
    assert f"{boost.TOLERANCES} {boost.CONVERTER_OPTIONS[1]}" in second.splitlines()
