import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import regulator  # noqa: E402
import regulator_char  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice import Corner, SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "regulator"


def bench_corner(folder, vdd=1.8):
    return Corner("tt", folder / "corner.spice", folder / "cells.spice", folder, vdd, 1.5, 80e6, 27)


def sweep_case():
    data = measure.read_table(CASES / "supply_sweep.txt", ["v-sweep", "v(vreg)"])
    return data["v-sweep"], data["v(vreg)"]


# interpolation and line regulation

def test_value_between_two_points():
    assert regulator_char.value_at([1.0, 2.0], [10.0, 30.0], 1.25) == pytest.approx(15.0)


def test_value_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        regulator_char.value_at([1.0, 2.0], [10.0, 30.0], 2.5)


def test_a_repeated_point_fails():
    with pytest.raises(MeasureError):
        regulator_char.value_at([1.0, 1.0, 2.0], [10.0, 11.0, 30.0], 1.5)


@pytest.mark.parametrize("reverse", [False, True])
def test_line_regulation_of_the_case_sweep_in_either_order(reverse):
    supplies, outputs = sweep_case()
    if reverse:
        supplies, outputs = supplies[::-1], outputs[::-1]
    assert regulator_char.line_regulation(supplies, outputs, 1.71, 1.89) == pytest.approx(0.015, rel=1e-4)


def test_a_falling_line_reads_negative():
    assert regulator_char.line_regulation([1.7, 1.9], [1.502, 1.498], 1.7, 1.9) == pytest.approx(-0.02)


# dropout

@pytest.mark.parametrize("reverse", [False, True])
def test_dropout_of_the_case_sweep_in_either_order(reverse):
    supplies, outputs = sweep_case()
    if reverse:
        supplies, outputs = supplies[::-1], outputs[::-1]
    assert regulator_char.dropout(supplies, outputs, 1.5, 0.01) == pytest.approx(1.535, abs=1e-6)


def test_dropout_takes_the_first_exit_from_the_top():
    supplies = [1.9, 1.8, 1.7, 1.6, 1.5]
    outputs = [1.5, 1.5, 1.45, 1.5, 1.45]
    assert regulator_char.dropout(supplies, outputs, 1.5, 0.01) == pytest.approx(1.77)


def test_an_output_that_rises_out_of_the_band_counts():
    assert regulator_char.dropout([1.9, 1.8, 1.7], [1.5, 1.5, 1.53], 1.5, 0.01) == pytest.approx(1.75)


def test_an_output_outside_the_band_at_the_top_fails():
    with pytest.raises(MeasureError):
        regulator_char.dropout([1.9, 1.8], [1.4, 1.5], 1.5, 0.01)


def test_a_sweep_that_never_drops_out_fails():
    with pytest.raises(MeasureError):
        regulator_char.dropout([1.9, 1.8, 1.7], [1.5, 1.5, 1.5], 1.5, 0.01)


# noise

def test_white_noise_integrates_over_the_bandwidth():
    freqs = [1e3 * 10 ** (i / 20) for i in range(121)]
    rms = regulator_char.integrated_noise(freqs, [50e-9] * len(freqs), 10e3, 40e6)
    assert rms == pytest.approx(50e-9 * math.sqrt(40e6 - 10e3), rel=1e-9)


def test_flicker_noise_integrates_to_the_log_of_the_band():
    freqs = [1e3 * 10 ** (i / 10) for i in range(61)]
    density = [1e-6 / math.sqrt(f / 1e3) for f in freqs]
    rms = regulator_char.integrated_noise(freqs, density, 10e3, 40e6)
    assert rms == pytest.approx(1e-6 * math.sqrt(1e3 * math.log(4000)), rel=1e-9)


def test_the_case_spectrum_with_its_corner_at_1_mhz():
    noise = measure.read_table(CASES / "noise_flicker.txt", ["frequency", "onoise_spectrum"])
    rms = regulator_char.integrated_noise(noise["frequency"], noise["onoise_spectrum"], 10e3, 40e6)
    assert rms == pytest.approx(100e-9 * math.sqrt(40e6 - 10e3 + 1e6 * math.log(4000)), rel=0.01)


def test_a_band_outside_the_sweep_fails():
    freqs = [1e4, 1e5, 1e6]
    with pytest.raises(MeasureError):
        regulator_char.integrated_noise(freqs, [1e-8] * 3, 1e4, 40e6)


def test_a_zero_density_fails():
    with pytest.raises(MeasureError):
        regulator_char.integrated_noise([1e4, 1e5, 1e6], [1e-8, 0.0, 1e-8], 1e4, 1e6)


def test_a_falling_frequency_fails():
    with pytest.raises(MeasureError):
        regulator_char.integrated_noise([1e4, 1e6, 1e5], [1e-8] * 3, 1e4, 1e5)


# decks

