import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402


def bands(top=2.80e9, step=0.0115):
    return {code: top * (1 - step) ** code for code in range(16)}


def test_search_finds_the_band_nearest_the_target():
    table = bands()
    for target in (2.502e9, 2.56e9, 2.618e9, 2.70e9):
        code, _ = loop.search_band(table.__getitem__, target)
        assert code == min(table, key=lambda c: abs(table[c] - target))


def test_search_takes_the_lower_band_when_it_is_nearer():
    table = {code: 3.0e9 - code * 0.04e9 for code in range(16)}
    assert loop.search_band(table.__getitem__, 2.79e9)[0] == 5
    assert loop.search_band(table.__getitem__, 2.77e9)[0] == 6


def test_search_reaches_both_ends():
    table = bands()
    assert loop.search_band(table.__getitem__, 3.5e9)[0] == 0
    assert loop.search_band(table.__getitem__, 1.5e9)[0] == 15


def test_search_counts_few_bands():
    counted = []
    table = bands()

    def frequency_of(code):
        counted.append(code)
        return table[code]

    loop.search_band(frequency_of, 2.56e9)
    assert len(counted) <= 5
    assert len(set(counted)) == len(counted)


def test_preset_lands_on_the_target_either_side():
    vctrl, gain = loop.preset_vctrl(2.55e9, 2.57e9, 1.05, 2.56e9)
    assert gain == pytest.approx(100e6)
    assert vctrl == pytest.approx(0.95)
    vctrl, gain = loop.preset_vctrl(2.57e9, 2.55e9, 0.65, 2.56e9)
    assert vctrl == pytest.approx(0.75)


def test_preset_stays_in_the_control_window():
    assert loop.preset_vctrl(2.50e9, 2.52e9, 1.05, 2.60e9)[0] == loop.VCTRL_HIGH
    assert loop.preset_vctrl(2.62e9, 2.60e9, 0.65, 2.50e9)[0] == loop.VCTRL_LOW


def test_preset_refuses_a_falling_gain():
    with pytest.raises(MeasureError):
        loop.preset_vctrl(2.56e9, 2.55e9, 1.05, 2.57e9)


def test_band_bits_are_lsb_first():
    assert loop.band_bits(8) == [0, 0, 0, 1]
    assert loop.band_bits(5) == [1, 0, 1, 0]


def test_figures_are_read_by_name():
    text = "f_osc = 2.55e9\n  ref_delay = 1.5e-10\nnoise line\n"
    assert loop.figures(text) == {"f_osc": 2.55e9, "ref_delay": 1.5e-10}


def test_a_failing_simulation_raises(tmp_path):
    deck = tmp_path / "broken_deck.sp"
    deck.write_text((Path(__file__).resolve().parent / "cases" / "broken_deck.sp").read_text())
    with pytest.raises(loop.SimulationError):
        loop.run_ngspice(deck, tmp_path / "broken_deck.log")


def test_the_bench_refuses_to_run_without_signoff_or_a_corner(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        loop.main([])


def test_fallback_swaps_in_the_fitted_oscillator(tmp_path):
    cells = tmp_path / "cells.in"
    cells.write_text(".subckt vco a b\n.ends vco\n")
    setup = loop.Setup("header.spice", cells, tmp_path, 1.8, 1.5, 80e6, [], True)
    setup.fit = (2.55e9, 1.2e8)
    includes = setup.includes()
    top = (tmp_path / "top.spice").read_text()
    assert ".subckt pll_osc" not in top
    assert "pll_osc fband=2.550000e+09 kvco=1.200000e+08" in top
    assert str(loop.BEHAVIOURAL_OSC) in includes
    assert setup.kick("xpll.xosc") == ""


def test_transistor_run_keeps_the_oscillator(tmp_path):
    cells = tmp_path / "cells.in"
    cells.write_text(".subckt vco a b\n.ends vco\n")
    setup = loop.Setup("header.spice", cells, tmp_path, 1.8, 1.5, 80e6, [], False)
    includes = setup.includes()
    assert ".subckt pll_osc" in (tmp_path / "top.spice").read_text()
    assert str(loop.BEHAVIOURAL_OSC) not in includes
    assert "tankp" in setup.kick("xpll.xosc")