def test_the_rejection_deck_gets_the_asked_load(tmp_path):
    bench = bench_corner(tmp_path)
    original = regulator.rejection_deck(bench, tmp_path)
    changed = regulator_char.rejection_at(bench, tmp_path, 0)
    assert "\niload vreg 0 0m\n" in changed
    assert "iload vreg 0 12m" not in changed
    assert changed.splitlines()[0].startswith("regulator rejection and noise at 0 ma")
    assert changed.splitlines()[1:] != original.splitlines()[1:]
    assert [line for line in changed.splitlines() if not line.startswith("iload")][1:] == \
        [line for line in original.splitlines() if not line.startswith("iload")][1:]


def test_a_rejection_deck_without_its_load_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(regulator, "rejection_deck", lambda corner, folder: "title\nvsup vdd 0 1.8\n.end\n")
    with pytest.raises(SimulationError):
        regulator_char.rejection_at(bench_corner(tmp_path), tmp_path, 0)


def supply_run(tmp_path, monkeypatch, log_text, sweep=True):
    if sweep:
        (tmp_path / "supply_sweep.txt").write_text((CASES / "supply_sweep.txt").read_text())
    monkeypatch.setattr(regulator_char, "run_deck", lambda folder, name, text: (log_text, "supply.sp"))
    return {name: (value, unit) for name, value, unit, _ in
            regulator_char.supply_figures(bench_corner(tmp_path), tmp_path)}


def test_supply_figures_from_the_case_run(tmp_path, monkeypatch):
    found = supply_run(tmp_path, monkeypatch, (CASES / "supply.log").read_text())
    assert found["load_regulation"] == (pytest.approx(-4.0), "mV")
    assert found["line_regulation_12ma"] == (pytest.approx(15.0, rel=1e-4), "mV/V")
    assert found["dropout_vdd_12ma"] == (pytest.approx(1.535, abs=1e-6), "V")
    assert found["dropout_headroom_12ma"] == (pytest.approx(50.0, abs=1e-3), "mV")
    assert found["quiescent_0ma"] == (pytest.approx(1000.0), "uA")


def test_a_log_without_the_quiescent_current_fails(tmp_path, monkeypatch):
    log_text = "\n".join(line for line in (CASES / "supply.log").read_text().splitlines()
                         if not line.startswith("quiescent_12ma"))
    with pytest.raises(SimulationError):
        supply_run(tmp_path, monkeypatch, log_text)


def test_a_missing_sweep_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        supply_run(tmp_path, monkeypatch, (CASES / "supply.log").read_text(), sweep=False)


# table and curve

def test_the_table_says_how_it_was_made_and_reads_back(tmp_path):
    path = tmp_path / "regulator.csv"
    results = {"tt": [("vreg_0ma", 1.49913, "V", "build/run/regchar_tt/supply.sp")],
               "ss": [("vreg_0ma", 1.50519, "V", "build/run/regchar_ss/supply.sp")]}
    regulator_char.write_csv(path, results)
    first = path.read_text().splitlines()[0]
    assert first.startswith("# generated by make regulator-characterisation")
    found = regulator_char.read_csv(path)
    assert found["vreg_0ma", "ss"] == (1.50519, "V", "schematic", "build/run/regchar_ss/supply.sp")
    assert found["vreg_0ma", "tt"][0] == 1.49913


def test_a_figure_that_is_not_a_number_is_not_written(tmp_path):
    with pytest.raises(MeasureError):
        regulator_char.write_csv(tmp_path / "regulator.csv", {"tt": [("vreg_0ma", math.nan, "V", "supply.sp")]})


def test_a_garbled_table_fails():
    with pytest.raises(MeasureError):
        regulator_char.read_csv(CASES / "char_garbled.csv")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        regulator_char.read_csv(tmp_path / "none.csv")


def test_the_curve_reads_back_for_the_plot(tmp_path):
    path = tmp_path / "curve.txt"
    freqs = [1e6, 2e6, 4e6]
    regulator_char.write_curve(path, freqs, {0: (freqs, [30.0, 31.0, 32.0]), 12: (freqs, [20.0, 19.0, 18.0])})
    read_freqs, curves = regulator_char.read_curve(path)
    assert read_freqs == pytest.approx(freqs)
    assert curves[0] == pytest.approx([30.0, 31.0, 32.0])
    assert curves[12] == pytest.approx([20.0, 19.0, 18.0])


def test_a_curve_with_an_unknown_column_fails(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("frequency rejection_0ma_db vreg\n1e6 30 1\n2e6 31 1\n")
    with pytest.raises(MeasureError):
        regulator_char.read_curve(path)


def test_a_missing_curve_fails(tmp_path):
    with pytest.raises(MeasureError):
        regulator_char.read_curve(tmp_path / "none.txt")


def test_curves_on_different_sweeps_fail(tmp_path):
    with pytest.raises(MeasureError):
        regulator_char.write_curve(tmp_path / "curve.txt", [1e6, 2e6],
                                   {0: ([1e6, 2e6], [30.0, 31.0]), 12: ([1e6, 3e6], [20.0, 19.0])})
